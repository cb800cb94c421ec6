# pfd: flops, reset path and output gates, drawn with the kit's generators and cells and explicit wires (make layout)
# Three rows from the bottom: NMOS, PMOS, then the kit cells beside the reset resistor. Sources,
# drains and cell outputs leave on Metal2 downwards to their Metal3 track in the channel below the
# row, gates and cell inputs upwards to the channel above. Tracks share a row where they do not
# overlap, and a net on more than one track gets a Metal4 spine: inputs at the left edge, outputs
# and supplies at the right, the others over the rows.

set out [lindex $argv end]
set track_pitch 0.6
set spine_pitch 0.52
set x_start 3.6
set draw 0

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    global draw
    if {!$draw} return
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# a pin is {x y net width}, y relative to its row until the rows are stacked
proc mos {type w l nf drain gate source} {
    global x_cursor y_row pins_down pins_up count draw
    set pitch [expr {$l + 0.38}]
    if {$type eq "pmos"} {set dx 0.31; set dy 0.13} else {set dx 0.0; set dy 0.0}
    if {$draw} {
        box_um $x_cursor $y_row $x_cursor $y_row
        magic::gencell sg13g2::sg13_lv_$type m[incr count] w $w l $l nf $nf guard 0 botc 0 \
            conn_gates 1 viagate 0
    }
    set x0 [expr {$x_cursor + $dx + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend pins_down [list [expr {$x0 + $k*$pitch}] [expr {$dy + 0.3}] [expr {$k % 2 ? $source : $drain}] 0.2]
    }
    set xg [expr {$x0 + $pitch/2}]
    set yg [expr {$y_row + $dy + $w + 0.9}]
    rect metal1 [expr {$xg - 0.15}] [expr {$y_row + $dy + $w + 0.32}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    rect via1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    lappend pins_up [list $xg [expr {$dy + $w + 0.9}] $gate 0.3]
    set x_cursor [expr {$x_cursor + 2*$dx + 0.3 + $nf*$pitch + ($type eq "pmos" ? 0.2 : 0.4)}]
}

# kit cells: width, output pin and input pins (A, B) as {x y width} in the cell's own um, each pin
# a via inside the cell's Metal1 pin. Keep every x on the 5 nm grid: Magic cuts no Via2 into a box
# off that grid, and the pin is then left open.
array set kit {
    sg13g2_inv_1   {1.44 {0.97 0.9 0.23} {{0.47 1.685 0.3}}}
    sg13g2_inv_2   {1.92 {0.925 0.9 0.26} {{0.445 1.685 0.3}}}
    sg13g2_nand2_1 {1.92 {1.47 0.9 0.26} {{1.435 1.685 0.3} {0.475 1.685 0.29}}}
    sg13g2_nor2_2  {2.88 {1.96 0.9 0.25} {{0.94 1.685 0.3} {1.96 1.685 0.3}}}
}

proc cell {name output args} {
    global x_cursor y_row pins_down pins_up count draw kit cells_x
    if {$cells_x < 0} {set cells_x $x_cursor}
    lassign $kit($name) width out_pin in_pins
    if {$draw} {
        box_um $x_cursor $y_row $x_cursor $y_row
        getcell $name child 0 0 parent [format %.3fum $x_cursor] [format %.3fum $y_row]
        identify c[incr count]
    }
    lassign $out_pin x y w
    set x [expr {$x_cursor + $x}]
    rect via1 [expr {$x - $w/2}] [expr {$y_row + $y - 0.15}] [expr {$x + $w/2}] [expr {$y_row + $y + 0.15}]
    lappend pins_down [list $x [expr {$y + 0.15}] $output $w]
    foreach pin $in_pins net $args {
        lassign $pin x y w
        set x [expr {$x_cursor + $x}]
        rect via1 [expr {$x - $w/2}] [expr {$y_row + $y - 0.15}] [expr {$x + $w/2}] [expr {$y_row + $y + 0.15}]
        lappend pins_up [list $x [expr {$y - 0.15}] $net $w]
    }
    set x_cursor [expr {$x_cursor + $width}]
}

# rppd in two segments joined at the top by Metal2, both ends at the bottom, first in its row
proc res {w l a b} {
    global x_cursor y_row pins_down count draw
    set pitch [expr {$w + 1.0}]
    foreach k {0 1} {
        if {$draw} {
            box_um [expr {$x_cursor + $k*$pitch}] $y_row [expr {$x_cursor + $k*$pitch}] $y_row
            magic::gencell sg13g2::rppd r[incr count] w $w l $l guard 0 bar 0
        }
    }
    set yj [expr {$y_row + $l + 0.485}]
    rect metal2 [expr {$x_cursor + 0.07}] $yj [expr {$x_cursor + $pitch + $w - 0.07}] [expr {$yj + 0.37}]
    lappend pins_down [list [expr {$x_cursor + $w/2}] 0.3 $a 0.3]
    lappend pins_down [list [expr {$x_cursor + $pitch + $w/2}] 0.3 $b 0.3]
    set x_cursor [expr {$x_cursor + 2*$pitch + 2.2}]
}

# substrate or well tap under a row of transistors, its pin on the left end
proc tap {type net x1 x2 top} {
    global y_row pins_down
    set y1 [expr {$y_row - 1.0}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x1 - 1.6}] [expr {$y1 - 0.4}] [expr {$x2 + 0.5}] $top
        rect nsd [expr {$x1 - 1.2}] $y1 $x2 [expr {$y1 + 0.4}]
        rect nsc [expr {$x1 - 1.13}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.33}]
    } else {
        rect psd [expr {$x1 - 1.2}] $y1 $x2 [expr {$y1 + 0.4}]
        rect psc [expr {$x1 - 1.13}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.33}]
    }
    rect metal1 [expr {$x1 - 1.2}] $y1 $x2 [expr {$y1 + 0.4}]
    rect via1 [expr {$x1 - 0.95}] [expr {$y1 + 0.05}] [expr {$x1 - 0.65}] [expr {$y1 + 0.35}]
    lappend pins_down [list [expr {$x1 - 0.8}] -0.65 $net 0.3]
}

