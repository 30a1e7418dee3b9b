"""No zipret7t cell equals a kit cell: XOR of diff, poly and met1 against every sky130_fd_sc_hd cell
of about the same width, at every whole-site offset (xor.py); the gate is xor.is_copy."""
from zipret.checks.xor import compare_all, is_copy
from zipret.cells.recipes import RECIPES


def test_no_cell_equals_a_kit_cell():
    rows = compare_all()
    assert rows, "no kit cell of any zipret7t width found: the comparison ran on nothing"
    ratio, area, mine, kit = rows[0]
    print(f"closest pair: {mine} vs {kit}: XOR {area:.3f} um2 = {100 * ratio:.1f}% of their union")
    assert len({r[2] for r in rows}) == len(RECIPES)
    # equal cells give 0; a traced or shifted copy stays a few percent at most
    assert all(r[1] > 0 and not is_copy(r[0]) for r in rows), rows[:3]
