# win: the two window comparators and their clocked stages (make layout)
# One column a comparator, side by side: the mirror and the stage's NMOS in the bottom row, the tail
# and the stage's PMOS above, the input pair on top. Each column's own nets share track heights with
# the other's, and the spines run on Metal4 over the columns.

set out [lindex $argv end]
set track_pitch 0.52

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# device placement, pins recorded for the wiring below
set pins_down {}
set pins_up {}
set count 0

proc mos {type w l nf drain gate source} {
    global x_cursor y_row pins_down pins_up count
    set pitch [expr {$l + 0.38}]
    if {$type eq "pmos"} {set dx 0.31; set dy 0.13} else {set dx 0.0; set dy 0.0}
    box_um $x_cursor $y_row $x_cursor $y_row
    magic::gencell sg13g2::sg13_lv_$type m[incr count] w $w l $l nf $nf guard 0 botc 0 \
        conn_gates 1 viagate 0
    set x0 [expr {$x_cursor + $dx + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*$pitch}]
        # a narrow finger's contact column is under Metal1's minimum area: widen it downwards
        if {$w < 0.5} {rect metal1 [expr {$x - 0.13}] [expr {$y_row + $dy - 0.1}] [expr {$x + 0.13}] [expr {$y_row + $dy + 0.44}]}
        lappend pins_down [list $x [expr {$y_row + $dy + 0.3}] [expr {$k % 2 ? $source : $drain}] 0.2]
    }
    set xg [expr {$x0 + $pitch/2}]
    set yg [expr {$y_row + $dy + $w + 0.9}]
    rect metal1 [expr {$xg - 0.15}] [expr {$y_row + $dy + $w + 0.32}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    rect via1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    lappend pins_up [list $xg $yg $gate 0.3]
    set x_cursor [expr {$x_cursor + 2*$dx + 0.3 + $nf*$pitch + ($type eq "pmos" ? 0.2 : 0.4)}]
}

# substrate or well tap under a row segment, its pin on the left end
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
    lappend pins_down [list [expr {$x1 - 0.8}] [expr {$y1 + 0.35}] $net 0.3]
}

load win -silent
box_um 0 0 0 0

# one column's rows from the bottom, written for the low comparator: {type tap_net {devices}}
# The pair's halves stand side by side in one orientation between two dummies, so both see the same
# neighbours; the dummies are shorted to vdd and LVS drops them.
set column {
    {nmos vss {
        {mos nmos 1 4 1 dlo dlo vss} {mos nmos 2 4 1 olo dlo vss}
        {mos nmos 0.3 0.13 1 xlo olo vss} {mos nmos 0.3 0.13 1 alo ref xlo}
        {mos nmos 0.3 0.13 1 blo ref vss} {mos nmos 0.3 0.13 1 near_lo blo vss}}}
    {pmos vdd {
        {mos pmos 1 4 1 slo vwlo vdd} {mos pmos 0.3 1 1 alo olo vdd}
        {mos pmos 0.5 0.13 1 blo alo ylo} {mos pmos 0.5 0.13 1 ylo ref vdd}
        {mos pmos 0.5 0.13 1 near_lo ref zlo} {mos pmos 0.5 0.13 1 zlo blo vdd}}}
    {pmos vdd {
        {mos pmos 4 1 1 vdd vdd vdd} {mos pmos 4 1 2 dlo vctrl slo}
        {mos pmos 4 1 2 olo vwlo slo} {mos pmos 4 1 1 vdd vdd vdd}}}
}
set inner_lo {slo dlo olo xlo alo blo ylo zlo}
set inner_hi {shi dhi ohi xhi ahi bhi yhi zhi}
set inputs {vctrl vwlo vwhi}
set outputs {vss vdd ref near_lo near_hi}

# the high comparator: its own nets, and the pair's inputs exchanged (vwhi on the diode side)
set column_hi [string map [concat {near_lo near_hi} [join [lmap lo $inner_lo hi $inner_hi {list $lo $hi}]]] $column]
set column_hi [string map {"dhi vctrl shi" "dhi vwhi shi" "ohi vwlo shi" "ohi vctrl shi"} $column_hi]

