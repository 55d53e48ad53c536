import json

import pytest

from vrefmeas import flow
from vrefmeas.waveform import MeasureError

LOG = """Warning: There is 1 input port missing set_input_delay.
  rst_n
worst slack {first} {first_value}
worst slack {second} {second_value}
"""


def log(first, first_value, second, second_value):
    return LOG.format(first=first, first_value=first_value, second=second, second_value=second_value)


@pytest.mark.parametrize("order", [("max", "min"), ("min", "max")])
def test_slacks_of_a_known_log_in_both_orders(order):
    values = {"max": "99.2460", "min": "-0.0981"}
    text = log(order[0], values[order[0]], order[1], values[order[1]])
    assert flow.worst_slack(text, "max") == pytest.approx(99.246)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0981)


@pytest.mark.parametrize("text", [
    log("max", "INF", "min", "0.3"),
    log("max", "9.1ns", "min", "0.3"),
    log("max", "9.1", "max", "0.3"),
    "worst slack min 0.3\n",
    "",
])
def test_a_garbled_or_unconstrained_log_fails(text):
    with pytest.raises(MeasureError):
        flow.worst_slack(text, "max")


DRC = """violation type: Short
    srcs: net5 net9
    bbox = ( 30.1, 40.2 ) - ( 30.3, 40.5) on Layer Metal2
violation type: Metal1.b
    srcs: net3
    bbox = ( 12.0, 20.0 ) - ( 12.4, 20.1) on Layer Metal1
"""


def metrics(folder, count):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 6,
                                "detailedroute__route__drc_errors": count}))
    return path


def test_route_violations_agree_with_the_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    assert flow.route_violations(metrics(tmp_path, 2), report) == 2
    report.write_text("")
    assert flow.route_violations(metrics(tmp_path, 0), report) == 0


def test_route_violations_that_disagree_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    with pytest.raises(MeasureError, match="lists 2"):
        flow.route_violations(metrics(tmp_path, 0), report)


def test_missing_or_garbled_route_reports_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    with pytest.raises(MeasureError, match="missing"):
        flow.route_violations(metrics(tmp_path, 0), report)
    report.write_text("")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasureError):
        flow.route_violations(garbled, report)
    garbled.write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(MeasureError):
        flow.route_violations(garbled, report)


def test_routed_cells_of_a_known_netlist(tmp_path):
    netlist = tmp_path / "routed.spice"
    netlist.write_text("* routed\n.subckt vref_seq a y VDD VSS\nX_1_ y a VDD VSS sg13g2_inv_1\n"
                       "Xhold2 y2 y VDD VSS sg13g2_dlygate4sd3_1\n.ends vref_seq\n")
    assert flow.routed_cells(netlist) == 2
    netlist.write_text("* routed\n.subckt vref_seq a y VDD VSS\n.ends vref_seq\n")
    with pytest.raises(MeasureError):
        flow.routed_cells(netlist)


def test_the_bench_fails_without_a_routed_design(tmp_path, capsys):
    assert flow.main(["--root", str(tmp_path), "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error:")
