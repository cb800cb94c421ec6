# div: the three 2/3 cells and the fdiv stage, drawn flat with the kit's generators and explicit wires
# (make layout). Cell 1 stands at the left beside ckd, drawn layer by layer as a standard cell, since
# its two flip-flops carry the swallow path and cannot afford long wires. The fdiv stage, cell 2 and
# the end cell follow in two rows, all NMOS in one and all PMOS in the row above. Their sources and
# drains leave on Metal2 downwards and gates upwards to Metal3 tracks in the channels between the
# rows. A track runs only between its own pins, and a net found in more than one band of tracks joins
# them with a Metal4 jumper. Series devices of equal width abut, so most inner nodes of the stacks
# need no wire.

set out [lindex $argv end]
set track_pitch 0.6
set jumper_pitch 1.04

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# one device as a row of fingers; with draw 0 only its pins are recorded. An abutted device shares
# its first strip with the last strip of the device before it. Every finger gets its own narrow gate
# pad, since the generator's pad spans both strips and would short the gates of two abutted devices.
proc mos {type w l nf drain gate source {abut 0}} {
    global x_cursor y_row pins_down pins_up count draw
    set pitch [expr {$l + 0.38}]
    if {$type eq "pmos"} {set dx 0.31; set dy 0.13} else {set dx 0.0; set dy 0.0}
    if {$abut} {set x_cursor [expr {$x_cursor - 0.56}]}
    set x0 [expr {$x_cursor + $dx + 0.15}]
    set xg [expr {$x0 + $pitch/2}]
    set yg [expr {$y_row + $dy + $w + 0.9}]
    if {$draw} {
        box_um $x_cursor $y_row $x_cursor $y_row
        magic::gencell sg13g2::sg13_lv_$type m[incr count] w $w l $l nf $nf guard 0 botc 0 topc 0 \
            conn_gates 0 viagate 0
        set y_pad [expr {$y_row + $dy + 0.18 + $w + 0.11}]
        set x_end [expr {$xg + ($nf - 1)*$pitch}]
        rect poly [expr {$xg - 0.15}] $y_pad [expr {$x_end + 0.15}] [expr {$y_pad + 0.3}]
        rect metal1 [expr {$xg - 0.15}] $y_pad [expr {$x_end + 0.15}] [expr {$y_pad + 0.3}]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$xg + $k*$pitch}]
            rect pc [expr {$x - 0.15}] $y_pad [expr {$x + 0.15}] [expr {$y_pad + 0.3}]
        }
        rect metal1 [expr {$xg - 0.15}] $y_pad [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        rect via1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    }
    for {set k [expr {$abut ? 1 : 0}]} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*$pitch}]
        lappend pins_down [list $x [expr {$y_row + $dy + 0.3}] [expr {$k % 2 ? $source : $drain}] 0.2]
    }
    lappend pins_up [list $xg $yg $gate 0.3]
    set x_cursor [expr {$x_cursor + 0.56 + $nf*$pitch}]
}

# substrate or well tap under a row, its pins beyond both ends of the devices
proc tap {type net x1 x2 top} {
    global y_row pins_down draw
    set y1 [expr {$y_row - 1.0}]
    set x3 [expr {$x2 + 1.2}]
    if {$draw} {
        if {$type eq "pmos"} {
            rect nwell [expr {$x1 - 1.6}] [expr {$y1 - 0.4}] [expr {$x3 + 0.4}] $top
            rect nsd [expr {$x1 - 1.2}] $y1 $x3 [expr {$y1 + 0.4}]
            rect nsc [expr {$x1 - 1.13}] [expr {$y1 + 0.07}] [expr {$x3 - 0.07}] [expr {$y1 + 0.33}]
        } else {
            rect psd [expr {$x1 - 1.2}] $y1 $x3 [expr {$y1 + 0.4}]
            rect psc [expr {$x1 - 1.13}] [expr {$y1 + 0.07}] [expr {$x3 - 0.07}] [expr {$y1 + 0.33}]
        }
        rect metal1 [expr {$x1 - 1.2}] $y1 $x3 [expr {$y1 + 0.4}]
    }
    foreach x [list [expr {$x1 - 0.8}] [expr {$x3 - 0.4}]] {
        if {$draw} {rect via1 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y1 + 0.35}]}
        lappend pins_down [list $x [expr {$y1 + 0.35}] $net 0.3]
    }
    return $x3
}

