import shutil

from vrefmeas import wires

CASES = "tests/cases/wires"


def run(capsys, *extra, blocks=f"{CASES}/extracted"):
    status = wires.main([f"{CASES}/macro.spice", "--top", f"{CASES}/top.spice", "--blocks", blocks, *extra])
    return status, capsys.readouterr().out


def test_the_blocks_own_capacitance_is_taken_off(capsys):
    status, out = run(capsys)
    assert status == 0
    row = next(line for line in out.splitlines() if line.startswith("n "))
    # 5 fF to VSS less the 2 fF and 1 fF of the two blocks, and 0.5 fF less 0.2 fF to the inner net
    assert row.split()[1:3] == ["2.00", "0.30"]
    assert "a 0.60" in row


def test_loads_are_printed_in_the_top_level_names(capsys):
    status, out = run(capsys, "--spice", "0.5")
    assert status == 0
    lines = [line for line in out.splitlines() if line.startswith("xw")]
    assert "n VSS cparasitic C=2.30f" in " ".join(lines)
    assert any(line.endswith("A n cparasitic C=0.60f") for line in lines)


def test_a_missing_block_extraction_fails(capsys, tmp_path):
    shutil.copy(f"{CASES}/extracted/vref_a.spice", tmp_path)
    status, _ = run(capsys, blocks=str(tmp_path))
    assert status == 1
