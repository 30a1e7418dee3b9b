"""Liberty text from the characterization results (one corner a file, named like the kit's)."""
from ..cells.generate import build
from ..cells.recipes import RECIPES, cell_name, ports
from ..sim.corners import corner
from ..tech.template import LIB
from . import arcs as A

PG = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell", "KAGND": "backup_ground"}


def _l(xs, scale):
    return ", ".join(f"{x * scale:.6g}" for x in xs)


def _table(name, tmpl, i1, i2, vals, scale, ind):
    p = " " * ind
    rows = ", \\\n".join(f'{p}    "{_l(r, scale)}"' for r in vals)
    return [f'{p}{name} ("{tmpl}") {{', f'{p}  index_1 ("{_l(i1, 1e9)}");', f'{p}  index_2 ("{_l(i2, 1e12)}");',
            f"{p}  values ( \\\n{rows});", f"{p}}}"]


def _when(side):
    return " & ".join(p if v else f"!{p}" for p, v in sorted(side.items()))


def header(c: str) -> list[str]:
    proc, vdd, temp = corner(c)
    return [f"/* {LIB}: characterized by zipret.characterize with ngspice on Magic-extracted (C) netlists,",
            f"   sky130 combined models, section {proc}, {vdd} V, {temp} C. Delays 50 %-50 %, slews 20-80 %.",
            "   Internal energy = energy from VPWR+VPB over the event minus C_load VDD^2 / 2 (the kit's convention).",
            "   Setup/hold: bisection to 3 ps with a 10 % clk-to-output push-out, clock and data slew 0.1 ns.",
            "   Transients: one instance a point; ngspice trtol 0.1, reltol 3e-5, time step at most 50 ps",
            "   (checked on buf_2: delays and transitions within 1 % of a 0.25 ps step).",
            "   Retention: SAVE/RESTORE are described with retention_pin; their sequencing with the clock",
            "   stopped and the footer (VGND switched off, KAGND kept) is outside what Liberty can state: no",
            "   timing arc or constraint is given for them, and Q's value in sleep is not modelled. */",
            f"library ({LIB}__{c}) {{",
            '  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
            '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
            '  capacitive_load_unit (1, "pf");', "  revision : 1.0;",
            f"  nom_process : 1.0;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
            f'  operating_conditions ("{c}") {{', f"    process : 1.0;", f"    temperature : {temp};",
            f"    voltage : {vdd};", "  }", f'  default_operating_conditions : "{c}";',
            f'  voltage_map ("VPWR", {vdd});', f'  voltage_map ("VPB", {vdd});', '  voltage_map ("VGND", 0);',
            '  voltage_map ("VNB", 0);', '  voltage_map ("KAGND", 0);',
            "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
            "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;", "  default_max_transition : 1.5;",
            "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
            "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;",
            "  in_place_swap_mode : match_footprint;",
            "  lu_table_template (delay_5x5) {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;", '    index_1 ("1, 2, 3, 4, 5");',
            '    index_2 ("1, 2, 3, 4, 5");', "  }",
            "  power_lut_template (power_5x5) {", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;", '    index_1 ("1, 2, 3, 4, 5");',
            '    index_2 ("1, 2, 3, 4, 5");', "  }",
            "  power_lut_template (power_5) {", "    variable_1 : input_transition_time;",
            '    index_1 ("1, 2, 3, 4, 5");', "  }",
            "  lu_table_template (constraint_1x1) {", "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;", '    index_1 ("1");', '    index_2 ("1");', "  }"]


def _timing_tables(t, key, ind):
    out = []
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out += _table(name, "delay_5x5", A.SLEWS, A.loads(key), t[name], 1e9, ind)
    return out


def _power(t, key, ind, related):
    p = " " * ind
    out = [f"{p}internal_power () {{", f'{p}  related_pin : "{related}";']
    for name in ("rise_power", "fall_power"):
        out += _table(name, "power_5x5", A.SLEWS, A.loads(key), t[name], 1e12, ind + 2)
    return out + [f"{p}}}"]


def leakage(states: list) -> tuple[list, float]:
    """[(state, nW)] each clamped at zero (a tie cell's op current is at the femtoamp resolution of
    the op and may print as -0.0) and printed to 6 digits, and the cell's figure: the mean of the
    printed values (a mean of unrounded ones moved in its sixth digit between two hosts whose
    printed states agreed: sdrff_1, ff_n40C)."""
    leaks = [(st, float(f"{max(w, 0.0) * 1e9:.6g}")) for st, w in states]
    return leaks, (sum(w for _, w in leaks) / len(leaks) if leaks else 0.0)


