"""The voltage gates of the benches: one definition each, shared by every bench that reads a node.

A logic value is read only when it is clearly on one side: within LOGIC of its rail (20 % of VDD,
the usual digital noise margin); anything between is "x" and never matches a model's 0 or 1."""
LOGIC = 0.20        # a logic 0 below 20 % of VDD, a 1 above 80 %
TIE = 0.05          # tie cells are DC levels: within 5 % of their rail
STATE = 0.10        # a held state (leakage op, Q before sleep) within 10 % of its rail
STILL = 0.10        # a Q "stays still" when it moves less than 10 % of VDD in the shift window
TOGGLES = 0.80      # the mux-scan reference's Q "toggles" when it swings more than 80 % of VDD
VGND_OFF = 0.90     # the footer was off: the virtual ground rose above 90 % of VDD in sleep


def level(v: float, vdd: float, tol: float = LOGIC) -> str:
    """'1' above (1 - tol) VDD, '0' below tol VDD, else 'x'."""
    return "1" if v > (1 - tol) * vdd else "0" if v < tol * vdd else "x"


def holds(v: float, value: int, vdd: float, tol: float = STATE) -> bool:
    """A node holds a state when it sits within tol VDD of that state's rail."""
    return abs(v - value * vdd) < tol * vdd


def still(swing: float, vdd: float) -> bool:
    return swing < STILL * vdd


def toggles(swing: float, vdd: float) -> bool:
    return swing > TOGGLES * vdd


def footer_off(vgnd: float, vdd: float) -> bool:
    return vgnd > VGND_OFF * vdd
