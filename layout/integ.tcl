# Compensated integrator core integ: P1, negres, the R0 bank, rzero and the MIM, drawn flat.
# Run in build/layout with the kit's magicrc. It writes integ.mag, integ.gds and integ_wells.txt.

# SIZES (um, from the leaf netlists)
set bias_n_w 38;   set bias_n_l 4;   set bias_n_ng 4     ;# M11-M13
set bias_p_w 54;   set bias_p_l 4;   set bias_p_ng 12    ;# M9, M10
set cap_w 10;      set cap_l 10;     set cap_ng 18       ;# MC9, P9's bypass to VDD, two rows
set loop_n_w 7;    set loop_n_l 1                        ;# M1, M2
set loop_p_w 21;   set loop_p_l 1;   set loop_p_ng 4     ;# M3, M4
set out_p_w 20;    set out_p_l 1                         ;# P1 M5, M6
set out_n_w 7;     set out_n_l 1                         ;# P1 M7, M8
set neg_p_w 2.5;   set neg_n_w 0.875                     ;# negres unit fingers of M5-M8, l as P1
set neg_ratio 8
set switch_l 0.45                                        ;# R0 switch k is 2^k um wide
set r_unit_l 2551;   set r_w 0.5                         ;# R0 bit 0 length; bit k is R_unit/2^k
set r_strips 64                                          ;# unit strips in bit 0
set mt_w 152;      set mt_l 0.45;    set mt_ng 16        ;# rzero MT, an even finger count
set md_w 10.5;     set md_l 2;       set md_ng 2         ;# rzero MD
set mb_w 9.5;      set mb_l 4                            ;# rzero MB
set cap_side 63.1
set cc4_side 5.15                                        ;# CC4, 40 fF from D4 to VDD

# Matched pairs are split into pair units (two fingers round a shared drain), so that A and B
# can be interleaved with sources between them.
set unit_pairs 2                                         ;# pair units per device in the 1:1 rows

# HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# straight wire, horizontal or vertical
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# via stack; 0.38 um pads keep the minimum metal area
proc via {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pitch {l} { return [expr {$l + 0.38}] }
proc span {nf l} { return [expr {$nf * [pitch $l] + 0.3}] }
# source or drain column i, gate i
proc column {x0 l i} { return [expr {$x0 + 0.15 + $i * [pitch $l]}] }
proc gate {x0 l i} { return [expr {$x0 + 0.34 + $l / 2.0 + $i * [pitch $l]}] }

# A finger row from the kit's generator, flattened in place, its active area from (x0, y0).
# NMOS rows take their gate contacts on top and PMOS rows below, so that the other side is
# free for the tap that their sources run to.
proc fingers {name type x0 y0 w l nf} {
    if {$type eq "nmos"} {
        set params [list topc 1 botc 0]
        set dx 0; set dy 0.18
    } else {
        set params [list topc 0 botc 1]
        set dx 0.62; set dy 0.62
    }
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf guard 0 doports 0 {*}$params]
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to [um [expr {$x0 - $dx}]] [um [expr {$y0 - $dy}]]
    select clear
    flatten -doinplace $name
}

# gate contact row
proc gate_row {type y0 w} {
    if {$type eq "nmos"} { return [expr {$y0 + $w + 0.22}] }
    return [expr {$y0 - 0.22}]
}

# tap strip with its Metal1 rail
proc tap {type x1 x2 y} {
    if {$type eq "p"} { set diff hvpsd; set cont hvpsc } else { set diff hvnsd; set cont hvnsc }
    rect $cont $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $diff [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect m1 [expr {$x1 - 0.07}] [expr {$y - 0.3}] [expr {$x2 + 0.07}] [expr {$y + 0.3}]
}

proc per {total parts} { return [expr {double($total) / $parts}] }
# The generator rounds a finger width up to 10 nm (0.875 um becomes 0.88 um).
proc drawn {w} { return [expr {ceil($w * 100 - 1e-6) / 100.0}] }

# sources to the tap rail
proc to_rail {x0 y0 w l columns y_rail} {
    foreach i $columns {
        set x [column $x0 $l $i]
        if {$y_rail < $y0} {
            rect m1 [expr {$x - 0.15}] $y_rail [expr {$x + 0.15}] [expr {$y0 + 0.1}]
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$y0 + $w - 0.1}] [expr {$x + 0.15}] $y_rail
        }
    }
}

# dummy gates to their outer columns
proc tie {type x0 y0 w l pairs} {
    set g [gate_row $type $y0 $w]
    foreach {i c} $pairs {
        set side [expr {$c > $i ? 1 : -1}]
        set x [expr {[column $x0 $l $c] + 0.15 * $side}]
        set xg [expr {[gate $x0 $l $i] - min(0.2, [pitch $l] / 2 - 0.33) * $side}]
        if {$type eq "nmos"} {
            rect m1 $x [expr {$y0 + $w - 0.3}] $xg [expr {$g + 0.105}]
        } else {
            rect m1 $x [expr {$g - 0.105}] $xg [expr {$y0 + 0.3}]
        }
        set xm [gate $x0 $l $i]
        set out [expr {$type eq "nmos" ? 0.55 : -0.55}]
        rect m2 [expr {$xm - 0.1}] [expr {$g - 0.145}] [expr {$xm + 0.1}] [expr {$g + $out}]
    }
}
proc tie_dummies {type x0 y0 w l nf} {
    tie $type $x0 $y0 $w $l [list 0 0 [expr {$nf - 1}] $nf]
}

