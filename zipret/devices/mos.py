"""Device primitives: sky130_fd_pr__nfet_01v8, __pfet_01v8 and __pfet_01v8_hvt as diffusion rows.

A row is a run of columns: contact, gate, contact, gate, ... Neighbouring devices share the contact
between them (shared diffusion). Each gate is one finger of width w; diffusion is anchored to the
gate-contact channel so that narrow devices shrink towards the rail.
"""
from dataclasses import dataclass

from ..tech import rules as R
from ..tech import template as T

MODELS = {
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8",
    "phvt": "sky130_fd_pr__pfet_01v8_hvt",
}


class DeviceError(ValueError):
    """An illegal device request: named, never silently drawn."""


WMAX = {"n": T.N_MAX, "p": T.P_MAX, "phvt": T.HVT_P_MAX}   # widest finger of each kind (template)


def check_width(kind: str, w: float, name: str = "") -> float:
    wmax = WMAX[kind]
    tag = f"{MODELS[kind]} {name}".strip()
    if abs(R.snap(w) - w) > 1e-9:
        raise DeviceError(f"{tag}: width {w} um is off the {R.GRID} um grid (x.1b)")
    if w < R.GATE_W_MIN - 1e-9:
        raise DeviceError(f"{tag}: width {w} um is below {R.GATE_W_MIN} um, the smallest width of the "
                          "continuous models (difftap.2 / model bins)")
    if w > wmax + 1e-9:
        raise DeviceError(f"{tag}: finger width {w} um does not fit the {T.ROW_H} um row "
                          f"(max {wmax} um): fold it into more fingers")
    return R.snap(w)


def fold(kind: str, w_total: float, name: str = "") -> tuple[int, float]:
    """Smallest finger count whose equal fingers fit the row (an hvt p finger: the hvtp box);
    widths stay on grid."""
    wmax = WMAX[kind]
    n = 1
    while R.snap(w_total / n) > wmax + 1e-9:
        n += 1
    wf = R.snap(w_total / n)
    if abs(wf * n - w_total) > 1e-6:
        raise DeviceError(f"{MODELS[kind]} {name}: total width {w_total} um does not split into "
                          f"{n} fingers on the {R.GRID} um grid")
    return n, check_width(kind, wf, name)


@dataclass
class Rect:
    layer: tuple
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def dist(self, o: "Rect") -> float:
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0.0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def touches(self, o: "Rect") -> bool:
        return self.x0 <= o.x1 + 1e-9 and o.x0 <= self.x1 + 1e-9 and self.y0 <= o.y1 + 1e-9 and o.y0 <= self.y1 + 1e-9


def licon_stack(y0: float, y1: float, enc: float) -> list[float]:
    """Centres of licons stacked in [y0, y1] with enclosure enc at both ends."""
    span = (y1 - y0) - 2 * enc
    n = max(1, int((span - R.LICON) // (R.LICON + R.LICON_SPACE) + 1 + 1e-9))
    used = n * R.LICON + (n - 1) * R.LICON_SPACE
    first = y0 + enc + (span - used) / 2 + R.LICON / 2
    return [R.snap(first + i * (R.LICON + R.LICON_SPACE)) for i in range(n)]


def diff_extent(kind: str, w: float) -> tuple[float, float]:
    if kind == "n":
        return R.snap(T.NDIFF_TOP - w), T.NDIFF_TOP
    return T.PDIFF_BOT, R.snap(T.PDIFF_BOT + w)


def draw_row(kind: str, contacts: list[float], gates: list[tuple[float, float]]) -> list[Rect]:
    """Diffusion, channel and diffusion licons of one shared-diffusion run.

    contacts: x of the n+1 contact columns; gates: (x, w) of the n fingers between them.
    Returns diff rects and licon rects (licon rects carry the column index in .net for the caller).
    """
    assert len(contacts) == len(gates) + 1
    out = []
    dk = "n" if kind == "n" else "p"
    for i, (gx, w) in enumerate(gates):
        y0, y1 = diff_extent(dk, w)
        out.append(Rect(("diff",), contacts[i], y0, contacts[i + 1], y1))
    half = R.LICON / 2 + R.DIFF_ENC_LICON
    for i, cx in enumerate(contacts):
        ws = [gates[j][1] for j in (i - 1, i) if 0 <= j < len(gates)]
        y0, y1 = diff_extent(dk, max(ws))
        out.append(Rect(("diff",), R.snap(cx - half), y0, R.snap(cx + half), y1))
        for yc in licon_stack(y0, y1, R.DIFF_ENC_LICON_END):
            out.append(Rect(("licon",), R.snap(cx - R.LICON / 2), R.snap(yc - R.LICON / 2),
                            R.snap(cx + R.LICON / 2), R.snap(yc + R.LICON / 2), net=str(i)))
    return out
