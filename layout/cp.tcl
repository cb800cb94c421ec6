# cp: charge pump, drawn with the kit's generators and explicit wires (make layout)
# Rows of devices as in the vco. Sources and drains leave on Metal2 down to Metal3 tracks in the
# channel below the row, gates up to the channel above. A net seen in one band only stays on its
# tracks; every other net meets its own Metal4 riser, and the two MIM plates lie over the rows.

set out [lindex $argv end]
set track_pitch 0.6

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} return
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

set pins_down {}
set pins_up {}
set count 0
set dry 1

proc mos {type w l nf drain gate source} {
    global x_cursor y_row pins_down pins_up count dry
    set pitch [expr {$l + 0.38}]
    if {$type eq "pmos"} {set dx 0.31; set dy 0.13} else {set dx 0.0; set dy 0.0}
    incr count
    if {!$dry} {
        box_um $x_cursor $y_row $x_cursor $y_row
        magic::gencell sg13g2::sg13_lv_$type m$count w $w l $l nf $nf guard 0 botc 0 \
            conn_gates 1 viagate 0
    }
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

# rppd in an even number of straight segments joined by Metal2 at alternate ends, both ends down
proc res {w l segments one two} {
    global x_cursor y_row pins_down count dry
    set pitch [expr {$w + 1.0}]
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x_cursor + $k*$pitch}]
        incr count
        if {!$dry} {
            box_um $x $y_row $x $y_row
            magic::gencell sg13g2::rppd r$count w $w l $l guard 0 bar 0
        }
        if {$k > 0} {
            set yj [expr {$k % 2 ? $y_row + $l + 0.485 : $y_row + 0.005}]
            rect metal2 [expr {$x - $pitch + 0.07}] $yj [expr {$x + $w - 0.07}] [expr {$yj + 0.37}]
        }
    }
    lappend pins_down [list [expr {$x_cursor + $w/2}] [expr {$y_row + 0.3}] $one 0.3]
    lappend pins_down [list [expr {$x_cursor + ($segments - 1)*$pitch + $w/2}] [expr {$y_row + 0.3}] $two 0.3]
    set x_cursor [expr {$x_cursor + $segments*$pitch + 0.6}]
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

load cp -silent
box_um 0 0 0 0

# rows from the bottom. Each main-path device sits beside its replica, of the same size and
# orientation (MN1/MN4, MNC1/MNC4, MN2/MN5, MP1/MP4, MPC1/MPC4, MP2/MP5), so up and dn match.
# XRz is two chains of rppd in series, one on the substrate at the end of a PMOS row.
set rows {
    {nmos {vss 1.6 {
        {mos nmos 4 2 1 vcp nr vss} {mos nmos 4 2 1 nr nr vss}
        {mos nmos 4 2 3 zt nr vss} {mos nmos 4 2 3 ztr nr vss}
        {mos nmos 4 2 1 tb nr vss} {mos nmos 4 2 1 b2 b2 vss} {mos nmos 4 2 1 dump b2 vss}
        {res 0.5 4.825 4 cz rz}}}}
    {nmos {vss 1.6 {
        {mos nmos 0.35 0.26 1 pr vbn vss} {mos nmos 1 2 1 vcn vcn vss}
        {mos nmos 2 0.26 3 zn vcn zt} {mos nmos 2 0.26 3 zr vcn ztr}
        {mos nmos 0.75 0.26 3 dump upb zn}
        {mos nmos 0.75 0.26 3 vctrl up zn} {mos nmos 0.75 0.26 3 xr vdd zr}
        {mos nmos 2 0.5 2 a1 xr ta} {mos nmos 2 0.5 2 vpc vctrl ta} {mos nmos 1 2 1 ta nr vss}
        {mos nmos 2 0.5 1 a2 a2 vss} {mos nmos 2 0.5 1 vpc a2 vss}
        {mos nmos 2.5 1 4 b1 vctrl tb} {mos nmos 2.5 1 4 dump dump tb}}}}
    {pmos {vdd 1.6 {
        {mos pmos 4 1 1 pr pr vdd} {mos pmos 4 1 1 nr pr vdd} {mos pmos 4 1 1 vcn pr vdd}
        {mos pmos 4 1 3 zpt vpc vdd} {mos pmos 4 1 3 zptr vpc vdd}
        {mos pmos 4 1 1 tbp pr vdd} {mos pmos 1 1 1 tap pr vdd}
        {mos pmos 4 2 1 vcp vcp vdd} {mos pmos 4 2 1 b1 b1 vdd} {mos pmos 4 2 1 dump b1 vdd}}}
     {vss 38.8 {{res 0.5 4.825 4 rz xr}} nmos}}
    {pmos {vdd 1.6 {
        {mos pmos 4 0.26 3 zp vcp zpt} {mos pmos 4 0.26 3 zpr vcp zptr}
        {mos pmos 2 0.26 3 dump dn zp}
        {mos pmos 2 0.26 3 vctrl dnb zp} {mos pmos 2 0.26 3 xr vss zpr}
        {mos pmos 2 0.5 1 a1 a1 vdd} {mos pmos 2 0.5 1 vpc a1 vdd}
        {mos pmos 2 0.5 2 a2 xr tap} {mos pmos 2 0.5 2 vpc vctrl tap}
        {mos pmos 2.5 1 4 b2 vctrl tbp} {mos pmos 2.5 1 4 dump dump tbp}}}}
}