# a device's width in the row, as mos advances it
proc span {device} {
    lassign $device kind type w l nf
    set dx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    return [expr {2*$dx + 0.3 + $nf*($l + 0.38) + ($type eq "pmos" ? 0.2 : 0.4)}]
}
set column_width 0
foreach row $column {
    set width 0
    foreach device [lindex $row 2] {set width [expr {$width + [span $device]}]}
    set column_width [expr {max($column_width, $width)}]
}
set x_lo 1.6
set x_hi [expr {$x_lo + $column_width + 2.8}]
set x_left 0.0
set x_right [expr {$x_hi + $column_width + 0.4}]

# spines over the columns: the inputs and the low comparator's nets over the left one, the high
# comparator's nets, ref, the flags and the supplies over the right one
set spine_x {}
foreach {x_start nets} [list $x_lo [concat $inputs $inner_lo] $x_hi [concat $inner_hi $outputs]] {
    set pitch [expr {($column_width - 0.6)/([llength $nets] - 1)}]
    set index 0
    foreach net $nets {
        dict set spine_x $net [expr {$x_start + 0.3 + $index*$pitch}]
        incr index
    }
}

set rows {}
foreach row_lo $column row_hi $column_hi {
    lassign $row_lo type tap_net devices_lo
    lappend rows [list $type [list $tap_net $x_lo $devices_lo] [list $tap_net $x_hi [lindex $row_hi 2]]]
}

# a channel's tracks: nets of both columns, a column's own nets sharing heights with the other's
# The amplifiers' nodes and vwlo are kept apart from ref and the register's nodes, by a supply
# track between them, since any edge coupled onto them reaches vctrl through the pair. The down band
# is stacked in the reverse order, so the two bands of a channel meet at their noisy tracks.
set tracks_order {vctrl vwlo vwhi slo dlo olo vdd vss xlo ylo zlo alo blo near_lo near_hi ref}
set tracks_quiet {vctrl vwlo vwhi slo dlo olo}
proc slots {nets direction} {
    global tracks_order tracks_quiet inner_lo
    set quiet [llength [lmap net $nets {if {[string map {hi lo} $net] ni $tracks_quiet} continue; set net}]]
    if {$quiet && $quiet < [llength $nets] && "vdd" ni $nets && "vss" ni $nets} {
        lappend nets vss
    }
    set slot {}
    set index 0
    set order [expr {$direction eq "up" ? $tracks_order : [lreverse $tracks_order]}]
    foreach net $order {
        set found 0
        set pair [expr {$net in $inner_lo ? [list $net [string map {lo hi} $net]] : [list $net]}]
        foreach name $pair {
            if {$name in $nets} {dict set slot $name $index; set found 1}
        }
        incr index $found
    }
    return [list $slot $index]
}

# the rows, bottom up, each above the channel that serves its sources, drains and the row below's gates
set channels {}
set y_top 0.0
set below_up {}
foreach row $rows {
    set type [lindex $row 0]
    set pins_down {}
    set pins_up {}
    set down_nets {}
    foreach segment [lrange $row 1 end] {
        foreach device [lindex $segment 2] {
            lappend down_nets [lindex $device 5] [lindex $device 7]
        }
        lappend down_nets [lindex $segment 0]
    }
    lassign [slots [lsort -unique [lmap pin $below_up {lindex $pin 2}]] up] up_slots up_count
    lassign [slots [lsort -unique $down_nets] down] down_slots down_count
    set y_lower [expr {$y_top + 0.6}]
    set y_upper [expr {$y_lower + $up_count*$track_pitch + 0.6}]
    set y_row [expr {$y_upper + $down_count*$track_pitch + 1.2}]
    set row_top $y_row
    foreach segment [lrange $row 1 end] {
        lassign $segment tap_net x_start devices
        set x_cursor $x_start
        foreach device $devices {
            {*}$device
        }
        set height 0
        foreach device $devices {
            set height [expr {max($height, [lindex $device 2] + 1.2)}]
        }
        tap $type $tap_net $x_start $x_cursor [expr {$y_row + $height}]
        set row_top [expr {max($row_top, $y_row + $height)}]
    }
    lappend channels [list $y_lower $up_slots $below_up $y_upper $down_slots $pins_down]
    set below_up $pins_up
    set y_top $row_top
}
lassign [slots [lsort -unique [lmap pin $below_up {lindex $pin 2}]] up] up_slots up_count
lappend channels [list [expr {$y_top + 0.6}] $up_slots $below_up 0 {} {}]
set y_top [expr {$y_top + 0.6 + $up_count*$track_pitch + 0.6}]
set spine_span {}

