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


def header(c: str) -> list[str]:
    proc, vdd, temp = corner(c)
    return [f"/* {LIB}: characterized by zipret.characterize with ngspice on Magic-extracted (C) netlists,",
            f"   sky130 combined models, section {proc}, {vdd} V, {temp} C. Delays 50 %-50 %, slews 20-80 %.",
            "   Internal energy = energy from VPWR+VPB over the event minus C_load VDD^2 / 2 (the kit's convention).",
            "   Setup/hold: bisection to 3 ps with a 10 % clk-to-output push-out, clock and data slew 0.1 ns,",
            "   4 fF on the outputs. Stimulus (the values move ~5 % with the history before the edge): a",
            "   setting edge at 1 ns, the clock high 3 ns; side inputs and the pin's prior value from 3 ns;",
            "   the measured edge at 8 ns; a setup's pin goes back 2 ns after the edge, a hold's pin takes",
            "   its captured value 2 ns before it (each longer by a negative setup or hold).",
            "   Transients: one instance a point; ngspice trtol 0.1, reltol 3e-5, time step at most 50 ps",
            "   (checked on buf_2: delays and transitions within 1 % of a 0.25 ps step).",
            "   Setup/hold of D, SI and SE: the worst (largest) over their side cases, every combination of",
            "   the other two (SAVE = RESTORE = 0) in which the pin decides an output that then changes; the",
            "   case is named beside each value. rise_constraint / fall_constraint: the pin's own transition.",
            "   An input with several sensitising states of the other inputs has an arc for each (`when`).",
            "   A flop's CLK energy: an internal_power a state of D, SI and SE (its `when`; SAVE = RESTORE = 0,",
            "   not named: they act with the clock stopped), each measured in that state alone, every output",
            "   still, the retained copy (which no pin names) at the worse of its two values for each edge;",
            "   the `when`s cover every state. The state-less group after them is 0: Liberty tools use",
            "   it in no state (none is left uncovered), and OpenSTA adds it to the conditional ones.",
            "   Pin capacitance: the worst over the states of the other inputs in which the pin is used (a",
            "   flop's: SAVE = RESTORE = 0; for SAVE and RESTORE, CLK = 1 and the other of the two 0), each",
            "   from the operating point of that state (SAVE and RESTORE: after edges and a save pulse that",
            "   set the retained copy and the latches, each at 0 and 1, the worst); the state named beside it.",
            "   Leakage: each state as its `when` (a flop's set by clock edges, then the clock low; its",
            "   retained copy, which no pin names, at the worse of its two values);",
            "   cell_leakage_power is the mean of the listed states.",
            "   min_pulse_width (CLK): rise_constraint the shortest high pulse, fall_constraint the shortest",
            "   low, with which every clock arc's output still captures within the 10 % push-out; 0.166667",
            "   (the 0.1 ns slew / 0.6) is the shortest full-swing pulse at that slew: the cell captures with it.",
            "   Retention sequence (flops with retention_cell): stop the clock high; pulse SAVE, falling no",
            "   sooner than SAVE's hold_rising fall_constraint after the last CLK rise; switch VGND off and",
            "   on (KAGND, the backup ground, stays); pulse RESTORE with the clock still high, rising no later",
            "   than RESTORE's setup_falling rise_constraint before the clock resumes (CLK falls) and falling",
            "   no later than CLK falls; SE = 0 throughout. Liberty cannot say that SAVE and RESTORE act only",
            "   with the clock stopped, or that Q is not valid while VGND is off (power_down_function).",
            "   Not modelled by the ff groups: bpsdrff_1's Q takes the main latch's value when SE falls with",
            "   CLK high (given as the SE -> Q arc, when CLK; SE rising leaves Q), and its SQ follows the main",
            "   latch's last value when SAVE rises with CLK low and SE = 0 (no arc). */",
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
            "  lu_table_template (mpw_1) {", "    variable_1 : related_pin_transition;",
            '    index_1 ("1");', "  }",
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


def _c1x1(edge, value, comment):
    v = A.CONSTRAINT_SLEW * 1e9
    return [f"        /* {comment} */", f'        {edge}_constraint ("constraint_1x1") {{',
            f'          index_1 ("{v:g}");', f'          index_2 ("{v:g}");',
            f'          values ("{value * 1e9:.6g}");', "        }"]


def _state(values: dict) -> str:
    """A state for a comment: 'A=0, B=1' in pin order."""
    return ", ".join(f"{p}={v}" for p, v in sorted(values.items()))


def _case(w: dict) -> str:
    return f"worst of {w['of']} cases: {_state(w['side'])} ({w['output']})"


def constraint_groups(csts: list) -> list[str]:
    """One setup_rising and one hold_rising group of a pin from its (pin, v) results. Liberty names a
    constraint by the constrained pin's transition: a setup of v = 1 is the pin rising before the
    edge (rise_constraint); a hold of v = 1 is the pin falling after it (fall_constraint)."""
    L = []
    for kind in ("setup", "hold"):
        L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_rising;"]
        for edge in ("rise", "fall"):
            v = int(edge == "rise") if kind == "setup" else int(edge == "fall")
            w = next(c[kind] for c in csts if c["v"] == v)
            L += _c1x1(edge, w["value"], _case(w))
        L.append("      }")
    return L


# The clock pin's state-less internal_power group. In Liberty it is the default: a tool that
# evaluates `when`s uses it in the states no `when` covers, and clock_states covers every state of
# D, SI and SE, so it applies in none. OpenSTA does not read it as a default: it adds a state-less
# input group, with duty 1, to the conditional ones (power/Power.cc, findInputInternalPower; checked
# with OpenSTA 3.1.0 on this library), so any energy here would be charged on top of every state's.
# Hence 0: what both readings give for a state the `when`s cover, which is every state.
DEFAULT_CLOCK_ENERGY = 0.0


def _power_5(edge, values, ind):
    p = " " * ind
    return [f'{p}{edge}_power ("power_5") {{', f'{p}  index_1 ("{_l(A.SLEWS, 1e9)}");',
            f'{p}  values ("{", ".join(f"{x * 1e12:.6g}" for x in values)}");', f"{p}}}"]


def clock_power(states: list) -> list[str]:
    """A flop clock pin's internal_power groups: one a state of measure.clock_energy (its `when`),
    each the energy measured in that state alone, then the state-less default
    (DEFAULT_CLOCK_ENERGY)."""
    L = []
    for st, e in states:
        L += ["      internal_power () {", f'        when : "{A.when(st)}";']
        for edge in ("rise", "fall"):
            L += _power_5(edge, e[edge], 8)
        L.append("      }")
    L += ["      internal_power () {",
          "        /* the default: no state falls to it (the `when`s above cover every state), and OpenSTA adds it to them */"]
    for edge in ("rise", "fall"):
        L += _power_5(edge, [DEFAULT_CLOCK_ENERGY] * len(A.SLEWS), 8)
    return L + ["      }"]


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
        when = A.when(st)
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
    ret = res.get("retention", {})
    for p in r.get("inputs", []):
        cap = res["caps"][p]
        st = _state(cap["state"]) or "none"
        L += [f'    pin ("{p}") {{', '      direction : "input";',
              f"      /* worst of {cap['of']} states of the other inputs: {st} */",
              f"      capacitance : {cap['value'] * 1e12:.6g};",
              f'      related_power_pin : "VPWR";', f'      related_ground_pin : "{gnd(p)}";', "      max_transition : 1.5;"]
        if key in A.FLOP and p == "CLK":
            L.append("      clock : true;")
            L += clock_power(res["clock_energy"])
            pw = res["pulse"]
            L += ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
            for e, kind in (("rise", "high"), ("fall", "low")):
                w = pw[kind]
                L += [f"        /* {kind} pulse; worst: {w['output']} = {w['want']} */",
                      f'        {e}_constraint ("mpw_1") {{', f'          index_1 ("{A.CONSTRAINT_SLEW * 1e9:g}");',
                      f'          values ("{w["value"] * 1e9:.6g}");', "        }"]
            L.append("      }")
        if key in A.FLOP and p in ("SAVE", "RESTORE"):
            L.append(f'      retention_pin ({p.lower()}, "1");')
        if p == "SAVE" and ret:
            L += ["      timing () {", '        related_pin : "CLK";', "        timing_type : hold_rising;"]
            L += _c1x1("fall", ret["save_hold"], "SAVE falls this long after the last CLK rise (the value kept)")
            L.append("      }")
        if p == "RESTORE" and ret:
            L += ["      timing () {", '        related_pin : "CLK";', "        timing_type : setup_falling;"]
            L += _c1x1("rise", ret["restore_setup"], "RESTORE rises this long before CLK falls (Q keeps the restored value)")
            L.append("      }")
        if p in cons:
            L += constraint_groups(cons[p])
        L.append("    }")
    for y in r.get("outputs", []):
        L += [f'    pin ("{y}") {{', '      direction : "output";', f'      related_power_pin : "VPWR";',
              f'      related_ground_pin : "{gnd(y)}";', f'      power_down_function : "!VPWR + {gnd(y)}";',
              f"      max_capacitance : {A.loads(key)[-1] * 1e12:.6g};", "      max_transition : 1.5;"]
        if key in A.FLOP:
            L.append(f'      function : "{A.FLOP[key]["function"][y]}";')
            t = res["clock"][y]
            L += _power(t, key, 6, "CLK")
            L += ["      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;",
                  "        timing_sense : non_unate;"] + _timing_tables(t, key, 8) + ["      }"]
            if y == "Q" and "se_fall" in res:
                # measured from SE falling with CLK high (SE rising leaves Q): see the header
                L += ["      timing () {", '        related_pin : "SE";', "        timing_sense : non_unate;",
                      f'        when : "{A.SE_FALL_WHEN}";', f'        sdf_cond : "{A.SE_FALL_WHEN}";']
                t = res["se_fall"]
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L.append(f"        /* the worst over D and SI when SE falls; at (1, 1): {_state(t['vector'][name])} */")
                    L += _table(name, "delay_5x5", A.SLEWS, A.loads(key), t[name], 1e9, 8)
                L.append("      }")
        else:
            f = A.FUNCTION[key][y]
            L.append(f'      function : "{f}";')
            for arc, t in zip(res["arcs"], res["tables"]):
                a, yy, sense, side, split = arc
                if yy != y:
                    continue
                L += _power(t, key, 6, a)[:-1] + ([f'        when : "{A.when(side)}";'] if split else []) + ["      }"]
                L += ["      timing () {", f'        related_pin : "{a}";', f"        timing_sense : {sense};"]
                if split:
                    L += [f'        when : "{A.when(side)}";', f'        sdf_cond : "{A.when(side)}";']
                L += _timing_tables(t, key, 8) + ["      }"]
        L.append("    }")
    return L + ["  }"]


def library(c: str, results: dict) -> str:
    L = header(c)
    for key in RECIPES:
        L += cell(key, results[key])
    return "\n".join(L + ["}"]) + "\n"
