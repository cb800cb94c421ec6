# d2s: converter, clock gate and ck driver, drawn with the kit's generators and cells (make layout)
# Devices stand in rows with a channel of Metal3 tracks under each row. Sources, drains and cell pins
# leave on Metal2 downwards, gates upwards, and nets that leave their channel climb to a Metal4 spine
# placed over the rows near their pins. The MIM capacitors sit on Metal5 over the rows.

set out [lindex $argv end]
set track_pitch 0.52
set spine_pitch 0.52

proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

set pins_down {}
set pins_up {}
set count 0
set dry 1

# one transistor as a row of fingers, those on the row's tap net strapped to the tap in Metal1
proc mos {type w l nf drain gate source} {
    global x_cursor y_row pins_down pins_up count
    # the generator spaces long gates wider
    set pitch [expr {$l + ($l >= 0.5 ? 0.44 : 0.38)}]
    if {$type eq "pmos"} {set dx 0.31; set dy 0.13} else {set dx 0.0; set dy 0.0}
    box_um $x_cursor $y_row $x_cursor $y_row
    # under 0.3 um the generator's gate strap comes within 0.18 um of the contacts' Metal1 (M1.b):
    # such a gate gets its own poly contact, higher up
    set narrow [expr {$w < 0.3}]
    if {!$::dry} {
        magic::gencell sg13g2::sg13_lv_$type m[incr count] w $w l $l nf $nf guard 0 botc 0 \
            topc [expr {!$narrow}] conn_gates 1 viagate 0
    }
    set x0 [expr {$x_cursor + $dx + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*$pitch}]
        # a narrow finger's contact column is under Metal1's minimum area: widen it downwards
        if {$w < 0.5} {
            set top [expr {$y_row + $dy + min(0.44, $w + 0.14)}]
            rect metal1 [expr {$x - 0.13}] [expr {$top - 0.54}] [expr {$x + 0.13}] $top
        }
        set net [expr {$k % 2 ? $source : $drain}]
        if {$net eq $::tap_net} {
            rect metal1 [expr {$x - 0.13}] [expr {$y_row - 0.8}] [expr {$x + 0.13}] [expr {$y_row + $dy + 0.3}]
            rect metal2 [expr {$x - 0.1}] [expr {$y_row - 0.4}] [expr {$x + 0.1}] [expr {$y_row + $dy + 0.3}]
        } else {
            lappend pins_down [list $x [expr {$y_row + $dy + 0.3}] $net 0.2]
        }
    }
    set xg [expr {$x0 + $pitch/2}]
    set yg [expr {$y_row + $dy + $w + 0.9}]
    set y_strap [expr {$y_row + $dy + $w + 0.32}]
    if {$narrow} {
        rect poly [expr {$xg - $l/2}] [expr {$y_row + $dy + 0.52}] [expr {$xg + $l/2}] [expr {$y_row + $dy + 1.06}]
        set y_strap [expr {$y_row + $dy + 0.64}]
        rect pc [expr {$xg - 0.15}] $y_strap [expr {$xg + 0.15}] [expr {$y_strap + 0.3}]
    }
    rect metal1 [expr {$xg - 0.15}] $y_strap [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    rect via1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    lappend pins_up [list $xg $yg $gate 0.3]
    set x_cursor [expr {$x_cursor + 2*$dx + 0.3 + $nf*$pitch + ($type eq "pmos" ? 0.2 : 0.4)}]
}

