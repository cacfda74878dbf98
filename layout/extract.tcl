# Extraction of the drawn integ: a netlist for netgen, then one with wiring capacitance, and
# the nets of each isolated well's p-well and ring as Magic's extraction connects them
load integ
extract do local
extract all
ext2spice lvs
ext2spice -o integ_lvs.spice
ext2spice cthresh 0
ext2spice -o integ_magic.spice

# the net under a point of one layer, or an error where that layer is absent
proc net_at {x y layer} {
    box values [format %.3fum [expr {$x - 0.01}]] [format %.3fum [expr {$y - 0.01}]] \
        [format %.3fum [expr {$x + 0.01}]] [format %.3fum [expr {$y + 0.01}]]
    select clear
    select area $layer
    set nets [lsort -unique [getnode]]
    select clear
    if {[llength $nets] != 1} { error "no single $layer net at ($x, $y): '$nets'" }
    return [lindex $nets 0]
}
set wells [open integ_wells.txt r]
set nets [open integ_wellnets.txt w]
foreach line [split [string trim [read $wells]] "\n"] {
    lassign $line px py rx ry w l
    puts $nets "[net_at $px $py pwell] [net_at $rx $ry nwell] $w $l"
}
close $nets
close $wells
quit -noprompt
