# Row placement and channel wiring shared by the drawn cells: one metal3 track a net in the
# channel below the device row and in the one above it, linked in metal4 where a net needs both.
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
set devices {}

# a device's width in um from its cell's schematic netlist, so that make redraws a resized device
proc netlist_width {cell device} {
    set netlist [open build/xschem/$cell.spice]
    set found [regexp -line "^$device .* w=(\[0-9.e+-\]+)" [read $netlist] -> width]
    close $netlist
    if {!$found} { error "build/xschem/$cell.spice has no $device" }
    return [format %.5g [expr {$width * 1e6}]]
}

proc start {name} {
    global top
    set top $name
    load $name -silent
}

# geometry, um
set row_y 0.0
set gap 2.0
set track_pitch 1.0
set track_width 0.4
set stub 0.2
set via_pad 0.36
# nets that carry large currents: {net {track stub} ...}, widths in um, in the lower channel, and
# in the upper one too with a third word "both"
set wide {}
proc is_wide {side net} {
    global wide
    return [expr {[dict exists $wide $net] && ($side eq "below" || [lindex [dict get $wide $net] 2] eq "both")}]
}
proc track_width {side net} {
    global wide track_width
    return [expr {[is_wide $side $net] ? [lindex [dict get $wide $net] 0] : $track_width}]
}
# a link stands right of the last stub of both channels, or of the channel whose stubs end first
set link_after both

proc paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via_at {layer x y size} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one generated device with its lower-left corner at x; returns its right edge
proc place {name generator x parameters} {
    global row_y top
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    move to [format %.3fum $x] [format %.3fum $row_y]
    select cell $name
    set placed [box values]
    set def [instance list celldef $name]
    load $def
    select top cell
    set child [box values]
    set labels {}
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        if {![dict exists $labels $label]} {
            findlabel $label
            dict set labels $label [lrange [box values] 0 1]
        }
        set index [port $index next]
    }
    load $top
    set dx [expr {[lindex $placed 0] - [lindex $child 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $child 1]}]
    set absolute {}
    dict for {label xy} $labels {
        dict set absolute $label [list [expr {[lindex $xy 0] + $dx}] [expr {[lindex $xy 1] + $dy}]]
    }
    global devices
    dict set devices $name [dict create bbox $placed ports $absolute]
    return [lindex $placed 2]
}

# terminals: {net x y layer} where layer says where the stub starts
set terminals {}
proc terminal {side net x y from} {
    global terminals
    lappend terminals [list $side $net $x $y $from]
}

# a MOS device at the row's cursor: stripes alternate D and S from the left; the gate bar is on top
set cursor 0.0
proc mos {name type width length fingers drain source gate bulk} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    stripes $name $type $width $length $nets $gate $bulk
}

# a MOS device whose stripes, from the left, go to the nets listed; one finger fewer than nets;
# type nmos or pmos is a 3.3 V device, lv_nmos or lv_pmos a 1.2 V one; only the hv pmos ring is
# set wider for its well
proc stripes {name type width length nets gate bulk} {
    global devices cursor gap
    set x $cursor
    set fingers [expr {[llength $nets] - 1}]
    # hv gates need 0.4 um to the ring's implant; vias short of the stripe ends clear the gate bar
    # below 1 um the stripe's metal2 comes too close to the gate bar's, so the gate gets its own via
    set narrow [expr {$width < 1.0}]
    set generator [expr {[string match lv_* $type] ? "sg13_$type" : "sg13_hv_$type"}]
    set right [place $name $generator $x [list w $width l $length nf $fingers guard 1 conn_gates 1 topc 1 botc 0 set_y_to_guard 1.2 viasrc 80 viadrn 80 viagate [expr {$narrow ? 0 : 100}]]]
    set ports [dict get $devices $name ports]
    set first [expr {[dict exists $ports D0] ? "D0" : "D"}]
    set second [expr {[dict exists $ports S1] ? "S1" : "S"}]
    lassign [dict get $ports $first] x0 y0
    set pitch [expr {[lindex [dict get $ports $second] 0] - $x0}]
    set ring [expr {[lindex [dict get $devices $name bbox] 0] + ($type eq "pmos" ? 0.77 : 0.42)}]
    set tied [expr {[lindex $nets 0] eq $bulk && [is_wide below $bulk]}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        # the first stripe's stub stays narrow beside the ring's stub
        terminal below [lindex $nets $k] $xk $y0 [expr {$k == 0 ? "narrow" : "metal2"}]
        # a narrow stripe's metal1 is under the minimum area; widen it away from the gate bar
        if {$narrow} { paint_box metal1 [expr {$xk - 0.15}] [expr {$y0 - 0.35}] [expr {$xk + 0.15}] [expr {$y0 + 0.1}] }
    }
    lassign [dict get $ports G] xg yg
    terminal above $gate $xg $yg [expr {$narrow ? "metal1" : "metal2"}]
    # a wide bulk net on the first stripe: the ring joins that stripe in metal1, as one stub's via row
    # and the ring's via would stand too close on the same track
    if {$tied} {
        paint_box metal1 $ring [expr {$y0 - 0.15}] $x0 [expr {$y0 + 0.15}]
    } else {
        terminal below $bulk $ring $y0 metal1
    }
    set cursor [expr {$right + $gap}]
}