# a cell's stages, each its NMOS and its PMOS, in an order that keeps the busiest nets short (ab, fo,
# the flip-flops' inner nodes) and puts fo next to the cell that it clocks; wide devices have two fingers
proc stages {order stage_list} {
    return [lmap name $order {dict get $stage_list $name}]
}

# the 2/3 cell with its latch; series devices of equal width abut, so their inner nodes need no wire
proc div23 {c ck p fi li fo lo} {
    dict set s A1 [list \
        [list [list nmos 1.2 0.13 1 ${c}a1 ${c}ab ${c}na] [list nmos 1.2 0.13 1 ${c}na ${c}bb vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}a1 ${c}ab ${c}pa] [list pmos 0.9 0.13 2 ${c}pa $ck vdd 1] \
            [list pmos 0.9 0.13 1 ${c}pa ${c}bb ${c}a1 1]]]
    dict set s A2 [list \
        [list [list nmos 1.2 0.13 1 ${c}b1 ${c}a1 ${c}nb1] [list nmos 1.2 0.13 1 ${c}nb1 $ck vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}b1 $ck vdd]]]
    dict set s A3 [list \
        [list [list nmos 0.9 0.13 2 ${c}nc1 ${c}b1 vss] [list nmos 0.9 0.13 2 ${c}nc1 $ck ${c}ab 1]] \
        [list [list pmos 1.5 0.13 1 ${c}ab ${c}b1 vdd]]]
    dict set s I [list [list [list nmos 1.0 0.13 2 $fo ${c}ab vss]] [list [list pmos 1.5 0.13 2 $fo ${c}ab vdd]]]
    dict set s L [list \
        [list [list nmos 1.2 0.13 1 ${c}lb $fi ${c}n1l] [list nmos 1.2 0.13 1 ${c}n1l $li ${c}n2l 1] \
            [list nmos 1.2 0.13 1 ${c}n2l ${c}ab vss 1] [list nmos 0.6 0.13 1 $lo ${c}lb vss]] \
        [list [list pmos 0.9 0.13 1 $lo ${c}lb vdd] [list pmos 0.9 0.13 2 vdd $fo ${c}pu 1] \
            [list pmos 1.2 0.13 1 ${c}lb $fi ${c}pu] [list pmos 1.2 0.13 1 ${c}pu $li ${c}lb 1]]]
    dict set s B1 [list \
        [list [list nmos 0.9 0.13 1 ${c}a2 $lo ${c}n1b] [list nmos 0.9 0.13 1 ${c}n1b $fo ${c}n2b 1] \
            [list nmos 0.9 0.13 1 ${c}n2b $p vss 1] [list nmos 0.9 0.13 1 vss $p ${c}n2b 1] \
            [list nmos 0.9 0.13 1 ${c}n2b $fo ${c}n1b 1] [list nmos 0.9 0.13 1 ${c}n1b $lo ${c}a2 1]] \
        [list [list pmos 1.2 0.13 2 ${c}pb $ck vdd] [list pmos 0.9 0.13 1 ${c}a2 $lo ${c}pb] \
            [list pmos 0.9 0.13 1 ${c}pb $p ${c}a2 1] [list pmos 1.5 0.13 1 ${c}a2 $fo ${c}pb]]]
    dict set s B2 [list \
        [list [list nmos 1.2 0.13 1 ${c}b2 ${c}a2 ${c}nb2] [list nmos 1.2 0.13 1 ${c}nb2 $ck vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}b2 $ck vdd]]]
    dict set s B3 [list \
        [list [list nmos 1.2 0.13 1 ${c}bb $ck ${c}nc2] [list nmos 1.2 0.13 1 ${c}nc2 ${c}b2 vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}bb ${c}b2 vdd]]]
    return [stages {A2 A3 A1 I L B1 B2 B3} $s]
}

