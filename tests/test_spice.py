"""One ngspice thread in every deck, the model library read one section at a time with the
kit's numbers, and libngspice sessions held to one circuit a process."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import JOBS

from zipret.characterize import measure, resim_decks
from zipret.checks.tools import PDK, ToolError
from zipret.sim import bench, chain, flop, models, seq
from zipret.sim.spice import THREADS, Session, SpiceError, check_deck, control, fresh_pool, lib, ngspice

ROOT = Path(__file__).resolve().parents[1]
SRC = ROOT / "zipret"


def test_no_module_writes_its_own_control_block_or_runs_ngspice_itself():
    """Every deck's .control comes from sim.spice.control and every batch run goes through
    sim.spice.ngspice (which refuses a deck without the thread line): no other way in."""
    own = []
    for f in SRC.rglob("*.py"):
        if f.name == "spice.py" and f.parent.name == "sim":
            continue
        text = f.read_text()
        if re.search(r"""["']\.control["']""", text):
            own.append(f"{f.relative_to(ROOT)}: writes '.control'")
        if re.search(r"""\[\s*["']ngspice["']""", text):
            own.append(f"{f.relative_to(ROOT)}: runs ngspice")
    assert not own, own


def _decks(tmp):
    """The text of a deck from every writer that returns one (without running it)."""
    net = tmp / "x.spice"
    net.write_text(".subckt zipret7t__inv_1 A Y VGND VNB VPB VPWR\n.ends\n"
                   ".subckt zipret7t__bpsdrff_1 CLK D RESTORE SAVE SE SI Q SQ VGND VNB VPB VPWR KAGND\n.ends\n")
    walk = [(0,), (1,)]
    yield "bench.deck", bench.deck("inv_1", net, "tt_025C_1v80", walk)[0]
    yield "seq.spice_deck", seq.spice_deck("zipret7t__inv_1", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], net, ["A"],
                                           ["Y"], [(2, {"A": 0}), (2, {"A": 1})], "tt_025C_1v80")[0]
    nets = {"bpsdrff_1": net, "inv_1": net}
    yield "chain.deck", chain.deck("bpsdrff_1", nets, [(2, {"CLK": 0}, [], []), (2, {"CLK": 1}, ["shift"], ["shift"])],
                                   "tt_027C_1v80")[0]
    cell = flop.Netlist((str(net), "zipret7t__bpsdrff_1", str(tmp)))
    yield "flop._deck", flop._deck(cell, "tt_027C_1v80", [(0, 0)], [[(0, 0)]], 1e-9, [])[0]
    rd = resim_decks.Deck("tt_025C_1v80", "re-simulation")
    rd.instance("inv_1", net, {"A": 0}, {}, 1e-15)
    yield "resim_decks.Deck", rd.text(["op"])
    d = measure.Deck(net, "zipret7t__inv_1", "tt_025C_1v80")
    d.inst({"A": 0}, 1e-15)
    yield "measure.Deck", d.text(["op"])


def test_every_deck_writer_sets_one_thread(tmp_path):
    seen = []
    for name, text in _decks(tmp_path):
        check_deck(text, name)
        assert text.count(THREADS) == 1, name
        seen.append(name)
    assert len(seen) == 6


