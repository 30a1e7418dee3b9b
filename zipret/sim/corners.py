"""Process/voltage/temperature points, named like the kit's Liberty corners."""
CORNERS = {
    "tt_025C_1v80": ("tt", 1.80, 25.0),
    "ss_100C_1v60": ("ss", 1.60, 100.0),
    "ff_n40C_1v95": ("ff", 1.95, -40.0),
    "tt_n40C_1v80": ("tt", 1.80, -40.0),
    "tt_125C_1v80": ("tt", 1.80, 125.0),
    "ss_n40C_1v60": ("ss", 1.60, -40.0),
    "ss_125C_1v60": ("ss", 1.60, 125.0),
    "tt_027C_1v80": ("tt", 1.80, 27.0),
    "ss_027C_1v60": ("ss", 1.60, 27.0),
}
# functional sign-off of every cell after extraction: tt and ss
SIGNOFF = ("tt_025C_1v80", "ss_100C_1v60")
# the Liberty files (lib/zipret7t__<corner>.lib), each characterized and checked on its own
LIBERTY = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_n40C_1v80", "tt_125C_1v80")


def corner(name: str):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]
