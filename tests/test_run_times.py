import pytest


def run(folder, log, *times, command=False):
    folder.mkdir(parents=True)
    (folder / ("command.log.cmd" if command else "run.log.cmd")).write_text("ngspice -b run.sp\n")
    (folder / log).write_text("".join(f"Reference value\nrun time: {cpu} s of CPU, {wall} s of wall\n" for cpu, wall in times))


def test_runs_add_up_by_bench_and_corner_with_the_samples_together(run_times, tmp_path):
    spec = tmp_path / "vref" / "spec"
    run(spec / "startup" / "tt", "run.log", (80.5, 95.0))
    run(spec / "startup" / "tt_sample_1", "run.log", (70.0, 120.0))
    run(spec / "startup" / "tt_sample_2", "run.log", (75.0, 90.0))
    run(spec / "tempco" / "slow", "command.log", command=True)
    (spec / "tempco" / "slow" / "command.log").write_text("tc_ppm = 24.1\nbench time: 350.5 s of wall\n")
    for index, celsius in enumerate(("0", "85")):
        (spec / "tempco" / "slow" / f"temp_{celsius}").mkdir()
        (spec / "tempco" / "slow" / f"temp_{celsius}" / "macro.log").write_text(f"run time: {100 + index} s of CPU, {300 - index} s of wall\n")
    lines = run_times.table(tmp_path).splitlines()
    assert "| vref | startup | tt | 1 | 80 | 95 |" in lines
    assert "| vref | startup | tt, mismatch samples | 2 | 145 | 120 |" in lines
    assert "| vref | tempco | slow | 2 | 201 | 350 |" in lines
    assert lines[-1] == "| all | | | 5 | 426 | |"


def test_a_run_without_its_time_fails(run_times, tmp_path):
    run(tmp_path / "vref" / "spec" / "line" / "fast", "run.log")
    with pytest.raises(SystemExit, match="holds no run time"):
        run_times.table(tmp_path)


def test_an_empty_run_fails(run_times, tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        run_times.table(tmp_path)


def test_a_command_without_its_bench_time_fails(run_times, tmp_path):
    folder = tmp_path / "vref" / "spec" / "model" / "tt"
    run(folder, "command.log", command=True)
    (folder / "caps.log").write_text("run time: 1.5 s of CPU, 1.6 s of wall\n")
    with pytest.raises(SystemExit, match="bench times"):
        run_times.table(tmp_path)


def test_a_command_without_ngspice_is_listed_as_such(run_times, tmp_path):
    run(tmp_path / "vref" / "spec" / "logic" / "tt", "command.log", command=True)
    run(tmp_path / "vref" / "faults" / "q1" / "run" / "spec" / "modelfit" / "tt", "command.log", (90.0, 100.0), command=True)
    (tmp_path / "vref" / "faults" / "q1" / "run" / "spec" / "modelfit" / "tt" / "command.log").write_text("run time: 90 s of CPU, 100 s of wall\nbench time: 120.0 s of wall\n")
    lines = run_times.table(tmp_path).splitlines()
    assert "| vref | logic | tt | 0 | no ngspice run | |" in lines
    assert "| vref, fault q1 | modelfit | tt | 1 | 90 | 120 |" in lines