# rhigh in straight segments of length l, joined in series by Metal2 at alternate ends
proc res {w l segments first last} {
    global x_cursor y_row pins_down pins_up count
    set pitch [expr {$w + 1.0}]
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x_cursor + $k*$pitch}]
        box_um $x $y_row $x $y_row
        if {!$::dry} {
            magic::gencell sg13g2::rhigh r[incr count] w $w l $l guard 0 bar 0
            box_um $x $y_row $x $y_row
            getcell [format "rhigh_nsd_%06d" [expr {round($l*1000)}]]
        }
        if {$k > 0} {
            set yj [expr {$k % 2 ? $y_row + $l + 0.485 : $y_row + 0.005}]
            rect metal2 [expr {$x - $pitch + 0.07}] $yj [expr {$x + $w - 0.07}] [expr {$yj + 0.37}]
        }
    }
    lappend pins_down [list [expr {$x_cursor + $w/2}] [expr {$y_row + 0.3}] $first 0.3]
    set xe [expr {$x_cursor + ($segments - 1)*$pitch + $w/2}]
    if {$segments % 2} {
        lappend pins_up [list $xe [expr {$y_row + $l + 0.67}] $last 0.3]
    } else {
        lappend pins_down [list $xe [expr {$y_row + 0.3}] $last 0.3]
    }
    set x_cursor [expr {$x_cursor + $segments*$pitch + 0.6}]
}

