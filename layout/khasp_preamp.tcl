drc off
snap internal
load khasp_preamp -silent

# HELPERS

proc grid {value} { return [expr {round([magic::u2i $value])}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

# A cut with both metals grown around it; a cut larger than one via becomes an array.
proc cut {layer lower upper margin x0 y0 x1 y1} {
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    rect $layer $x0 $y0 $x1 $y1
}

proc at {x y w h} { list [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] }
proc mcon {x y {w 0.17} {h 0.17}} { cut mcon li m1 0.06 {*}[at $x $y $w $h] }
proc via1 {x y {w 0.26} {h 0.26}} { cut via1 m1 m2 0.06 {*}[at $x $y $w $h] }
proc via2 {x y {w 0.28} {h 0.28}} { cut via2 m2 m3 0.07 {*}[at $x $y $w $h] }
proc via3 {x y {w 0.32} {h 0.32}} { cut via3 m3 m4 0.07 {*}[at $x $y $w $h] }
proc via12 {x y {w 0.28} {h 0.28}} { via1 $x $y $w $h; via2 $x $y $w $h }

proc hwire {layer y x0 x1 {width 0.4}} { rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}] }
proc vwire {layer x y0 y1 {width 0.4}} { rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1 }

proc pin {name layer x y index} {
    rect $layer {*}[at $x $y 0.4 0.4]
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# Tap strip on li, drawn as the kit draws its guard rings.
proc tap {contact diffusion x y0 y1} {
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect $diffusion [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}
proc ntap {x y0 y1} { tap nsc nsd $x $y0 $y1 }
proc ptap {x y0 y1} { tap psc psd $x $y0 $y1 }

# Generator cell with the lower left of its drawn box at (x, y); returns its centre.
proc place {model name x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    lassign [box values] x0 y0 x1 y1
    return [list [magic::i2u [expr {($x0 + $x1) / 2.0}]] [magic::i2u [expr {($y0 + $y1) / 2.0}]]]
}

# MOS without guard ring, placed by its centre. The generator puts strip k of nf + 1
# at cx + (k - nf/2)(l + 0.29), with the gate pads just outside the channel ends.
proc mos {model name cx cy w l {nf 1}} {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    set high [expr {$w / 2.0 + 0.44}]
    if {[string match pfet* $model]} {
        set half [expr {$half + 0.18}]
        set high [expr {$w / 2.0 + 0.5}]
    }
    lassign [place $model $name [expr {$cx - $half}] [expr {$cy - $high}] w $w l $l nf $nf guard 0] x y
    if {abs($x - $cx) > 0.006 || abs($y - $cy) > 0.006} { error "$name placed at $x $y, not $cx $cy" }
    set ::dev($name) [list $cx $cy $w $l $nf [string match pfet* $model]]
}

proc strip {name k} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc gate {name j} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cx + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}
# Gate pad rows, {y0 y1}, on the top (1) or bottom (-1) of the device.
proc pad {name side} {
    lassign $::dev($name) cx cy w l nf p
    set inner [expr {$w / 2.0 + ($p ? 0.205 : 0.16)}]
    set outer [expr {$w / 2.0 + ($p ? 0.435 : 0.39)}]
    if {$side > 0} { return [list [expr {$cy + $inner}] [expr {$cy + $outer}]] }
    return [list [expr {$cy - $outer}] [expr {$cy - $inner}]]
}
# Metal bar over the gate pads j0..j1 on one side, grown outward by extra.
proc gatebar {name side j0 j1 {extra 0}} {
    lassign $::dev($name) cx cy w l
    lassign [pad $name $side] y0 y1
    if {$side > 0} { set y1 [expr {$y1 + $extra}] } else { set y0 [expr {$y0 - $extra}] }
    set half [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {[gate $name $j0] - $half}] $y0 [expr {[gate $name $j1] + $half}] $y1
    return [expr {$side > 0 ? $y1 - 0.2 : $y0 + 0.2}]
}
# Whole device under one metal sheet, for the dummies
proc sheet {name} {
    lassign $::dev($name) cx cy w l nf
    lassign [pad $name 1] y0 y1
    rect m1 [expr {[strip $name 0] - 0.115}] [expr {2 * $cy - $y1}] [expr {[strip $name $nf] + 0.115}] $y1
}

# BIAS AND FILTER RESISTORS
# Left column: XRN and XRP as six straight segments each, then XRSA and XRSP.
# Each 500 um filter resistor is six segments of 83.335 um, which keeps its value
# within 1% of one straight resistor.

set filter_length 83.335
place res_high_po_0p35 xrfilter 3.0 3.0 l $filter_length nx 12 guard 0
proc segment {i} { return [expr {3.175 + $i * 0.83}] }
set filter_top [expr {3.0 + $filter_length + 4.16 - 2.1}]
set filter_bottom 3.0
foreach {a b} {0 1 2 3 4 5 6 7 8 9 10 11} {
    rect m1 [expr {[segment $a] - 0.125}] $filter_bottom [expr {[segment $b] + 0.125}] [expr {$filter_bottom + 2.1}]
}
foreach {a b} {1 2 3 4 7 8 9 10} {
    rect m1 [expr {[segment $a] - 0.125}] $filter_top [expr {[segment $b] + 0.125}] [expr {$filter_top + 2.1}]
}

place res_high_po_1p41 xrsa 13.2 3.0 l 87 guard 0
place res_high_po_1p41 xrsp 15.4 3.0 l 56.5 guard 0
set xrsa_x 13.905
set xrsp_x 16.105

# Degeneration array under the NMOS family: 33 XRS2 and XRSB (index 18)
place res_high_po_1p41 xrarray 20.11 3.0 l 28.5 nx 34 guard 0
proc unit_resistor {i} { return [expr {20.815 + $i * 1.89}] }
set xrsb 18

# ROUTING TRACKS
# Horizontal m2 between XM1 and the VDD well, and two under the resistors.
set track(NB) 88.6
set track(VBN) 89.4
set track(VCP) 89.4
set track(IPRE) 90.2
set track(VBP) 91.0
set track(A) 91.0
set track(VCN) 91.8
set track(SA) 92.6
set track(SP) 1.5
set track(S2) 35.1
set track(VSS) 4.1

# NMOS MIRROR FAMILY
# Two rows of units about the centre, XMNA, XMNB and XMNP in the middle columns.
# Drain on the left strip, source on the right.

proc slot {s} { return [expr {21.6 + 3.2 * $s}] }
set row_b 48.44
set row_t 64.44
set units {}
for {set s 0} {$s < 20} {incr s} {
    foreach row {t b} cy [list $row_t $row_b] {
        set name xm2_$row$s
        if {$s == 0 || $s == 19} { set name dummy_$row$s }
        if {$s == 9 || ($s == 10 && $row == "t")} { continue }
        mos nfet_01v8 $name [slot $s] $cy 12 2
        if {[string match xm2* $name]} { lappend units $name }
    }
}
mos nfet_01v8 xmna [slot 9] [expr {$row_t - 6.0 + 1.95}] 3.9 2
mos nfet_01v8 xmnb [slot 10] $row_t 12 2
mos nfet_01v8 xmnp [slot 9] [expr {$row_b - 6.0 + 3.0}] 6 2

foreach unit $units {
    lassign $::dev($unit) cx cy
    via1 [strip $unit 0] [expr {$cy + 2.5}] 0.26 1.0
    via1 [strip $unit 1] [expr {$cy - 2.5}] 0.26 1.0
}
foreach {row first last} {t 1 8 t 11 18 b 1 8 b 10 18} {
    set cy [set row_$row]
    hwire m2 [expr {$cy + 2.5}] [expr {[strip xm2_$row$first 0] - 0.3}] [expr {[strip xm2_$row$last 0] + 0.3}] 1.2
    hwire m2 [expr {$cy - 2.5}] [expr {[strip xm2_$row$first 1] - 0.3}] [expr {[strip xm2_$row$last 1] + 0.3}] 1.2
}

# VBN on the outer gate pads of both rows
foreach unit [concat $units xmnp] {
    set side [expr {[string match *_t* $unit] ? 1 : -1}]
    set y [gatebar $unit $side 0 0 0.5]
    via1 [lindex $::dev($unit) 0] $y 0.5 0.26
    set vbn_y($side) $y
}
hwire m2 $vbn_y(1) 18.2 [expr {[slot 18] + 0.6}] 0.5
hwire m2 $vbn_y(-1) 18.2 [expr {[slot 18] + 0.6}] 0.5
vwire m3 18.5 [expr {$vbn_y(-1) - 0.3}] [expr {$track(VBN) + 0.3}] 0.6
foreach y [list $vbn_y(1) $vbn_y(-1) $track(VBN)] { via2 18.5 $y 0.28 0.28 }

# NB bar under XMNA and XMNB, with XMNB as the diode
gatebar xmna -1 0 0 0.4
gatebar xmnb -1 0 0 0.4
lassign [pad xmnb -1] nb_y0 nb_y1
rect m1 [gate xmna 0] [expr {$nb_y0 - 0.4}] [gate xmnb 0] $nb_y1
rect m1 [expr {[strip xmnb 0] - 0.115}] [expr {$nb_y0}] [expr {[strip xmnb 0] + 0.115}] [expr {$nb_y1 + 0.4}]
set nb_x 53.5
via12 $nb_x [expr {$nb_y0 - 0.2}]
vwire m3 $nb_x [expr {$nb_y0 - 0.4}] 98.4

# Centre sources and drains
set sa_x [strip xmna 1]
via12 $sa_x 60.4
vwire m3 $sa_x 60.2 [expr {$track(SA) + 0.25}]
set a_x [strip xmna 0]
via12 $a_x 61.5
vwire m3 $a_x 61.3 [expr {$track(A) + 0.25}]
set sb_x [strip xmnb 1]
via12 $sb_x 60.0
vwire m3 $sb_x 33.7 60.2
via12 $sb_x 33.9
set sp_x [strip xmnp 1]
via12 $sp_x 44.0
vwire m3 $sp_x [expr {$track(SP) - 0.25}] 44.2
set vcp_x 48.5
via1 [strip xmnp 0] 43.2
hwire m2 43.2 $vcp_x [strip xmnp 0]
via2 $vcp_x 43.2
vwire m3 $vcp_x 43.0 [expr {$track(VCP) + 0.25}]

# Degeneration array: sources on S2, far ends on VSS
for {set i 0} {$i < 34} {incr i} {
    via1 [unit_resistor $i] $track(VSS) 0.5 0.26
    if {$i != $xrsb} { via1 [unit_resistor $i] $track(S2) 0.5 0.26 }
}
hwire m2 $track(S2) [unit_resistor 0] [unit_resistor 33] 0.5
hwire m2 $track(VSS) 0.5 [unit_resistor 33] 0.5
foreach x {32 40 64 72} {
    vwire m3 $x [expr {$track(S2) - 0.3}] [expr {$row_t - 2.2}] 0.6
    foreach y [list $track(S2) [expr {$row_b - 2.5}] [expr {$row_t - 2.5}]] { via2 $x $y 0.28 0.5 }
}

# Dummies on the substrate ring
box values [grid 19.4] [grid 40.3] [grid 84.6] [grid 73.0]
sky130::subconn_guard_draw
foreach dummy {dummy_t0 dummy_b0 dummy_t19 dummy_b19} {
    sheet $dummy
    lassign $::dev($dummy) cx cy
    set ring [expr {$cx < 50 ? 19.4 : 84.6}]
    rect m1 [expr {$ring - 0.09}] [expr {$cy - 3}] $cx [expr {$cy + 3}]
    mcon $ring $cy 0.17 5.6
}

# INPUT DEVICE
# XM1 as fingers 1 to 100 of one 102-finger row; fingers 0 and 101 are dummies on VDDI.
# Even strips are drains on D, odd strips and both ends are sources on VDDI.

lassign [place pfet_01v8 xm1 18.79 76.0 w 10 l 0.35 nf 102 guard 1] in_x in_y
set ::dev(xm1) [list $in_x $in_y 10 0.35 102 1]
for {set k 0} {$k <= 102} {incr k} {
    if {$k % 2 == 0 && $k > 0 && $k < 102} {
        via1 [strip xm1 $k] [expr {$in_y + 1.5}] 0.26 0.6
    } else {
        via1 [strip xm1 $k] [expr {$in_y + 3.0}] 0.26 1.0
        via1 [strip xm1 $k] [expr {$in_y - 3.0}] 0.26 1.0
    }
}
set left [expr {[strip xm1 0] - 0.4}]
set right [expr {[strip xm1 102] + 0.4}]
hwire m2 [expr {$in_y + 3.0}] $left $right 1.2
hwire m2 [expr {$in_y - 3.0}] $left $right 1.2
set d_x 84.0
hwire m2 [expr {$in_y + 1.5}] [expr {[strip xm1 2] - 0.3}] [expr {$d_x + 0.3}] 0.8
gatebar xm1 1 1 100
gatebar xm1 -1 1 100
foreach {k j} {0 0 102 101} {
    set x [strip xm1 $k]
    foreach side {1 -1} {
        lassign [pad xm1 $side] y0 y1
        rect m1 [expr {$x - 0.115}] [expr {$in_y + $side * 4.9}] [expr {$x + 0.115}] [expr {$side > 0 ? $y1 : $y0}]
        rect m1 [expr {$x - 0.115 * ($k == 0 ? 1 : -1)}] $y0 [expr {[gate xm1 $j] + 0.155 * ($k == 0 ? 1 : -1)}] $y1
    }
}
# The well reaches 2 um past the gate bars, so IN faces VDDI and not the substrate.
rect nwell 18.5 [expr {$in_y - 8.0}] 85.5 [expr {$in_y + 8.5}]
foreach {ring x} [list 18.79 [strip xm1 0] [expr {$in_x * 2 - 18.79}] [strip xm1 102]] {
    rect m1 [expr {min($ring - 0.145, $x - 0.115)}] [expr {$in_y - 2.0}] [expr {max($ring + 0.145, $x + 0.115)}] [expr {$in_y + 2.0}]
    mcon $ring $in_y 0.17 3.6
}

# FOLD NODE
# F runs on one m2 bus below XM1, with four m3 drops to the sink rows, and reaches the
# cascode on a short bus right of XM1. Nothing of F runs over the input device.
set fold_right 97.5
set fold_y 74.5
hwire m2 $fold_y 27.7 97.3 0.8
hwire m2 $in_y 87.0 $fold_right 1.2
foreach x {28 36 68 76} {
    vwire m3 $x [expr {$row_b + 2.0}] [expr {$fold_y + 0.4}] 0.6
    foreach y [list [expr {$row_b + 2.5}] [expr {$row_t + 2.5}] $fold_y] { via2 $x $y 0.28 0.5 }
}

# INPUT CASCODE
# XM6 in its own VDDI well right of the sink rows: sources on D, drains on F, gates on A.
set cas_y 63.0
mos pfet_01v8_lvt xm6 92.2 $cas_y 10 0.35 10
for {set k 0} {$k <= 10} {incr k} {
    if {$k % 2 == 0} { via1 [strip xm6 $k] [expr {$cas_y + 2.5}] 0.26 0.8 } else { via1 [strip xm6 $k] [expr {$cas_y - 2.5}] 0.26 0.8 }
}
hwire m2 [expr {$cas_y + 2.5}] [expr {$d_x - 0.3}] [expr {[strip xm6 10] + 0.3}] 0.8
hwire m2 [expr {$cas_y - 2.5}] [expr {[strip xm6 1] - 0.3}] 97.3 0.8
via2 $d_x [expr {$cas_y + 2.5}] 0.28 0.5
via2 $d_x [expr {$in_y + 1.5}] 0.28 0.5
vwire m3 $d_x [expr {$cas_y + 2.3}] [expr {$in_y + 1.7}] 0.6
via2 97.0 [expr {$cas_y - 2.5}] 0.28 0.5
via2 97.0 $fold_y 0.28 0.5
via2 97.0 $in_y 0.28 0.5
vwire m3 97.0 [expr {$cas_y - 2.7}] [expr {$in_y + 0.2}] 0.6
gatebar xm6 1 0 9
set y [gatebar xm6 -1 0 9 0.5]
via1 92.2 $y 0.5 0.26
set a_drop 98.2
hwire m2 $y 92.0 [expr {$a_drop + 0.2}] 0.5
via2 $a_drop $y
vwire m3 $a_drop [expr {$y - 0.2}] [expr {$track(A) + 0.25}]
via2 $a_drop $track(A)
box values [grid 87.6] [grid 56.2] [grid 96.8] [grid 69.7]
sky130::nwell_draw
rect m1 86.0 [expr {$cas_y - 1.0}] 87.7 [expr {$cas_y + 1.0}]
mcon 87.6 $cas_y 0.17 1.6
via12 86.2 $cas_y

# PMOS MIRROR FAMILY
# One row about XMPC, with XMPB and XMPN mirrored about it and XM4 at both ends.
# Source on the left strip, drain on the right.

set row_p 102.0
proc column {p} { return [expr {52.0 + 2.4 * ($p - 9)}] }
set order {dummy xm4 xm4 xm4 xm4 xm4 xm4 xmpb xmpn xmpc xmpn xmpb xm4 xm4 xm4 xm4 xm4 xm4 dummy}
for {set p 0} {$p < 19} {incr p} {
    set name [lindex $order $p]_p$p
    mos pfet_01v8_lvt $name [column $p] $row_p 9 1
    set role($p) $name
    if {[string match dummy* $name]} {
        sheet $name
        via1 [column $p] [expr {$row_p + 2.0}] 0.5 0.8
        continue
    }
    via1 [strip $name 0] [expr {$row_p + 2.0}] 0.26 0.8
    if {[string match xm4* $name]} {
        via1 [strip $name 1] [expr {$row_p - 2.0}] 0.26 0.8
    }
    if {[string match xm4* $name] || [string match xmpc* $name]} {
        set vbp_y [gatebar $name 1 0 0 0.5]
        via1 [column $p] $vbp_y 0.5 0.26
    }
}
hwire m2 [expr {$row_p + 2.0}] 27.8 [expr {[column 18] + 1.0}] 1.0
hwire m2 $vbp_y [expr {[column 1] - 0.5}] [expr {[column 17] + 0.5}] 0.5

# IPRE: XMPB as diodes, gates of XMPB and XMPN on the inner pads
foreach {pb pn} {7 8 11 10} {
    set ipre_y [gatebar $role($pb) -1 0 0 0.5]
    gatebar $role($pn) -1 0 0 0.5
    lassign [pad $role($pb) -1] y0 y1
    rect m1 [column $pb] [expr {$y0 - 0.5}] [column $pn] $y1
    set x [strip $role($pb) 1]
    rect m1 [expr {$x - 0.2}] $y0 [expr {$x + 0.115}] [expr {$y1 + 0.3}]
}
set ipre_x 55.6
via1 48.4 $ipre_y
via1 $ipre_x $ipre_y
hwire m2 $ipre_y 48.2 [expr {$ipre_x + 0.2}]
via2 $ipre_x $ipre_y
vwire m3 $ipre_x [expr {$track(IPRE) - 0.25}] [expr {$ipre_y + 0.2}]

# NB to XMPN, VCN from XMPC, VBP down to its filter
set nb_stub [expr {$row_p - 3.85}]
via1 [strip $role(8) 1] $nb_stub
via1 [strip $role(10) 1] $nb_stub
hwire m2 $nb_stub [strip $role(8) 1] [strip $role(10) 1]
via2 $nb_x $nb_stub
set vcn_x [strip $role(9) 1]
via12 $vcn_x $row_p
vwire m3 $vcn_x [expr {$track(VCN) - 0.25}] [expr {$row_p + 0.2}]
set vbp_x 45.0
vwire m3 $vbp_x [expr {$track(VBP) - 0.25}] [expr {$vbp_y + 0.25}]
via2 $vbp_x $vbp_y

# CASCODE LOAD AND ITS BIAS
mos pfet_01v8_lvt xm5 79.5 $row_p 5 1 6
mos pfet_01v8_lvt xmpp 86.5 $row_p 3 1
hwire m2 [expr {$row_p - 2.0}] [expr {[strip $role(1) 1] - 0.3}] [expr {[strip xm5 6] + 0.3}] 1.0
set out_p [expr {$row_p + 1.0}]
for {set k 0} {$k <= 6} {incr k} {
    if {$k % 2 == 0} { via1 [strip xm5 $k] [expr {$row_p - 2.0}] 0.26 0.8 } else { via1 [strip xm5 $k] $out_p 0.26 0.8 }
}
set out_x 90.0
hwire m2 $out_p [expr {[strip xm5 1] - 0.3}] [expr {$out_x + 0.3}] 0.8
lassign [pad xm5 1] y0 y1
gatebar xm5 1 0 5
set vcp_top 88.6
rect m1 [gate xm5 5] $y0 [expr {$vcp_top + 0.2}] $y1
lassign [pad xmpp 1] p0 p1
rect m1 [expr {[strip xmpp 0] - 0.115}] [expr {$row_p + 1.4}] [expr {[strip xmpp 0] + 0.3}] $y1
via12 $vcp_top [expr {($y0 + $y1) / 2.0}] 0.28 0.28
vwire m3 $vcp_top [expr {$track(VCP) - 0.25}] 109.4
hwire m2 $track(VCP) $vcp_x [expr {$vcp_top + 0.2}]

# VDD WELL
# One n-well for the PMOS family, the cascode, its bias and the two filter capacitors.
mos pfet_01v8_lvt xcp 40.5 120.0 20 20
mos pfet_01v8_lvt xccp 64.5 120.0 20 20
box values [grid 27.8] [grid 93.5] [grid 92.0] [grid 131.5]
sky130::nwell_draw
mcon 27.8 [expr {$row_p + 2.0}] 0.17 0.6
via1 27.8 [expr {$row_p + 2.0}] 0.26 0.6
rect m1 27.65 117.0 [expr {[strip xcp 0] + 0.115}] 123.0
mcon 27.8 120.0 0.17 5.6
rect m1 [expr {[strip xcp 1] - 0.115}] 118.0 [expr {[strip xccp 0] + 0.115}] 122.0
rect m1 [expr {[strip xccp 1] - 0.115}] 118.0 92.15 122.0
mcon 92.0 120.0 0.17 3.6
set y [gatebar xcp -1 0 0 0.6]
via1 40.5 $y 0.5 0.26
vwire m2 40.5 [expr {$vbp_y - 0.25}] [expr {$y + 0.2}] 0.5
set y [gatebar xccp -1 0 0 0.6]
via1 64.5 $y 0.5 0.26
hwire m2 $y 64.3 [expr {$vcp_top + 0.2}]
via2 $vcp_top $y

# Extra well taps between and beside the filter capacitors, for the latch-up rule
foreach x {52.5 76.5} {
    ntap $x 110.0 130.0
    mcon $x 120.0 0.17 3.0
}
rect m1 52.3 118.0 52.7 131.6
mcon 52.5 131.5 0.6 0.17

# PCR to its resistor, whose far end is on VDD
place res_high_po_0p35 xrpc 95.0 94.0 l 32 guard 0
set x [strip xmpp 1]
rect m1 [expr {$x - 0.115}] 101.0 87.75 101.4
rect m1 87.45 95.0 87.75 101.4
rect m1 87.45 95.0 95.3 95.6
rect m1 91.9 128.5 95.3 129.5
mcon 92.0 129.0 0.17 0.8

# CASCODE AND ITS BIAS
mos nfet_01v8 xm3 93.5 [expr {$in_y + 1.0}] 5 0.3 12
mos nfet_01v8 xmnc 100.5 [expr {$in_y + 1.0}] 6 0.3
for {set k 0} {$k <= 12} {incr k} {
    if {$k % 2 == 0} { via1 [strip xm3 $k] $in_y 0.26 0.8 } else { via1 [strip xm3 $k] [expr {$in_y + 2.0}] 0.26 0.8 }
}
hwire m2 [expr {$in_y + 2.0}] [expr {$out_x - 0.3}] [expr {[strip xm3 11] + 0.3}] 0.8
via2 $out_x [expr {$in_y + 2.0}] 0.28 0.5
vwire m3 $out_x [expr {$in_y + 1.5}] [expr {$out_p + 0.3}] 1.0
via2 $out_x $out_p 0.28 0.5
gatebar xm3 1 0 11
gatebar xm3 -1 0 11
gatebar xmnc -1 0 0 0.3
lassign [pad xm3 1] y0 y1
lassign [pad xmnc 1] p0 p1
set x [strip xmnc 0]
rect m1 [gate xm3 11] $y0 [expr {$x + 0.115}] $y1
rect m1 99.1 $y0 [expr {$x + 0.115}] $p1
rect m1 $x $p0 [gate xmnc 0] $p1
via12 99.4 [expr {$p1 - 0.25}]
hwire m2 $track(VCN) $vcn_x 99.6
vwire m3 99.4 [expr {$track(VCN) + 0.25}] [expr {$p1 - 0.45}]
via2 99.4 $track(VCN)
box values [grid 88.7] [grid 78.6] [grid 102.0] [grid 87.2]
sky130::subconn_guard_draw
place res_high_po_0p35 xrnc 104.5 47.0 l 36 guard 0
rect m1 [expr {[strip xmnc 1] - 0.115}] 85.2 104.8 85.6
via1 104.675 48.0
hwire m2 48.0 104.675 107.7
via2 107.5 48.0

# FILTER AND SOURCE TAPS
via1 [segment 0] $track(NB)
via1 [segment 5] $track(VBN)
via1 [segment 6] $track(IPRE)
rect m1 [expr {[segment 11] - 0.19}] [expr {$filter_top + 1.9}] [expr {[segment 11] + 0.19}] [expr {$track(VBP) + 0.25}]
via1 [segment 11] $track(VBP)
via1 $xrsa_x $track(SA)
hwire m2 $track(NB) [segment 0] $nb_x
hwire m2 $track(VBN) [segment 5] 18.5
hwire m2 $track(IPRE) [segment 6] $ipre_x
hwire m2 $track(VBP) [segment 11] $vbp_x
hwire m2 $track(SA) $xrsa_x $sa_x
foreach {net x} [list NB $nb_x IPRE $ipre_x VBP $vbp_x SA $sa_x A $a_x VCP $vcp_x VCP $vcp_top VCN $vcn_x] {
    via2 $x $track($net)
}
rect m1 [expr {$xrsp_x - 0.19}] 1.25 [expr {$xrsp_x + 0.19}] 3.3
via1 $xrsp_x $track(SP)
hwire m2 $track(SP) $xrsp_x $sp_x
via2 $sp_x $track(SP)

# VSS NETWORK
# Left rail for the resistor column, bottom bus, and a trunk up the right of the sinks.
via1 $xrsa_x $track(VSS) 0.5 0.26
via1 $xrsp_x 62.5 0.5 0.26
hwire m2 62.5 1.0 $xrsp_x
vwire m3 1.0 3.8 62.8 0.8
via2 1.0 $track(VSS)
via2 1.0 62.5
mcon 20.5 40.3 0.6 0.17
via1 20.5 40.3
hwire m2 40.3 19.0 20.7
via2 19.0 40.3
vwire m3 19.0 3.85 40.55 0.6
via2 19.0 $track(VSS)
set vss_x 107.5
hwire m2 $track(VSS) 0.5 $vss_x 0.5
vwire m3 $vss_x 3.85 48.3 0.6
via2 $vss_x $track(VSS)

# SINK FILTER CAPACITORS
# XCN gates on VBN from below, XCCN on VCN from above; sources and drains on VSS.
mos nfet_01v8 xcn 119.0 12.0 20 20 3
mos nfet_01v8 xccn 130.0 34.0 20 20
box values [grid 87.0] [grid 1.0] [grid 151.5] [grid 45.0]
sky130::subconn_guard_draw
foreach x {117.5 142.0} { ptap $x 24.0 44.0 }
for {set k 0} {$k <= 3} {incr k} { via1 [strip xcn $k] 12.0 0.26 1.0 }
hwire m2 12.0 [strip xcn 0] [strip xcn 3] 0.8
via2 $vss_x 12.0 0.28 0.5
foreach x [list [strip xccn 0] [strip xccn 1]] { via1 $x 34.0 0.26 1.0 }
foreach x {117.5 142.0} { mcon $x 34.0 0.17 1.0; via1 $x 34.0 0.26 1.0 }
hwire m2 34.0 $vss_x 142.2 0.8
via2 $vss_x 34.0 0.28 0.5
mcon 87.0 30.0 0.17 0.6
via1 87.0 30.0
hwire m2 30.0 87.0 $vss_x
via2 $vss_x 30.0
set y [gatebar xcn -1 0 2 0.3]
rect m1 86.0 [expr {$y - 0.2}] [gate xcn 0] $y
hwire m2 $vbn_y(-1) [expr {[slot 18] + 0.6}] 86.2 0.5
via2 86.0 $vbn_y(-1)
vwire m3 86.0 [expr {$y - 0.2}] [expr {$vbn_y(-1) + 0.2}]
via12 86.0 $y
set y [gatebar xccn 1 0 0 0.7]
via1 130.0 $y 0.5 0.26
hwire m2 $y 99.2 130.2
via2 99.4 $y
vwire m3 99.4 [expr {$y - 0.2}] 86.2
# CAPACITOR ARRAY
# Cf (XCF1..4) and the output load (XCL1..3) in the middle row of a 9 by 3 array of the
# same unit, with dummies all round. Cf tops reach FB on their own m5 straps to the
# north, load tops reach OUT on m5 to the south, and Cf bottoms drop to the OUT line.
# The dummies and the load bottoms are on VDDI, so the FB straps cross VDDI plates and
# no VSS plate couples into FB or OUT.

proc mim {name c r} {
    set cx [expr {113.0 + 8.1 * $c}]
    set cy [expr {79.0 + 6.6 * $r}]
    place cap_mim_m3_1 $name [expr {$cx - 3.43}] [expr {$cy - 2.7}] w 5 l 5
    return [list $cx $cy]
}
proc via4 {x y} {
    rect m4 {*}[at $x $y 1.4 1.4]
    rect m5 {*}[at $x $y 1.6 1.6]
    rect via4 {*}[at $x $y 1.18 1.18]
}
set east 8.0
set fb_y 96.5
set load_y 73.5
set out_line 84.0
set vddi_line 86.4
for {set c 0} {$c < 9} {incr c} {
    for {set r 0} {$r < 3} {incr r} {
        if {$r == 1 && $c > 0 && $c < 8} { continue }
        lassign [mim dummy_c$c$r $c $r] cx cy
        rect m4 [expr {$cx + 1.4}] [expr {$cy - 2.0}] [expr {$cx + 3.1}] [expr {$cy + 2.0}]
        if {$c < 8 && $r != 1} { rect m3 [expr {$cx + 3.3}] [expr {$cy - 1.0}] [expr {$cx + 4.8}] [expr {$cy + 1.0}] }
        if {($c == 0 || $c == 8) && $r < 2} { rect m3 [expr {$cx - 1.0}] [expr {$cy + 2.5}] [expr {$cx + 1.0}] [expr {$cy + 4.1}] }
    }
}
hwire m2 $out_line [expr {$out_x - 0.3}] 171.0 0.8
hwire m2 $vddi_line 109.0 [expr {$east + 178.0}] 0.4
via2 [expr {$east + 177.8}] $vddi_line
# VDDI strips under the gaps between the rows, for the fringe of the Cf tops
foreach y {82.3 88.9} {
    hwire m2 $y 109.0 [expr {$east + 178.0}] 0.6
    via2 [expr {$east + 177.8}] $y
}
via2 115.4 $vddi_line
via2 180.2 $vddi_line

# Top plate strap on m5 from a unit to the bus at y
proc strap {cx cy y} {
    via4 [expr {$cx - 0.73}] $cy
    vwire m5 [expr {$cx - 0.73}] $cy $y 1.6
}

# XCL1
lassign [mim xcl1 1 1] cx cy
via2 [expr {$cx + 2.4}] $vddi_line
strap $cx $cy $load_y

# XCF1
lassign [mim xcf1 2 1] cx cy
via2 [expr {$cx + 2.4}] $out_line  ;# bottom plate to OUT
strap $cx $cy $fb_y                ;# top plate to FB

# XCF2
lassign [mim xcf2 3 1] cx cy
via2 [expr {$cx + 2.4}] $out_line  ;# bottom plate to OUT
strap $cx $cy $fb_y                ;# top plate to FB

# XCL2
lassign [mim xcl2 4 1] cx cy
via2 [expr {$cx + 2.4}] $vddi_line
strap $cx $cy $load_y

# XCF3
lassign [mim xcf3 5 1] cx cy
via2 [expr {$cx + 2.4}] $out_line  ;# bottom plate to OUT
strap $cx $cy $fb_y                ;# top plate to FB

# XCF4
lassign [mim xcf4 6 1] cx cy
via2 [expr {$cx + 2.4}] $out_line  ;# bottom plate to OUT
strap $cx $cy $fb_y                ;# top plate to FB

# XCL3
lassign [mim xcl3 7 1] cx cy
via2 [expr {$cx + 2.4}] $vddi_line
strap $cx $cy $load_y

# Load tops back down to the OUT line, west of the array
hwire m5 $load_y 105.7 [expr {$east + 205.3}] 1.6
via4 106.5 $load_y
vwire m4 106.5 [expr {$load_y - 0.5}] [expr {$out_line + 0.5}] 1.4
via3 106.5 $out_line
via2 106.5 $out_line
rect m3 {*}[at 106.5 $out_line 0.6 0.6]

# MFP AND ITS REPLICAS
# Two isolated p-wells under deep n-well on VDDI, Mfp with its well on FB and the twenty
# replicas with theirs on A. The generator's guard ring taps each well.

proc deep_well {x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    sky130::deep_nwell_draw
}
proc stack {x y} { via1 $x $y; via2 $x $y; rect m3 {*}[at $x $y 0.6 0.6]; via3 $x $y }

lassign [place nfet_01v8_lvt xmf [expr {$east + 182.0}] 82.5 w 0.42 l 20 guard 1] mf_x mf_y
deep_well [expr {$east + 179.3}] 79.8 [expr {$east + 206.1}] 90.2
set source [expr {$mf_x - 10.145}]
set drain [expr {$mf_x + 10.145}]
rect li [expr {$east + 181.915}] [expr {$mf_y - 0.085}] [expr {$source + 0.085}] [expr {$mf_y + 0.085}]
mcon [expr {$east + 182.0}] $mf_y 0.17 0.6
rect m1 [expr {$east + 181.0}] [expr {$mf_y - 0.3}] [expr {$east + 182.1}] [expr {$mf_y + 0.3}]
stack [expr {$east + 181.0}] $mf_y
via4 [expr {$east + 181.0}] $mf_y
hwire m5 $fb_y [expr {113.0 + 8.1 * 2 - 1.53}] [expr {$east + 181.8}] 1.6
# VDDI shield on m4 under the FB bus, where it would otherwise face the substrate
rect m4 127.0 [expr {$fb_y - 2.6}] [expr {$east + 183.5}] [expr {$fb_y + 3.0}]
rect m4 [expr {$east + 178.5}] 90.5 [expr {$east + 183.5}] [expr {$fb_y + 3.0}]
via3 [expr {$east + 177.8}] $fb_y
vwire m5 [expr {$east + 181.0}] $mf_y $fb_y 1.6
rect m1 [expr {$drain - 0.115}] [expr {$mf_y - 0.15}] [expr {$east + 204.7}] [expr {$mf_y + 0.15}]
via12 [expr {$east + 204.5}] $mf_y
vwire m3 [expr {$east + 204.5}] $load_y [expr {$mf_y + 0.2}] 0.6
via3 [expr {$east + 204.5}] $load_y
via4 [expr {$east + 204.5}] $load_y
rect m1 [expr {$mf_x - 0.5}] [expr {$mf_y + 0.37}] [expr {$mf_x + 0.5}] [expr {$mf_y + 1.9}]
rect m1 [expr {$mf_x - 0.5}] [expr {$mf_y + 1.5}] [expr {$east + 207.7}] [expr {$mf_y + 1.9}]
set gfp_x [expr {$east + 207.5}]
via12 $gfp_x [expr {$mf_y + 1.7}]

lassign [place nfet_01v8_lvt xmr [expr {$east + 182.0}] 100.0 w 0.42 l 20 nf 1 m 20 guard 1] mr_x mr_y
deep_well [expr {$east + 179.3}] 97.3 [expr {$east + 206.1}] 133.4
for {set i 0} {$i < 20} {incr i} {
    set y [expr {$mr_y + ($i - 9.5) * 1.51}]
    rect li [expr {$mr_x - 10.8}] [expr {$y - 0.085}] [expr {$mr_x - 10.06}] [expr {$y + 0.085}]
    rect m1 [expr {$mr_x + 9.9}] [expr {$y - 0.21}] [expr {$mr_x + 10.7}] [expr {$y + 0.6}]
}
set top [expr {$mr_y + 10.5 * 1.51}]
rect m1 [expr {$mr_x + 10.4}] [expr {$mr_y - 9.5 * 1.51 - 0.21}] [expr {$mr_x + 10.7}] [expr {$top + 1.2}]
rect m1 [expr {$mr_x + 10.4}] [expr {$top + 0.8}] [expr {$east + 207.7}] [expr {$top + 1.2}]
via12 $gfp_x [expr {$top + 1.0}]
vwire m3 $gfp_x [expr {$mf_y + 1.5}] [expr {$top + 1.2}] 0.6
mcon [expr {$east + 182.0}] $mr_y 0.17 0.6
rect m1 [expr {$east + 181.0}] [expr {$mr_y - 0.3}] [expr {$east + 182.1}] [expr {$mr_y + 0.3}]
via12 [expr {$east + 181.0}] $mr_y
vwire m3 [expr {$east + 181.0}] [expr {$track(A) - 0.2}] [expr {$mr_y + 0.2}]
hwire m2 $track(A) $a_x [expr {$east + 181.2}]
via2 [expr {$east + 181.0}] $track(A)

# VDDI WELL
# XMA copies the input DC; XMPF and XMPG are one four-finger row F G G F on common gates,
# drawn without lower gate contacts so the sources can leave downward.

mos pfet_01v8 xma 150.0 108.0 10 0.35
place pfet_01v8_lvt xmpfg 153.095 107.19 w 1 l 4 nf 4 guard 0 botc 0
set ::dev(xmpfg) [list 162.0 108.0 1 4 4 1]
lassign [pad xma 1] y0 y1
set x [strip xma 0]
rect m1 [expr {$x - 0.115}] $y0 [expr {[gate xma 0] + 0.155}] $y1
rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.3}] [expr {$x + 0.115}] $y1
gatebar xma -1 0 0 0.3
via1 $x 104.0
hwire m2 104.0 $x [expr {$east + 181.0}]
via2 [expr {$east + 181.0}] 104.0
foreach k {1 3} {
    set x [strip xmpfg $k]
    rect m1 [expr {$x - 0.115}] 105.3 [expr {$x + 0.115}] 107.6
}
rect m1 [expr {[strip xma 1] - 0.115}] 105.3 [expr {[strip xmpfg 3] + 0.115}] 105.7
rect m1 159.8 101.4 160.2 105.7
mcon 160.0 101.5 0.6 0.17
gatebar xmpfg 1 0 3
foreach k {0 4} {
    set x [strip xmpfg $k]
    rect m1 [expr {$x - ($k == 0 ? 0.115 : 0.28)}] 108.4 [expr {$x + ($k == 0 ? 0.28 : 0.115)}] 108.935
}
via1 162.0 108.0
hwire m2 108.0 162.0 [expr {$gfp_x + 0.2}]
via2 $gfp_x 108.0
rect m1 161.8 108.8 162.2 110.0
box values [grid 147.0] [grid 101.5] [grid 172.0] [grid 115.5]
sky130::nwell_draw

