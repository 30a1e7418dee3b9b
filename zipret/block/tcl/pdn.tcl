# Power grid. A met2/met3 ring around the core carries VPWR, VGND and KAGND; its met2 sides are the
# block's supply pins. VPWR/VGND: met1 followpin rails ended on the ring (no via stack is dropped
# into the rows: the flops' met2/met3 and the KAGND band sit near the rails). KAGND: a met3 stripe
# on the cells' KAGND band in every row, ended on the ring at both ends. No met4 over the rows: the
# flops' pins climb to met3 (pin chimneys) and the block router reaches them from met4.
# Env: KAGND_Y KAGND_W (band centre/width in an R0 row), ROW_H.
set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power KAGND
define_pdn_grid -name core -voltage_domains CORE -pins {met2}
add_pdn_ring -grid core -layers {met3 met2} -widths $env(RING_W) -spacings $env(RING_S) \
    -core_offsets $env(RING_OFF) -nets {VPWR VGND KAGND}
add_pdn_stripe -grid core -layer met1 -width $env(RAIL_W) -followpins -extend_to_core_ring
# stripe offsets are to the stripe centre: R0 rows (even) have the band KAGND_Y above their
# bottom rail, MX rows (odd) KAGND_Y below their top rail
set h $env(ROW_H)
foreach y [list $env(KAGND_Y) [expr {2 * $h - $env(KAGND_Y)}]] {
    add_pdn_stripe -grid core -layer met3 -width $env(KAGND_W) -pitch [expr {2 * $h}] -offset $y \
        -nets KAGND -extend_to_core_ring
}
add_pdn_connect -grid core -layers {met1 met2}
add_pdn_connect -grid core -layers {met2 met3}
pdngen