# the kit cells' rails, taken to the left end of their row
proc rails {x1} {
    global y_row pins_down pins_up
    foreach y {0 3.78} {
        rect metal1 [expr {$x1 - 1.2}] [expr {$y_row + $y - 0.22}] $x1 [expr {$y_row + $y + 0.22}]
        rect via1 [expr {$x1 - 0.95}] [expr {$y_row + $y - 0.15}] [expr {$x1 - 0.65}] [expr {$y_row + $y + 0.15}]
    }
    lappend pins_down [list [expr {$x1 - 0.8}] 0.15 vss 0.3]
    lappend pins_up [list [expr {$x1 - 0.8}] 3.63 vdd 0.3]
}

# up and dn devices in pairs, so that both paths see the same wiring. The inverters to upb and dnb
# stand in the other order: with ua on the right, up and dn match within 6 ps at every corner, and
# within 16 ps the other way round.
set rows {
    {nmos vss 2.2 {
        {mos nmos 0.74 0.34 1 vss dr vss}
        {mos nmos 0.74 0.13 1 fua rst vss} {mos nmos 0.74 0.13 1 fda rst vss}
        {mos nmos 1 0.13 1 fub ref fub1} {mos nmos 1 0.13 1 fdb fdiv fdb1}
        {mos nmos 1 0.13 1 fub1 fua vss} {mos nmos 1 0.13 1 fdb1 fda vss}
        {mos nmos 0.74 0.13 1 qu fub vss} {mos nmos 0.74 0.13 1 qd fdb vss}
        {mos nmos 0.74 0.13 1 nu vdd ut} {mos nmos 0.74 0.13 1 nd vdd dt}}}
    {pmos vdd 2.32 {
        {mos pmos 0.84 0.13 1 fua1 ref vdd} {mos pmos 0.84 0.13 1 fda1 fdiv vdd}
        {mos pmos 0.84 0.13 1 fua rst fua1} {mos pmos 0.84 0.13 1 fda rst fda1}
        {mos pmos 0.84 0.13 1 fub fua vdd} {mos pmos 0.84 0.13 1 fdb fda vdd}
        {mos pmos 1.12 0.13 1 qu fub vdd} {mos pmos 1.12 0.13 1 qd fdb vdd}
        {mos pmos 1.12 0.13 1 ut vss nu} {mos pmos 1.12 0.13 1 dt vss nd}}}
    {cells {} 5.0 {
        {res 0.5 4 d0 dr}
        {cell sg13g2_nor2_2 rstb dr hold} {cell sg13g2_inv_2 d0 bothb} {cell sg13g2_nand2_1 bothb qu qd}
        {cell sg13g2_inv_1 rst rstb}
        {cell sg13g2_nand2_1 nu qu rstb} {cell sg13g2_nand2_1 nd qd rstb}
        {cell sg13g2_inv_1 da nd} {cell sg13g2_inv_1 ua nu}
        {cell sg13g2_inv_2 up ut} {cell sg13g2_inv_2 dn dt}
        {cell sg13g2_inv_2 upb ua} {cell sg13g2_inv_2 dnb da}}}
}

