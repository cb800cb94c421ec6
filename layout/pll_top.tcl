# pll_top: the macro, its drawn leaves and the top's kit cells placed and wired (make lef)
# The filter's MIM array takes most of the area. Its Metal5 sheet at vdd lies over every leaf that
# stops at Metal4 (pfd, div, the kit cells and the left of the vco), and the leaves with MIM of their
# own (cp, win, d2s and the vco's decoupling) stand in the column to its right.

set out [lindex $argv end]
set ports {
    vco {vctrl en band0 band1 band2 ckp ckn vbn vbp vdd vss}
    lf {vctrl hold en vwlo vwhi vdd vss}
    cp {up upb dn dnb vctrl vbn vbp vdd vss}
    pfd {ref fdiv hold up upb dn dnb vdd vss}
    d2s {ckp ckn clk_en en ck ckd vdd vss}
    div {ckd p0 p1 p2 fdiv vdd vss}
    win {vctrl vwlo vwhi ref near_lo near_hi vdd vss}
}
set leaves [dict keys $ports]

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

gds readonly true
gds noduplicates true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
foreach leaf $leaves {gds read build/layout/$leaf.gds}

# every leaf's port labels: centre and layer in the leaf's own coordinates
set labels {}
foreach leaf $leaves {
    load $leaf
    box values 0 0 0 0
    foreach net [dict get $ports $leaf] {
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        select area label
        set layer [lindex [setlabel layer] [lsearch -exact [setlabel text] $net]]
        dict set labels $leaf $net [list [expr {($x1 + $x2)/2}] [expr {($y1 + $y2)/2}] $layer]
        select clear
    }
    select top cell
    dict set labels $leaf bbox [box values]
}

load pll_top -silent
box values 0 0 0 0

# placement: the leaf's origin at x y, mirrored by v (in y) or h (in x), or turned by 90, 180 or 270
# (clockwise); each orientation's matrix takes the leaf's x y to the macro's
set placed {}
set orients {0 {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1} 90 {0 1 -1 0} 270 {0 -1 1 0}}
proc place {cell x y {orient 0}} {
    global placed orients
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    dict set placed $cell [concat $x $y [dict get $orients $orient]]
}

proc transform {cell x y} {
    global placed
    lassign [dict get $placed $cell] x0 y0 a b c d
    list [expr {$x0 + $a*$x + $b*$y}] [expr {$y0 + $c*$x + $d*$y}]
}

# a leaf's pin in the macro's coordinates: x y layer
proc pin {cell net} {
    global labels
    lassign [dict get $labels $cell $net] x y layer
    concat [transform $cell $x $y] $layer
}

