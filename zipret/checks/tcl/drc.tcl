# Magic full-style DRC of one top cell. Env: GDS, TOP, REPORT.
gds read $env(GDS)
load $env(TOP)
select top cell
flatten $env(TOP)_flat
load $env(TOP)_flat
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set f [open $env(REPORT) w]
puts $f "total $n"
foreach {why boxes} [drc listall why] {
    puts $f "rule: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 4] { puts $f "  $b" }
}
close $f
quit -noprompt
