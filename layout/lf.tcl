# lf: loop filter, drawn with the kit's generators and explicit wires (make layout)
# The MIM array (C2 in the bottom row, C1 above it) sits on one Metal5 sheet at vdd, with only
# TopMetal1 above it. Resistors, switches and the ladder lie in a strip along the bottom edge,
# where every port leaves on Metal4.

set out [lindex $argv end]

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 on a 0.2 um Metal2 column
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Metal2 stub from a pin down to its Metal3 track
proc stub {x y_pin y_track} {
    rect metal2 [expr {$x - 0.1}] [expr {$y_track - 0.15}] [expr {$x + 0.1}] $y_pin
    via2 $x $y_track
}

# Metal4 port from a via3 at y down to the bottom edge
proc pin {net x y} {
    via via3 $x $y
    rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.15}]
    box_um [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    label $net c metal4
    port make
}

set count 0

# transistor with its lower left corner at x y: returns its source and drain column x and the gate's
proc mos {type w nf x y} {
    global count
    if {$type eq "pmos"} {set dx 0.31; set dy 0.13} else {set dx 0.0; set dy 0.0}
    box_um $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type m[incr count] w $w l 0.13 nf $nf guard 0 botc 0 \
        conn_gates 1 viagate 0
    set x0 [expr {$x + $dx + 0.15}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {lappend columns [expr {$x0 + $k*0.51}]}
    return [list $columns [expr {$x0 + 0.255}] [expr {$y + $dy + $w + 0.32}]]
}

# gate contact raised on Metal1 to a via1 at y
proc gate {xg y_bar y} {
    rect metal1 [expr {$xg - 0.15}] $y_bar [expr {$xg + 0.15}] [expr {$y + 0.15}]
    via via1 $xg $y
    rect metal2 [expr {$xg - 0.2}] [expr {$y - 0.2}] [expr {$xg + 0.2}] [expr {$y + 0.2}]
}

# rppd laid horizontally, its poly from x y: returns the x of its two head pads (Metal2)
proc res {w l x y} {
    global count
    box_um $x $y $x $y
    magic::gencell sg13g2::rppd r[incr count] w $w l $l guard 0 bar 0
    select cell r$count
    clockwise 90
    return [list [expr {$x + 0.19}] [expr {$x + $l + 0.67}]]
}

# substrate or well tap, a column 0.4 um wide: returns its via1's x and y
proc tap {type x y} {
    if {$type eq "pmos"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff $x $y [expr {$x + 0.4}] [expr {$y + 1.6}]
    rect $cont [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + 0.33}] [expr {$y + 1.53}]
    rect metal1 $x $y [expr {$x + 0.4}] [expr {$y + 1.6}]
    via via1 [expr {$x + 0.2}] [expr {$y + 0.3}]
    return [list [expr {$x + 0.2}] [expr {$y + 0.45}]]
}

load lf -silent

# MIM array: 13 x 19 sites at the 20.6 um pitch
set columns 13
set rows 19
set pitch 20.6
set y_sheet 8.4
set x_right [expr {$columns*$pitch + 0.6}]
set y_top [expr {$y_sheet + $rows*$pitch + 0.6}]
set y_mim [expr {$y_sheet + 0.6}]

# Row 0 holds C2 in columns 0 to 11, and its column 12 is the corridor by which vc1 comes down.
# Rows 1 and 2 of column 12 stay empty, so C1 has exactly 232 units.
set y_c1 [expr {$y_mim + $pitch}]
set c2_right [expr {0.6 + 11*$pitch + 20.0}]
rect metal5 0 $y_sheet $x_right $y_top
rect metal6 0.8 [expr {$y_mim + 0.2}] [expr {$c2_right - 0.2}] [expr {$y_mim + 19.8}]
rect metal6 0.8 [expr {$y_c1 + 1.05}] [expr {$x_right - 0.8}] [expr {$y_top - 0.8}]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$c == 12 && $r < 3} continue
        set x [expr {0.6 + $c*$pitch}]
        set y [expr {$y_mim + $r*$pitch}]
        rect mimcap $x $y [expr {$x + 20.0}] [expr {$y + 20.0}]
        # C1's first row keeps its top plate 1.85 um from C2's (TopMetal1 space 1.64)
        set bottom [expr {$r == 1 ? 1.05 : 0.2}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + $bottom}] [expr {$x + 19.8}] [expr {$y + 19.8}]
    }
}