proc place_row {row} {
    global x_cursor x_start pins_down pins_up cells_x
    lassign $row type tap_net height devices
    set pins_down {}
    set pins_up {}
    set x_cursor $x_start
    set cells_x -1
    foreach device $devices {
        {*}$device
    }
    if {$type eq "cells"} {
        rails $cells_x
    } else {
        tap $type $tap_net $x_start $x_cursor [expr {$::y_row + $height}]
    }
    return $x_cursor
}

# first pass: the pins of every row, to size the channels
set y_row 0.0
set x_end 0.0
set row_pins {}
foreach row $rows {
    set x_end [expr {max($x_end, [place_row $row])}]
    lappend row_pins [list $pins_down $pins_up]
}
set x_end [expr {$x_end + 0.4}]

# bands of tracks: band 2c below row c serves its sources and drains, band 2c+1 above it its gates
set bands {}
foreach pins $row_pins {
    lappend bands [lindex $pins 0] [lindex $pins 1]
}
set net_bands {}
set index 0
foreach band $bands {
    foreach pin $band {
        dict lappend net_bands [lindex $pin 2] $index
    }
    incr index
}

# spines: ports at the edges, every other net that meets two bands over the rows
set inputs {ref fdiv hold}
set outputs {up upb dn dnb}
set supplies {vss vdd}
set spine_x {}
set x 0.5
foreach net $inputs {
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch}]
}
set x [expr {$x_end + 0.3}]
foreach net [concat $outputs $supplies] {
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch}]
}
set x_right $x
set columns {}
for {set x [expr {$x_start + 0.2}]} {$x < $x_end} {set x [expr {$x + $spine_pitch}]} {
    lappend columns $x
}
set taken {}
dict for {net indices} $net_bands {
    if {[dict exists $spine_x $net] || [llength [lsort -unique $indices]] < 2} continue
    set sum 0.0
    set n 0
    foreach band $bands {
        foreach pin $band {
            if {[lindex $pin 2] eq $net} {set sum [expr {$sum + [lindex $pin 0]}]; incr n}
        }
    }
    set want [expr {$sum/$n}]
    # a column beside a taken one costs as much as 2 um of distance
    set best -1
    foreach x $columns {
        if {$x in $taken} continue
        set cost [expr {abs($x - $want)}]
        foreach y $taken {
            if {abs($x - $y) < 1.5*$spine_pitch} {set cost [expr {$cost + 2.0}]}
        }
        if {$best < 0 || $cost < $best_cost} {set best $x; set best_cost $cost}
    }
    lappend taken $best
    dict set spine_x $net $best
}