# a kit cell from the kit's own layout; pins are {net x y} in the cell, the rails {vss} and {vdd}
proc cell {name width pins} {
    global x_cursor y_row pins_down pins_up
    box_um $x_cursor $y_row $x_cursor $y_row
    if {!$::dry} {getcell $name}
    foreach pin $pins {
        lassign $pin net x y
        set x [expr {$x_cursor + $x}]
        set y [expr {$y_row + $y}]
        if {$y > $y_row + 3.5} {
            rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            lappend pins_up [list $x $y $net 0.3]
        } else {
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            lappend pins_down [list $x $y $net 0.2]
        }
    }
    set x_cursor [expr {$x_cursor + $width}]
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

load d2s -silent
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load d2s
box_um 0 0 0 0

# rows from the bottom: {type {tap_net x_start {devices}} ...}; a segment with tap none has no tap
set rows {
    {nmos {vss 1.6 {
        {mos nmos 0.42 0.13 1 f1x clk_en vss} {mos nmos 0.6 0.13 1 f1y f1x f1s2}
        {mos nmos 0.6 0.13 1 f1s2 clkg vss} {mos nmos 0.6 0.13 1 f1qb clkg f1s3}
        {mos nmos 0.6 0.13 1 f1s3 f1y f1s4} {mos nmos 0.6 0.13 1 f1s4 en vss}
        {mos nmos 0.55 0.13 1 q1 f1qb vss}
        {mos nmos 0.42 0.13 1 f2x q1 vss} {mos nmos 0.6 0.13 1 f2y f2x f2s2}
        {mos nmos 0.6 0.13 1 f2s2 clkg vss} {mos nmos 0.6 0.13 1 f2qb clkg f2s3}
        {mos nmos 0.6 0.13 1 f2s3 f2y f2s4} {mos nmos 0.6 0.13 1 f2s4 rb2 vss}
        {mos nmos 0.55 0.13 1 q2 f2qb vss}
        {mos nmos 0.3 0.13 1 enb en vss} {mos nmos 0.3 0.13 1 ens enb dr}
        {mos nmos 0.3 0.13 1 endb ens vss} {mos nmos 0.3 0.13 1 end endb vss}}}
     {vss 33.6 {
        {mos nmos 0.8 0.13 1 g1 gclk vss} {mos nmos 1.5 0.13 1 g2 g1 vss}
        {mos nmos 2 0.13 1 gb g2 vss} {mos nmos 2 0.13 4 ck gb vss}}}}
    {pmos {vdd 1.6 {
        {mos pmos 0.6 0.13 1 f1s1 clk_en vdd} {mos pmos 0.6 0.13 1 f1x clkg f1s1}
        {mos pmos 0.6 0.13 1 f1y clkg vdd} {mos pmos 0.6 0.13 1 f1qb f1y vdd}
        {mos pmos 0.42 0.13 1 f1qb en vdd} {mos pmos 0.22 0.5 1 f1qb q1 vdd}
        {mos pmos 0.84 0.13 1 q1 f1qb vdd}
        {mos pmos 0.6 0.13 1 f2s1 q1 vdd} {mos pmos 0.6 0.13 1 f2x clkg f2s1}
        {mos pmos 0.6 0.13 1 f2y clkg vdd} {mos pmos 0.6 0.13 1 f2qb f2y vdd}
        {mos pmos 0.42 0.13 1 f2qb rb2 vdd} {mos pmos 0.22 0.5 1 f2qb q2 vdd}
        {mos pmos 0.84 0.13 1 q2 f2qb vdd}
        {mos pmos 0.5 0.13 1 enb en vdd} {mos pmos 1 0.13 1 ens enb vdd}
        {mos pmos 0.5 0.13 1 endb ens vdd} {mos pmos 0.5 0.13 1 end endb vdd}
        {mos pmos 1 0.13 1 g1 gclk vdd} {mos pmos 1.5 0.13 2 g2 g1 vdd}
        {mos pmos 2 0.13 2 gb g2 vdd} {mos pmos 2.5 0.13 4 ck gb vdd}}}}
    {nmos {vss 1.6 {
        {mos nmos 1.6 0.13 1 yp xp vss} {mos nmos 1 0.13 2 zp yp vss}
        {mos nmos 0.5 0.13 1 zp zn zs} {mos nmos 0.5 0.13 1 zn zp zs}
        {mos nmos 1 0.13 2 zn yn vss} {mos nmos 1.6 0.13 1 yn xn vss}
        {mos nmos 1 0.13 1 zs end vss} {mos nmos 0.44 0.13 1 vb vb vbs}
        {mos nmos 2 0.13 1 vbs end vss}
        {mos nmos 2 0.13 2 wn zp wf} {mos nmos 0.5 0.13 1 wp wn zs}
        {mos nmos 0.5 0.13 1 wn wp zs} {mos nmos 2 0.13 2 wp zn wf}
        {mos nmos 2 0.13 4 wf end vss}
        {mos nmos 1.5 0.13 1 ckd wn vss} {mos nmos 1.5 0.13 2 clkg wn vss}
        {mos nmos 2.25 0.13 2 dmy wp vss}}}
     {none 28.8 {
        {cell sg13g2_o21ai_1 2.4 {{clkg 0.42 1.72} {endb 0.94 1.72} {enb 1.44 1.72}
            {rb2 1.905 0.895}}}
        {cell sg13g2_lgcp_1 7.2 {{q2 1.44 1.945} {clkg 4.8175 2.05} {gclk 6.67 2.46}
            {vss 0.5 0} {vdd 0.5 3.78}}}}}}
    {pmos {vdd 1.6 {
        {mos pmos 1.6 0.13 2 yp xp vdd} {mos pmos 2 0.13 2 zp yp vdd}
        {mos pmos 1 0.13 1 zp zn vdd} {mos pmos 1 0.13 1 zn zp vdd}
        {mos pmos 2 0.13 2 zn yn vdd} {mos pmos 1.6 0.13 2 yn xn vdd}
        {mos pmos 0.6 0.13 1 vb vb vdd} {mos pmos 0.3 0.13 1 vb end vdd}
        {mos pmos 2 0.13 3 wn zp vdd} {mos pmos 1 0.13 1 wp wn vdd}
        {mos pmos 1 0.13 1 wn wp vdd} {mos pmos 2 0.13 3 wp zn vdd}
        {mos pmos 0.5 0.13 1 wn end vdd} {mos pmos 0.5 0.13 1 wp end vdd}
        {mos pmos 1.5 0.13 2 ckd wn vdd} {mos pmos 2 0.13 3 clkg wn vdd}
        {mos pmos 2.25 0.13 4 dmy wp vdd}}}}
    {nmos {vss 1.6 {{res 0.5 9.38 16 dr vss} {res 0.5 10.89 4 xp vb} {res 0.5 10.89 4 xn vb}}}}
}


# Magic writes rhigh without nSD (7/0), and the kit's LVS then finds an rppd. Each segment gets an
# nSD box equal to its pSD, from a one-box GDS cell for its length, written here and read back read-only.
proc gds_record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}
set lengths {}
foreach row $rows {
    foreach segment [lrange $row 1 end] {
        foreach device [lindex $segment 2] {
            if {[lindex $device 0] eq "res"} {lappend lengths [expr {round([lindex $device 2]*1000)}]}
        }
    }
}
set now [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
set stream [gds_record 0 2 [binary format S 600]][gds_record 1 2 $now][gds_record 2 6 "rhigh_nsd\0"]
append stream [gds_record 3 5 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a54]]
foreach length [lsort -unique $lengths] {
    set name [format "rhigh_nsd_%06d" $length]
    set top [expr {$length + 1040}]
    append stream [gds_record 5 2 $now][gds_record 6 6 $name]
    append stream [gds_record 8 0][gds_record 13 2 [binary format S 7]][gds_record 14 2 [binary format S 0]]
    append stream [gds_record 16 3 [binary format I10 [list -180 -180 680 -180 680 $top -180 $top -180 -180]]]
    append stream [gds_record 17 0][gds_record 7 0]
}
append stream [gds_record 4 0]
set nsd_file [file rootname $out]_nsd.gds
set channel [open $nsd_file wb]
puts -nonewline $channel $stream
close $channel
gds read $nsd_file
load d2s