# strip of devices below the array, from u
set u 147.0
set y_dev 3.0
set y_gate 6.0
set track {vss 0.6 vdd 1.2 vpre 1.8 vctrl 2.4}
foreach {net y} $track {set t_$net $y}

# ladder footer and its tap
lassign [tap nmos $u 3.2] x_tap y_tap
stub $x_tap $y_tap $t_vss
lassign [mos nmos 4 4 [expr {$u + 1.2}] $y_dev] mlf xg y_bar
foreach k {1 3} {stub [lindex $mlf $k] [expr {$y_dev + 0.3}] $t_vss}
foreach k {0 2 4} {via2 [lindex $mlf $k] 6.5}
gate $xg $y_bar 7.9
set x_en [expr {$u - 0.6}]
rect metal2 [expr {$x_en - 0.15}] 7.75 [expr {$xg + 0.15}] 8.05
via2 $x_en 7.9
rect metal3 [expr {$x_en - 0.75}] 7.75 [expr {$x_en + 0.15}] 8.05
pin en [expr {$x_en - 0.5}] 7.9

# ladder, vlb - RL1 - vwlo - RL2 - vpre - RL3 - vwhi - RL4 - vdd
lassign [res 1 11.96 [expr {$u + 4.5}] $y_dev] rl1a rl1b
lassign [res 1 7.47 [expr {$u + 18.3}] $y_dev] rl2a rl2b
lassign [res 1 7.47 [expr {$u + 27.6}] $y_dev] rl3a rl3b
lassign [res 1 33.78 [expr {$u + 36.9}] $y_dev] rl4a rl4b
rect metal3 [expr {[lindex $mlf 0] - 0.1}] 6.35 [expr {$rl1a + 0.15}] 6.65
rect metal3 [expr {$rl1a - 0.15}] 3.35 [expr {$rl1a + 0.15}] 6.65
via2 $rl1a 3.5
foreach {a b net} [list $rl1b $rl2a vwlo $rl2b $rl3a vpre $rl3b $rl4a vwhi] {
    rect metal2 [expr {$a - 0.18}] 3.07 [expr {$b + 0.18}] 3.93
    set x_$net [expr {($a + $b)/2}]
}
foreach net {vwlo vwhi} {
    set x [set x_$net]
    via2 $x 3.5
    rect metal3 [expr {$x - 0.15}] 3.35 [expr {$x + 0.15}] 4.25
    pin $net $x 4.0
}
stub $x_vpre 3.07 $t_vpre
stub $rl4b 3.07 $t_vdd
box_um [expr {$x_vpre - 0.1}] 2.0 [expr {$x_vpre + 0.1}] 2.2
label vpre c metal2

# hold switch and its inverter: pmos in one well, then nmos
rect nwell [expr {$u + 72.5}] 2.9 [expr {$u + 77.7}] 5.7
lassign [tap pmos [expr {$u + 72.9}] 3.3] x_ntap y_ntap
stub $x_ntap $y_ntap $t_vdd
lassign [mos pmos 2 1 [expr {$u + 74.0}] $y_dev] mhp xg_mhp y_bar
gate $xg_mhp $y_bar $y_gate
stub [lindex $mhp 0] 3.4 $t_vpre
stub [lindex $mhp 1] 3.4 $t_vctrl
lassign [mos pmos 1 1 [expr {$u + 75.9}] $y_dev] mip xg_mip y_bar
gate $xg_mip $y_bar $y_gate
stub [lindex $mip 1] 3.4 $t_vdd
lassign [mos nmos 0.5 1 [expr {$u + 78.8}] $y_dev] min xg_min y_bar
gate $xg_min $y_bar $y_gate
stub [lindex $min 1] 3.3 $t_vss
lassign [mos nmos 2 1 [expr {$u + 80.4}] $y_dev] mhn xg_mhn y_bar
gate $xg_mhn $y_bar $y_gate
stub [lindex $mhn 0] 3.3 $t_vctrl
stub [lindex $mhn 1] 3.3 $t_vpre
lassign [tap nmos [expr {$u + 82.0}] 3.2] x_ptap y_ptap
stub $x_ptap $y_ptap $t_vss

