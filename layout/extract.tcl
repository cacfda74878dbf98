# Extraction of the drawn integ: a netlist for netgen, then one with wiring capacitance
load integ
extract do local
extract all
ext2spice lvs
ext2spice -o integ_lvs.spice
ext2spice cthresh 0
ext2spice -o integ_magic.spice
quit -noprompt
