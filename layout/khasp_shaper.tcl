drc off
units internal
snap internal
cellname rename (UNNAMED) khasp_shaper

# DRAWING PROCEDURES
# Coordinates are in microns and are rounded to the 5 nm grid.

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal $from up to metal $to, with the metal1 pad along a strip (v) or a gate pad (h)
proc via {x y from to {m1dir v}} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {
                if {$m1dir eq "v"} {set dx 0.13; set dy 0.16} else {set dx 0.16; set dy 0.13}
                rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
                square via1 $x $y 0.26
                rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
            }
            2 {square m2 $x $y 0.37; square via2 $x $y 0.28; square m3 $x $y 0.34}
            3 {square m3 $x $y 0.5; square via3 $x $y 0.32; square m4 $x $y 0.5}
            4 {square m4 $x $y 1.18; square via4 $x $y 1.18; square m5 $x $y 1.6}
        }
    }
}

# kit device centred at (x, y)
proc place {device name x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [format %.3f $x]um [format %.3f $y]um
    identify $name
    select clear
}

# vertical well or substrate tap from y1 to y2, with metal1 on top
proc tap {kind x y1 y2} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff [expr {$x - 0.185}] [expr {$y1 - 0.1}] [expr {$x + 0.185}] [expr {$y2 + 0.1}]
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.24}] [expr {$x + 0.145}] [expr {$y2 - 0.24}]
}

proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
}

# TRACKS
# Each row keeps its metal2 tracks in ::track(ROW,KEY) as {y low high}. A track grows to
# every point that reaches it and is painted last. Source and drain tracks are keyed by
# net, gate tracks by top:NET or bottom:NET.

proc track {row key y} {
    set ::track($row,$key) [list $y 1e9 -1e9]
}

