"""The kit's ngspice model library (libs.tech/combined/sky130.lib.spice), one section a file.

ngspice reads every include of every section of a .lib file, not just the section asked for:
`.lib sky130.lib.spice tt` costs 3.9 s of CPU a deck (one nfet, op), nearly all of it reading the
ll/hl/.../mc sections' copies of the same model files. A file holding the kit's tt section alone,
its includes pointing at the kit's files where they lie, costs 0.13 s and gives the same numbers
(tests/test_spice.py runs each of the cells' devices at every section used on both and requires
identical output). The section files are written at run time into build/models/ (never committed):
they hold no model text, only the kit's own lines of that section with absolute include paths.
"""
import os
import re
import threading
from functools import cache
from pathlib import Path

from ..checks.tools import PDK, ToolError

OUT = Path("build/models")


def kit_library() -> Path:
    return PDK / "libs.tech/combined/sky130.lib.spice"


def _write(path: Path, text: str):
    """Atomic, and only when the text changed: parallel workers, and threads of one worker, may all
    ask for it at once (the temporary file is the thread's own: two threads of one process that
    shared a pid-named one renamed it from under each other)."""
    if path.exists() and path.read_text() == text:
        return
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)


@cache
def library(section: str) -> Path:
    """A .lib file with the kit's `section` (tt, ss, ff, ...) alone; .lib it with that section."""
    kit = kit_library()
    if not kit.is_file():
        raise ToolError(f"process kit model library not found at {kit} (set PDK_ROOT/PDK)")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl\s+{re.escape(section)}\b", kit.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{kit}: no section {section!r}")
    body = re.sub(r"^(\.include\s+)(\S+)", lambda i: f"{i.group(1)}{kit.parent / i.group(2).strip(chr(34))}",
                  m.group(1), flags=re.M | re.I)
    out = OUT.resolve()
    out.mkdir(parents=True, exist_ok=True)
    lib = out / f"sky130_{section}.lib.spice"
    _write(lib, f"* section {section} of {kit}, its includes made absolute\n.lib {section}\n{body}.endl {section}\n")
    return lib