# one row's devices and taps at y_row; returns its pins and height
proc place_row {row} {
    global x_cursor y_row pins_down pins_up tap_net
    set type [lindex $row 0]
    set pins_down {}
    set pins_up {}
    set row_height 0
    foreach segment [lrange $row 1 end] {
        lassign $segment tap_net x_start devices
        set x_cursor $x_start
        set height 0
        foreach device $devices {
            {*}$device
            switch [lindex $device 0] {
                mos {set height [expr {max($height, [lindex $device 2] + 1.2)}]}
                res {set height [expr {max($height, [lindex $device 2] + 1.0)}]}
                cell {set height [expr {max($height, 4.0)}]}
            }
        }
        if {$tap_net ne "none"} {tap $type $tap_net $x_start $x_cursor [expr {$y_row + $height}]}
        set row_height [expr {max($row_height, $height)}]
    }
    return [list $pins_down $pins_up $row_height]
}

# first pass, drawing nothing: every pin's x, and which nets need a spine
set y_row 0.0
set placed {}
set x_right 0
foreach row $rows {
    set result [place_row $row]
    lappend placed $result
    foreach pin [concat [lindex $result 0] [lindex $result 1]] {
        set x_right [expr {max($x_right, [lindex $pin 0] + 1.0)}]
    }
}
set bands {}
set count_rows [llength $rows]
for {set i 0} {$i <= $count_rows} {incr i} {
    lappend bands [expr {$i > 0 ? [lindex $placed [expr {$i - 1}] 1] : {}}]
    lappend bands [expr {$i < $count_rows ? [lindex $placed $i 0] : {}}]
}
set net_bands {}
set net_xs {}
set band_index 0
foreach band $bands {
    foreach pin $band {
        lassign $pin x y net
        dict lappend net_xs $net $x
        if {![dict exists $net_bands $net] || $band_index ni [dict get $net_bands $net]} {
            dict lappend net_bands $net $band_index
        }
    }
    incr band_index
}
set ports {ck ckd en clk_en vdd vss}
set spine_nets {}
dict for {net indices} $net_bands {
    if {[llength $indices] > 1 || $net in $ports || $net in {xp xn vb ens}} {lappend spine_nets $net}
}