# Via2 onto a gate contact. The generator's Metal2 pad is below the minimum area for short
# gates, so it is lengthened away from the fingers rather than widened towards them.
proc gate_via {type x0 y0 w l i} {
    set x [gate $x0 $l $i]
    set y [gate_row $type $y0 $w]
    set out [expr {$type eq "nmos" ? 0.55 : -0.55}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + $out}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# Metal3 gate strap
proc gate_strap {type x0 y0 w l first last x1 x2} {
    set y [gate_row $type $y0 $w]
    wire m3 $x1 $y $x2 $y 0.38
    for {set i $first} {$i <= $last} {incr i} { gate_via $type $x0 $y0 $w $l $i }
}

# drain to gate strap
proc diode {type x0 y0 w l i} {
    set x [column $x0 $l $i]
    set g [gate_row $type $y0 $w]
    set y [expr {$type eq "nmos" ? $y0 + $w - 0.3 : $y0 + 0.3}]
    via $x $y 2 3
    wire m3 $x $y $x $g 0.38
}

# drains to a Metal3 track
proc drains {x0 l columns y} {
    foreach i $columns { via [column $x0 $l $i] $y 2 3 }
}

# Pair-unit order of a row: the device of each drain column, columns 2, 4 and so on.
proc pattern {unit count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result {*}$unit }
    return $result
}

proc drains_of {order d} {
    set result {}
    foreach name $order index [lsearch -all $order *] {
        if {$name eq $d} { lappend result [expr {2 * $index + 2}] }
    }
    return $result
}

# odd columns and both ends
proc sources {nf} {
    set result [list 0 $nf]
    for {set i 1} {$i < $nf} {incr i 2} { lappend result $i }
    return $result
}

# isolated p-well round the box: NBL under the box and its n-well ring. The ring's contact
# line leaves a thick-oxide band of 0.85 um at the corners, so each ring is listed for a
# wider THKOX mask hint in the flat cell (TGO.f).
proc isolated {x1 y1 x2 y2} {
    global rings drawing
    rect pwell $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::hvdeep_nwell_draw
    lappend rings($drawing) [list $x1 $y1 $x2 $y2]
}

