# vco: ring and replica bias, drawn with the kit's generators and explicit wires (make layout)
# Every device is a row of fingers. Sources and drains leave on Metal2 downwards to their Metal3
# track in the channel below the row, gates leave on Metal2 upwards to the channel above, and each
# net's tracks meet its Metal4 spine on the right.

set out [lindex $argv end]
set track_pitch 0.6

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

# rppd in straight segments of length l, joined in series by Metal2 at alternate ends
proc res {w l segments bottom top} {
    global x_cursor y_row pins_down pins_up count
    set pitch [expr {$w + 1.0}]
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x_cursor + $k*$pitch}]
        box_um $x $y_row $x $y_row
        magic::gencell sg13g2::rppd r[incr count] w $w l $l guard 0 bar 0
        if {$k > 0} {
            set yj [expr {$k % 2 ? $y_row + $l + 0.485 : $y_row + 0.005}]
            rect metal2 [expr {$x - $pitch + 0.07}] $yj [expr {$x + $w - 0.07}] [expr {$yj + 0.37}]
        }
    }
    set xc [expr {$x_cursor + $w/2}]
    lappend pins_down [list $xc [expr {$y_row + 0.3}] $bottom 0.3]
    set xe [expr {$x_cursor + ($segments - 1)*$pitch + $w/2}]
    lappend pins_up [list $xe [expr {$y_row + $l + 0.67}] $top 0.3]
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

load vco -silent
box_um 0 0 0 0

# rows from the bottom: each is {type {tap_net x_start {devices}} ...}, a segment to a well
set rows {
    {nmos {vss 1.6 {
        {mos nmos 1.4 0.26 12 t1 vbn vss} {mos nmos 1.4 0.26 8 t1 vbn1 vss}
        {mos nmos 1.4 0.26 16 t1 vbn2 vss} {mos nmos 1.4 0.26 32 t1 vbn4 vss}}}
     {vss 51.6 {
        {mos nmos 1.4 0.26 12 t2 vbn vss} {mos nmos 1.4 0.26 8 t2 vbn1 vss}
        {mos nmos 1.4 0.26 16 t2 vbn2 vss} {mos nmos 1.4 0.26 32 t2 vbn4 vss}}}
     {vss 101.6 {
        {mos nmos 1.4 0.26 12 t3 vbn vss} {mos nmos 1.4 0.26 8 t3 vbn1 vss}
        {mos nmos 1.4 0.26 16 t3 vbn2 vss} {mos nmos 1.4 0.26 32 t3 vbn4 vss}}}}
    {nmos {vss 1.6 {
        {mos nmos 12 0.13 8 n1n ckn t1} {mos nmos 12 0.13 8 n1p ckp t1}
        {mos nmos 0.5 0.13 4 bb1 band0 vss} {mos nmos 1 0.13 4 vbn band0 vbn1}
        {mos nmos 0.5 0.13 4 vbn1 bb1 vss} {mos nmos 1 0.13 4 vbp band0 vbp1}}}
     {vss 51.6 {
        {mos nmos 12 0.13 8 n2n n1p t2} {mos nmos 12 0.13 8 n2p n1n t2}
        {mos nmos 0.5 0.13 4 bb2 band1 vss} {mos nmos 1 0.13 4 vbn band1 vbn2}
        {mos nmos 0.5 0.13 4 vbn2 bb2 vss} {mos nmos 1 0.13 4 vbp band1 vbp2}}}
     {vss 101.6 {
        {mos nmos 12 0.13 8 ckn n2p t3} {mos nmos 12 0.13 8 ckp n2n t3}
        {mos nmos 0.5 0.13 4 bb4 band2 vss} {mos nmos 1 0.13 4 vbn band2 vbn4}
        {mos nmos 0.5 0.13 4 vbn4 bb4 vss} {mos nmos 1 0.13 4 vbp band2 vbp4}}}}
}
foreach side {p n} {
    foreach kind {diode bias} {
        set segments {}
        foreach {o start} [list n1$side 1.6 n2$side 51.6 ck$side 101.6] {
            set devices {}
            foreach {bit nf} {4 32 0 12 1 8 2 16} {
                if {$kind eq "diode"} {
                    lappend devices [list mos pmos 0.7 0.26 $nf $o $o sd$bit]
                } else {
                    lappend devices [list mos pmos 0.7 0.26 $nf $o [expr {$bit ? "vbp$bit" : "vbp"}] vdd]
                }
            }
            lappend segments [list vdd $start $devices]
        }
        lappend rows [concat pmos $segments]
    }
}
lappend rows {pmos {vdd 1.6 {
    {mos pmos 1.4 0.13 36 sd0 vss vdd} {mos pmos 1.4 0.13 24 sd1 bb1 vdd}
    {mos pmos 1.4 0.13 48 sd2 bb2 vdd} {mos pmos 1.4 0.13 96 sd4 bb4 vdd}
    {mos pmos 1 0.13 4 bb1 band0 vdd} {mos pmos 1 0.13 4 vbn1 bb1 vbn} {mos pmos 1 0.13 4 vbp1 bb1 vbp}
    {mos pmos 0.5 0.13 4 vbp1 band0 vdd}
    {mos pmos 1 0.13 4 bb2 band1 vdd} {mos pmos 1 0.13 4 vbn2 bb2 vbn} {mos pmos 1 0.13 4 vbp2 bb2 vbp}
    {mos pmos 0.5 0.13 4 vbp2 band1 vdd}
    {mos pmos 1 0.13 4 bb4 band2 vdd} {mos pmos 1 0.13 4 vbn4 bb4 vbn} {mos pmos 1 0.13 4 vbp4 bb4 vbp}
    {mos pmos 0.5 0.13 4 vbp4 band2 vdd}}}}