# spine places: nearest free slot to the mean of the net's pins; ck and ckd at the right edge
set preferred {}
foreach net $spine_nets {
    set xs [dict get $net_xs $net]
    dict set preferred $net [expr {[tcl::mathop::+ {*}$xs]/[llength $xs]}]
}
dict set preferred ckd [expr {$x_right - 1.0}]
dict set preferred ck [expr {$x_right}]
set slot_count [expr {int(($x_right + 2.0)/$spine_pitch)}]
set taken {}
set spine_x {}
# No two spines are neighbours, and two of the converter's nets keep two free slots between them: side
# by side over 30 um, two spines couple by several fF, which latched the converter on the extraction.
set quiet {xp xn yp yn zp zn wn wp vb}
set first [concat {ck ckd gclk g1} $quiet {vss ens vdd}]
set order [concat $first [lmap net $spine_nets {if {$net in $first} continue; set net}]]
foreach net $order {
    # vss next to vb, since vb's filter capacitor reaches both
    if {$net eq "vss"} {dict set preferred vss [expr {[dict get $spine_x vb] + 2*$spine_pitch}]}
    set want [expr {round([dict get $preferred $net]/$spine_pitch)}]
    set reach [expr {$net in $quiet ? 2 : 1}]
    for {set d 0} {$d < 2*$slot_count} {incr d} {
        set slot [expr {$want + ($d % 2 ? ($d + 1)/2 : -$d/2)}]
        if {$slot < 2 || $slot > $slot_count} continue
        set clear 1
        foreach other $taken {
            lassign $other other_slot other_reach
            if {abs($slot - $other_slot) <= min($reach, $other_reach)} {set clear 0}
        }
        if {$clear} break
    }
    if {!$clear} {error "d2s: no slot for the spine of $net"}
    lappend taken [list $slot $reach]
    dict set spine_x $net [expr {$slot*$spine_pitch}]
}

# tracks: nets whose spans do not overlap share one
set static [concat $quiet {end endb enb en rb2}]
set band_tracks {}
set band_size {}
set band_index 0
foreach band $bands {
    set spans {}
    foreach net [lsort -unique [lmap pin $band {lindex $pin 2}]] {
        set xs [lmap pin $band {if {[lindex $pin 2] eq $net} {lindex $pin 0} else continue}]
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        if {[llength $xs] < 2} {puts "d2s: net $net has one pin in band $band_index"}
        set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.35)}]
        lappend spans [list $left [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.5)}] $net]
    }
    # and two of the converter's or the enable's nets never run on neighbouring tracks
    set used {}
    set tracks {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right net
        set index 0
        while 1 {
            set free 1
            foreach other $used {
                lassign $other other_index other_left other_right other_net
                set apart [expr {$other_left > $right + 0.3 || $other_right + 0.3 < $left}]
                if {$other_index == $index && !$apart} {set free 0}
                if {abs($other_index - $index) == 1 && !$apart && $net in $static && $other_net in $static} {set free 0}
            }
            if {$free} break
            incr index
        }
        lappend used [list $index $left $right $net]
        dict set tracks $net $index
    }
    lappend band_tracks $tracks
    lappend band_size [expr {[llength $used] ? [tcl::mathfunc::max {*}[lmap item $used {lindex $item 0}]] + 1 : 0}]
    incr band_index
}

# second pass: the rows at their heights
set dry 0
set y_bar 1.0
set y_top [expr {$y_bar + 0.4}]
set band_y {}
set bands {}
set below_up {}
for {set i 0} {$i < $count_rows} {incr i} {
    # A gate stub ending on the lower band and a drain stub ending on the upper one can share a
    # column, so the two bands stand 0.6 um apart to keep their Metal2 spaced.
    set y_lower [expr {$y_top + 0.1}]
    set y_upper [expr {$y_lower + [lindex $band_size [expr {2*$i}]]*$track_pitch + 0.08}]
    set y_row [expr {$y_upper + [lindex $band_size [expr {2*$i + 1}]]*$track_pitch + 0.6}]
    lassign [place_row [lindex $rows $i]] down up height
    lappend band_y [expr {$y_lower + 0.3}] [expr {$y_upper + 0.3}]
    lappend bands $below_up $down
    set below_up $up
    set y_top [expr {$y_row + $height}]
}
set y_lower [expr {$y_top + 0.1}]
lappend band_y [expr {$y_lower + 0.3}] 0
lappend bands $below_up {}
set y_top [expr {$y_lower + [lindex $band_size end-1]*$track_pitch + 0.2}]
set spine_span {}