# an rppd at the row's cursor; an empty net leaves that head for a jumper
proc resistor {name width length top bottom} {
    global devices cursor gap
    set x $cursor
    set right [place $name rppd $x [list w $width l $length bar 0 guard 0]]
    set ports [dict get $devices $name ports]
    lassign [dict get $ports R1] x1 y1
    lassign [dict get $ports R2] x2 y2
    if {$top ne ""} { terminal above $top $x1 $y1 metal2 }
    if {$bottom ne ""} { terminal below $bottom $x2 $y2 metal2 }
    set cursor [expr {$right + $gap}]
}

# resistor heads joined in metal2: {first second head ...}
proc jumpers {list} {
    global devices
    foreach {left right end} $list {
        lassign [dict get $devices $left ports $end] xa ya
        lassign [dict get $devices $right ports $end] xb yb
        paint_box metal2 $xa [expr {$ya - 0.15}] $xb [expr {$ya + 0.15}]
    }
}


# one metal3 track a net in each channel, the lower one under every device, the upper one over it
proc channels {below_nets above_nets} {
    global devices track track_pitch track_width channel_bottom above
    set above $above_nets
    set row_bottom 1e9
    set row_top -1e9
    dict for {name device} $devices {
        lassign [dict get $device bbox] x1 y1 x2 y2
        set row_bottom [expr {min($row_bottom, $y1)}]
        set row_top [expr {max($row_top, $y2)}]
    }
    # a wide track takes its width plus the narrow tracks' spacing
    set track {}
    set used 0.0
    foreach net $below_nets {
        set extra [expr {[track_width below $net] - $track_width}]
        dict set track below $net [expr {$row_bottom - 1.5 - $used - $extra / 2.0}]
        set used [expr {$used + $track_pitch + $extra}]
    }
    set channel_bottom [expr {$row_bottom - 1.5 - $used}]
    set used 0.0
    foreach net $above_nets {
        set extra [expr {[track_width above $net] - $track_width}]
        dict set track above $net [expr {$row_top + 1.5 + $used + $extra / 2.0}]
        set used [expr {$used + $track_pitch + $extra}]
    }
}

# capacitors in a row below the lower channel: {name unit nx ny top-plate bottom-plate ...};
# at {name x ...} moves a capacitor's left edge under the devices on its nets
proc capacitors {list {at {}}} {
    global devices channel_bottom row_y
    set cap_top [expr {$channel_bottom - 6.0}]
    set x 0.0
    foreach {name width nx ny top bottom} $list {
        if {[dict exists $at $name]} { set x [expr {max($x, [dict get $at $name])}] }
        set size [expr {($width + 1.6) * $ny}]
        set row_y [expr {$cap_top - $size}]
        set x [expr {[place $name cap_cmim $x [list w $width l $width nx $nx ny $ny]] + 6.0}]
        lassign [dict get $devices $name bbox] cx1 cy1 cx2 cy2
        set ports [dict get $devices $name ports]
        # the generator joins the units of a column; straps join the columns
        for {set column 1} {$column < $nx} {incr column} {
            lassign [dict get $ports C2_[expr {$column - 1}]] gx
            paint_box metal5 [expr {$gx - 0.5}] [expr {$cy1 + 1.0}] [expr {$gx + 1.2}] [expr {$cy2 - 1.0}]
        }
        if {$nx > 1} {
            lassign [dict get $ports C1_0] sx sy
            paint_box metal6 $sx [expr {$sy - 1.5}] [lindex [dict get $ports C1_[expr {$nx - 1}]] 0] [expr {$sy + 1.5}]
        }
        lassign [dict get $ports [expr {[dict exists $ports C2_0] ? "C2_0" : "C2"}]] bx by
        terminal cap $bottom $bx $cy2 plate
        via_at via4 $bx $by 1.0
        paint_box metal4 [expr {$bx - 0.5}] $by [expr {$bx + 0.5}] $cy2
        # the top plate leaves upwards in TopMetal1 and drops to metal4 clear of the bottom plate
        lassign [dict get $ports [expr {[dict exists $ports C1_0] ? "C1_0" : "C1"}]] tx ty
        set exit_x [expr {$cx1 + 2.0 + 0.5 * $width}]
        paint_box metal6 [expr {$exit_x - 1.5}] $ty [expr {$exit_x + 1.5}] [expr {$cy2 + 4.5}]
        paint_box metal5 [expr {$exit_x - 1.5}] [expr {$cy2 + 1.5}] [expr {$exit_x + 1.5}] [expr {$cy2 + 4.5}]
        via_at via5 $exit_x [expr {$cy2 + 3.0}] 1.6
        via_at via4 $exit_x [expr {$cy2 + 3.0}] 1.0
        terminal cap $top $exit_x [expr {$cy2 + 3.0}] plate
    }
}