# XCA on A, in a second VDDI well sharing the top edge of the first
mos pfet_01v8_lvt xca 165.0 123.5 6 14 2
box values [grid 147.0] [grid 115.5] [grid 182.5] [grid 132.0]
sky130::nwell_draw
rect m1 146.9 [expr {123.5 - 1.0}] 182.6 [expr {123.5 + 1.0}]
mcon 147.0 123.5 0.17 1.6
mcon 182.5 123.5 0.17 1.6
gatebar xca 1 0 1
set y [gatebar xca -1 0 1 0.3]
set a_rise 176.0
rect m1 [gate xca 1] [expr {$y - 0.2}] [expr {$a_rise + 0.2}] [expr {$y + 0.3}]
via12 $a_rise $y
vwire m3 $a_rise 103.8 [expr {$y + 0.2}]
via2 $a_rise 104.0

# VDDI NETWORK
hwire m2 [expr {$in_y + 3.0}] $right 86.5 1.2
via2 86.2 [expr {$in_y + 3.0}] 0.28 0.5
vwire m3 86.2 [expr {$cas_y - 0.2}] 93.6 0.6
via2 86.2 93.4
hwire m2 93.4 86.0 [expr {$east + 178.0}]
via2 [expr {$east + 177.8}] 93.4
vwire m3 [expr {$east + 177.8}] 82.0 131.0 0.6
foreach {x y} [list 172.0 110.0 [expr {$east + 179.27}] 85.0 [expr {$east + 179.27}] 120.0] {
    rect m1 [expr {$east + 177.6}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    mcon $x $y 0.17 0.6
    via12 [expr {$east + 177.8}] $y
}

# GATE HOLD CAPACITOR
# One MIM right of the replicas, top plate on GFP, bottom plate on VDDI.
place cap_mim_m3_1 xcg [expr {$east + 209.5}] 84.0 w 13 l 30
hwire m2 93.4 [expr {$east + 177.6}] [expr {$east + 223.7}]
via2 [expr {$east + 223.5}] 93.4
via4 [expr {$east + 214.0}] 100.0
hwire m5 100.0 $gfp_x [expr {$east + 214.0}] 1.6
via3 $gfp_x 100.0
via4 $gfp_x 100.0

# PORTS
rect m1 21.0 [lindex [pad xm1 1] 0] 21.4 88.2
pin IN m1 21.2 88.0 1
pin FB m5 150.0 $fb_y 2
pin OUT m2 140.0 $out_line 3
pin IPRE m2 52.0 $ipre_y 4
pin IFP m1 162.0 109.8 5
pin VDDI m2 20.0 [expr {$in_y - 3.0}] 6
pin VDD m2 29.0 [expr {$row_p + 2.0}] 7
pin VSS m2 10.0 $track(VSS) 8

# OUTPUT
file mkdir build/gds
gds write build/gds/khasp_preamp.gds
quit -noprompt
