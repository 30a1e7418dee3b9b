# OpenROAD: floorplan, power, place, route and write the block. Env (set by zipret.block.flow):
# TECH_LEF SITE_LEF CELL_LEF TRACKS LIBERTY (may be empty) VERILOG TOP OUT SITE
# CORE_W CORE_ROWS MARGIN_X MARGIN_Y TAP_DIST KAGND_Y KAGND_W THREADS FLOPS
proc stage {name} {
    global t_stage
    set now [clock milliseconds]
    if {[info exists t_stage]} { puts [format "ZIPRET_STAGE %s %.2f" [lindex $t_stage 0] [expr {($now - [lindex $t_stage 1]) / 1000.0}]] }
    set t_stage [list $name $now]
}
proc um {x} { return [expr {round($x * 1000)}] }

stage read
set_thread_count $env(THREADS)
read_lef $env(TECH_LEF)
read_lef $env(SITE_LEF)
read_lef $env(CELL_LEF)
if {$env(LIBERTY) ne ""} { foreach f $env(LIBERTY) { read_liberty $f } }
read_verilog $env(VERILOG)
link_design $env(TOP)

stage floorplan
set rh 2.38
set mx $env(MARGIN_X)
set my $env(MARGIN_Y)
set cw $env(CORE_W)
set ch [expr {$env(CORE_ROWS) * $rh}]
initialize_floorplan -site $env(SITE) -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
source $env(TRACKS)
# lib/zipret7t.tracks covers li1-met3 (what the cells use); met4/met5 take the kit's sky130hd pitches
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
set block [ord::get_db_block]
set rows [$block getRows]
# the flops are wider than the tap pitch: a column of them, fixed before tapcell, one per
# FLOPS row (each "inst row" pair); tapcell then leaves their sites alone (they carry own taps)
# a tap_1 endcap closes every row end (no cell's p-diffusion at a bare n-well edge): the flops
# start one endcap in
set tapw [[[ord::get_db] findMaster zipret7t__tap_1] getWidth]
foreach {name r} $env(FLOPS) {
    set inst [$block findInst $name]
    set row [lindex $rows $r]
    set o [$row getOrigin]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $o 0] + $tapw}] [lindex $o 1]
    $inst setPlacementStatus FIRM
}
tapcell -distance $env(TAP_DIST) -tapcell_master zipret7t__tap_1 -tap_prefix TAP_ \
    -endcap_master zipret7t__tap_1 -endcap_prefix END_

stage pdn
# supplies: VPWR/VGND switched rails; KAGND the always-on ground (well taps and VNB tie to it)
foreach {n type} {VPWR POWER VGND GROUND KAGND GROUND} {
    set net [odb::dbNet_create $block $n]
    $net setSpecial
    $net setSigType $type
    set bt [odb::dbBTerm_create $net $n]
    $bt setIoType INOUT
    $bt setSigType $type
}
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net KAGND -pin_pattern {^KAGND$} -ground
add_global_connection -net KAGND -pin_pattern {^VNB$}
global_connect
source $env(PDN_TCL)

stage place
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1
global_placement -density $env(DENSITY) -pad_left 1 -pad_right 1
detailed_placement
optimize_mirroring
check_placement -verbose

stage groute
set_routing_layers -signal met1-met4
global_route -allow_congestion -verbose
stage droute
detailed_route -output_drc $env(OUT)/droute_drc.rpt \
    -save_guide_updates -verbose 1 -droute_end_iter $env(DRT_ITERS) -or_seed $env(DRT_SEED)
stage finish
# every supply pin of every instance reaches the grid (KAGND through the met3 band stripes)
foreach n {VPWR VGND KAGND} {
    if {[catch {check_power_grid -net $n} msg]} { puts "ZIPRET_PG $n open: $msg" } else { puts "ZIPRET_PG $n connected" }
}
filler_placement -prefix FILL_ {zipret7t__fill_4 zipret7t__fill_2 zipret7t__fill_1}
check_placement -verbose
# utilisation before filler: logic cells, and logic + taps/endcaps, over the core
set core [$block getCoreArea]
set logic 0
set taps 0
foreach inst [$block getInsts] {
    set mm [$inst getMaster]
    set a [expr {double([$mm getWidth]) * [$mm getHeight]}]
    switch -- [$mm getType] {
        CORE_SPACER {}
        CORE_WELLTAP - ENDCAP - ENDCAP_PRE - ENDCAP_POST { set taps [expr {$taps + $a}] }
        default { set logic [expr {$logic + $a}] }
    }
}
set ca [expr {double([$core dx]) * [$core dy]}]
puts [format "ZIPRET_UTIL %.4f %.4f" [expr {$logic / $ca}] [expr {($logic + $taps) / $ca}]]
write_def $env(OUT)/$env(TOP).def
write_verilog $env(OUT)/$env(TOP).routed.v
write_verilog -include_pwr_gnd $env(OUT)/$env(TOP).pg.v
# parasitics for OpenSTA, from the routed wires (sky130hd RC patterns: same tech LEF stack)
extract_parasitics -ext_model_file $env(RCX_RULES)
write_spef $env(OUT)/$env(TOP).spef
write_db $env(OUT)/$env(TOP).odb
set die [$block getDieArea]
puts "ZIPRET_DIE [$die dx] [$die dy]"
puts "ZIPRET_CORE [$core dx] [$core dy]"
foreach inst [$block getInsts] { puts "ZIPRET_INST [[$inst getMaster] getName] [$inst getName]" }
stage done
puts "ZIPRET_STAGE done 0"