lappend rows {nmos {vss 1.6 {
    {mos nmos 0.5 0.13 1 enb en vss} {mos nmos 2 0.13 1 ren en vss} {mos nmos 2 0.13 1 vbn enb vss}
    {mos nmos 4 0.13 1 vctrl en vbp}
    {mos nmos 6 1 1 e1 e1 vss} {mos nmos 6 1 1 e2 e2 vss} {mos nmos 3 1 1 vbn e1 vss} {mos nmos 3 1 1 e3 e2 vss}
    {mos nmos 4.4 0.13 12 rep vdd tr} {mos nmos 1.4 0.26 24 tr vbn vss}
    {mos nmos 4 0.13 1 sx vbn vss} {mos nmos 0.5 0.13 1 sx enb vss} {mos nmos 1 0.13 1 vdd sx vbn}
    {res 0.5 8 7 pb ren} {res 1 8 1 d1 vss} {res 1 8 1 d2 vss}}}}
lappend rows {pmos {vdd 1.6 {
    {mos pmos 1 0.13 1 enb en vdd} {mos pmos 4 0.5 1 pb pb vdd} {mos pmos 0.5 0.13 1 pb en vdd}
    {mos pmos 4 0.5 12 cs pb vdd} {mos pmos 4 0.5 3 c2 pb vdd}
    {mos pmos 2 0.5 1 e3 e3 vdd} {mos pmos 2 0.5 1 vbn e3 vdd} {mos pmos 2 0.13 1 vbp en vdd}
    {mos pmos 0.7 0.13 24 sdr vss vdd} {mos pmos 0.7 0.26 24 rep rep sdr} {mos pmos 0.7 0.26 24 rep vbp vdd}
    {mos pmos 8 0.13 1 vbp enb vctrl} {mos pmos 0.3 8 1 sx enb vdd}}}
    {cs 90 {{mos pmos 12 0.5 8 d1 rep cs} {mos pmos 12 0.5 8 d2 vctrl cs}}}
    {c2 111 {{mos pmos 12 0.26 1 e1 d2 c2} {mos pmos 12 0.26 1 e2 d1 c2}}}}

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
            if {[lindex $device 0] eq "mos"} {
                lappend down_nets [lindex $device 5] [lindex $device 7]
            } else {
                lappend down_nets [lindex $device 4]
            }
        }
        lappend down_nets [lindex $segment 0]
    }
    set up_nets [lsort -unique [lmap pin $below_up {lindex $pin 2}]]
    set down_nets [lsort -unique $down_nets]
    set y_lower [expr {$y_top + 0.6}]
    set y_upper [expr {$y_lower + [llength $up_nets]*$track_pitch + 0.6}]
    set y_row [expr {$y_upper + [llength $down_nets]*$track_pitch + 1.2}]
    set row_top $y_row
    foreach segment [lrange $row 1 end] {
        lassign $segment tap_net x_start devices
        set x_cursor $x_start
        foreach device $devices {
            {*}$device
        }
        set height 0
        foreach device $devices {
            set height [expr {max($height, [lindex $device 0] eq "mos" ? [lindex $device 2] + 1.2 : [lindex $device 2] + 1.0)}]
        }
        tap $type $tap_net $x_start $x_cursor [expr {$y_row + $height}]
        set row_top [expr {max($row_top, $y_row + $height)}]
    }
    lappend channels [list $y_lower $up_nets $below_up $y_upper $down_nets $pins_down]
    set below_up $pins_up
    set y_top $row_top
}
set up_nets [lsort -unique [lmap pin $below_up {lindex $pin 2}]]
lappend channels [list [expr {$y_top + 0.6}] $up_nets $below_up 0 {} {}]
set y_top [expr {$y_top + 0.6 + [llength $up_nets]*$track_pitch + 0.6}]

