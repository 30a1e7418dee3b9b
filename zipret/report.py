"""`python -m zipret.report`: reports/rowcells.md from the sign-off JSON of this run."""
import json
import re
from pathlib import Path

from .cells.generate import build
from .cells.recipes import RECIPES
from .checks.tools import PDK

HD = {"inv_1": "inv_1", "inv_2": "inv_2", "inv_4": "inv_4", "buf_2": "buf_2", "buf_4": "buf_4",
      "aobuf_2": "lpflow_clkbufkapwr_2", "tiehi_1": "conb_1", "tielo_1": "conb_1",
      "tap_1": "tapvpwrvgnd_1", "fill_1": "fill_1", "fill_2": "fill_2", "fill_4": "fill_4"}


def hd_sizes():
    lef = (PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    return {m[0]: float(m[1]) * float(m[2]) for m in
            re.findall(r"MACRO sky130_fd_sc_hd__(\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)}


def main():
    sig = Path("build/signoff")
    res = {s: json.loads((sig / f"{s}.json").read_text()) for s in ("drc", "lvs", "sim", "views")}
    hd = hd_sizes()
    L = ["# Row cells: sign-off of this run", "",
         "| cell | W um | area um2 | hd equivalent | hd area um2 | ratio | transistor fingers | Magic DRC | KLayout DRC | LVS | sim tt/ss |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in RECIPES:
        v = build(k)
        d, l = res["drc"]["results"][k], res["lvs"]["results"][k]
        sims = {n: r for n, r in res["sim"]["results"].items() if n.split("@")[0] == k}
        ok = sum(r["ok"] for r in sims.values())
        dev = sum(2 for _ in v.devices)
        ha = hd.get(HD[k], 0)
        L.append(f"| zipret7t__{k} | {v.width:.2f} | {v.area:.3f} | sky130_fd_sc_hd__{HD[k]} | {ha:.3f} | "
                 f"{v.area / ha:.3f} | {dev} | {d['magic']} | {d['klayout']} | "
                 f"{'match' if l['ok'] else 'FAIL'} | {ok}/{len(sims)} pass |")
    a = res["drc"]["results"]["__array__"]
    L += ["", f"Abutment array (3 flipped rows, every cell plain and mirrored, taps every <= 28 um): "
          f"Magic {a['magic']}, KLayout {a['klayout']} errors.", "",
          "Step wall times (s): " + ", ".join(f"{s} {r['seconds']}" for s, r in res.items()), ""]
    Path("reports").mkdir(exist_ok=True)
    Path("reports/rowcells.md").write_text("\n".join(L))
    print("\n".join(L))


if __name__ == "__main__":
    main()
