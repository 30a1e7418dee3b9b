# netgen setup for zipret7t: the kit's own setup, then tighter w and l tolerances on the three
# devices the cells use. The kit allows 1 % on w, which lets a 5 nm error through on any device
# wider than 0.5 um; the generator draws every width on the 5 nm grid and the schematic states it
# exactly, so the two agree to round-off and 0.01 % is ample (5 nm is 0.16 % of the widest merged
# device, 3.16 um).
source $::env(ZIPRET_KIT_NETGEN_SETUP)
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    if {[lsearch $cells1 $dev] >= 0} { property "-circuit1 $dev" tolerance {w 0.0001} {l 0.0001} }
    if {[lsearch $cells2 $dev] >= 0} { property "-circuit2 $dev" tolerance {w 0.0001} {l 0.0001} }
}