def test_the_runner_refuses_a_deck_without_one_thread(tmp_path):
    d = tmp_path / "two.spice"
    d.write_text("* two threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(ValueError, match="num_threads=1"):
        ngspice(d)
    d.write_text("* one thread\nV1 a 0 1\nR1 a 0 1k\n" + "\n".join(control(["op", "print i(V1)"])) + "\n")
    assert re.search(r"i\(v1\)\s*=\s*-1\.0+e-03", ngspice(d).stdout)


DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


@pytest.mark.parametrize("section", ["tt", "ss", "ff"])
def test_one_section_file_gives_the_kit_librarys_numbers(tmp_path, section):
    """Each of the cells' devices, on and in a ramp, from the kit's whole file and from the section
    file: the same printed numbers (currents, and the transient's measures)."""
    def deck(line, name):
        L = [f"* {name}", line, ".temp 27", "VD d 0 1.8", "VG g 0 PWL(0 0 1n 1.8)", "VB b 0 0", "VW w 0 1.8"]
        for k, dev in enumerate(DEVICES):
            body = "b" if "nfet" in dev else "w"
            L.append(f"X{k} d{k} g 0 {body} {dev} w=0.52 l=0.15")
            L.append(f"R{k} d d{k} 10k")
        L += control(["op", "print i(VD) i(VG) i(VW)", "tran 10p 2n",
                      "meas tran vd0 find v(d0) at=1.5n", "meas tran vd1 find v(d1) at=1.5n",
                      "meas tran vd2 find v(d2) at=1.5n"])
        f = tmp_path / f"{name}.spice"
        f.write_text("\n".join(L) + "\n")
        out = ngspice(f).stdout
        return re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", out, re.M)
    kit = deck(f".lib {models.kit_library()} {section}", "kit")
    ours = deck(lib(section), "section")
    assert len(kit) == 6 and kit == ours, (kit, ours)


def test_a_section_the_kit_lacks_is_named():
    with pytest.raises(ToolError, match="no section 'xx'"):
        models.library("xx")


def test_a_missing_kit_is_named(tmp_path):
    p = subprocess.run([sys.executable, "-c", "from zipret.sim.models import library; library('tt')"], cwd=ROOT,
                       capture_output=True, text=True, env=dict(os.environ, PDK="nokit"))
    assert p.returncode != 0 and f"{PDK.parent / 'nokit'}" in p.stderr, p.stderr[-500:]


def _two_sessions(log):
    Session(["* one", "V1 a 0 1", "R1 a 0 1k", ".end"], Path(log) / "one.log")
    try:
        Session(["* two", "V1 a 0 1", "R1 a 0 2k", ".end"], Path(log) / "two.log")
    except SpiceError as e:
        return str(e)
    return "second circuit loaded"


def _bad_circuit(log):
    try:
        s = Session(["* bad", "X1 a 0 nosuchcell", ".end"], Path(log) / "bad.log")
        s.cmd("op")
    except SpiceError as e:
        return str(e)
    return "no error"


def _session_op(log):
    s = Session(["* op", "V1 a 0 1", "R1 a 0 1k", ".end"], Path(log) / "op.log")
    s.cmd("op")
    i = s.vec("i(V1)")
    return i, (Path(log) / "op.log").read_text()


def test_a_session_holds_one_circuit_a_process_and_names_errors(tmp_path):
    with fresh_pool(min(2, JOBS)) as pool:
        two = pool.apply(_two_sessions, (tmp_path,))
        bad = pool.apply(_bad_circuit, (tmp_path,))
        i, log = pool.apply(_session_op, (tmp_path,))
    assert "one ngspice circuit a process" in two
    assert "could not" in bad and "bad.log" in bad
    assert abs(i[0] + 1e-3) < 1e-12 and f"> {THREADS}" in log


def _one_session(args):
    log, k = args
    Session(["* one", "V1 a 0 1", f"R1 a 0 {k + 1}k", ".end"], Path(log) / f"{k}.log")
    return os.getpid()


def test_a_fresh_pool_gives_every_item_its_own_process(tmp_path):
    """One worker and more items than Pool.map would put in one chunk: each still gets a process."""
    with fresh_pool(1) as pool:
        pids = pool.map(_one_session, [(tmp_path, k) for k in range(9)])
    assert len(set(pids)) == 9


def test_a_cached_deck_reruns_when_an_included_netlist_changes(tmp_path):
    """The same deck text over a netlist re-extracted to the same path is another run: the cache
    keys on the included files too (a stale leakage op was once reused this way)."""
    from zipret.sim.spice import cached
    net = tmp_path / "cell.spice"
    deck = "\n".join(["* divider", f".include {net}", "V1 a 0 1", "X1 a b div"]
                     + control(["op", "print v(b)"])) + "\n"
    got = {}
    for r in ("1k", "3k"):
        net.write_text(f".subckt div a b\nR1 a b 1k\nR2 b 0 {r}\n.ends\n")
        got[r] = float(re.search(r"v\(b\) = ([-+0-9.eE]+)", cached(tmp_path, "div", deck)).group(1))
    assert got == {"1k": pytest.approx(0.5), "3k": pytest.approx(0.75)}, got
    assert float(re.search(r"v\(b\) = ([-+0-9.eE]+)", cached(tmp_path, "div", deck)).group(1)) == pytest.approx(0.75)


def test_a_section_file_written_by_many_threads_at_once(tmp_path, monkeypatch):
    """Threads of one process writing the same section file at once (test_energy's benches do):
    each writes a temporary file of its own, so no rename finds its file gone."""
    from concurrent.futures import ThreadPoolExecutor
    target = tmp_path / "sky130_tt.lib.spice"
    texts = [f"* writer {k}\n" * 2000 for k in range(16)]
    with ThreadPoolExecutor(16) as ex:
        list(ex.map(lambda t: models._write(target, t), texts))
    assert target.read_text() in texts
    assert not [p for p in tmp_path.iterdir() if p.name.startswith(".")]
