# Magic extraction of one cell from its GDS. Env: GDS, TOP, OUT, MODE (lvs | rc)
gds read $env(GDS)
load $env(TOP)
select top cell
extract path [file dirname $env(OUT)]
extract all
if {$env(MODE) eq "lvs"} {
    ext2spice lvs
} else {
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
}
ext2spice -p [file dirname $env(OUT)] -o $env(OUT)
quit -noprompt
