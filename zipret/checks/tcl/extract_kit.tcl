# Extract one kit cell (comparison only) from the kit's GDS, read where it lies. Env: GDS, TOP, OUT
gds readonly true
gds read $env(GDS)
load $env(TOP)
select top cell
extract path [file dirname $env(OUT)]
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -p [file dirname $env(OUT)] -o $env(OUT)
quit -noprompt