# a band of tracks: every pin's stub meets its net's track, and a track with a spine meets it
proc band {y0 pins tracks direction} {
    global track_pitch spine_x spine_span
    dict for {net index} $tracks {
        set y [expr {$y0 + $index*$track_pitch}]
        set xs [lmap pin $pins {if {[lindex $pin 2] eq $net} {lindex $pin 0} else continue}]
        if {[dict exists $spine_x $net]} {
            set xn [dict get $spine_x $net]
            lappend xs $xn
            rect via3 [expr {$xn - 0.15}] [expr {$y - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.15}]
            if {[dict exists $spine_span $net]} {
                lassign [dict get $spine_span $net] low high
                dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set spine_span $net [list $y $y]
            }
        }
        # Metal3's minimum area asks for 0.5 um of track at least
        set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.35)}]
        rect metal3 $left [expr {$y - 0.15}] [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.5)}] [expr {$y + 0.15}]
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
    }
}

foreach pins $bands tracks $band_tracks y0 $band_y direction [lrepeat [expr {$count_rows + 1}] up down] {
    band $y0 $pins $tracks $direction
}


# MIM capacitor: Metal5 plate (bottom) at x y, the top plate on TopMetal1 through mimcc
proc mim {x y size} {
    rect metal5 $x $y [expr {$x + $size + 1.2}] [expr {$y + $size + 1.2}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + $size + 0.6}] [expr {$y + $size + 0.6}]
    rect mimcc [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $size + 0.4}] [expr {$y + $size + 0.4}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a top plate down to a spine: TopMetal1 out over the plate's top edge to a Metal5 island
proc top_to_spine {x y_edge} {
    rect metal6 [expr {$x - 1.2}] [expr {$y_edge - 2.0}] [expr {$x + 1.2}] [expr {$y_edge + 3.9}]
    rect metal5 [expr {$x - 1.0}] [expr {$y_edge + 1.3}] [expr {$x + 1.0}] [expr {$y_edge + 3.3}]
    rect via5 [expr {$x - 0.6}] [expr {$y_edge + 1.7}] [expr {$x + 0.6}] [expr {$y_edge + 2.9}]
    via4 $x [expr {$y_edge + 2.3}]
}

proc reach {net y} {
    global spine_span
    lassign [dict get $spine_span $net] low high
    dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# The coupling capacitors stand side by side, each reaching outwards and down from the lower end of its
# spine, which meets the plate at its top. ckp leaves XC1's lower edge straight to the left, and ckn
# goes up and over XC1. The macro centres the vco's outputs under these two labels, which it can only
# do while they stay low in the cell.
lassign [dict get $spine_span xp] low_p high_p
lassign [dict get $spine_span xn] low_n high_n
set cap_size 7
set y_via [expr {max($low_p, $low_n) + 0.5}]
set cap_y [expr {$y_via - $cap_size - 0.75}]
set outward [expr {[dict get $spine_x xp] < [dict get $spine_x xn] ? {xp xn} : {xn xp}}]
foreach net $outward side {left right} {
    set x [dict get $spine_x $net]
    mim [expr {$side eq "left" ? $x - $cap_size - 0.6 : $x - 0.6}] $cap_y $cap_size
    via4 $x $y_via
    reach $net $y_via
}

set x_p [dict get $spine_x xp]
set x_n [dict get $spine_x xn]
set y_ckp [expr {$cap_y + 1.8}]
rect metal6 0 [expr {$y_ckp - 1.0}] [expr {$x_p - 1.0}] [expr {$y_ckp + 1.0}]
set y_ckn [expr {$cap_y + $cap_size + 0.8 + 1.64 + 1.0}]
rect metal6 [expr {$x_n - 1.0}] [expr {$cap_y + 2.0}] [expr {$x_n + 1.0}] [expr {$y_ckn + 1.0}]
rect metal6 0 [expr {$y_ckn - 1.0}] [expr {$x_n + 1.0}] [expr {$y_ckn + 1.0}]

# vb's filter capacitor above them, its plate over vss
set x_vb [dict get $spine_x vb]
set x_vss [dict get $spine_x vss]
set cap_x [expr {max($x_vb - 1.1, $x_vss - 2.6) - 3.1}]
set cap_y3 [expr {$y_ckn + 1.0 + 1.64 - 0.8 + 0.4}]
mim $cap_x $cap_y3 5
via4 $x_vss [expr {$cap_y3 + 3.1}]
reach vss [expr {$cap_y3 + 3.1}]
top_to_spine $x_vb [expr {$cap_y3 + 6.2}]
reach vb [expr {$cap_y3 + 6.2 + 2.3}]

# the en delay's capacitor over the lower rows, its plate over vss
set x_ens [dict get $spine_x ens]
set cap_x [expr {($x_ens + $x_vss)/2 - 8.1}]

# The macro takes en and clk_en from their labels to the vss edge on Metal5, straight over the lower
# rows, so the plate is moved clear of both spines (M5.f asks 0.6 um beside a wide plate).
foreach net {en clk_en} {
    set x [dict get $spine_x $net]
    if {$x > $cap_x - 0.9 && $x < $cap_x + 17.1} {
        set cap_x [expr {$x > $cap_x + 8.1 ? $x - 17.1 : $x + 0.9}]
    }
}
if {$x_vss < $cap_x + 0.5 || $x_vss > $cap_x + 15.7 || $x_ens < $cap_x + 1.9 || $x_ens > $cap_x + 14.3} {
    error "d2s: the en delay's capacitor misses the vss or ens spine"
}
set cap_yd [expr {$y_bar + 1.6}]
mim $cap_x $cap_yd 15
via4 $x_vss [expr {$cap_yd + 8.1}]
top_to_spine $x_ens [expr {$cap_yd + 16.2}]
reach ens [expr {$cap_yd + 16.2 + 2.3}]

# supplies: Metal4 bars along the bottom (vss) and top (vdd) edges
set x_max [expr {max($x_right, [tcl::mathfunc::max {*}[dict values $spine_x]] + 0.6)}]
set y_vdd [expr {max($y_top, $cap_y3 + 6.2 + 4.5) + 0.6}]
rect metal4 0 0 $x_max $y_bar
rect metal4 0 $y_vdd $x_max [expr {$y_vdd + 1.0}]
reach vss 0.5
reach vdd [expr {$y_vdd + 0.5}]

# spines, with the ports labelled on them
dict for {net x} $spine_x {
    lassign [dict get $spine_span $net] low high
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.45}] [expr {$x + 0.15}] [expr {$high + 0.45}]
    if {$net in {ck ckd en clk_en}} {
        box_um [expr {$x - 0.15}] [expr {$high - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        label $net c metal4
        port make
    }
}
foreach {net y} [list vss [expr {$y_bar/2}] vdd [expr {$y_vdd + 0.5}]] {
    box_um 0.2 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}]
    label $net c metal4
    port make
}
foreach {net y} [list ckp $y_ckp ckn $y_ckn] {
    box_um 0.2 [expr {$y - 0.5}] 1.2 [expr {$y + 0.5}]
    label $net c metal6
    port make
}

select top cell
puts "d2s: [llength $spine_nets] spines, box [box values]"
gds write $out
quit -noprompt