# holdb from the inverter's drains to MHP's gate
set x_holdb [lindex $mip 0]
via2 $x_holdb 3.5
via2 [lindex $min 0] 3.5
# MIN's narrow drain column is under Metal2's minimum area: lengthen it downwards
rect metal2 [expr {[lindex $min 0] - 0.1}] 2.85 [expr {[lindex $min 0] + 0.1}] 3.5
rect metal3 [expr {$x_holdb - 0.15}] 3.35 [expr {[lindex $min 0] + 0.15}] 3.65
rect metal3 [expr {$x_holdb - 0.15}] 3.35 [expr {$x_holdb + 0.15}] [expr {$y_gate + 0.15}]
rect metal3 [expr {$xg_mhp - 0.15}] [expr {$y_gate - 0.15}] [expr {$x_holdb + 0.15}] [expr {$y_gate + 0.15}]
via2 $xg_mhp $y_gate

# hold along the gates of MIP, MIN and MHN
rect metal2 [expr {$xg_mip - 0.15}] [expr {$y_gate - 0.15}] [expr {$xg_mhn + 0.15}] [expr {$y_gate + 0.15}]
set x_hold [expr {$u + 77.9}]
via2 $x_hold $y_gate
rect metal3 [expr {$x_hold - 0.15}] [expr {$y_gate - 0.15}] [expr {$x_hold + 0.15}] [expr {$y_gate + 0.75}]
pin hold $x_hold [expr {$y_gate + 0.5}]

# RZ, with vctrl's stack up to C2 on its left and vc1's up the corridor on its right
lassign [res 2 14.7 [expr {$u + 85.6}] $y_dev] rza rzb
stub $rza 3.07 $t_vctrl

proc stack {x y_via4 y_tm1} {
    via via4 $x $y_via4
    rect metal5 [expr {$x - 0.8}] [expr {$y_via4 - 0.3}] [expr {$x + 0.8}] 7.7
    via via5 $x 6.8 0.6
    rect metal6 [expr {$x - 1.2}] 5.8 [expr {$x + 1.2}] $y_tm1
}

set x_vctrl [expr {$u + 83.6}]
stack $x_vctrl 4.5 [expr {$y_mim + 1.0}]
rect metal4 [expr {$x_vctrl - 0.15}] 2.25 [expr {$x_vctrl + 0.15}] 4.65
pin vctrl $x_vctrl $t_vctrl

set x_vc1 [expr {$u + 103.5}]
rect metal2 [expr {$rzb - 0.18}] 3.6 [expr {$x_vc1 + 0.3}] 4.4
via2 $x_vc1 3.75
rect metal3 [expr {$x_vc1 - 0.3}] 3.55 [expr {$x_vc1 + 0.3}] 4.55
via via3 $x_vc1 4.3
rect metal4 [expr {$x_vc1 - 0.3}] 4.1 [expr {$x_vc1 + 0.3}] 5.3
stack $x_vc1 5.0 [expr {$y_c1 + 2.0}]
box_um [expr {$x_vc1 - 0.1}] 4.0 [expr {$x_vc1 + 0.1}] 4.2
label vc1 c metal2

# vdd: a Metal5 tab below the sheet, kept 0.81 um from the MIM (MIM.i)
set x_vdd [expr {$u + 72.4}]
rect metal5 [expr {$x_vdd - 0.8}] 7.5 [expr {$x_vdd + 0.8}] $y_sheet
via via4 $x_vdd 7.9
rect metal4 [expr {$x_vdd - 0.15}] [expr {$t_vdd - 0.15}] [expr {$x_vdd + 0.15}] 8.05
pin vdd $x_vdd $t_vdd
pin vss [expr {$u + 0.9}] $t_vss

# tracks, each from its first pin to its last
set pins {vss {0.2 1.86 2.88 79.46 82.2 0.9} vdd {71.35 73.1 76.87 72.4}
    vpre {27.1 74.46 81.06} vctrl {74.97 80.55 85.79 83.6}}
foreach {net xs} $pins {
    set xs [lsort -real $xs]
    set y [set t_$net]
    rect metal3 [expr {$u + [lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {$u + [lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

select top cell
puts "lf: [expr {$columns*$rows - 3}] MIM units, box [box values]"
gds write $out
quit -noprompt
