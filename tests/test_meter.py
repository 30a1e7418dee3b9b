"""The meter behind `make bench-ci` counts a stage's CPU and ngspice runs, and a
stage inside the metered test session counts for both."""
import json
import sys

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