# the end cell: no latch, its end-of-cycle signal is fo
proc div23e {c ck p fo} {
    dict set s A1 [list \
        [list [list nmos 1.2 0.13 1 ${c}a1 ${c}ab ${c}na] [list nmos 1.2 0.13 1 ${c}na ${c}bb vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}a1 ${c}ab ${c}pa] [list pmos 0.9 0.13 2 ${c}pa $ck vdd 1] \
            [list pmos 0.9 0.13 1 ${c}pa ${c}bb ${c}a1 1]]]
    dict set s A2 [list \
        [list [list nmos 1.2 0.13 1 ${c}b1 ${c}a1 ${c}nb1] [list nmos 1.2 0.13 1 ${c}nb1 $ck vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}b1 $ck vdd]]]
    dict set s A3 [list \
        [list [list nmos 1.2 0.13 1 ${c}ab $ck ${c}nc1] [list nmos 1.2 0.13 1 ${c}nc1 ${c}b1 vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}ab ${c}b1 vdd]]]
    dict set s I [list [list [list nmos 1.2 0.13 1 $fo ${c}ab vss]] [list [list pmos 0.9 0.13 2 $fo ${c}ab vdd]]]
    dict set s B1 [list \
        [list [list nmos 1.2 0.13 1 ${c}a2 $fo ${c}n1b] [list nmos 1.2 0.13 1 ${c}n1b $p vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}a2 $fo ${c}pb] [list pmos 0.9 0.13 2 ${c}pb $ck vdd 1] \
            [list pmos 0.9 0.13 1 ${c}pb $p ${c}a2 1]]]
    dict set s B2 [list \
        [list [list nmos 1.2 0.13 1 ${c}b2 ${c}a2 ${c}nb2] [list nmos 1.2 0.13 1 ${c}nb2 $ck vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}b2 $ck vdd]]]
    dict set s B3 [list \
        [list [list nmos 1.2 0.13 1 ${c}bb $ck ${c}nc2] [list nmos 1.2 0.13 1 ${c}nc2 ${c}b2 vss 1]] \
        [list [list pmos 0.9 0.13 1 ${c}bb ${c}b2 vdd]]]
    return [stages {A2 A3 A1 I B1 B2 B3} $s]
}

set fdiv_stage {
    {{nmos 1.0 0.13 1 fdb f1 nf} {nmos 1.0 0.13 1 nf l1 vss 1} {nmos 1.0 0.13 1 vss fdb fdiv 1}}
    {{pmos 1.0 0.13 1 fdb f1 vdd} {pmos 1.0 0.13 1 vdd l1 fdb 1} {pmos 1.0 0.13 2 fdiv fdb vdd}}}
# cell 1 is drawn as a standard cell: every stage's PMOS stands above its NMOS on one column grid,
# a gate that both rows share is one poly column, and series devices share one strip. Every net of
# the cell has one Metal1 track in the gap between the rows, which gates reach on poly and sources
# and drains on Metal2. A row is a list of slots, a node (a net, or . for no diffusion) then a gate
# (net:width, or | for a break). A node with no other pin gets no contact.