def cell(key: str, res: dict) -> list[str]:
    r = RECIPES[key]
    v = build(key)
    name = cell_name(key)
    pp = ports(key)
    ao = A.ALWAYS_ON.get(key, set())
    gnd = lambda pin: "KAGND" if pin in ao else "VGND"
    L = [f'  cell ("{name}") {{', f"    area : {v.area:.4f};", f'    cell_footprint : "{key.rsplit("_", 1)[0]}";']
    leaks, mean = leakage(res.get("leakage", []))
    if leaks:
        L.append(f"    cell_leakage_power : {mean:.6g};")
    for st, w in leaks:
        when = _when(st) if key not in A.FLOP else _when({"CLK": 0, "Q": st["q"]})
        L += ["    leakage_power () {", f"      value : {w:.6g};"] + ([f'      when : "{when}";'] if when else []) + ["    }"]
    if r["kind"] == "tap":
        L.append("    is_physical_only : true;")   # wells and ties only
    if r["kind"] == "fill":
        L += ["    dont_touch : true;", "    is_physical_only : true;"]
    if key in A.FLOP and A.FLOP[key].get("retention"):
        L.append(f'    retention_cell : "{key}";')
    for p in pp:
        if p in PG:
            L += [f'    pg_pin ("{p}") {{', f'      pg_type : "{PG[p]}";', f'      voltage_name : "{p}";']
            if p == "VPWR":
                L.append('      related_bias_pin : "VPB";')
            if p == "VGND":
                L.append('      related_bias_pin : "VNB";')
            L.append("    }")
    if key in A.FLOP:
        for q, qn, clk, nxt in A.FLOP[key]["ff"]:
            L += [f'    ff ("{q}", "{qn}") {{', f'      clocked_on : "{clk}";', f'      next_state : "{nxt}";', "    }"]
    cons = {}
    for cst in res.get("constraints", []):
        cons.setdefault(cst["pin"], []).append(cst)
    for p in r.get("inputs", []):
        L += [f'    pin ("{p}") {{', '      direction : "input";', f"      capacitance : {res['caps'][p] * 1e12:.6g};",
              f'      related_power_pin : "VPWR";', f'      related_ground_pin : "{gnd(p)}";', "      max_transition : 1.5;"]
        if key in A.FLOP and p == "CLK":
            L.append("      clock : true;")
            t = res["clock"][next(iter(res["clock"]))]
            L += ["      internal_power () {"]
            for e in ("rise", "fall"):
                vals = ", ".join(f"{x * 1e12:.6g}" for x in t[f"clk_{e}_power"])
                L += [f'        {e}_power ("power_5") {{', f'          index_1 ("{_l(A.SLEWS, 1e9)}");',
                      f'          values ("{vals}");', "        }"]
            L.append("      }")
        if key == "bpsdrff_1" and p in ("SAVE", "RESTORE"):
            L.append(f'      retention_pin ({p.lower()}, "1");')
        if key == "sdrff_1" and p in ("SAVE", "RESTORE"):
            L.append(f'      retention_pin ({p.lower()}, "1");')
        for cst in cons.get(p, []):
            edge = "rise" if cst["v"] else "fall"
            for kind in ("setup", "hold"):
                L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_rising;",
                      f'        {edge}_constraint ("constraint_1x1") {{',
                      f'          index_1 ("{A.CONSTRAINT_SLEW * 1e9:g}");', f'          index_2 ("{A.CONSTRAINT_SLEW * 1e9:g}");',
                      f'          values ("{cst[kind] * 1e9:.6g}");', "        }", "      }"]
        L.append("    }")
    for y in r.get("outputs", []):
        L += [f'    pin ("{y}") {{', '      direction : "output";', f'      related_power_pin : "VPWR";',
              f'      related_ground_pin : "{gnd(y)}";', f"      max_capacitance : {A.loads(key)[-1] * 1e12:.6g};",
              "      max_transition : 1.5;"]
        if key in A.FLOP:
            L.append(f'      function : "{A.FLOP[key]["function"][y]}";')
            t = res["clock"][y]
            L += _power(t, key, 6, "CLK")
            L += ["      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;",
                  "        timing_sense : non_unate;"] + _timing_tables(t, key, 8) + ["      }"]
        else:
            f = A.FUNCTION[key][y]
            L.append(f'      function : "{f}";')
            for arc, t in zip(res["arcs"], res["tables"]):
                a, yy, sense, side, split = arc
                if yy != y:
                    continue
                L += _power(t, key, 6, a)[:-1] + ([f'        when : "{_when(side)}";'] if split else []) + ["      }"]
                L += ["      timing () {", f'        related_pin : "{a}";', f"        timing_sense : {sense};"]
                if split:
                    L += [f'        when : "{_when(side)}";', f'        sdf_cond : "{_when(side)}";']
                L += _timing_tables(t, key, 8) + ["      }"]
        L.append("    }")
    return L + ["  }"]


def library(c: str, results: dict) -> str:
    L = header(c)
    for key in RECIPES:
        L += cell(key, results[key])
    return "\n".join(L + ["}"]) + "\n"