# a band of tracks: every pin's stub meets its net's track, and each track runs to its spine
proc band {y0 slots pins direction} {
    global track_pitch spine_x spine_span x_right
    dict for {net index} $slots {
        set y [expr {$y0 + $index*$track_pitch}]
        set xn [dict get $spine_x $net]
        set xs [lsort -real [concat $xn [lmap pin $pins {if {[lindex $pin 2] eq $net} {lindex $pin 0} else continue}]]]
        # a shield with no pins runs the whole width
        if {[llength $xs] == 1} {set xs [list 0.3 $xn [expr {$x_right - 0.3}]]}
        # a short track is widened to Metal3's minimum area
        set x1 [expr {min([lindex $xs 0] - 0.15, [lindex $xs end] - 0.35)}]
        rect metal3 $x1 [expr {$y - 0.15}] [expr {max([lindex $xs end] + 0.15, $x1 + 0.5)}] [expr {$y + 0.15}]
        rect via3 [expr {$xn - 0.15}] [expr {$y - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.15}]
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
        if {[dict exists $spine_span $net]} {
            lassign [dict get $spine_span $net] low high
            dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set spine_span $net [list $y $y]
        }
    }
}

foreach channel $channels {
    lassign $channel y_lower up_slots pins_up y_upper down_slots pins_down
    band [expr {$y_lower + 0.3}] $up_slots $pins_up up
    if {[dict size $down_slots]} {band [expr {$y_upper + 0.3}] $down_slots $pins_down down}
}

# spines
dict for {net x} $spine_x {
    lassign [dict get $spine_span $net] low high
    if {$net eq "vss"} {set low -0.5}
    if {$net eq "vdd"} {set high [expr {$y_top + 0.5}]}
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.45}] [expr {$x + 0.15}] [expr {$high + 0.45}]
}

# signal ports on Metal5 stubs from the spines' top tracks: inputs at the left edge, ref and the
# flags at the right
foreach net {vctrl vwlo vwhi ref near_lo near_hi} {
    set x [dict get $spine_x $net]
    set y [lindex [dict get $spine_span $net] 1]
    set x_edge [expr {$net in $inputs ? $x_left : $x_right}]
    rect metal5 [expr {min($x, $x_edge) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_edge) + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set x_pin [expr {$net in $inputs ? $x_left + 0.15 : $x_right - 0.15}]
    box_um [expr {$x_pin - 0.15}] [expr {$y - 0.15}] [expr {$x_pin + 0.15}] [expr {$y + 0.15}]
    label $net c metal5
    port make
}

# supplies as Metal5 straps along the bottom and top edges, on their spines
foreach {net y} [list vss -0.45 vdd [expr {$y_top + 0.45}]] {
    set x [dict get $spine_x $net]
    rect metal5 [expr {$x_left - 0.15}] [expr {$y - 0.8}] [expr {$x_right + 0.15}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box_um [expr {$x_left - 0.15}] [expr {$y - 0.8}] [expr {$x_right + 0.15}] [expr {$y + 0.8}]
    label $net c metal5
    port make
}

select top cell
puts "win: [dict size $spine_x] nets, box [box values]"
gds write $out
quit -noprompt