# dry pass: every pin's x, row by row, to pack the tracks before anything is drawn
proc place_row {row} {
    global x_cursor y_row pins_down pins_up
    set type [lindex $row 0]
    set pins_down {}
    set pins_up {}
    set height 0
    set x_end 0
    foreach segment [lrange $row 1 end] {
        lassign $segment tap_net x_start devices tap_type
        if {$tap_type eq ""} {set tap_type $type}
        set x_cursor $x_start
        foreach device $devices {
            {*}$device
        }
        set top 0
        foreach device $devices {
            set top [expr {max($top, [lindex $device 0] eq "mos" ? [lindex $device 2] + 1.2 : [lindex $device 2] + 1.0)}]
        }
        tap $tap_type $tap_net $x_start $x_cursor [expr {$y_row + $top}]
        set height [expr {max($height, $top)}]
        set x_end [expr {max($x_end, $x_cursor)}]
    }
    return [list $height $x_end]
}

set y_row 0
set bands {}
set heights {}
set x_right 0
foreach row $rows {
    lassign [place_row $row] height x_end
    lappend heights $height
    set x_right [expr {max($x_right, $x_end)}]
    lappend bands $pins_down $pins_up
}
set count 0

# bands in order: channel c holds the gates of row c-1 (up) below the sources and drains of row c (down)
set band_list [list {}]
foreach {down up} $bands {lappend band_list $down $up}
set seen {}
for {set b 0} {$b < [llength $band_list]} {incr b} {
    foreach pin [lindex $band_list $b] {dict lappend seen [lindex $pin 2] $b}
}
# a net seen in more than one band gets a Metal4 riser near its pins, clear of every other riser
# that shares a band with it; vss, vdd and vctrl run the full height at the right edge
set x_edge [expr {$x_right + 0.6}]
set top_band [expr {[llength $band_list] - 1}]
set fixed [list vss $x_edge vdd [expr {$x_edge + 0.52}] vctrl [expr {$x_edge + 1.04}]]
set prefer {}
set risers {}
set plate_x [expr {$x_edge + 0.5 - 39.0}]
set under_plate [list cz [expr {$plate_x + 12.0}] vpc [expr {$plate_x + 6.0}] dump [expr {$plate_x + 26.0}]]
dict for {net list} $seen {
    set list [lsort -integer -unique $list]
    if {[dict exists $fixed $net]} {
        dict set risers $net [list [dict get $fixed $net] 0 $top_band]
        continue
    }
    set low [lindex $list 0]
    set high [lindex $list end]
    if {$net in {vpc dump cz}} {set high $top_band}
    if {$low == $high} continue
    set xs {}
    for {set b 0} {$b < [llength $band_list]} {incr b} {
        foreach pin [lindex $band_list $b] {if {[lindex $pin 2] eq $net} {lappend xs [lindex $pin 0]}}
    }
    set xs [lsort -real $xs]
    set x [lindex $xs [expr {[llength $xs]/2}]]
    if {[dict exists $under_plate $net]} {set x [dict get $under_plate $net]}
    dict set prefer $net [list $x $low $high]
}
proc clear {x low high} {
    global risers
    dict for {net riser} $risers {
        lassign $riser xr lr hr
        if {$hr >= $low && $lr <= $high && abs($xr - $x) < 0.52} {return 0}
    }
    return 1
}
dict for {net wish} $prefer {
    lassign $wish x low high
    set x [expr {round($x/0.01)*0.01}]
    for {set k 0} {$k < 400} {incr k} {
        set try [expr {$x + ($k % 2 ? 1 : -1)*(($k + 1)/2)*0.26}]
        if {$try > 0.5 && $try < $x_right && [clear $try $low $high]} break
    }
    dict set risers $net [list $try $low $high]
}
set riser_x {}
dict for {net riser} $risers {dict set riser_x $net [lindex $riser 0]}
set riser_nets [dict keys $risers]
set left_nets {up upb dn dnb vbn}

# tracks packed from the left: a net's span covers its pins and its riser
proc pack {pins} {
    global riser_x left_nets
    set spans {}
    foreach net [lsort -unique [lmap pin $pins {lindex $pin 2}]] {
        set xs [lmap pin $pins {if {[lindex $pin 2] eq $net} {lindex $pin 0} else continue}]
        if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {[lindex $xs end] + 0.15}]
        if {$net in $left_nets} {set x1 0.0}
        set x2 [expr {max($x2, $x1 + 0.6)}]
        lappend spans [list $x1 $x2 $net]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.5 > $x1} {incr t}
        if {$t == [llength $ends]} {lappend ends $x2} else {lset ends $t $x2}
        lappend tracks [list $net $t $x1 $x2]
    }
    return [list [llength $ends] $tracks]
}