# CONVEYOR
# One CCCII+ core in its own cell. Rows from the bottom: NMOS bias (M11-M13), the loop
# NMOS M1 and M2 each in an isolated p-well beside the NMOS output mirror, the loop PMOS M3
# and M4 each in a well on its source beside the PMOS output mirror, PMOS bias (M9, M10).
# Gate contacts of the middle rows face each other across one channel, which carries D2 and
# D4. G1 and G3 rise between the isolated wells; P9, Z and the supplies right of the mirrors.
proc conveyor {name kind} {
    foreach v {bias_n_w bias_n_l bias_n_ng bias_p_w bias_p_l bias_p_ng loop_n_w loop_n_l
               loop_p_w loop_p_l loop_p_ng out_p_w out_p_l out_n_w out_n_l neg_p_w neg_n_w
               neg_ratio unit_pairs cap_w cap_l cap_ng cc4_side drawing at} { global $v }
    set drawing $name
    load $name
    box values 0 0 0 0

    # rows and channel
    set w_e [per $bias_n_w $bias_n_ng]
    set w_c [per $loop_n_w 2]
    set w_b [per $loop_p_w $loop_p_ng]
    set w_a [per $bias_p_w $bias_p_ng]
    set ye 2.0
    set yc [expr {$ye + $w_e + 4.4}]
    set box_top [expr {$yc + $w_c + 1.4}]
    set y_d2 [expr {$box_top + 0.7}]
    set y_d4 [expr {$box_top + 1.3}]
    set yb [expr {$box_top + 3.3}]
    set y_tc [expr {$yc - 0.9}]
    if {$kind eq "p1"} {
        set units [expr {2 * $unit_pairs}]
        set widths [list [per $out_p_w $units] [per $out_n_w $units]]
    } else {
        set widths [list $neg_p_w [drawn $neg_n_w]]
    }
    set ya [expr {$yb + max($w_b, [lindex $widths 0]) + 4.3}]

    # nmos bias
    set l $bias_n_l; set w $w_e; set y0 $ye
    set order [pattern {A B C C B A} [expr {$bias_n_ng / 4}]]
    set nf [expr {2 * [llength $order] + 2}]
    set x0 1.0
    fingers mbn nmos $x0 $y0 $w $l $nf
    tap p [expr {$x0 + 0.07}] [expr {$x0 + [span $nf $l] - 0.07}] 1.0
    to_rail $x0 $y0 $w $l [sources $nf] 1.0
    tie_dummies nmos $x0 $y0 $w $l $nf
    foreach i [drains_of $order A] { diode nmos $x0 $y0 $w $l $i }
    set g3 [drains_of $order B]; set p9 [drains_of $order C]
    set y_g3e [expr {$y0 + 3.0}]; set y_p9 [expr {$y0 + 6.0}]
    drains $x0 $l $g3 $y_g3e
    drains $x0 $l $p9 $y_p9
    set right [expr {$x0 + [span $nf $l]}]
    gate_strap nmos $x0 $y0 $w $l 1 [expr {$nf - 2}] [gate $x0 $l 1] $right
    set at(iss) [gate_row nmos $y0 $w]
    set at(iss_end) $right

    # loop NMOS in isolated p-wells: M1 (Y) and M2 (X)
    set l $loop_n_l; set w $w_c; set y0 $yc; set nf 4
    set x1 4.0; set x2 [expr {$x1 + [span $nf $l] + 6.4}]
    foreach x0 [list $x1 $x2] m {mn1 mn2} {
        fingers $m nmos $x0 $y0 $w $l $nf
        isolated [expr {$x0 - 1.6}] [expr {$y0 - 2.5}] [expr {$x0 + [span $nf $l] + 1.6}] $box_top
        tap p [expr {$x0 + 0.07}] [expr {$x0 + [span $nf $l] - 0.07}] $y_tc
        to_rail $x0 $y0 $w $l {0 1 3 4} $y_tc
        tie_dummies nmos $x0 $y0 $w $l $nf
    }
    diode nmos $x1 $y0 $w $l 2
    set y_g1 [gate_row nmos $y0 $w]
    set x_g3 [expr {($x1 + [span $nf $l] + $x2) / 2.0}]
    set x_g1 [expr {$x_g3 + 1.0}]
    gate_strap nmos $x1 $y0 $w $l 1 2 [gate $x1 $l 1] [gate $x2 $l 2]
    gate_strap nmos $x2 $y0 $w $l 1 2 [gate $x2 $l 1] [gate $x2 $l 2]
    wire m1 [expr {$x1 + [span $nf $l] + 1.63}] [expr {$y0 + 1.0}] [expr {$x2 - 1.63}] [expr {$y0 + 1.0}]
    set x_d2 [column $x2 $l 2]
    via $x_d2 [expr {$y0 + $w / 2}] 2 4
    wire m4 $x_d2 [expr {$y0 + $w / 2}] $x_d2 $y_d2
    set x_ring [expr {$x2 + [span $nf $l] + 1.63}]
    set xo [format %.2f [expr {$x_ring + 2.35}]]

    # loop PMOS, each in a well on its source: M3 (Y) and M4 (X). Both rows grow to the left,
    # so that M4's last drain stays above D2's riser and D4 leaves where it did.
    set l $loop_p_l; set w $w_b; set y0 $yb; set nf [expr {$loop_p_ng + 2}]
    set shift [expr {[span $nf $l] - [span 4 $loop_n_l]}]
    set x3 [expr {$x1 - $shift}]; set x4 [expr {$x2 - $shift}]
    set rail [expr {$y0 + $w + 0.9}]
    set loop_drains {}
    for {set i 2} {$i < $nf} {incr i 2} { lappend loop_drains $i }
    foreach x0 [list $x3 $x4] m {mp3 mp4} {
        fingers $m pmos $x0 $y0 $w $l $nf
        rect nwell [expr {$x0 - 0.62}] [expr {$y0 - 0.62}] [expr {$x0 + [span $nf $l] + 0.62}] [expr {$rail + 0.84}]
        tap n [expr {$x0 + 0.07}] [expr {$x0 + [span $nf $l] - 0.07}] $rail
        to_rail $x0 $y0 $w $l [sources $nf] $rail
        tie_dummies pmos $x0 $y0 $w $l $nf
    }
    foreach i $loop_drains { diode pmos $x3 $y0 $w $l $i }
    set at(loop_rail) $rail
    set y_g3 [gate_row pmos $y0 $w]
    set last_gate [expr {$nf - 2}]
    gate_strap pmos $x3 $y0 $w $l 1 $last_gate [gate $x3 $l 1] [gate $x4 $l $last_gate]
    gate_strap pmos $x4 $y0 $w $l 1 $last_gate [gate $x4 $l 1] [gate $x4 $l $last_gate]
    set y_d4b [expr {$y0 + 0.7}]
    set x_d4 [column $x4 $l [lindex $loop_drains end]]
    drains $x4 $l $loop_drains $y_d4b
    wire m3 [column $x4 $l 2] $y_d4b $x_d4 $y_d4b 0.38
    via $x_d4 $y_d4b 3 4
    wire m4 $x_d4 $y_d4b $x_d4 $y_d4

    # G3 and G1 between the isolated wells; Y and X through both wells
    wire m3 $x_g3 $y_g3e [column 1.0 $bias_n_l [lindex $g3 end]] $y_g3e
    wire m4 $x_g3 $y_g3e $x_g3 $y_g3
    via $x_g3 $y_g3e 3 4
    via $x_g3 $y_g3 3 4
    set y_g1a [expr {$ya + $w_a - 0.4}]
    wire m4 $x_g1 $y_g1 $x_g1 $y_g1a
    via $x_g1 $y_g1 3 4
    via $x_g1 $y_g1a 3 4
    foreach x [list [expr {$x1 + 1.0}] [expr {$x2 + 1.0}]] {
        via $x $y_tc 1 4
        via $x $rail 1 4
        wire m4 $x $y_tc $x $rail
    }
    set at(x_y) [expr {$x1 + 1.0}]
    set at(y_tc) $y_tc
    set at(x_x) [expr {$x2 + 1.0}]
    set at(nets_$name) [list G3 $x_g3 [expr {$y_g3 - 1.0}] G1 $x_g1 [expr {$y_g1 + 1.0}] \
        D2 $x_d2 [expr {$y_d2 - 0.8}] D4 $x_d4 [expr {$y_d4 + 0.8}]]

    # output mirrors: 1:1 pair units interleaved (P1), or 8:1 unit fingers with the output
    # finger alone in the middle (negres). An island is: x0 nf gates sources diodes outputs dummies.
    set l $out_p_l
    if {$kind eq "p1"} {
        set order [pattern {A B B A} [expr {$unit_pairs / 2}]]
        set nf [expr {2 * [llength $order] + 2}]
        set gates {}
        for {set i 1} {$i < $nf - 1} {incr i} { lappend gates $i }
        set islands [list [list $xo $nf $gates [sources $nf] [drains_of $order A] \
            [drains_of $order B] [list 0 0 [expr {$nf - 1}] $nf]]]
    } else {
        set nf [expr {$neg_ratio / 2 + 1}]
        set xb [expr {$xo + [span $nf $l] + 0.6}]
        set xr [expr {$xb + [span 1 $l] + 0.6}]
        set half [expr {$nf - 1}]
        foreach v {lg ls ld rg rs rd} { set $v {} }
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i >= 1 && $i < $nf} { lappend lg $i }
            if {$i < $half} { lappend rg $i }
            if {$i % 2 == 0 && $i > 0 && $i <= $half} { lappend ld $i }
            if {$i % 2 == 1 && $i < $half} { lappend rd $i }
            if {$i % 2 == 1 || $i == 0 || $i == $nf} { lappend ls $i }
            if {$i % 2 == 0 || $i == $nf} { lappend rs $i }
        }
        set islands [list [list $xo $nf $lg $ls $ld {} {0 0}] [list $xb 1 {0} {0} {} {1} {}] \
            [list $xr $nf $rg $rs $rd {} [list $half $nf]]]
    }
    set x_end [expr {[lindex $islands end 0] + [span [lindex $islands end 1] $l]}]
    set x_p9 [expr {$x_end + 1.7}]
    set x_z [expr {$x_end + 4.7}]
    foreach type {pmos nmos} y0 [list $yb $yc] w $widths {
        if {$type eq "pmos"} {
            set y_rail [expr {$y0 + $w + 0.9}]
            rect nwell [expr {$xo - 0.62}] [expr {$y0 - 0.62}] [expr {$x_end + 0.62}] [expr {$y_rail + 0.84}]
            tap n [expr {$xo + 0.07}] [expr {$x_end - 0.07}] $y_rail
            set y_vdd $y_rail
            set x_strap [expr {$xo + 0.4}]
        } else {
            set y_rail $y_tc
            tap p [expr {$xo + 0.07}] [expr {$x_end - 0.07}] $y_rail
            set x_strap [expr {$xo - 0.7}]
        }
        set y_g [gate_row $type $y0 $w]
        set last 0
        foreach island $islands {
            lassign $island x0 nf gates srcs diodes outputs dummies
            fingers mirror[incr count] $type $x0 $y0 $w $l $nf
            to_rail $x0 $y0 $w $l $srcs $y_rail
            tie $type $x0 $y0 $w $l $dummies
            foreach i $diodes { diode $type $x0 $y0 $w $l $i }
            foreach i $gates { gate_via $type $x0 $y0 $w $l $i; set last [gate $x0 $l $i] }
            foreach i $outputs {
                set x [column $x0 $l $i]
                if {$type eq "nmos" && $w < 1.5} {
                    # too narrow for a second via row: this drain leaves below on Metal2
                    set y_z [expr {$y0 - 0.45}]
                    rect m2 [expr {$x - 0.1}] [expr {$y_z - 0.19}] [expr {$x + 0.1}] [expr {$y0 + 0.2}]
                } else {
                    set y_z [expr {$type eq "nmos" ? $y0 + 0.5 : $y0 + $w - 0.5}]
                }
                via $x $y_z 2 3
                if {![info exists z_from($type)]} { set z_from($type) $x }
            }
        }
        wire m3 $x_strap $y_g $last $y_g
        wire m3 $z_from($type) $y_z $x_z $y_z
        via $x_z $y_z 3 4
        set z_y($type) $y_z
    }
    wire m4 $x_z $z_y(nmos) $x_z $z_y(pmos)
    set at(z_$name) $z_y(pmos)
    set at(zx_$name) $x_z

    # pmos bias
    set l $bias_p_l; set w $w_a; set y0 $ya
    set order [pattern {A B B A} [expr {$bias_p_ng / 4}]]
    set nf [expr {2 * [llength $order] + 2}]
    set x0 1.0
    set rail [expr {$y0 + $w + 0.9}]
    fingers mbp pmos $x0 $y0 $w $l $nf
    rect nwell [expr {$x0 - 0.62}] [expr {$y0 - 0.62}] [expr {$x0 + [span $nf $l] + 0.62}] [expr {$rail + 0.84}]
    tap n [expr {$x0 + 0.07}] [expr {$x0 + [span $nf $l] - 0.07}] $rail
    to_rail $x0 $y0 $w $l [sources $nf] $rail
    tie_dummies pmos $x0 $y0 $w $l $nf
    foreach i [drains_of $order A] { diode pmos $x0 $y0 $w $l $i }
    set g1 [drains_of $order B]
    drains $x0 $l $g1 $y_g1a
    wire m3 $x_g1 $y_g1a [column $x0 $l [lindex $g1 end]] $y_g1a
    set y_p9a [gate_row pmos $y0 $w]
    gate_strap pmos $x0 $y0 $w $l 1 [expr {$nf - 2}] [gate $x0 $l 1] [gate $x0 $l [expr {$nf - 2}]]
    set y_top $rail
    set at(vdd) $rail
    set at(vdd_end) [expr {$x0 + [span $nf $l]}]
    wire m3 [column 1.0 $bias_n_l [lindex $p9 0]] $y_p9 $x_p9 $y_p9
    via $x_p9 $y_p9 3 4
    via $x_p9 $y_p9a 3 4
    wire m4 $x_p9 $y_p9 $x_p9 $y_p9a
    lappend at(nets_$name) P9 $x_p9 [expr {$y_p9 + 1.0}]

    # P9's bypass MC9 above the bias row, in its n-well: rows of 10 um fingers with every
    # source and drain on a VDD rail and the gates strapped to P9's riser
    set l $cap_l; set w $cap_w; set nf [expr {$cap_ng / 2}]
    set y0 [expr {$rail + 3.4}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} { lappend columns $i }
    set cap_rails {}
    foreach row {a b} {
        fingers mc9$row pmos $x0 $y0 $w $l $nf
        set cap_rail [expr {$y0 + $w + 0.9}]
        tap n [expr {$x0 + 0.07}] [expr {$x0 + [span $nf $l] - 0.07}] $cap_rail
        to_rail $x0 $y0 $w $l $columns $cap_rail
        set yg [gate_row pmos $y0 $w]
        gate_strap pmos $x0 $y0 $w $l 0 [expr {$nf - 1}] [gate $x0 $l 0] [gate $x0 $l [expr {$nf - 1}]]
        via $x_p9 $yg 3 4
        set y_p9top $yg
        lappend cap_rails $cap_rail
        set y0 [expr {$cap_rail + 3.4}]
    }
    rect nwell [expr {$x0 - 0.62}] $rail [expr {$x0 + [span $nf $l] + 0.62}] [expr {$cap_rail + 0.84}]
    wire m4 $x_p9 $y_p9a $x_p9 $y_p9top
    set y_top $cap_rail
    set at(top) $cap_rail

    # D2 to the PMOS mirror, D4 to the NMOS mirror, across the channel
    set xs2 [expr {$xo + 0.4}]; set xs4 [expr {$xo - 0.7}]
    wire m3 $x_d2 $y_d2 $xs2 $y_d2
    via $x_d2 $y_d2 3 4
    via $xs2 $y_d2 3 4
    wire m4 $xs2 $y_d2 $xs2 [gate_row pmos $yb 0]
    via $xs2 [gate_row pmos $yb 0] 3 4
    wire m3 $x_d4 $y_d4 $xs4 $y_d4
    via $x_d4 $y_d4 3 4
    via $xs4 $y_d4 3 4
    set y_g4 [gate_row nmos $yc [lindex $widths 1]]
    wire m4 $xs4 $y_g4 $xs4 $y_d4
    via $xs4 $y_g4 3 4

    # supplies: mirror rails to the bias rail and MC9's rails; the isolated-well rings rise on
    # Metal4 to the quiet ring supply VQ above the cell
    set xs [expr {$xo + 1.0}]
    via $xs $y_tc 1 4
    via $xs 1.0 1 4
    wire m4 $xs 1.0 $xs $y_tc
    via $xs $y_vdd 1 4
    via $xs $at(vdd) 1 4
    foreach y $cap_rails { via $xs $y 1 4 }
    wire m4 $xs $y_vdd $xs $y_top
    set yr [expr {$box_top - 0.8}]
    via $x_ring $yr 1 4
    set at(x_ring) $x_ring
    set at(y_ring) $yr

    # CC4, D4's 40 fF to VDD: a MIM over the bias row, its Metal5 plate on the VDD riser at xs
    # and its top plate on TopMetal1, which enters from below over D4's Metal5 from xs4
    set xc [expr {$xs - 1.0}]; set yc $ya
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    magic::gencell sg13g2::cap_cmim cc4 w $cc4_side l $cc4_side doports 0
    flatten -doinplace cc4
    set plate [expr {$cc4_side + 1.2}]
    via $xs [expr {$yc + 1.0}] 4 5
    set y_t [expr {$yc - 1.5}]
    set x_t [expr {$xc + $plate / 2.0}]
    via $xs4 $y_d4 4 5
    wire m5 $xs4 $y_d4 $xs4 $y_t
    wire m5 $xs4 $y_t $x_t $y_t
    rect m5 [expr {$x_t - 0.5}] [expr {$y_t - 0.5}] [expr {$x_t + 0.5}] [expr {$y_t + 0.5}]
    rect via5 [expr {$x_t - 0.31}] [expr {$y_t - 0.31}] [expr {$x_t + 0.31}] [expr {$y_t + 0.31}]
    wire m6 $x_t $y_t $x_t [expr {$yc + $plate / 2.0}] 2.0
    set at(x_free) [expr {$x_z + 3.0}]
    set at(yb) $yb
}


