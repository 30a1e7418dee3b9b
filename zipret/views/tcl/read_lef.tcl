# OpenROAD reads the kit's sky130hd tech LEF (where it lies), our SITE fragment and cell LEF.
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)
set lib [lindex [[ord::get_db] getLibs] end]
puts "ZIPRET_MASTERS [llength [$lib getMasters]]"
foreach m [$lib getMasters] { puts "ZIPRET_MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]" }
exit