# tracks: left-edge packing within each band
set band_tracks {}
foreach band $bands {
    set spans {}
    foreach net [lsort -unique [lmap pin $band {lindex $pin 2}]] {
        set xs [lmap pin $band {if {[lindex $pin 2] eq $net} {lindex $pin 0} else continue}]
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        set xs [lsort -real $xs]
        # Metal3's minimum area: a track at least 0.6 um long
        set lo [expr {[lindex $xs 0] - 0.15}]
        lappend spans [list $lo [expr {max([lindex $xs end] + 0.15, $lo + 0.6)}] $net]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span lo hi net
        set slot -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.3 <= $lo} {set slot $k; break}
        }
        if {$slot < 0} {
            set slot [llength $ends]
            lappend ends $hi
        } else {
            lset ends $slot $hi
        }
        lappend tracks [list $slot $lo $hi $net]
    }
    lappend band_tracks [list [llength $ends] $tracks]
}

# second pass: rows stacked over their channels, then the wiring
set draw 1
set count 0
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load pfd -silent
box_um 0 0 0 0

set spine_span {}
proc band {y0 tracks pins direction} {
    global track_pitch spine_x spine_span y_row
    foreach track $tracks {
        lassign $track slot lo hi net
        set y [expr {$y0 + $slot*$track_pitch}]
        rect metal3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
        foreach pin $pins {
            lassign $pin x yp pin_net width
            if {$pin_net ne $net} continue
            set half [expr {$width/2}]
            if {$direction eq "down"} {
                rect metal2 [expr {$x - $half}] [expr {$y - 0.17}] [expr {$x + $half}] $yp
            } else {
                rect metal2 [expr {$x - $half}] $yp [expr {$x + $half}] [expr {$y + 0.17}]
            }
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        if {[dict exists $spine_x $net]} {
            set xn [dict get $spine_x $net]
            rect via3 [expr {$xn - 0.15}] [expr {$y - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.15}]
            if {[dict exists $spine_span $net]} {
                lassign [dict get $spine_span $net] low high
                dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set spine_span $net [list $y $y]
            }
        }
    }
}

proc shift {pins dy} {
    lmap pin $pins {lset pin 1 [expr {[lindex $pin 1] + $dy}]}
}

set y_top 0.0
set up_tracks {0 {}}
set up_pins {}
set index 0
foreach row $rows {
    lassign [lindex $band_tracks [expr {2*$index}]] n_down down_tracks
    set y_lower [expr {$y_top + 0.6}]
    set y_upper [expr {$y_lower + [lindex $up_tracks 0]*$track_pitch + 0.6}]
    set y_row [expr {$y_upper + $n_down*$track_pitch + 1.2}]
    place_row $row
    band [expr {$y_lower + 0.3}] [lindex $up_tracks 1] $up_pins up
    band [expr {$y_upper + 0.3}] $down_tracks [shift $pins_down $y_row] down
    set up_tracks [lindex $band_tracks [expr {2*$index + 1}]]
    set up_pins [shift $pins_up $y_row]
    set y_top [expr {$y_row + [lindex $row 2]}]
    incr index
}
set y_lower [expr {$y_top + 0.6}]
band [expr {$y_lower + 0.3}] [lindex $up_tracks 1] $up_pins up
set y_top [expr {$y_lower + [lindex $up_tracks 0]*$track_pitch + 0.6}]

# spines, the supplies from edge to edge, the ports labelled at their tops
dict for {net x} $spine_x {
    lassign [dict get $spine_span $net] low high
    set low [expr {$low - 0.45}]
    set high [expr {$high + 0.45}]
    if {$net in $supplies} {
        set low 0.0
        set high $y_top
    }
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    if {$net in [concat $inputs $outputs $supplies]} {
        box_um [expr {$x - 0.15}] [expr {$high - 0.3}] [expr {$x + 0.15}] $high
        label $net c metal4
        port make
    }
}

select top cell
puts "pfd: [dict size $spine_x] spines, box [box values]"
gds write $out
quit -noprompt