# R0 BANK
# Unit strips side by side, a dummy at each end; bit k is r_strips/2^k strips in series, so
# both of its ends sit at the bottom: the switch end on the first strip, REF on the last.
# Below them the bit tracks, REF, then the switches, each 4 um fingers at most.
proc bank {} {
    global r_unit_l r_w r_strips switch_l drawing
    set drawing bank
    load bank
    box values 0 0 0 0
    set counts {}
    for {set k 0} {$k < 5} {incr k} { lappend counts [expr {$r_strips >> $k}] }
    set total [expr {[tcl::mathop::+ {*}$counts] + 2}]
    set length [per $r_unit_l $r_strips]
    set by 13.5
    set top [expr {$by + $length + 0.67}]
    set bottom [expr {$by + 0.19}]
    set cell [magic::gencell_makecell sg13g2::rppd w $r_w l $length nx $total guard 0 bar 0 vias 0 doports 0]
    box values 0 [um $by] 0 [um $by]
    getcell $cell
    identify strips
    flatten -doinplace strips
    set width [expr {($total - 1) * 0.98 + 0.5}]

    # series links, bit tracks and REF
    set y_ref 12.3
    set x_ref [expr {[lindex $counts 0] * 0.98 + 0.25}]
    set first 1
    for {set k 0} {$k < 5} {incr k} {
        set n [lindex $counts $k]
        for {set j 0} {$j < $n - 1} {incr j} {
            set x [expr {($first + $j) * 0.98}]
            set y [expr {$j % 2 ? $bottom : $top}]
            rect m1 [expr {$x + 0.02}] [expr {$y - 0.145}] [expr {$x + 1.46}] [expr {$y + 0.145}]
        }
        set y_s($k) [expr {9.0 + 0.6 * $k}]
        foreach {s y} [list $first $y_s($k) [expr {$first + $n - 1}] $y_ref] {
            set x [expr {$s * 0.98 + 0.25}]
            via $x $bottom 1 2
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $bottom
            via $x $y 2 3
        }
        set x_s($k) [expr {$first * 0.98 + 0.25}]
        incr first $n
    }
    wire m3 $x_ref $y_ref [expr {$width + 0.8}] $y_ref
    via [expr {$width + 0.8}] $y_ref 3 4

    # dummy strips: both ends and the body on VSS
    tap p 0.07 [expr {$width - 0.07}] 1.0
    foreach s [list 0 [expr {$total - 1}]] {
        set x [expr {$s * 0.98 + 0.25}]
        wire m1 $x 1.0 $x $top
    }

    # switches: sources (even columns) up to their bit track, drains down to NX
    set x0 2.0
    set y0 3.0
    for {set k 0} {$k < 5} {incr k} {
        set weight [expr {1 << $k}]
        set w [expr {min($weight, 4)}]
        set nf [expr {$weight / int($w)}]
        fingers switch$k nmos $x0 $y0 $w $switch_l $nf
        set ym [expr {$y0 + $w / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [column $x0 $switch_l $i]
            via $x $ym 2 4
            if {$i % 2} {
                wire m4 $x $ym $x 2.0
                via $x 2.0 3 4
                set x_nx $x
            } else {
                wire m4 $x $ym $x $y_s($k)
                via $x $y_s($k) 3 4
            }
        }
        wire m3 [column $x0 $switch_l 0] $y_s($k) $x_s($k) $y_s($k)
        set right [expr {$x0 + [span $nf $switch_l]}]
        set xc [expr {$right + 0.5}]
        gate_strap nmos $x0 $y0 $w $switch_l 0 [expr {$nf - 1}] [gate $x0 $switch_l 0] $xc
        set yg [gate_row nmos $y0 $w]
        via $xc $yg 3 4
        wire m4 $xc $yg $xc 0.0
        set code($k) $xc
        set x0 [expr {$right + 1.2}]
    }
    wire m3 -1.0 2.0 $x_nx 2.0
    return [list [expr {$width + 0.8}] $y_ref [array get code]]
}

# RZERO
# Drawn in the free corner of P1's cell: MT and MD in one n-well on VREF, MB at the end of
# P1's NMOS bias row, so that its gate sits on the same ISS strap.
proc rzero {} {
    global mt_w mt_l mt_ng md_w md_l md_ng mb_w mb_l drawing at
    set drawing rzero
    load rzero
    box values 0 0 0 0

    # an odd count would leave a dummy on RS
    if {$mt_ng % 2} { error "rzero: mt_ng must be even" }
    set w [per $mt_w $mt_ng]; set nf [expr {$mt_ng + 2}]
    set wd [per $md_w $md_ng]
    set x0 [expr {$at(x_free) + 1.0}]
    set y0 [expr {$at(iss) + 2.5}]
    set rail [expr {$y0 + max($w, $wd) + 0.9}]
    fingers mt pmos $x0 $y0 $w $mt_l $nf
    set xd [expr {$x0 + [span $nf $mt_l] + 1.4}]
    set xe [expr {$xd + [span $md_ng $md_l]}]
    fingers md pmos $xd $y0 $wd $md_l $md_ng
    rect nwell [expr {$x0 - 0.62}] [expr {$y0 - 0.62}] [expr {$xe + 0.62}] [expr {$rail + 0.84}]
    tap n [expr {$x0 + 0.07}] [expr {$xe - 0.07}] $rail
    to_rail $x0 $y0 $w $mt_l [sources $nf] $rail
    set md_sources {}; set md_drains {}
    for {set i 0} {$i <= $md_ng} {incr i} {
        if {$i % 2} { lappend md_drains $i } else { lappend md_sources $i }
    }
    to_rail $xd $y0 $wd $md_l $md_sources $rail
    tie_dummies pmos $x0 $y0 $w $mt_l $nf
    set rs {}
    for {set i 2} {$i < $nf} {incr i 2} { lappend rs $i }
    set at(rs) [expr {$y0 + $w / 2.0}]
    drains $x0 $mt_l $rs $at(rs)
    set at(rs_end) [expr {$at(vdd_end) + 1.9}]
    wire m3 [column $x0 $mt_l 2] $at(rs) $at(rs_end) $at(rs)
    foreach i $md_drains { diode pmos $xd $y0 $wd $md_l $i }
    set yg [gate_row pmos $y0 $w]

    set xb [expr {$at(iss_end) + 3.4}]
    set xm [column $xb $mb_l 1]
    set xg [gate $xd $md_l [expr {$md_ng - 1}]]
    gate_strap pmos $x0 $y0 $w $mt_l 1 [expr {$nf - 2}] [gate $x0 $mt_l 1] [expr {max($xm, $xg)}]
    gate_strap pmos $xd $y0 $wd $md_l 0 [expr {$md_ng - 1}] [gate $xd $md_l 0] $xg
    fingers mb nmos $xb 2.0 $mb_w $mb_l 1
    tap p [expr {$xb + 0.07}] [expr {$xb + [span 1 $mb_l] - 0.07}] 1.0
    to_rail $xb 2.0 $mb_w $mb_l {0} 1.0
    set at(vss_end) [expr {$xb + [span 1 $mb_l]}]
    set ym [expr {2.0 + $mb_w - 1.0}]
    via $xm $ym 2 4
    wire m4 $xm $ym $xm $yg
    via $xm $yg 3 4
    gate_via nmos $xb 2.0 $mb_w $mb_l 0
    wire m3 [expr {$at(iss_end) - 0.5}] $at(iss) [gate $xb $mb_l 0] $at(iss)
    set at(vref) [expr {$xe - 0.6}]
    set at(vref_y) $rail
    via $at(vref) $rail 1 4
}

# BUILD
conveyor neg negres
conveyor p1 p1
lassign [bank] bank_ref_x bank_ref_y codes
rzero

load cap
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim c1 w $cap_side l $cap_side wmax 70 lmax 70 doports 0
flatten -doinplace c1

set x_neg 0.0
set x_bank [expr {$at(vdd_end) + 2.9}]
set x_p1 [expr {$x_bank + $bank_ref_x + 2.5}]
set x_cap [expr {$x_p1 + $at(rs_end) + 1.0}]
load integ_work
box values 0 0 0 0
foreach {cell x} [list neg $x_neg bank $x_bank p1 $x_p1 rzero $x_p1 cap $x_cap] {
    getcell $cell child 0 0 parent [um $x] 0
}

# TOP-LEVEL WIRES
# supplies: VSS along the bottom edge, VDD over the R0 bank on Metal5
wire m1 0.5 1.0 [expr {$x_p1 + $at(vss_end)}] 1.0 0.6
set x1 [expr {$at(vdd_end) - 1.0}]
set x2 [expr {$x_p1 + 2.0}]
via $x1 $at(vdd) 1 5
via $x2 $at(vdd) 1 5
wire m5 $x1 $at(vdd) $x2 $at(vdd) 0.6

# NX from negres X down to the switch drains
wire m4 $at(x_x) 2.0 $at(x_x) $at(y_tc)
via $at(x_x) 2.0 3 4
wire m3 $at(x_x) 2.0 [expr {$x_bank - 1.0}] 2.0

# OUT on Metal5 above the rows, up to TopMetal1 at the MIM's top plate
set y_out [expr {$at(top) + 3.0}]
set y_vref [expr {$at(top) + 4.5}]
set y_vq [expr {$at(top) + 6.0}]
set x_via [expr {$x_cap - 1.5}]
foreach {x y} [list $at(x_y) $at(loop_rail) $at(zx_neg) $at(z_neg) [expr {$x_p1 + $at(zx_p1)}] $at(z_p1)] {
    wire m4 $x $y $x $y_out
    via $x $y_out 4 5
}
wire m5 $at(x_y) $y_out $x_via $y_out
rect m5 [expr {$x_via - 0.5}] [expr {$y_out - 0.5}] [expr {$x_via + 0.5}] [expr {$y_out + 0.5}]
rect via5 [expr {$x_via - 0.31}] [expr {$y_out - 0.31}] [expr {$x_via + 0.31}] [expr {$y_out + 0.31}]
wire m6 $x_via $y_out [expr {$x_cap + 3.0}] $y_out 2.0
wire m6 [expr {$x_cap + 3.0}] $y_out [expr {$x_cap + 3.0}] [expr {$cap_side / 2.0}] 2.0

# VREF: P1 X, the bank's REF and rzero's n-well
foreach {x y} [list [expr {$x_p1 + $at(x_x)}] $at(loop_rail) [expr {$x_bank + $bank_ref_x}] $bank_ref_y [expr {$x_p1 + $at(vref)}] $at(vref_y)] {
    wire m4 $x $y $x $y_vref
    via $x $y_vref 4 5
}
wire m5 [expr {$x_bank + $bank_ref_x}] $y_vref [expr {$x_p1 + $at(vref)}] $y_vref

# IN: P1 Y to the top edge
set x_in [expr {$x_p1 + $at(x_y)}]
wire m4 $x_in $at(loop_rail) $x_in [expr {$y_vq + 1.5}]

# VQ: each cell's ring riser up to Metal5 above the rows
foreach x [list [expr {$x_neg + $at(x_ring)}] [expr {$x_p1 + $at(x_ring)}]] {
    wire m4 $x $at(y_ring) $x $y_vq
    via $x $y_vq 4 5
}
wire m5 [expr {$x_neg + $at(x_ring)}] $y_vq [expr {$x_p1 + $at(x_ring)}] $y_vq

# RS: MT drains to the MIM's bottom plate
via [expr {$x_p1 + $at(rs_end)}] $at(rs) 3 5
wire m5 [expr {$x_p1 + $at(rs_end)}] $at(rs) [expr {$x_cap + 1.0}] $at(rs)

# FLATTEN
flatten integ
load integ
cellname delete integ_work

# PORTS
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}
pin VDD m1 2.0 $at(vdd)
pin VSS m1 2.0 1.0
pin IN m4 $x_in [expr {$y_vq + 1.3}]
pin VQ m5 [expr {$x_neg + $at(x_ring) + 1.0}] $y_vq
pin OUT m5 [expr {$at(x_y) + 1.0}] $y_out
pin VREF m5 [expr {$x_p1 + $at(x_x) + 1.0}] $y_vref
pin ISS m3 [expr {$x_p1 + $at(iss_end) + 1.0}] $at(iss)
pin ISSN m3 $at(iss_end) $at(iss)
foreach k {4 3 2 1 0} { pin CODE$k m4 [expr {$x_bank + [dict get $codes $k]}] 0.2 }
box values [um [expr {$at(x_x) - 0.1}]] 5um [um [expr {$at(x_x) + 0.1}]] 5.2um
label NX c m4
foreach {cell x0} [list neg $x_neg p1 $x_p1] {
    foreach {net x y} $at(nets_$cell) {
        box values [um [expr {$x0 + $x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x0 + $x + 0.1}]] [um [expr {$y + 0.1}]]
        label x${cell}_$net c m4
    }
}
save integ

