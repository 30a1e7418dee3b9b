"""Extraction output is canonical: the same layout gives the same netlist text, whatever order
Magic's ext2spice wrote the parasitic capacitors in (that order changed between runs and moved a
characterized input capacitance in its fifth digit)."""
from zipret.checks.extract import canonical

HEAD = [".subckt c A Y VGND VPWR", "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15"]


def test_capacitor_order_does_not_change_the_netlist():
    a = "\n".join(HEAD + ["C0 A VGND 0.1f", "C1 Y VPWR 0.2f", "C2 A Y 0.03f", ".ends"]) + "\n"
    b = "\n".join(HEAD + ["C0 A Y 0.03f", "C1 A VGND 0.1f", "C2 Y VPWR 0.2f", ".ends"]) + "\n"
    assert canonical(a) == canonical(b)
    assert canonical(a).splitlines()[:2] == HEAD and canonical(a).endswith(".ends\n")


def test_a_changed_capacitor_still_shows():
    a = "\n".join(HEAD + ["C0 A VGND 0.1f", ".ends"]) + "\n"
    assert canonical(a) != canonical(a.replace("0.1f", "0.2f"))


def test_two_extractions_of_one_cell_give_the_same_netlist(tmp_path):
    """The same layout, extracted twice in two folders, gives byte-identical netlists (the Liberty
    equality rests on it)."""
    from zipret.characterize.run import netlist
    a, b = (netlist("buf_4", tmp_path / d).read_bytes() for d in ("a", "b"))
    assert a == b and a.count(b"\nC") > 10


def test_two_extractions_of_a_kit_cell_give_the_same_netlist(tmp_path):
    """The kit's sdfxtp_1 (the compare bench's and the four-flop chain's), extracted three times:
    byte-identical and in canonical order. Its capacitors came in another order from run to run and
    the kit chain's shift energy moved in its fourth digit (274.6 / 274.7 fJ at tt -40 C)."""
    from zipret.sim.delay import extract_kit_cell
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    runs = [extract_kit_cell(cell, tmp_path / d / f"{cell}.spice").read_text() for d in ("a", "b", "c")]
    assert runs[0] == runs[1] == runs[2]
    assert runs[0] == canonical(runs[0]) and runs[0].count("\nC") > 100
    assert not list((tmp_path / "a").glob(f".{cell}.*")), "the extraction's own folder was left behind"