set packed {}
foreach pins $band_list {lappend packed [pack $pins]}

# the rows drawn, bottom up, each above its channel
set dry 0
set y_top 0.0
set channels {}
set nrows [llength $rows]
for {set r 0} {$r <= $nrows} {incr r} {
    set y_lower [expr {$y_top + 0.6}]
    set n_up [lindex $packed [expr {2*$r}] 0]
    set y_upper [expr {$y_lower + $n_up*$track_pitch + 0.6}]
    if {$r == $nrows} {
        lappend channels [list [expr {$y_lower + 0.3}] [lindex $packed [expr {2*$r}] 1] $pins_up up]
        set y_top [expr {$y_upper}]
        break
    }
    set n_down [lindex $packed [expr {2*$r + 1}] 0]
    set y_row [expr {$y_upper + $n_down*$track_pitch + 1.2}]
    set below_up $pins_up
    place_row [lindex $rows $r]
    lappend channels [list [expr {$y_lower + 0.3}] [lindex $packed [expr {2*$r}] 1] $below_up up]
    lappend channels [list [expr {$y_upper + 0.3}] [lindex $packed [expr {2*$r + 1}] 1] $pins_down down]
    set y_top [expr {$y_row + [lindex $heights $r]}]
}

# tracks on Metal3, stubs on Metal2, and a via to the riser where the net has one
set riser_span {}
set left_ends {}
foreach channel $channels {
    lassign $channel y0 tracks pins direction
    foreach track $tracks {
        lassign $track net t x1 x2
        set y [expr {$y0 + $t*$track_pitch}]
        rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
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
        if {[dict exists $riser_x $net]} {
            set xn [dict get $riser_x $net]
            rect via3 [expr {$xn - 0.15}] [expr {$y - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.15}]
            if {[dict exists $riser_span $net]} {
                lassign [dict get $riser_span $net] low high
                dict set riser_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set riser_span $net [list $y $y]
            }
        }
        if {$net in $left_nets} {dict set left_ends $net $y}
    }
}

# XCc (vpc over cz) on the left and XCd (dump over vss) on the right, over the rows; each top
# plate rises to a Metal5 island above the plates on its net's riser
set plate_top [expr {$y_top - 3.9}]
set plate_y [expr {$plate_top - 19.2}]
foreach {top bottom x} [list vpc cz $plate_x dump vss [expr {$plate_x + 19.8}]] {
    rect metal5 $x $plate_y [expr {$x + 19.2}] $plate_top
    rect mimcap [expr {$x + 0.6}] [expr {$plate_y + 0.6}] [expr {$x + 18.6}] [expr {$plate_y + 18.6}]
    rect mimcc [expr {$x + 0.8}] [expr {$plate_y + 0.8}] [expr {$x + 18.4}] [expr {$plate_y + 18.4}]
    set xv [dict get $riser_x $top]
    set yi [expr {$plate_top + 2.3}]
    rect metal6 [expr {$xv - 1.2}] [expr {$plate_top - 4.0}] [expr {$xv + 1.2}] [expr {$yi + 1.6}]
    rect metal5 [expr {$xv - 1.0}] [expr {$yi - 1.0}] [expr {$xv + 1.0}] [expr {$yi + 1.0}]
    rect via5 [expr {$xv - 0.6}] [expr {$yi - 0.6}] [expr {$xv + 0.6}] [expr {$yi + 0.6}]
    rect via4 [expr {$xv - 0.15}] [expr {$yi - 0.15}] [expr {$xv + 0.15}] [expr {$yi + 0.15}]
    lassign [dict get $riser_span $top] low high
    dict set riser_span $top [list $low [expr {max($high, $yi)}]]
    set xb [dict get $riser_x $bottom]
    lassign [dict get $riser_span $bottom] low high
    set yb [expr {max(min($high, $plate_top - 1.0), $plate_y + 1.0)}]
    rect via4 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    dict set riser_span $bottom [list [expr {min($low, $yb)}] [expr {max($high, $yb)}]]
}

# risers, and the ports: supplies and vctrl at the risers' tops, inputs at the left edge
foreach net $riser_nets {
    set x [dict get $riser_x $net]
    lassign [dict get $riser_span $net] low high
    if {$net in {vdd vss vctrl}} {set low 0.0; set high $y_top} else {set low [expr {$low - 0.45}]; set high [expr {$high + 0.45}]}
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    if {$net in {vdd vss vctrl}} {
        box_um [expr {$x - 0.15}] [expr {$high - 0.3}] [expr {$x + 0.15}] $high
        label $net c metal4
        port make
    }
}
foreach net $left_nets {
    set y [dict get $left_ends $net]
    box_um 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    label $net c metal3
    port make
}
set y [dict get $left_ends vbn]
rect metal2 0 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
box_um 0 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]
label vbp c metal2
port make

select top cell
puts "cp: [llength $riser_nets] risers, box [box values]"
gds write $out
quit -noprompt