proc crowded {x taken {clearance 1.6}} {
    foreach used $taken {
        if {abs($used - $x) < $clearance} { return 1 }
    }
    return 0
}

# stubs to the tracks, metal4 links for nets in both channels, then the tracks themselves
proc wire {} {
    global devices terminals track stub via_pad track_width above span wide link_after
    set span {}
    foreach item $terminals {
        lassign $item side net x y from
        if {$side eq "cap"} {
            set ty [dict get $track below $net]
            paint_box metal4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $ty
            via_at via3 $x $ty 0.5
            dict lappend span below,$net $x
            continue
        }
        set ty [dict get $track $side $net]
        if {$from eq "metal1"} { via_at via1 $x $y 0.29 }
        dict lappend span $side,$net $x
        # a wide net's stubs are wider and land on a via row across its track; bulk ties stay narrow
        if {[is_wide $side $net] && $from eq "metal2"} {
            set h [expr {max([lindex [dict get $wide $net] 1], $via_pad) / 2.0}]
            set reach [expr {[track_width $side $net] / 2.0 - 0.1}]
            set far [expr {$ty + ($ty > $y ? $reach : -$reach)}]
            paint_box metal2 [expr {$x - $h}] [expr {min($y, $far)}] [expr {$x + $h}] [expr {max($y, $far)}]
            paint_box via2 [expr {$x - $h}] [expr {$ty - $reach}] [expr {$x + $h}] [expr {$ty + $reach}]
            continue
        }
        set h [expr {$stub / 2.0}]
        paint_box metal2 [expr {$x - $h}] [expr {min($y, $ty)}] [expr {$x + $h}] [expr {max($y, $ty)}]
        via_at via2 $x $ty $via_pad
    }
    # each link stands just right of its net's last stub, clear of the capacitor stubs and other links
    set taken {}
    foreach item $terminals {
        if {[lindex $item 0] eq "cap"} { lappend taken [lindex $item 2] }
    }
    foreach net $above {
        if {![dict exists $span below,$net]} { continue }
        # a net wide in both channels has a 2 um link with a via row across each track
        set both [expr {[is_wide below $net] && [is_wide above $net]}]
        set half [expr {$both ? 1.0 : 0.3}]
        set ends [list [tcl::mathfunc::max {*}[dict get $span below,$net]] [tcl::mathfunc::max {*}[dict get $span above,$net]]]
        set link_x [expr {($link_after eq "both" ? max([lindex $ends 0], [lindex $ends 1]) : min([lindex $ends 0], [lindex $ends 1])) + 0.5 + $half}]
        while {[crowded $link_x $taken [expr {1.3 + $half}]]} {
            set link_x [expr {$link_x + 0.8}]
        }
        lappend taken $link_x
        set y1 [dict get $track below $net]
        set y2 [dict get $track above $net]
        paint_box metal4 [expr {$link_x - $half}] $y1 [expr {$link_x + $half}] $y2
        set reach [expr {$both ? [track_width below $net] / 2.0 - 0.1 : 0.25}]
        foreach y [list $y1 $y2] {
            paint_box via3 [expr {$link_x - $half + 0.05}] [expr {$y - $reach}] [expr {$link_x + $half - 0.05}] [expr {$y + $reach}]
        }
        dict lappend span below,$net $link_x
        dict lappend span above,$net $link_x
    }
    set p [expr {$via_pad / 2.0}]
    dict for {key xs} $span {
        lassign [split $key ,] side net
        set h [expr {[track_width $side $net] / 2.0}]
        set y [dict get $track $side $net]
        paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $h}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $h}]
        # two stubs of one net closer than a metal2 space leave a notch between their pads: fill it
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.0 && $b - $a < $via_pad + 0.21} { paint_box metal2 $a [expr {$y - $p}] $b [expr {$y + $p}] }
        }
    }
}

# port labels at the left end of each port's track, in the schematic's order, then the GDS
proc finish {port_nets} {
    global span track track_width top out
    set index 1
    foreach net $port_nets {
        set side [expr {[dict exists $span below,$net] ? "below" : "above"}]
        set h [expr {[track_width $side $net] / 2.0}]
        set y [dict get $track $side $net]
        set x0 [expr {[tcl::mathfunc::min {*}[dict get $span $side,$net]] - 0.3}]
        box [format %.3fum $x0] [format %.3fum [expr {$y - $h}]] [format %.3fum [expr {$x0 + 0.4}]] [format %.3fum [expr {$y + $h}]]
        label $net FreeSans 0.2 0 0 0 c metal3
        port make $index
        incr index
    }
    select top cell
    gds write $out/$top.gds
}