# isolated wells for the extraction: a point on each p-well clear of its ring and devices, a
# point on its n-well ring, and the ring's outer size. layout/extract.tcl reads the nets there.
set wells [open integ_wells.txt w]
foreach {cell x} [list neg $x_neg p1 $x_p1] {
    foreach ring $rings($cell) {
        lassign $ring x1 y1 x2 y2
        set ym [expr {($y1 + $y2) / 2.0}]
        puts $wells [format "%.3f %.3f %.3f %.3f %.2f %.2f" [expr {$x + $x1 + 0.9}] $ym \
            [expr {$x + $x1 - 0.5}] $ym [expr {$x2 - $x1 + 1.61}] [expr {$y2 - $y1 + 1.61}]]
    }
}
close $wells

# THKOX hints round the ring contact lines. Magic 8.3 saves mask hints as empty strings, so
# they are set after the save and reach the GDS only.
set hints {}
foreach {cell x} [list neg $x_neg p1 $x_p1] {
    foreach ring $rings($cell) {
        lassign $ring x1 y1 x2 y2
        set a [expr {$x + $x1 - 0.48}]; set b [expr {$x + $x2 + 0.48}]
        set c [expr {$y1 - 0.48}]; set d [expr {$y2 + 0.48}]
        lappend hints $a $c [expr {$a + 0.9}] $d  [expr {$b - 0.9}] $c $b $d \
            $a $c $b [expr {$c + 0.9}]  $a [expr {$d - 0.9}] $b $d
    }
}
units microns
property MASKHINTS_THKOX [join $hints]
gds write integ.gds
quit -noprompt