# a leaf's bounding box in the macro's coordinates: x1 y1 x2 y2
proc extent {cell} {
    global labels
    lassign [dict get $labels $cell bbox] x1 y1 x2 y2
    lassign [transform $cell $x1 $y1] xa ya
    lassign [transform $cell $x2 $y2] xb yb
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# wires: a path of straight segments, each on its own metal, with a via stack at every change
set width 0.3
proc level {layer} {string index $layer end}

proc stack {x y from to {pad {-0.25 -0.25 0.25 0.25}}} {
    set a [expr {min([level $from], [level $to])}]
    set b [expr {max([level $from], [level $to])}]
    for {set k $a} {$k < $b} {incr k} {
        rect via$k [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        # a pad for the minimum area of a metal that only passes through
        lassign $pad dx1 dy1 dx2 dy2
        if {$k > $a} {rect metal$k [expr {$x + $dx1}] [expr {$y + $dy1}] [expr {$x + $dx2}] [expr {$y + $dy2}]}
    }
}

proc segment {layer x1 y1 x2 y2 {w 0}} {
    global width
    if {$w == 0} {set w $width}
    set h [expr {$w/2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# path {x0 y0 layer0 x1 y1 layer1 x2 y2 ...}: segment k from point k to point k+1 on layer k
proc path {points} {
    set n [expr {([llength $points] - 2)/3}]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lrange $points [expr {3*$k}] [expr {3*$k + 4}]] x1 y1 layer x2 y2
        segment $layer $x1 $y1 $x2 $y2
        if {$k > 0} {
            set before [lindex $points [expr {3*$k - 1}]]
            if {$before ne $layer} {stack $x1 $y1 $before $layer}
        }
    }
}

# a pin of the macro: its wire's last micron at the edge, labelled
proc port_at {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# floorplan: the rings' inner edge at margin, the filter in the corner, the column on its right
set ring_w 4.0
set ring_gap 1.5
set margin [expr {2*$ring_w + 2*$ring_gap}]
set channel 12.0
set column_gap 5.6

set lf_x $margin
set lf_y [expr {$margin + $channel}]
place lf $lf_x $lf_y
lassign [extent lf] - - lf_right lf_top
set column_x [expr {$lf_right + $column_gap}]

# the gap between the filter and cp: a Metal4 riser a net, refb and hold up from the channel to the
# pfd's left pins, the pfd's outputs to cp's left edge, vbp and vbn down from under the vco
set k 0
foreach net {refb hold up upb dn dnb vbp vbn} {
    dict set x_gap_of $net [expr {$lf_right + 0.8 + 0.6*$k}]
    incr k
}

# cp and win side by side on the channel, their vctrl pins facing each other across a gap
place cp $column_x $lf_y
lassign [extent cp] - - cp_right cp_top
lassign [dict get $labels win bbox] win_x1 win_y1
place win [expr {$cp_right + 3.0 - $win_x1}] [expr {$lf_y - $win_y1}]
lassign [extent win] win_left - win_right win_top

# the vco mirrored in y over them, its decoupling MIM clear of the filter's sheet, with its ckp and
# ckn spines midway under d2s's inputs; d2s is turned with those inputs down and its right edge on
# win's; three tracks under the vco, the pair's jog over it
lassign [dict get $labels d2s ckp] - y_ckp
lassign [dict get $labels d2s ckn] - y_ckn
lassign [dict get $labels vco ckp] x_ckp
lassign [dict get $labels vco ckn] x_ckn
# ckp's spine ends 13.25 um into the vco, ckn's 0.6 um nearer its edge
set y_ckp_spine 13.25
set vco_x [expr {max($lf_right + 0.6 - 109.5, $win_right - ($y_ckp + $y_ckn)/2 - ($x_ckp + $x_ckn)/2)}]
set low_tracks [expr {max($cp_top, $win_top) + 0.8}]
set vco_y [expr {$low_tracks + 3*0.8 + 163.25}]
place vco $vco_x $vco_y v
lassign [extent vco] - vco_bottom vco_right vco_top
set y_jog [expr {$vco_top + 1.0}]
set d2s_y [expr {$vco_top + 5.4}]
place d2s $win_right $d2s_y 270
lassign [extent d2s] d2s_left - - d2s_top

# kit cells in rows, abutted, each cell's pins at the via1 places below (cell coordinates)
set cell_pins {
    sg13g2_nor2_1 {A {0.515 1.685} B {1.41 1.685} Y {1.41 2.7}}
    sg13g2_inv_2 {A {0.445 1.685} Y {1.23 1.685}}
    sg13g2_dlygate4sd2_1 {A {0.52 1.685} X {3.35 1.24}}
    sg13g2_buf_8 {A {1.04 1.68} X {5.6 1.68}}
    sg13g2_buf_16 {A {10.85 1.685} X {2.43 1.685}}
}
set cell_width {sg13g2_nor2_1 1.92 sg13g2_inv_2 1.92 sg13g2_dlygate4sd2_1 3.84 sg13g2_buf_8 6.24 sg13g2_buf_16 12.0}
set kit_pins {}

# row {name cell ...} from x y: each pin gets a via1 and is recorded as name.pin
proc row {x y cells} {
    global cell_pins cell_width kit_pins
    foreach {name cell} $cells {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
        dict for {pin place} [dict get $cell_pins $cell] {
            lassign $place px py
            set px [expr {$x + $px}]
            set py [expr {$y + $py}]
            rect via1 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] [expr {$py + 0.1}]
            rect metal2 [expr {$px - 0.15}] [expr {$py - 0.25}] [expr {$px + 0.15}] [expr {$py + 0.25}]
            dict set kit_pins $name.$pin [list $px $py metal2]
        }
        set x [expr {$x + [dict get $cell_width $cell]}]
    }
    return $x
}

set width_macro [expr {max($vco_right, $win_right) + 2.0 + $margin}]
set height_macro [expr {$lf_top + $margin}]

# supply rings: vss outside, vdd inside, Metal5 across and Metal4 up the sides
foreach {net offset} [list vss 0 vdd [expr {$ring_w + $ring_gap}]] {
    set x1 $offset
    set y1 $offset
    set x2 [expr {$width_macro - $offset}]
    set y2 [expr {$height_macro - $offset}]
    rect metal5 $x1 $y1 $x2 [expr {$y1 + $ring_w}]
    rect metal5 $x1 [expr {$y2 - $ring_w}] $x2 $y2
    rect metal4 $x1 $y1 [expr {$x1 + $ring_w}] $y2
    rect metal4 [expr {$x2 - $ring_w}] $y1 $x2 $y2
    foreach {cx cy} [list $x1 $y1 [expr {$x2 - $ring_w}] $y1 $x1 [expr {$y2 - $ring_w}] [expr {$x2 - $ring_w}] [expr {$y2 - $ring_w}]] {
        rect via4 [expr {$cx + 0.3}] [expr {$cy + 0.3}] [expr {$cx + $ring_w - 0.3}] [expr {$cy + $ring_w - 0.3}]
    }
    box_um $x1 [expr {$y2 - $ring_w}] $x2 $y2
    label $net c metal5
    port make
}

# the vco's supplies: vdd straps on Metal5 from the east ring to its spine below the decoupling MIM,
# vss straps onto that MIM's plate, which is on vss
set vdd_ring_x [expr {$width_macro - 2*$ring_w - $ring_gap}]
set vss_ring_x [expr {$width_macro - $ring_w}]
lassign [pin vco vdd] x_vdd
foreach local {56 66 76 86} {
    set y [expr {$vco_y - $local}]
    rect metal5 [expr {$x_vdd - 0.5}] [expr {$y - 0.5}] [expr {$vdd_ring_x + $ring_w}] [expr {$y + 0.5}]
    stack $x_vdd $y metal4 metal5
    rect via4 [expr {$vdd_ring_x + 0.3}] [expr {$y - 0.35}] [expr {$vdd_ring_x + $ring_w - 0.3}] [expr {$y + 0.35}]
}
foreach local {115 127 151} {
    set y [expr {$vco_y - $local}]
    rect metal5 [expr {$vco_x + 154.7}] [expr {$y - 0.5}] [expr {$vss_ring_x + $ring_w}] [expr {$y + 0.5}]
    rect via4 [expr {$vss_ring_x + 0.3}] [expr {$y - 0.35}] [expr {$vss_ring_x + $ring_w - 0.3}] [expr {$y + 0.35}]
}

# band0..2 and en leave the vco's spines eastwards on Metal5, clear of its decoupling MIM, as pins
foreach {net local} {band0 97.0 band1 98.2 band2 99.4 en 140.0} {
    lassign [pin vco $net] x
    set y [expr {$vco_y - $local}]
    stack $x $y metal4 metal5
    segment metal5 $x $y [expr {$width_macro - 0.5}] $y
    port_at $net metal5 [expr {$width_macro - 1.0}] [expr {$y - 0.15}] $width_macro [expr {$y + 0.15}]
}

# under the vco: vbn and vbp west to cp's left edge, vctrl east from cp to the vco
set track_vbp $low_tracks
set track_vbn [expr {$low_tracks + 0.8}]
set track_vctrl [expr {$low_tracks + 1.6}]
lassign [pin cp vbn] - y_bias
set x_vbn [dict get $x_gap_of vbn]
set x_vbp [dict get $x_gap_of vbp]
lassign [pin vco vbn] x
path [list $x $vco_bottom metal4 $x $track_vbn metal3 $x_vbn $track_vbn metal4 $x_vbn $y_bias metal3 [expr {$column_x + 0.3}] $y_bias]
lassign [pin vco vbp] x
path [list $x [expr {$vco_bottom + 2.5}] metal4 $x $track_vbp metal3 $x_vbp $track_vbp metal4 $x_vbp $y_bias]
stack $x_vbp $y_bias metal4 metal2 {-0.45 -0.15 0.15 0.15}
segment metal2 $x_vbp $y_bias [expr {$column_x + 0.3}] $y_bias
lassign [pin cp vctrl] x_cp y_cp
lassign [pin vco vctrl] x_vco
path [list $x_cp $y_cp metal4 $x_cp $track_vctrl metal3 $x_vco $track_vctrl metal4 $x_vco [expr {$vco_bottom + 2.0}]]

# the channel under the filter: its ports drop on Metal4 to Metal3 tracks, vctrl on the top track
# and ref's two nets at the bottom, with the ref input stage in a row beneath them
set channel_tracks {vctrl vwlo vwhi hold en refb ref}
set k 0
foreach net $channel_tracks {
    dict set track $net [expr {$lf_y - 1.6 - 0.8*$k}]
    incr k
}
lassign [pin lf vss] x y
path [list $x $y metal4 $x [expr {$ring_w/2}]]
stack $x [expr {$ring_w/2}] metal4 metal5
lassign [pin lf vdd] x y
path [list $x $y metal4 $x [expr {$ring_w*1.5 + $ring_gap}]]
stack $x [expr {$ring_w*1.5 + $ring_gap}] metal4 metal5

# vctrl, vwlo and vwhi rise in the gap between cp and win, vctrl on to its track under the vco
set x_gap [expr {$cp_right + 0.56}]
foreach net {vctrl vwlo vwhi} {
    lassign [pin lf $net] x y
    lassign [pin win $net] - y_win
    set y_end [expr {$net eq "vctrl" ? $track_vctrl : $y_win}]
    path [list $x $y metal4 $x [dict get $track $net] metal3 $x_gap [dict get $track $net] metal4 $x_gap $y_end]
    if {$net eq "vctrl"} {stack $x_gap $y_end metal4 metal3}
    path [list $x_gap $y_win metal5 [expr {$win_left + 0.3}] $y_win]
    stack $x_gap $y_win metal4 metal5
    set x_gap [expr {$x_gap + 0.6}]
}

# en: the filter's port joins the vco's en pin right of win, beside refb, which rises to win's ref
set x_east [expr {$win_right + 1.2}]
set x_corridor [dict get $x_gap_of refb]
lassign [pin lf en] x y
path [list $x $y metal4 $x [dict get $track en] metal3 $x_east [dict get $track en] metal4 $x_east [expr {$vco_y - 140.0}]]
stack $x_east [expr {$vco_y - 140.0}] metal4 metal5
lassign [pin win ref] - y_ref
path [list [expr {$x_east + 0.8}] [dict get $track refb] metal4 [expr {$x_east + 0.8}] $y_ref metal5 [expr {$win_right - 0.3}] $y_ref]
stack [expr {$x_east + 0.8}] [dict get $track refb] metal4 metal3

# near_lo and near_hi leave win eastwards on Metal5 as pins
foreach net {near_lo near_hi} {
    lassign [pin win $net] x y
    segment metal5 [expr {$win_right - 0.3}] $y [expr {$width_macro - 0.5}] $y
    port_at $net metal5 [expr {$width_macro - 1.0}] [expr {$y - 0.15}] $width_macro [expr {$y + 0.15}]
}

# ref's input stage in the channel under win, its rails on the rings below
set y_row [expr {$ring_w*2 + $ring_gap + 1.0}]
set x_row [expr {$win_left + 8.0}]
row $x_row $y_row {xri sg13g2_nor2_1 xrb sg13g2_inv_2}
rect metal1 [expr {$x_row - 0.8}] [expr {$y_row - 0.22}] $x_row [expr {$y_row + 0.22}]
rect via1 [expr {$x_row - 0.65}] [expr {$y_row - 0.15}] [expr {$x_row - 0.35}] [expr {$y_row + 0.15}]
path [list [expr {$x_row - 0.5}] $y_row metal2 [expr {$x_row - 0.5}] [expr {$ring_w/2}]]
stack [expr {$x_row - 0.5}] [expr {$ring_w/2}] metal2 metal5
set x [expr {$x_row + 4.3}]
set y [expr {$y_row + 3.78}]
rect metal1 [expr {$x_row + 3.84}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
path [list $x $y metal2 $x [expr {$ring_w*1.5 + $ring_gap}]]
stack $x [expr {$ring_w*1.5 + $ring_gap}] metal2 metal5

lassign [dict get $kit_pins xri.A] x_ref y
lassign [dict get $kit_pins xri.B] x
segment metal2 $x_ref $y $x $y
path [list $x_ref $y metal2 $x_ref [dict get $track ref]]
stack $x_ref [dict get $track ref] metal2 metal3
lassign [dict get $kit_pins xri.Y] x1 y1
lassign [dict get $kit_pins xrb.A] x2 y2
path [list $x1 $y1 metal2 $x2 $y1 metal2 $x2 $y2]
lassign [dict get $kit_pins xrb.Y] x y
path [list $x $y metal2 $x [dict get $track refb]]
stack $x [dict get $track refb] metal2 metal3
segment metal3 $x_corridor [dict get $track refb] [expr {$x_east + 0.8}] [dict get $track refb]

# hold and ref come in on their tracks
foreach net {hold ref} {
    set y [dict get $track $net]
    segment metal3 [expr {$net eq "hold" ? [lindex [pin lf hold] 0] : $x_ref}] $y [expr {$width_macro - 0.5}] $y
    port_at $net metal3 [expr {$width_macro - 1.0}] [expr {$y - 0.15}] $width_macro [expr {$y + 0.15}]
}
lassign [pin lf hold] x y
path [list $x $y metal4 $x [dict get $track hold]]
stack $x [dict get $track hold] metal4 metal3

# the pfd under the filter's sheet, left of the gap and above the filter's device strip
lassign [dict get $labels pfd bbox] x1 - x2
place pfd [expr {$lf_right - 0.4 - $x2}] [expr {$lf_y + 9.0}]
lassign [extent pfd] pfd_left pfd_bottom pfd_right pfd_top

# its outputs rise on their own stubs to rows clear of its Metal3, then cross the gap to cp
set k 0
foreach net {up upb dn dnb} {
    lassign [pin pfd $net] x y
    lassign [pin cp $net] - y_cp
    set y_exit [expr {$pfd_bottom + 24.4 + 0.8*$k}]
    set x_riser [dict get $x_gap_of $net]
    path [list $x $y metal4 $x $y_exit metal3 $x_riser $y_exit metal4 $x_riser $y_cp metal3 [expr {$column_x + 0.3}] $y_cp]
    incr k
}

# ref, hold and fdiv come in over its top
set y_over [expr {$pfd_top + 1.3}]
foreach {net from y} [list ref refb $y_over hold hold [expr {$y_over + 0.8}]] {
    lassign [pin pfd $net] x y_pin
    set x_riser [dict get $x_gap_of $from]
    path [list $x $y_pin metal4 $x $y metal3 $x_riser $y metal4 $x_riser [dict get $track $from]]
    stack $x_riser [dict get $track $from] metal4 metal3
}
set y_fdivp [expr {$y_over + 1.6}]

# ckp and ckn: up from the vco's spines, each jogged on Metal3 by the same length away from the
# other, up to TopMetal1 at d2s's inputs; both start level with ckp's spine end
set y_start [expr {$vco_y - $y_ckp_spine}]
foreach net {ckp ckn} {
    lassign [pin vco $net] x_spine
    lassign [pin d2s $net] x_pin
    set y_via [expr {$d2s_y - 1.0}]
    path [list $x_spine $y_start metal4 $x_spine $y_jog metal3 $x_pin $y_jog metal4 $x_pin $y_via]
    rect via4 [expr {$x_pin - 0.15}] [expr {$y_via - 0.15}] [expr {$x_pin + 0.15}] [expr {$y_via + 0.15}]
    rect via5 [expr {$x_pin - 0.31}] [expr {$y_via - 0.31}] [expr {$x_pin + 0.31}] [expr {$y_via + 0.31}]
    rect metal6 [expr {$x_pin - 0.82}] [expr {$y_via - 0.82}] [expr {$x_pin + 0.82}] [expr {$d2s_y + 0.6}]
}

# en and clk_en leave d2s's spines eastwards on Metal5, over its vss bar: en to its riser, clk_en as
# a pin
lassign [pin d2s en] x y
stack $x $y metal4 metal5
segment metal5 $x $y $x_east $y
path [list $x_east [expr {$vco_y - 140.0}] metal4 $x_east $y]
stack $x_east $y metal4 metal5
lassign [pin d2s clk_en] x y
stack $x $y metal4 metal5
segment metal5 $x $y [expr {$width_macro - 0.5}] $y
port_at clk_en metal5 [expr {$width_macro - 1.0}] [expr {$y - 0.15}] $width_macro [expr {$y + 0.15}]

# d2s's vss bar east to the ring, clear of en and clk_en
set busy [lmap net {en clk_en} {lindex [dict get $labels d2s $net] 0}]
foreach local {8.0 12.0 20.0 30.0} {
    if {[llength [lmap x $busy {if {abs($x - $local) < 1.5} {set x} else continue}]]} continue
    set y [expr {$d2s_y + $local}]
    rect metal5 [expr {$win_right - 0.8}] [expr {$y - 0.5}] [expr {$vss_ring_x + $ring_w}] [expr {$y + 0.5}]
    rect via4 [expr {$win_right - 0.65}] [expr {$y - 0.35}] [expr {$win_right - 0.35}] [expr {$y + 0.35}]
    rect via4 [expr {$vss_ring_x + 0.3}] [expr {$y - 0.35}] [expr {$vss_ring_x + $ring_w - 0.3}] [expr {$y + 0.35}]
}

# the divider turned (180) left of d2s under the sheet, its ckd level with d2s's, its ratio pins up
lassign [pin d2s ckd] x_ckd y_ckd
lassign [dict get $labels div ckd] - y_local
set div_x [expr {$d2s_left - 2.0}]
set div_y [expr {$y_ckd + $y_local}]
place div $div_x $div_y 180
lassign [extent div] div_left - - div_top
stack $x_ckd $y_ckd metal4 metal5
lassign [pin div ckd] x - layer
path [list $x_ckd $y_ckd metal5 [expr {$div_x + 1.0}] $y_ckd $layer $x $y_ckd]

# fdiv's two drivers in a row left of the divider, on its output's level
lassign [pin div fdiv] x_fdivo y_fdivo
set x_row [expr {$div_left - 1.5 - 3.84 - 6.24}]
set y_row [expr {$y_fdivo - 1.685}]
row $x_row $y_row {xfp sg13g2_dlygate4sd2_1 xfo sg13g2_buf_8}
lassign [dict get $kit_pins xfp.A] x
segment metal3 $x $y_fdivo $x_fdivo $y_fdivo
foreach name {xfp.A xfo.A} {
    lassign [dict get $kit_pins $name] x y
    stack $x $y metal2 metal3
}

# the four clock buffers in a row over d2s, ck on Metal3 along their inputs
set x_buf [expr {$win_right - 48.0}]
set y_buf [expr {$d2s_top + 1.0}]
row $x_buf $y_buf {xb0 sg13g2_buf_16 xb1 sg13g2_buf_16 xb2 sg13g2_buf_16 xb3 sg13g2_buf_16}
lassign [pin d2s ck] x y
lassign [dict get $kit_pins xb0.A] x_first
lassign [dict get $kit_pins xb3.A] x_last y_a
path [list $x $y metal4 $x $y_a metal3 $x_last $y_a]
segment metal3 $x_first $y_a $x $y_a
stack $x $y_a metal4 metal3
foreach k {0 1 2 3} {
    lassign [dict get $kit_pins xb$k.A] x y
    stack $x $y metal2 metal3
}

# the top channel: the clock outputs, fdiv and the ratio pins east to the edge
set y_top_channel [expr {max($y_buf + 3.78, $div_top) + 1.4}]
set k 0
foreach net {clk_out0 clk_out1 clk_out2 clk_out3 fdiv p0 p1 p2} {
    set y [expr {$y_top_channel + 0.8*$k}]
    switch -glob $net {
        clk_out* {lassign [dict get $kit_pins xb[string index $net end].X] x y_pin; set layer metal2}
        fdiv {lassign [dict get $kit_pins xfo.X] x y_pin; set layer metal2}
        default {lassign [pin div $net] x y_pin layer}
    }
    path [list $x $y_pin $layer $x $y metal3 [expr {$width_macro - 0.5}] $y]
    port_at $net metal3 [expr {$width_macro - 1.0}] [expr {$y - 0.15}] $width_macro [expr {$y + 0.15}]
    incr k
}

# fdivp west of the vco and down to the pfd's fdiv pin over its top
lassign [dict get $kit_pins xfp.X] x y
set x_west [expr {$vco_x - 5.0}]
lassign [pin pfd fdiv] x_pfd y_pfd
path [list $x $y metal2 $x [expr {$y_row - 1.0}] metal3 $x_west [expr {$y_row - 1.0}] metal4 $x_west $y_fdivp metal3 $x_pfd $y_fdivp metal4 $x_pfd $y_pfd]

# supplies of the upper blocks: the divider's vss rail up to the top ring and its vdd rail straight
# into the sheet, the drivers' row up into the sheet and to the top ring, the buffers' rails doubled
# on Metal5 to the east ring
set y_vss_top [expr {$height_macro - $ring_w/2}]
lassign [pin div vss] x y
stack $x $y metal3 metal4
path [list $x $y metal4 $x $y_vss_top]
stack $x $y_vss_top metal4 metal5
lassign [pin div vdd] x y
stack $x $y metal3 metal5

# d2s's vdd bar west to the sheet, clear of ckd
foreach local {5.0 12.0 20.0 30.0} {
    set y [expr {$d2s_y + $local}]
    if {abs($y - $y_ckd) < 1.5} continue
    rect metal5 [expr {$lf_right - 1.0}] [expr {$y - 0.5}] [expr {$d2s_left + 0.8}] [expr {$y + 0.5}]
    rect via4 [expr {$d2s_left + 0.35}] [expr {$y - 0.35}] [expr {$d2s_left + 0.65}] [expr {$y + 0.35}]
}

set y [expr {$y_row + 3.78}]
rect metal1 [expr {$x_row - 0.9}] [expr {$y - 0.22}] $x_row [expr {$y + 0.22}]
stack [expr {$x_row - 0.6}] $y metal1 metal5
rect metal1 [expr {$x_row - 1.7}] [expr {$y_row - 0.22}] $x_row [expr {$y_row + 0.22}]
stack [expr {$x_row - 1.4}] $y_row metal1 metal4
path [list [expr {$x_row - 1.4}] $y_row metal4 [expr {$x_row - 1.4}] $y_vss_top]
stack [expr {$x_row - 1.4}] $y_vss_top metal4 metal5

rect metal1 [expr {$x_buf + 47.0}] [expr {$y_buf - 0.22}] [expr {$x_buf + 48.5}] [expr {$y_buf + 0.22}]
rect metal1 [expr {$x_buf + 47.0}] [expr {$y_buf + 3.56}] [expr {$x_buf + 48.5}] [expr {$y_buf + 4.0}]
foreach {y x_ring} [list $y_buf $vss_ring_x [expr {$y_buf + 3.78}] $vdd_ring_x] {
    rect metal5 $x_buf [expr {$y - 0.5}] [expr {$x_ring + $ring_w}] [expr {$y + 0.5}]
    rect via4 [expr {$x_ring + 0.3}] [expr {$y - 0.35}] [expr {$x_ring + $ring_w - 0.3}] [expr {$y + 0.35}]
    foreach k {0 1 2 3 4} {stack [expr {$x_buf + 12.0*$k + 0.2*($k == 0) - 0.2*($k == 4)}] $y metal1 metal5}
}

# supply straps: the filter's sheet onto the top of the vdd ring, cp's risers down to the rings,
# win's rails east on Metal5
set y_vdd_ring [expr {$ring_w*1.5 + $ring_gap}]
set y_vss_ring [expr {$ring_w/2}]
rect metal5 $lf_x [expr {$lf_top - 1.0}] $lf_right [expr {$height_macro - $ring_w - $ring_gap - 1.0}]
lassign [pin cp vdd] x y
path [list $x $y metal4 $x $y_vdd_ring]
stack $x $y_vdd_ring metal4 metal5
lassign [pin cp vss] x y
path [list $x $y metal4 $x $y_vss_ring]
stack $x $y_vss_ring metal4 metal5
foreach {net y_ring} [list vdd $y_vdd_ring vss $y_vss_ring] {
    lassign [pin pfd $net] x y
    path [list $x $y metal4 $x $y_ring]
    stack $x $y_ring metal4 metal5
}
foreach {net x_ring} [list vdd $vdd_ring_x vss $vss_ring_x] {
    lassign [pin win $net] - y
    rect metal5 [expr {$win_right - 1.0}] [expr {$y - 0.5}] [expr {$x_ring + $ring_w}] [expr {$y + 0.5}]
    rect via4 [expr {$x_ring + 0.3}] [expr {$y - 0.35}] [expr {$x_ring + $ring_w - 0.3}] [expr {$y + 0.35}]
}

select top cell
puts "pll_top: box [box values]"
gds write $out
quit -noprompt