# Metal4 spines on the right, one a net
set x_spine 153.5
set nets {vss vbn vdd}
foreach channel $channels {
    foreach net [concat [lindex $channel 1] [lindex $channel 4]] {
        if {$net ni $nets} {lappend nets $net}
    }
}
foreach net {vctrl en band0 band1 band2 ckp ckn vbp} {
    if {$net ni $nets} {lappend nets $net}
}
set spine_x {}
foreach net $nets {dict set spine_x $net [expr {$x_spine + [llength [dict keys $spine_x]]*0.52}]}
set spine_span {}

# a band of tracks: every pin's stub meets its net's track, and each track runs to its spine
proc band {y0 nets pins direction} {
    global track_pitch spine_x spine_span
    set index 0
    foreach net $nets {
        set y [expr {$y0 + $index*$track_pitch}]
        set xs [lmap pin $pins {if {[lindex $pin 2] eq $net} {lindex $pin 0} else continue}]
        set xs [lsort -real $xs]
        set xn [dict get $spine_x $net]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.15}]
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
        incr index
    }
}

foreach channel $channels {
    lassign $channel y_lower up_nets pins_up y_upper down_nets pins_down
    band [expr {$y_lower + 0.3}] $up_nets $pins_up up
    if {[llength $down_nets]} {band [expr {$y_upper + 0.3}] $down_nets $pins_down down}
}

# decoupling MIM on vbn over the spines: Metal5 plate to vss, top plate up to an island on vbn's spine
set cap_x [expr {[dict get $spine_x vss] - 44.0}]
set cap_y [expr {$y_top - 52.0}]
rect metal5 $cap_x $cap_y [expr {$cap_x + 46.2}] [expr {$cap_y + 46.2}]
rect mimcap [expr {$cap_x + 0.6}] [expr {$cap_y + 0.6}] [expr {$cap_x + 45.6}] [expr {$cap_y + 45.6}]
rect mimcc [expr {$cap_x + 0.8}] [expr {$cap_y + 0.8}] [expr {$cap_x + 45.4}] [expr {$cap_y + 45.4}]
set xv [dict get $spine_x vbn]
rect metal6 [expr {$xv - 1.2}] [expr {$cap_y + 40.0}] [expr {$xv + 1.2}] [expr {$cap_y + 50.1}]
rect metal5 [expr {$xv - 1.0}] [expr {$cap_y + 47.5}] [expr {$xv + 1.0}] [expr {$cap_y + 49.5}]
rect via5 [expr {$xv - 0.6}] [expr {$cap_y + 47.9}] [expr {$xv + 0.6}] [expr {$cap_y + 49.1}]
rect via4 [expr {$xv - 0.15}] [expr {$cap_y + 48.35}] [expr {$xv + 0.15}] [expr {$cap_y + 48.65}]
set xs [dict get $spine_x vss]
rect via4 [expr {$xs - 0.15}] [expr {$cap_y + 10.0}] [expr {$xs + 0.15}] [expr {$cap_y + 10.3}]
dict set spine_span vbn [list [lindex [dict get $spine_span vbn] 0] [expr {$cap_y + 48.65}]]

# spines, with the ports labelled at their tops
foreach net $nets {
    set x [dict get $spine_x $net]
    lassign [dict get $spine_span $net] low high
    if {$net in {vss vbn}} {set high [expr {max($high, $y_top)}]}
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.45}] [expr {$x + 0.15}] [expr {$high + 0.45}]
    if {$net in {vctrl en band0 band1 band2 ckp ckn vbn vbp vdd vss}} {
        box_um [expr {$x - 0.15}] [expr {$high - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        label $net c metal4
        port make
    }
}

select top cell
puts "vco: [llength $nets] nets, box [box values]"
gds write $out
quit -noprompt
