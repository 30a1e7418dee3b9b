"""The sizing vector of a flop: one width per (role group, polarity), bounded by the template.

A group keeps the finger count its schematic width folds into (the schematic's choice, like the
topology); the width moves within those fingers: each finger fits the 2.38 um row (n <= N_MAX, an
hvt p <= HVT_P_MAX, a regular p <= P_MAX, all >= GATE_W_MIN) and the total sits on the 0.01 um
sizing grid; anything else is refused by name.

VT is no sizing variable: every pfet of the flops is pfet_01v8_hvt (cells/flops.py says why: one
regular-VT pfet that is off leaks more than a flop's whole leakage limit), so a regular-VT choice
could never land on the front inside the specification's leakage limit.
"""
import hashlib
import json

import numpy as np

from ..cells import flops
from ..cells.recipes import RECIPES
from ..tech import rules as R
from ..devices.mos import WMAX, fold
from ..tech import template as T

STEP = 0.01      # sizing grid (um); the layout grid is 0.005


class SizingError(ValueError):
    pass


def dims(key: str) -> list[str]:
    if key not in flops.GROUPS:
        raise SizingError(f"no sizing groups for {key!r}; sizable: {', '.join(flops.GROUPS)}")
    return sorted(flops.group_defaults(key))


def fingers(key: str) -> dict[str, int]:
    """{group: the finger count its schematic width folds into}."""
    return {k: fold(_kind(k, model), w)[0] for k, (w, model) in flops.group_defaults(key).items()}


def _kind(k: str, model: str) -> str:
    return "n" if k.endswith(".n") else ("phvt" if model == flops.PH else "p")


def bounds(key: str) -> dict[str, tuple[float, float]]:
    nf = fingers(key)
    return {k: (nf[k] * R.GATE_W_MIN, nf[k] * WMAX[_kind(k, model)])
            for k, (_, model) in flops.group_defaults(key).items()}


def default(key: str) -> dict[str, float]:
    """The recipe's sizing (the schematic's widths where the recipe sets none)."""
    base = {k: w for k, (w, _) in flops.group_defaults(key).items()}
    return dict(base, **RECIPES.get(key, {}).get("sizing", {}))


def check(key: str, sizing: dict) -> dict:
    b = bounds(key)
    unknown = sorted(set(sizing) - set(b))
    if unknown:
        raise SizingError(f"{key}: unknown sizing group(s) {unknown}; known: {sorted(b)}")
    for k, w in sizing.items():
        lo, hi = b[k]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            nf = fingers(key)[k]
            raise SizingError(f"{key}: {k} = {w} um does not fit the {T.ROW_H} um row as {nf} "
                              f"finger{'s' * (nf > 1)} (allowed {lo:g}..{hi:g} um)")
        if abs(w / STEP - round(w / STEP)) > 1e-6:
            raise SizingError(f"{key}: {k} = {w} um is off the {STEP} um sizing grid")
    return sizing


def from_unit(key: str, u: np.ndarray) -> dict[str, float]:
    """A point of the unit cube -> a sizing on the grid."""
    b = bounds(key)
    out = {}
    for k, x in zip(dims(key), u):
        lo, hi = b[k]
        out[k] = round(round((lo + float(np.clip(x, 0, 1)) * (hi - lo)) / STEP) * STEP, 2)
    return check(key, out)


def to_unit(key: str, sizing: dict) -> np.ndarray:
    b = bounds(key)
    return np.array([(sizing[k] - b[k][0]) / (b[k][1] - b[k][0]) for k in dims(key)])


def tag(sizing: dict) -> str:
    return hashlib.sha256(json.dumps(sorted(sizing.items())).encode()).hexdigest()[:12]