proc reach {row key x} {
    lassign $::track($row,$key) y low high
    set ::track($row,$key) [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
    return $y
}

# metal3 riser at x that joins tracks given as ROW KEY pairs
proc link {x args} {
    set ys {}
    foreach {row key} $args {
        set y [reach $row $key $x]
        via $x $y 2 3
        lappend ys $y
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.34
}

proc draw_tracks {} {
    foreach key [array names ::track] {
        lassign $::track($key) y low high
        if {$low <= $high} {hwire m2 $y $low $high}
    }
}

# TRANSISTOR ROWS
# One kit device at a fixed pitch, each unit given as {name gate strip0 strip1 ...}. A strip
# whose track lies outside the diffusion reaches it through a metal3 stub. A gate that
# shares its net with a neighbouring strip (diode or dummy) is tied to it in metal1.

proc mos_row {row device w l nf g y x0 pitch units} {
    set step [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    for {set i 0} {$i < [llength $units]} {incr i} {
        set strips [lassign [lindex $units $i] name gate]
        set x [expr {$x0 + $i * $pitch}]
        place $device $name $x $y 0 w $w l $l nf $nf guard 0

        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $strips $j]
            set sx [expr {$x + ($j - $nf / 2.0) * $step}]
            if {[info exists ::track($row,$net)]} {
                set ty [lindex $::track($row,$net) 0]
                if {abs($ty - $y) < $half} {
                    via $sx [reach $row $net $sx] 1 2
                } else {
                    set sy [expr {$y + ($ty > $y ? 1 : -1) * max(0, $half - 0.25)}]
                    via $sx $sy 1 3
                    vwire m3 $sx $sy $ty 0.34
                    via $sx [reach $row $net $sx] 2 3
                }
            } elseif {$net ne $gate} {
                error "$name: row $row has no track for $net"
            }
        }

        set side [expr {[info exists ::track($row,bottom:$gate)] ? -1 : 1}]
        set key [expr {$side > 0 ? "top:$gate" : "bottom:$gate"}]
        set gy [expr {$y + $side * ($half + $g)}]
        for {set f 0} {$f < $nf} {incr f} {
            set gx [expr {$x + ($f + 0.5 - $nf / 2.0) * $step}]
            if {[info exists ::track($row,$key)]} {
                via $gx [reach $row $key $gx] 1 2 h
            }
            set other [expr {$y - $side * ($half + $g)}]
            rect m1 [expr {$gx - 0.18}] [expr {$other - 0.13}] [expr {$gx + 0.18}] [expr {$other + 0.13}]
            set order [expr {$f ? [list [expr {$f + 1}] $f] : [list $f [expr {$f + 1}]]}]
            foreach j $order {
                if {[lindex $strips $j] eq $gate} {
                    set sx [expr {$x + ($j - $nf / 2.0) * $step}]
                    set edge [expr {$sx < $gx ? $sx - 0.115 : $sx + 0.115}]
                    rect m1 $edge [expr {$y + $side * ($half - 0.3)}] $gx [expr {$gy + $side * 0.115}]
                    break
                }
            }
        }
    }
}

# row supply or well net onto a tap at x
proc tap_track {row key x} {
    via $x [reach $row $key $x] 1 2
}

# CAPACITOR ARRAY
# One 5 um MIM unit with a ring of dummies whose plates sit on VSS. Columns are mirrored in
# pairs, so the SUM tops and the GB tops face each other across the gap that carries their
# metal4 spine. Bottom plates are joined in metal3.

set columns {0 7.3 14.7 22.7 30.8 38.1}
set rows {0 6.6 13.2 19.8 26.4 33.0}
set inner {
    {XCC1 XCC2 XCC3 XCC4} {XCC5 XCC6 XCC7 XCC8} {XCB1 XCB2 XCB3 XCB4} {XCF1 XCB5 XCB6 {}}
}
set dummy 0
for {set c 0} {$c < 6} {incr c} {
    set x [lindex $columns $c]
    set side [expr {$c % 2 ? -1 : 1}]
    for {set r 0} {$r < 6} {incr r} {
        set y [lindex $rows $r]
        set name {}
        if {$c >= 1 && $c <= 4 && $r >= 1 && $r <= 4} {
            set name [lindex $inner [expr {$c - 1}] [expr {$r - 1}]]
        }
        if {$name eq {}} {
            set name XDUMMY[incr dummy]
            rect m4 [expr {$x + $side * 1.5}] [expr {$y - 1.0}] [expr {$x + $side * 3.0}] [expr {$y + 1.0}]
        }
        place cap_mim_m3_1 $name $x $y [expr {$side > 0 ? 0 : "h"}] w 5 l 5
    }
}
lassign $columns c0 c1 c2 c3 c4 c5
lassign $rows r0 r1 r2 r3 r4 r5

# IN bottoms and SUM tops
rect m3 [expr {$c1 - 3.43}] [expr {$r1 - 2.7}] [expr {$c2 + 3.43}] [expr {$r4 + 2.7}]
rect m4 [expr {$c1 + 3.035}] [expr {$r1 - 2.305}] [expr {$c2 - 3.035}] [expr {$r4 + 2.305}]
set sum_x [expr {($c1 + $c2) / 2.0}]

# OUT bottoms, with Cf2 beside the bootstrap column
rect m3 [expr {$c3 - 3.43}] [expr {$r1 - 2.7}] [expr {$c3 + 3.43}] [expr {$r4 + 2.7}]
rect m3 [expr {$c3 + 3.43}] [expr {$r1 - 2.7}] [expr {$c4 - 3.43}] [expr {$r1 + 2.7}]

# GB tops
set gb_x [expr {($c3 + $c4) / 2.0}]
foreach r [list $r1 $r2 $r3 $r4] {
    rect m4 [expr {$c3 + 3.0}] [expr {$r - 1.0}] [expr {$gb_x + 0.3}] [expr {$r + 1.0}]
}
foreach r [list $r2 $r3] {
    rect m4 [expr {$gb_x - 0.3}] [expr {$r - 1.0}] [expr {$c4 - 3.0}] [expr {$r + 1.0}]
}

# VSS ring and bootstrap bottoms
rect m3 [expr {$c0 - 3.43}] [expr {$r0 - 2.7}] [expr {$c5 + 3.43}] [expr {$r0 + 2.7}]
rect m3 [expr {$c0 - 3.43}] [expr {$r5 - 2.7}] [expr {$c5 + 3.43}] [expr {$r5 + 2.7}]
rect m3 [expr {$c0 - 3.43}] [expr {$r0 - 2.7}] [expr {$c0 + 3.43}] [expr {$r5 + 2.7}]
rect m3 [expr {$c5 - 3.43}] [expr {$r0 - 2.7}] [expr {$c5 + 3.43}] [expr {$r5 + 2.7}]
rect m3 [expr {$c4 - 3.43}] [expr {$r2 - 2.7}] [expr {$c5 + 3.43}] [expr {$r5 + 2.7}]

# exits in metal5 from the bottom-plate strips and from the Cf2 top
set out_x [expr {$c3 - 2.82}]
set mfs_out_x [expr {$c4 + 2.82}]
set fb_x [expr {$c4 - 0.73}]
via [expr {$c1 - 2.82}] $r2 4 5
hwire m5 $r2 [expr {$c1 - 2.82}] -6.5 1.6  ;# IN to the left edge
via $out_x $r1 4 5
via $mfs_out_x $r1 4 5
via $fb_x $r1 4 5

# INPUT PAIR
# ABBA ABBA in one n-well on TAIL, a dummy unit at each end
set y -8.0
track pair top:SUM [expr {$y + 2.82}]
track pair bottom:VREF_SH [expr {$y - 2.82}]
track pair TAIL [expr {$y + 1.5}]
track pair FA [expr {$y + 0.45}]
track pair FB2 [expr {$y - 0.45}]
set a {SUM FA TAIL FA}
set b {VREF_SH FB2 TAIL FB2}
mos_row pair pfet_01v8_lvt 5 0.5 2 0.32 $y 1.0 2.2 [list \
    {XDP1 TAIL TAIL TAIL TAIL} [list XM1A1 {*}$a] [list XM1B1 {*}$b] [list XM1B2 {*}$b] \
    [list XM1A2 {*}$a] [list XM1A3 {*}$a] [list XM1B3 {*}$b] [list XM1B4 {*}$b] \
    [list XM1A4 {*}$a] {XDP2 TAIL TAIL TAIL TAIL}]
foreach x {-0.735 22.535} {
    tap n $x [expr {$y - 2.3}] [expr {$y + 2.3}]
    tap_track pair TAIL $x
}
rect nwell -1.335 [expr {$y - 3.3}] 23.135 [expr {$y + 3.3}]
via $sum_x [reach pair top:SUM $sum_x] 2 4
vwire m4 $sum_x [expr {$r1 - 2.305}] [expr {$y + 2.82}] 0.3

# FOLD SINKS
# ABBA around the NB and VCP bias devices
set y -15.0
track sink top:NB [expr {$y + 2.775}]
track sink FA [expr {$y + 1.8}]
track sink FB2 [expr {$y + 0.9}]
track sink VCP [expr {$y + 0.0}]
track sink VSS [expr {$y - 1.2}]
set a {NB FA VSS}
set b {NB FB2 VSS}
mos_row sink nfet_01v8 5 1 1 0.275 $y -0.1 2.0 [list \
    {XDS1 VSS VSS VSS} [list XM9A1 {*}$a] [list XM9B1 {*}$b] [list XM9B2 {*}$b] \
    [list XM9A2 {*}$a] {XMNB NB NB VSS} {XMNP NB VCP VSS} [list XM9A3 {*}$a] \
    [list XM9B3 {*}$b] [list XM9B4 {*}$b] [list XM9A4 {*}$a] {XDS2 VSS VSS VSS}]
foreach x {-1.69 23.49} {
    tap p $x [expr {$y - 2.3}] [expr {$y + 2.3}]
    tap_track sink VSS $x
}

# FOLD CASCODES
set y -20.8
track casc top:VCN [expr {$y + 2.275}]
track casc OUT [expr {$y + 1.5}]
track casc YB [expr {$y + 0.9}]
track casc FA [expr {$y + 0.3}]
track casc FB2 [expr {$y - 0.3}]
track casc NCR [expr {$y - 0.9}]
track casc VSS [expr {$y - 1.5}]
mos_row casc nfet_01v8 4 0.3 1 0.275 $y 7.65 1.3 {
    {XDC1 VSS VSS VSS} {XM10A1 VCN OUT FA} {XM10B1 VCN YB FB2} {XM10B2 VCN YB FB2}
    {XM10A2 VCN OUT FA} {XMNC VCN VCN NCR} {XDC2 VSS VSS VSS}
}
foreach x {6.41 16.69} {
    tap p $x [expr {$y - 1.8}] [expr {$y + 1.8}]
    tap_track casc VSS $x
}

# LOAD CASCODES
set y -26.6
track loadc top:VCP [expr {$y + 2.32}]
track loadc OUT [expr {$y + 1.5}]
track loadc YB [expr {$y + 0.9}]
track loadc PA [expr {$y + 0.3}]
track loadc PB2 [expr {$y - 0.3}]
track loadc PCR [expr {$y - 0.9}]
track loadc VDD [expr {$y - 1.5}]
mos_row loadc pfet_01v8_lvt 4 0.5 1 0.32 $y 7.15 1.5 {
    {XDL1 VDD VDD VDD} {XM8A1 VCP OUT PA} {XM8B1 VCP YB PB2} {XM8B2 VCP YB PB2}
    {XM8A2 VCP OUT PA} {XMPP VCP VCP PCR} {XDL2 VDD VDD VDD}
}
foreach x {5.81 17.49} {
    tap n $x [expr {$y - 1.8}] [expr {$y + 1.8}]
    tap_track loadc VDD $x
}

# LOAD MIRROR
set y -32.0
track load top:YB [expr {$y + 2.32}]
track load PA [expr {$y + 1.2}]
track load PB2 [expr {$y + 0.0}]
track load VDD [expr {$y - 1.2}]
mos_row load pfet_01v8_lvt 4 1 1 0.32 $y 5.9 2.0 {
    {XDM1 VDD VDD VDD} {XM7A1 YB PA VDD} {XM7B1 YB PB2 VDD} {XM7B2 YB PB2 VDD}
    {XM7A2 YB PA VDD} {XDM2 VDD VDD VDD}
}
foreach x {4.31 17.49} {
    tap n $x [expr {$y - 1.8}] [expr {$y + 1.8}]
    tap_track load VDD $x
}

# ISHA MIRRORS
# four tail units about the reference XMPB
set y -37.4
track isha top:ISHA [expr {$y + 2.32}]
track isha TAIL [expr {$y + 1.5}]
track isha NB [expr {$y + 0.9}]
track isha VCN [expr {$y + 0.3}]
track isha VDD [expr {$y - 1.2}]
mos_row isha pfet_01v8_lvt 4 1 1 0.32 $y 2.9 2.0 {
    {XDI1 VDD VDD VDD} {XMT1 ISHA TAIL VDD} {XMPN ISHA NB VDD} {XMT2 ISHA TAIL VDD}
    {XMPB ISHA ISHA VDD} {XMT3 ISHA TAIL VDD} {XMPC ISHA VCN VDD} {XMT4 ISHA TAIL VDD}
    {XDI2 VDD VDD VDD}
}
foreach x {1.31 20.49} {
    tap n $x [expr {$y - 1.8}] [expr {$y + 1.8}]
    tap_track isha VDD $x
}

# IFS MIRRORS
# two crossed rows, each device split in two units
set y -42.4
track ifsa top:IFS [expr {$y + 0.82}]
track ifsa VDD [expr {$y - 0.25}]
track ifsa VGR [expr {$y + 1.45}]
track ifsa RK [expr {$y + 2.05}]
mos_row ifsa pfet_01v8_lvt 1 4 1 0.32 $y 5.9 5.0 {
    {XMPG1 IFS VGR VDD} {XMPF1 IFS IFS VDD} {XMPK1 IFS RK VDD}
}
set y -45.0
track ifsb bottom:IFS [expr {$y - 0.82}]
track ifsb VDD [expr {$y + 0.25}]
track ifsb VGR [expr {$y - 1.45}]
track ifsb RK [expr {$y - 2.05}]
mos_row ifsb pfet_01v8_lvt 1 4 1 0.32 $y 5.9 5.0 {
    {XMPK2 IFS RK VDD} {XMPF2 IFS IFS VDD} {XMPG2 IFS VGR VDD}
}
foreach row {ifsa ifsb} y {-42.4 -45.0} {
    foreach x {2.81 18.99} {
        tap n $x [expr {$y - 0.7}] [expr {$y + 0.7}]
        tap_track $row VDD $x
    }
}
rect nwell 0.71 -46.3 21.09 -23.6

# REPLICA SINK
set y -49.0
track nkc top:RK [expr {$y + 0.525}]
track nkc VREF_SH [expr {$y + 1.2}]
track nkc VSS [expr {$y - 1.2}]
mos_row nkc nfet_01v8 0.5 4 1 0.275 $y 8.25 5.3 {
    {XMNK1 RK RK VSS} {XMNS1 RK VREF_SH VSS}
}
set y -51.4
track nkd bottom:RK [expr {$y - 0.525}]
track nkd VREF_SH [expr {$y - 1.2}]
track nkd VSS [expr {$y + 1.2}]
mos_row nkd nfet_01v8 0.5 4 1 0.275 $y 8.25 5.3 {
    {XMNS2 RK VREF_SH VSS} {XMNK2 RK RK VSS}
}
foreach x {5.16 16.64} {
    tap p $x -51.9 -48.5
    tap_track nkc VSS $x
}

# MFS AND ITS REPLICAS
# One deep n-well on VDD holds two p-well islands, Mfs on FB and the nine replicas on
# VREF_SH. The rest of its area is n-well, and the Mfs island is kept small because its
# junction loads FB.
box values [grid 27.9] [grid -26.0] [grid 39.4] [grid -4.2]
sky130::deep_nwell_draw
rect viali 28.5 -4.255 38.8 -4.085
rect m1 28.44 -4.315 38.86 -4.025
rect nwell 27.9 -26.0 39.4 -4.2
rect pwell 29.1 -7.8 37.5 -6.0
rect pwell 29.1 -23.9 38.2 -9.3

set ym -6.9
place nfet_01v8_lvt XMFS 33.75 $ym 0 w 0.42 l 6 guard 0
tap p 29.6 [expr {$ym - 0.6}] [expr {$ym + 0.6}]
rect m1 29.455 [expr {$ym - 1.345}] 29.745 [expr {$ym - 0.3}]
rect m1 29.6 [expr {$ym - 0.115}] 30.72 [expr {$ym + 0.115}]
via $fb_x [expr {$ym - 1.2}] 1 5
rect m1 $fb_x [expr {$ym - 1.345}] 29.745 [expr {$ym - 1.055}]
via 33.75 [expr {$ym + 0.485}] 1 4 h
rect m4 [expr {$gb_x - 0.15}] [expr {$ym + 0.265}] 34.0 [expr {$ym + 0.565}]
via $mfs_out_x [expr {$ym - 1.2}] 2 5
hwire m2 [expr {$ym - 1.2}] $mfs_out_x 36.895
vwire m2 36.895 [expr {$ym - 1.2}] $ym
via 36.895 $ym 1 2
vwire m5 $fb_x $r1 [expr {$ym - 1.2}] 1.6
vwire m5 $mfs_out_x $r1 [expr {$ym - 1.2}] 1.6

set xr 33.3
for {set k 0} {$k < 9} {incr k} {
    set y [expr {-10.2 - 1.6 * $k}]
    place nfet_01v8_lvt XMR$k $xr $y 0 w 0.42 l 6 guard 0
    rect m1 29.485 [expr {$y - 0.21}] [expr {$xr - 2.9}] [expr {$y + 0.6}]
    rect m1 [expr {$xr + 3.03}] [expr {$y - 0.115}] 37.845 [expr {$y + 0.115}]
}
vwire m1 29.6 -23.2 -9.8 0.23
tap p 37.7 -23.5 -9.8

# DC PATH
# ten long pfets in series, joined by short jogs at alternate ends
set xc 36.35
for {set k 0} {$k < 10} {incr k} {
    set y [expr {-31.5 - 1.6 * $k}]
    place pfet_01v8_lvt XMD$k $xc $y 0 w 0.42 l 20 guard 0
    via $xc [expr {$y + 0.53}] 1 2 h
    if {$k < 9} {
        set side [expr {$k % 2 ? -1 : 1}]
        set jog [expr {$xc + $side * 10.7}]
        foreach yy [list $y [expr {$y - 1.6}]] {
            rect m1 [expr {$xc + $side * 10.03}] [expr {$yy - 0.115}] [expr {$jog + $side * 0.115}] [expr {$yy + 0.115}]
        }
        vwire m1 $jog $y [expr {$y - 1.6}] 0.23
    }
}
vwire m2 $xc -30.97 -50.2  ;# gates to VSS
tap n 24.75 -46.5 -30.9
tap n 47.9 -46.5 -30.9
rect m1 24.605 -48.34 24.895 -30.0
rect m1 47.755 -46.74 48.045 -30.0
rect m1 24.605 -46.015 [expr {$xc - 10.03}] -45.785
rect nwell 24.15 -47.0 48.5 -30.5
via [expr {$xc - 10.145}] -31.5 1 4
rect m4 [expr {$gb_x - 0.15}] -31.75 [expr {$xc - 9.9}] -31.25
vwire m4 $gb_x [expr {$r4 + 2.305}] [expr {$r1 - 2.305}] 0.6
vwire m4 $gb_x [expr {$r1 - 2.305}] -31.5 0.3

# replica gate down to the DC path
via 29.6 -23.0 1 3
vwire m3 29.6 -23.0 -30.0 0.34
via 29.6 -30.0 2 3
hwire m2 -30.0 24.75 47.9
via 24.75 -30.0 1 2
via 47.9 -30.0 1 2

# VGR HOLD CAPACITOR
place nfet_01v8 XCR 29.0 -50.5 0 w 4 l 4 guard 0
hwire m1 -48.225 24.75 29.0 0.23
foreach x {26.855 31.145} {via $x [reach nkc VSS $x] 1 2}
tap p 33.0 -52.3 -48.7
tap_track nkc VSS 33.0
reach nkc VSS $xc

# BIAS RESISTORS
place res_high_po_0p35 XRNC -8.0 -30.7 0 l 16 guard 0
place res_high_po_0p35 XRPC -9.5 -13.5 0 l 26 guard 0
via -8.0 [reach casc NCR -8.0] 1 2
via -9.5 [reach loadc PCR -9.5] 1 2
via -8.0 -39.7 1 2
hwire m2 -39.7 -8.0 -5.0
via -5.0 -39.7 2 3
via -9.5 0.5 1 2
hwire m2 0.5 -9.5 -5.8
via -5.8 0.5 2 3

# SUPPLIES
link -5.0 sink VSS casc VSS nkc VSS
vwire m3 -5.0 -50.2 -1.0 0.34
rect m3 -5.17 -1.5 [expr {$c0 - 3.3}] -0.5
link -5.8 loadc VDD load VDD isha VDD ifsa VDD ifsb VDD
vwire m3 -5.8 -44.75 0.5 0.34
hwire m2 -4.17 -5.8 38.86
via -5.8 -4.17 2 3
foreach x {29.0 34.0 38.5} {via $x -4.17 1 2}

# BIAS AND SIGNAL LINKS
link -1.5 pair TAIL isha TAIL
link -2.2 sink top:NB isha NB
link -2.9 casc top:VCN isha VCN
link -3.6 sink VCP loadc top:VCP
link 20.8 pair FA sink FA casc FA
link 21.5 pair FB2 sink FB2 casc FB2
link 22.9 casc YB loadc YB load top:YB
link 23.6 loadc PA load PA
link 24.3 loadc PB2 load PB2
link 20.8 ifsa RK ifsb RK nkc top:RK nkd bottom:RK
link 21.5 ifsa top:IFS ifsb bottom:IFS
link 22.2 pair bottom:VREF_SH nkc VREF_SH nkd VREF_SH
via 37.7 [reach pair bottom:VREF_SH 37.7] 1 2
via 24.75 [reach ifsa VGR 24.75] 1 2
via 24.75 [reach ifsb VGR 24.75] 1 2

# OUT down to the fold and load cascodes
via $out_x [reach casc OUT $out_x] 2 5
vwire m5 $out_x $r1 [expr {-20.8 + 1.5}] 1.6
link $out_x casc OUT loadc OUT

draw_tracks

# PORTS
pin IN m5 -6.0 $r2 1
pin SUM m4 $sum_x -3.5 2
pin FB m5 $fb_x -2.0 3
pin OUT m5 $mfs_out_x -2.0 4
pin ISHA m2 4.9 [expr {-37.4 + 2.32}] 5
pin IFS m3 21.5 -43.7 6
pin VREF_SH m3 22.2 -35.0 7
pin VDD m3 -5.8 -20.0 8
pin VSS m3 -5.0 -20.0 9

select top cell
gds write build/gds/khasp_shaper.gds
quit -noprompt