# stages B1 B2 B3 A1 A2 A3 I L, so that every flip-flop net runs between neighbours
set cell1_stages {
    {{. | x1_a2 l1:1.8 x1_n1b f1:1.8 x1_n2b p0:1.8 vss}
     {vdd ckd:2.4 x1_pb l1:0.9 x1_a2 f1:1.5 x1_pb p0:0.9 x1_a2}}
    {{x1_b2 x1_a2:1.2 x1_nb2 ckd:1.2 vss} {. | x1_b2 ckd:0.9 vdd}}
    {{vss x1_b2:1.2 x1_nc2 ckd:1.2 x1_bb} {vdd x1_b2:0.9 x1_bb | .}}
    {{. | x1_a1 x1_ab:1.2 x1_na x1_bb:1.2 vss} {vdd ckd:1.8 x1_pa x1_ab:0.9 x1_a1 x1_bb:0.9 x1_pa}}
    {{x1_b1 x1_a1:1.2 x1_nb1 ckd:1.2 vss} {. | x1_b1 ckd:0.9 vdd}}
    {{vss x1_b1:1.8 x1_nc1 ckd:1.8 x1_ab} {vdd x1_b1:1.5 x1_ab | .}}
    {{f1 x1_ab:1.0 vss x1_ab:1.0 f1} {f1 x1_ab:1.5 vdd x1_ab:1.5 f1}}
    {{. | x1_lb f2:1.2 x1_n1l l2:1.2 x1_n2l x1_ab:1.2 vss x1_lb:0.6 l1}
     {vdd f1:1.8 x1_pu f2:1.2 x1_lb l2:1.2 x1_pu | vdd x1_lb:0.9 l1}}
}
set slot 0.255
set cell1_x0 2.4
set cell1_pitch 0.52

# slots of both rows, a break between stages
set rows1 {{} {}}
foreach stage $cell1_stages {
    foreach r {0 1} {
        set row [lindex $rows1 $r]
        if {[llength $row]} {lappend row |}
        lset rows1 $r [concat $row [lindex $stage $r]]
    }
}
set slots [llength [lindex $rows1 0]]
set cell1_end [expr {$cell1_x0 + ($slots - 1)*$slot}]

# pins of every net, and the nets on each column (0 the NMOS row, 1 the PMOS row)
set uses {}
foreach r {0 1} {
    foreach token [lindex $rows1 $r] {
        set net [lindex [split $token :] 0]
        if {$net ni {. |}} {dict incr uses $net}
    }
}
set exits [dict create ckd 0.15 p0 1.2]
foreach net {f1 l1 f2 l2} k {0 1 2 3} {dict set exits $net [expr {$cell1_end + 0.75 + $k*0.6}]}
set cell1_pins {}
set column_nets {}
foreach r {0 1} {
    set i 0
    foreach token [lindex $rows1 $r] {
        set net [lindex [split $token :] 0]
        set x [expr {$cell1_x0 + $i*$slot}]
        if {$net ni {. | vdd vss} && ([dict get $uses $net] > 1 || [dict exists $exits $net])} {
            dict lappend cell1_pins $net $x
            dict set column_nets $i $r $net
        }
        incr i
    }
}
dict for {net x} $exits {dict lappend cell1_pins $net $x}

