"""`python -m zipret.build`: generate every cell (GDS into build/gds) and write the views into lib/.
The Verilog view's timing is read from the committed typical-corner Liberty in lib/ (written by
`make characterize`): without that file the build stops, naming it."""
import argparse
import sys
import time
from pathlib import Path

from .cells.generate import build, write_gds
from .cells.recipes import RECIPES
from .cells.schematics import library_spice
from .cells.verilog import library_verilog
from .characterize.specify import SpecifyError, header, liberty_path, specify_blocks
from .tech.template import LIB
from .views.lef import library_lef, tech_fragment, tracks


def verilog_text(lib_dir="lib") -> str:
    """The Verilog view: the functional models with the specify blocks of lib_dir's Liberty."""
    lib = liberty_path(lib_dir)
    return library_verilog(specify_blocks(lib), header(lib))


def views_text(views, lib_dir="lib") -> dict[str, str]:
    return {f"{LIB}.lef": library_lef(views), f"{LIB}_site.lef": tech_fragment(),
            f"{LIB}.tracks": tracks(), f"{LIB}.v": verilog_text(lib_dir), f"{LIB}.spice": library_spice()}


def write_cells(gds: Path) -> dict:
    """Every cell generated and its GDS written into gds: {recipe key: view}."""
    gds.mkdir(parents=True, exist_ok=True)
    views = {}
    for k in RECIPES:
        v = build(k)
        write_gds(v, gds / f"{v.name}.gds")
        views[k] = v
    return views


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("--lib", default="lib")
    a = ap.parse_args(argv)
    t0 = time.time()
    gds, lib = Path(a.gds), Path(a.lib)
    try:
        verilog_text(lib)           # before the layouts: a missing Liberty stops the build at once
    except SpecifyError as e:
        sys.exit(f"zipret.build: {e}")
    lib.mkdir(parents=True, exist_ok=True)
    views = write_cells(gds)
    for v in views.values():
        print(f"{v.name:24s} {v.width:5.2f} x 2.38 um = {v.area:6.3f} um2")
    for name, text in views_text(views, lib).items():
        (lib / name).write_text(text)
    print(f"built {len(views)} cells into {gds}, views into {lib} in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
