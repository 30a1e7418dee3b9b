"""The meter behind `make bench-ci` counts a stage's CPU and ngspice runs, and a
stage inside the metered test session counts for both."""
import json
import sys
from pathlib import Path

from zipret import meter
from zipret.sim.spice import COUNT_ENV


def test_a_nested_stage_counts_for_itself_and_for_the_session(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    run = ("import os; f = open(os.environ['%s'], 'a'); f.write('batch a\\nsession b\\nbatch c\\n'); f.close(); "
           "sum(i * i for i in range(3000000))" % COUNT_ENV)
    inner = [sys.executable, "-m", "zipret.meter", "sim", "--", sys.executable, "-c", run]
    assert meter.main(["test", "--", *inner]) == 0
    sim = json.loads((tmp_path / "build/signoff/sim.cost.json").read_text())
    test = json.loads((tmp_path / "build/signoff/test.cost.json").read_text())
    assert (sim["ngspice_batch"], sim["ngspice_sessions"]) == (2, 1)
    assert (test["ngspice_batch"], test["ngspice_sessions"]) == (2, 1)
    assert 0 < sim["cpu"] <= test["cpu"]
    table = "\n".join(meter.table(meter.costs(tmp_path)))
    assert "| sim |" in table and "**make test**" in table


def test_a_failing_stage_passes_its_exit_code_on(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert meter.main(["drc", "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert json.loads((tmp_path / "build/signoff/drc.cost.json").read_text())["rc"] == 3


def test_a_step_named_report_is_metered_not_read_as_the_report_command(tmp_path, monkeypatch):
    """`make report` meters its step as "report": STEP -- COMMAND wins over the report subcommand."""
    monkeypatch.chdir(tmp_path)
    assert meter.main(["report", "--", sys.executable, "-c", "pass"]) == 0
    assert json.loads((tmp_path / "build/signoff/report.cost.json").read_text())["rc"] == 0


def test_the_yardstick_times_a_fixed_piece_of_work(monkeypatch, tmp_path):
    """One round (monkeypatched from YARD_ROUNDS): a Magic extraction and a 5x5 table, both with CPU,
    and the CI cost report gives the run in yardstick units beside its CPU minutes."""
    import json
    from zipret import meter
    monkeypatch.setattr(meter, "YARD_ROUNDS", 1)
    monkeypatch.setattr(meter, "SIGNOFF", tmp_path / "build" / "signoff")
    y = meter.yardstick(tmp_path / "yard")
    assert y["rounds"][0]["extraction"] > 0 and y["rounds"][0]["table"] > 0 and y["cpu"] > 0, y
    assert json.loads((tmp_path / "build" / "signoff" / "yardstick.json").read_text())["cpu"] == y["cpu"]
    monkeypatch.setattr(meter, "SIGNOFF", Path("build/signoff"))
    line = meter._in_yardsticks(tmp_path, 100 * y["cpu"])
    assert line and "the run is 100 yardsticks" in line[-1], line


def test_a_stage_cost_of_an_earlier_run_is_left_out(tmp_path):
    """A cost file written before the run's start stamp (a stage this run did not run) is not in
    the table: it once counted a stale 1700 CPU-s stage into this run's."""
    import os
    sig = tmp_path / "build" / "signoff"
    sig.mkdir(parents=True)
    for step in ("drc", "liberty"):
        (sig / f"{step}.cost.json").write_text(json.dumps({"cpu": 1.0, "wall": 1.0}))
    (sig / ".session").write_text("")
    t = (sig / ".session").stat().st_mtime
    os.utime(sig / "liberty.cost.json", (t - 10, t - 10))
    os.utime(sig / "drc.cost.json", (t, t))
    assert set(meter.costs(tmp_path)) == {"drc"}

