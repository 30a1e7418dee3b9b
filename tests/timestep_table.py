"""Test code: buf_2's delay/transition table at a few points, measured by the characterizer of the
tree this file sits in (zipret.characterize.measure: its time-step rule). tests/test_timestep.py
runs it in the working tree and from copies of the sources whose rule a patch changes:

  python tests/timestep_table.py NETLIST WORK     -> JSON table on stdout's last line
"""
import json
import sys
from pathlib import Path

from zipret.characterize import arcs as A
from zipret.characterize import measure as M

KEY, CORNER = "buf_2", "tt_025C_1v80"
# the corners and the middle of the table (its fastest output edges are at the light loads)
POINTS = {(0, 0), (0, 4), (4, 0), (4, 4), (2, 2), (1, 0)}


def table(net: Path, work: Path) -> dict:
    b = M.Bench(KEY, net, CORNER, work)
    return M.comb_table(b, A.comb_arcs(KEY)[0], POINTS)


if __name__ == "__main__":
    print(json.dumps(table(Path(sys.argv[1]), Path(sys.argv[2]))))