# tracks from the bottom: a net whose NMOS pin shares a column with another net's PMOS pin lies below it
set below {}
dict for {i sides} $column_nets {
    if {[dict size $sides] == 2 && [dict get $sides 0] ne [dict get $sides 1]} {
        dict lappend below [dict get $sides 1] [dict get $sides 0]
    }
}
set track1 {}
set left [dict keys $cell1_pins]
for {set t 0} {[llength $left]} {incr t} {
    set ready {}
    foreach net $left {
        set ok 1
        if {[dict exists $below $net]} {
            foreach other [dict get $below $net] {
                if {![dict exists $track1 $other] || [dict get $track1 $other] >= $t} {set ok 0}
            }
        }
        if {$ok} {
            set xs [dict get $cell1_pins $net]
            lappend ready [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    if {![llength $ready]} {error "cell 1: cyclic track order among $left"}
    set reach -100
    foreach span [lsort -real -index 1 $ready] {
        lassign $span net low high
        if {$low < $reach + 0.6} continue
        dict set track1 $net $t
        set reach $high
        set left [lsearch -all -inline -not -exact $left $net]
    }
}
set tracks1 $t

# heights: vss rail, NMOS row aligned at its top, tracks, PMOS row aligned at its bottom, vdd rail
set y_ntop 3.1
proc track_y {net} {
    global y_ntop cell1_pitch track1
    return [expr {$y_ntop + 0.6 + [dict get $track1 $net]*$cell1_pitch}]
}
set y_pbot [expr {$y_ntop + 1.2 + ($tracks1 - 1)*$cell1_pitch}]
set y_ptop [expr {$y_pbot + 2.4}]
set cell1_top [expr {$y_ptop + 1.0}]

set chain [concat [list $fdiv_stage] [div23 x2_ f1 p1 f3 vdd f2 l2] [div23e x3_ f2 p2 f3]]
set frame_x0 [expr {[dict get $exits l2] + 2.2}]
set rows {nmos pmos}

proc device_width {device} {
    lassign $device type w l nf drain gate source abut
    return [expr {($abut eq "1" ? 0 : 0.56) + $nf*($l + 0.38)}]
}

# each stage's NMOS and PMOS start at the same x
set stage_x {}
set x $frame_x0
foreach stage $chain {
    lappend stage_x $x
    set n_width 0
    foreach device [lindex $stage 0] {set n_width [expr {$n_width + [device_width $device]}]}
    set p_width 0
    foreach device [lindex $stage 1] {set p_width [expr {$p_width + [device_width $device]}]}
    set x [expr {$x + max($n_width, $p_width)}]
}

# the pins of a row's devices and tap, drawn or not
proc place_row {type} {
    global x_cursor y_row pins_down pins_up chain stage_x frame_x0
    set pins_down {}
    set pins_up {}
    set height 0
    foreach stage $chain x $stage_x {
        set x_cursor $x
        foreach device [lindex $stage [expr {$type eq "pmos"}]] {
            mos {*}$device
            set height [expr {max($height, [lindex $device 1] + 1.2)}]
        }
    }
    set x_end [tap $type [expr {$type eq "pmos" ? "vdd" : "vss"}] $frame_x0 $x_cursor [expr {$y_row + $height}]]
    return [list $x_end $height $pins_down $pins_up]
}

# dry run: the pins' x, which set the tracks and so the rows' heights
set draw 0
set y_row 0
set width 0
set bands {}
set below_up {}
foreach row $rows {
    lassign [place_row $row] x_end height pins_down pins_up
    set width [expr {max($width, $x_end + 0.5)}]
    lappend bands $below_up $pins_down
    set below_up $pins_up
}
lappend bands $below_up
set bands [lrange $bands 1 end]
set band_dirs {down up down up}

# supply rails at the outer edges, ckd out at the left and fdiv at the right
set x_left 0.3
set x_right [expr {$width - 0.3}]
set extra [list [list [list $x_left 0 vss 0] [list $x_right 0 vss 0] [list $x_right 0 fdiv 0]] {} \
    [lmap net {f1 l1 f2 l2} {list [dict get $exits $net] [track_y $net] $net 0.3}] \
    [list [list $x_left 0 vdd 0] [list $x_right 0 vdd 0]]]
set bands [lmap pins $bands more $extra {concat $pins $more}]

# a net left with one pin lives inside an abutted strip and needs no wire
set pin_count {}
foreach pins $bands {foreach pin $pins {dict incr pin_count [lindex $pin 2]}}
set bands [lmap pins $bands {lmap pin $pins {expr {[dict get $pin_count [lindex $pin 2]] > 1 ? $pin : [continue]}}}]

# a Metal4 jumper for every net in more than one band, in its own column above its pins in the band
# where it has the fewest
set net_pins {}
set index 0
foreach pins $bands {
    foreach pin $pins {dict lappend net_pins [lindex $pin 2] [list $index [lindex $pin 0]]}
    incr index
}
set jumper_x {}
set taken {}
dict for {net pins} $net_pins {
    set used [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    if {[llength $used] < 2 && $net ni {p0 p1 p2}} continue
    set fewest {}
    foreach k $used {
        set xs [lsort -real [lmap pin $pins {if {[lindex $pin 0] == $k} {lindex $pin 1} else continue}]]
        if {![llength $fewest] || [llength $xs] < [llength $fewest]} {set fewest $xs}
    }
    set want [expr {round([lindex $fewest [expr {[llength $fewest]/2}]]/$jumper_pitch)}]
    set column $want
    for {set step 1} {$column in $taken || $column*$jumper_pitch < $cell1_end + 0.5 || $column*$jumper_pitch > $width - 1.0} {incr step} {
        set column [expr {$want + ($step % 2 ? 1 : -1)*(($step + 1)/2)}]
    }
    lappend taken $column
    dict set jumper_x $net [expr {$column*$jumper_pitch}]
}

# tracks: each net's span in a band, packed from the left onto the fewest tracks, the first nearest
# the row; a rail keeps the outermost track. The clocks and cell 1's fastest nets get no neighbour
# on the tracks beside them, which would add coupling that the swallow path cannot afford.
set quiet {ckd f1 f2 l1}
proc pack {pins rail} {
    global jumper_x quiet
    set spans {}
    foreach pin $pins {
        lassign $pin x y net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $jumper_x $net]} {
            set xj [dict get $jumper_x $net]
            set low [expr {min($low, $xj)}]
            set high [expr {max($high, $xj)}]
        }
        if {$high - $low < 0.7} {set high [expr {$low + 0.7}]}
        lappend order [list $net $low $high]
    }
    set used {}
    set tracks {}
    foreach span [lsort -real -index 1 $order] {
        lassign $span net low high
        if {$net eq $rail} continue
        set near [expr {$net in $quiet ? {-1 0 1} : {0}}]
        for {set t 0} {1} {incr t} {
            set free 1
            foreach k $near {
                if {![dict exists $used [expr {$t + $k}]]} continue
                foreach taken [dict get $used [expr {$t + $k}]] {
                    lassign $taken a b kind
                    if {$a < $high + 0.8 && $b + 0.8 > $low && ($k == 0 || $kind eq "net")} {set free 0}
                }
            }
            if {$free} break
        }
        foreach k $near {dict lappend used [expr {$t + $k}] [list $low $high [expr {$k ? "guard" : "net"}]]}
        lappend tracks [list $net $low $high $t]
    }
    set ends [lmap t $tracks {lindex $t 3}]
    set ends [lrepeat [expr {[tcl::mathfunc::max -1 {*}$ends] + 1}] 0]
    set count [llength $ends]
    if {[dict exists $spans $rail]} {
        lassign [lsearch -index 0 -inline $order $rail] net low high
        lappend tracks [list $rail $low $high $count]
        incr count
    }
    return [list $count $tracks]
}

set packed [lmap pins $bands rail {vss - - vdd} {pack $pins $rail}]
lassign [lmap b $packed {lindex $b 0}] n0 n1 n2 n3

load div -silent
box_um 0 0 0 0
set draw 1
set count 0

# rows and their channels from the bottom
set y_row 0
set y_band0 0.9
set y_row [expr {$y_band0 + ($n0 - 1)*$track_pitch + 0.7}]
lassign [place_row [lindex $rows 0]] x_end height down0 up0
set y_band1 [expr {$y_row + $height + 0.3}]
set y_band2 [expr {$y_band1 + $n1*$track_pitch + 0.6}]
set y_row [expr {$y_band2 + ($n2 - 1)*$track_pitch + 0.7}]
lassign [place_row [lindex $rows 1]] x_end height down1 up1
set y_band3 [expr {$y_row + $height + 0.3}]
set y_top [expr {$y_band3 + ($n3 - 1)*$track_pitch + 0.9}]

set jumper_span {}
set port_y {}
foreach k {0 1 2 3} y0 [list $y_band0 $y_band1 $y_band2 $y_band3] pins [list $down0 $up0 $down1 $up1] {
    set direction [lindex $band_dirs $k]
    foreach track [lindex $packed $k 1] {
        lassign $track net low high index
        if {$direction eq "down"} {set index [expr {[lindex $packed $k 0] - 1 - $index}]}
        set yt [expr {$y0 + $index*$track_pitch}]
        rect metal3 [expr {$low - 0.15}] [expr {$yt - 0.15}] [expr {$high + 0.15}] [expr {$yt + 0.15}]
        foreach pin $pins {
            lassign $pin x yp pin_net pin_width
            if {$pin_net ne $net} continue
            set half [expr {$pin_width/2}]
            if {$direction eq "down"} {
                rect metal2 [expr {$x - $half}] [expr {min($yt - 0.17, $yp - 0.5)}] [expr {$x + $half}] [expr {max($yp, $yt + 0.17)}]
            } else {
                rect metal2 [expr {$x - $half}] $yp [expr {$x + $half}] [expr {$yt + 0.17}]
            }
            rect via2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        }
        if {[dict exists $jumper_x $net]} {
            set xj [dict get $jumper_x $net]
            rect via3 [expr {$xj - 0.15}] [expr {$yt - 0.15}] [expr {$xj + 0.15}] [expr {$yt + 0.15}]
            if {[dict exists $jumper_span $net]} {
                lassign [dict get $jumper_span $net] a b
                dict set jumper_span $net [list [expr {min($a, $yt)}] [expr {max($b, $yt)}]]
            } else {
                dict set jumper_span $net [list $yt $yt]
            }
        }
        dict set port_y $k $net $yt
    }
}

# p0..p2 leave at the bottom edge on their jumpers
foreach net {p1 p2} {
    lassign [dict get $jumper_span $net] a b
    dict set jumper_span $net [list 0.45 $b]
}
dict for {net span} $jumper_span {
    lassign $span a b
    set xj [dict get $jumper_x $net]
    rect metal4 [expr {$xj - 0.15}] [expr {$a - 0.45}] [expr {$xj + 0.15}] [expr {$b + 0.45}]
}

# cell 1: devices, contacts and stubs row by row
proc draw_cell1 {} {
    global rows1 cell1_x0 slot y_ntop y_pbot y_ptop cell1_end uses exits track1
    rect nwell 0 [expr {$y_pbot - 0.5}] [expr {$cell1_end + 0.6}] [expr {$y_ptop + 1.3}]
    foreach r {0 1} diff {ndiff pdiff} dc {ndc pdc} {
        set row [lindex $rows1 $r]
        set last [expr {[llength $row] - 1}]
        for {set i 1} {$i < $last} {incr i 2} {
            set token [lindex $row $i]
            if {$token eq "|"} continue
            lassign [split $token :] net w
            set x [expr {$cell1_x0 + $i*$slot}]
            set x1 [expr {$x - ($i < 2 || [lindex $row [expr {$i - 2}]] eq "|" ? $slot + 0.15 : 0.295)}]
            set x2 [expr {$x + ($i > $last - 2 || [lindex $row [expr {$i + 2}]] eq "|" ? $slot + 0.15 : 0.295)}]
            set yt [track_y $net]
            if {$r == 0} {
                rect $diff $x1 [expr {$y_ntop - $w}] $x2 $y_ntop
                rect poly [expr {$x - 0.065}] [expr {$y_ntop - $w - 0.18}] [expr {$x + 0.065}] $yt
            } else {
                rect $diff $x1 $y_pbot $x2 [expr {$y_pbot + $w}]
                rect poly [expr {$x - 0.065}] $yt [expr {$x + 0.065}] [expr {$y_pbot + $w + 0.18}]
            }
            rect pc [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        }
        for {set i 0} {$i <= $last} {incr i 2} {
            set net [lindex $row $i]
            if {$net eq "." || !($net in {vdd vss} || [dict get $uses $net] > 1 || [dict exists $exits $net])} continue
            set widths {}
            foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$k > 0 && $k < $last && [lindex $row $k] ne "|"} {lappend widths [lindex [split [lindex $row $k] :] 1]}
            }
            set w [tcl::mathfunc::min {*}$widths]
            set x [expr {$cell1_x0 + $i*$slot}]
            if {$r == 0} {set y1 [expr {$y_ntop - $w}]; set y2 $y_ntop; set yv [expr {$y_ntop - 0.2}]} \
            else {set y1 $y_pbot; set y2 [expr {$y_pbot + $w}]; set yv [expr {$y_pbot + 0.2}]}
            rect $dc [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
            rect metal1 [expr {$x - 0.11}] [expr {$y1 + 0.02}] [expr {$x + 0.11}] [expr {$y2 - 0.02}]
            if {$net eq "vss"} {
                rect metal1 [expr {$x - 0.11}] 0.5 [expr {$x + 0.11}] $y2
            } elseif {$net eq "vdd"} {
                rect metal1 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] [expr {$y_ptop + 0.7}]
            } else {
                set yt [track_y $net]
                rect via1 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
                rect metal2 [expr {$x - 0.1}] [expr {min($yv, $yt)}] [expr {$x + 0.1}] [expr {max($yv, $yt)}]
                rect via1 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
            }
        }
    }

    # tracks
    dict for {net t} $track1 {
        set xs [dict get $::cell1_pins $net]
        set yt [track_y $net]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$yt - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yt + 0.15}]
    }
    foreach net {f1 l1 f2 l2} {
        set x [dict get $exits $net]
        set yt [track_y $net]
        set yb [dict get $::port_y 2 $net]
        rect via1 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {min($yt, $yb) - 0.17}] [expr {$x + 0.15}] [expr {max($yt, $yb) + 0.17}]
        rect via2 [expr {$x - 0.1}] [expr {$yb - 0.15}] [expr {$x + 0.1}] [expr {$yb + 0.15}]
    }

    # p0 leaves at the bottom edge on Metal2
    set x [dict get $exits p0]
    set yt [track_y p0]
    rect via1 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $yt

    # rails and taps; vss drops to the block's Metal3 rail, vdd rises to it at the left edge
    rect metal1 0 0.2 [expr {$cell1_end + 0.4}] 0.8
    rect psd 1.6 0.3 [expr {$cell1_end + 0.3}] 0.7
    rect psc 1.67 0.37 [expr {$cell1_end + 0.23}] 0.63
    rect metal1 0 [expr {$y_ptop + 0.4}] [expr {$cell1_end + 0.4}] [expr {$y_ptop + 1.0}]
    rect nsd 0.4 [expr {$y_ptop + 0.5}] [expr {$cell1_end + 0.2}] [expr {$y_ptop + 0.9}]
    rect nsc 0.47 [expr {$y_ptop + 0.57}] [expr {$cell1_end + 0.13}] [expr {$y_ptop + 0.83}]
    for {set x [expr {$cell1_x0 + 0.5}]} {$x < $cell1_end - 0.5} {set x [expr {$x + 3.0}]} {
        rect via1 [expr {$x - 0.15}] 0.35 [expr {$x + 0.15}] 0.65
        rect metal2 [expr {$x - 0.15}] 0.35 [expr {$x + 0.6}] 0.65
        rect via2 [expr {$x + 0.35}] 0.35 [expr {$x + 0.55}] 0.65
    }
    rect via1 0.15 [expr {$y_ptop + 0.55}] 0.45 [expr {$y_ptop + 0.85}]
    set y_vdd [dict get $::port_y 3 vdd]
    rect metal2 0.15 [expr {$y_ptop + 0.55}] 0.45 [expr {$y_vdd + 0.17}]
    rect via2 0.2 [expr {$y_vdd - 0.15}] 0.4 [expr {$y_vdd + 0.15}]
}
draw_cell1

# rails, widened outwards to the cell's edges
set y_vss [dict get $port_y 0 vss]
set y_vdd [dict get $port_y 3 vdd]
rect metal3 0 0 $width [expr {$y_vss + 0.15}]
rect metal3 0 [expr {$y_vdd - 0.15}] $width $y_top

# ports
proc port_label {net layer x y} {
    box_um [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make
}
port_label vss metal3 [expr {$width/2}] [expr {$y_vss - 0.3}]
port_label vdd metal3 [expr {$width/2}] [expr {$y_vdd + 0.3}]
port_label ckd metal1 0.15 [track_y ckd]
port_label p0 metal2 [dict get $exits p0] 0.3
port_label fdiv metal3 $x_right [dict get $port_y 0 fdiv]
foreach net {p1 p2} {port_label $net metal4 [dict get $jumper_x $net] 0.3}

select top cell
puts "div: [dict size $jumper_x] jumpers, tracks [lmap b $packed {lindex $b 0}], box [box values]"
gds write $out
quit -noprompt
