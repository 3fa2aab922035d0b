# SHINE input stage layout: transistors and resistors in one row, capacitors below (layout/rows.tcl).
# Sizes come from the schematic's netlist, so a resized device or capacitor is redrawn by make.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/input_stage.tcl
source [file join [file dirname [info script]] rows.tcl]
start input_stage

# w, l (um), ng and m of each instance in build/xschem/input_stage.spice
set size {}
set netlist [open build/xschem/input_stage.spice]
foreach line [split [read $netlist] \n] {
    if {![string match X* $line]} { continue }
    set values {ng 1 m 1}
    foreach word [lrange $line 1 end] {
        if {[regexp {^(w|l|ng|m)=([0-9.e+-]+)(u?)$} $word -> key number micro]} {
            dict set values $key [format %.6g [expr {$micro eq "u" || $key in {ng m} ? $number : $number * 1e6}]]
        }
    }
    dict set size [string range [lindex $line 0] 1 end] $values
}
close $netlist
proc finger {name} { global size; return [format %g [expr {[dict get $size $name w] / [dict get $size $name ng]}]] }
proc length {name} { global size; return [format %g [dict get $size $name l]] }
proc fingers {name} { global size; return [expr {int([dict get $size $name ng])}] }

# a device as in the schematic, or split into pieces of the listed finger counts
proc device {name type drain gate source bulk {pieces {}}} {
    if {$pieces eq ""} { set pieces [list [fingers $name]] }
    set k 0
    foreach count $pieces {
        mos X$name[expr {[llength $pieces] > 1 ? "_$k" : ""}] $type [finger $name] [length $name] $count $drain $source $gate $bulk
        incr k
    }
}

# stripes of one piece, source outside
proc piece {fingers drain source} {
    set nets [list $source]
    for {set k 1} {$k <= $fingers} {incr k} { lappend nets [expr {$k % 2 ? $drain : $source}] }
    return $nets
}

# 25 mA nets: wide tracks, wide stubs, a via row on each stub; IN reaches RS in the upper channel
set wide {IN {4 0.5 both} SOURCE {4 0.5} MIRROR_GATE {4 0.5} VSS {4 0.4}}
# links where a net's first channel ends, so that no track runs the row's length for one far stub
set link_after first

# bias, the cascode bias driver, the gate pull-down's replica and the resistors off the signal path
device MB0 nmos IB IB VSS VSS
device MB1 nmos PBIAS IB VSS VSS
device MB2 nmos VB IB VSS VSS
device MP0 pmos PBIAS PBIAS VDD VDD
device MPV pmos LIFT PBIAS VDD VDD
device MPF1 pmos BOOST_BIAS PBIAS VDD VDD
device MPT pmos TAIL PBIAS VDD VDD
device MVB pmos VSS MIRROR_GATE SHIFT SHIFT
device MVF nmos VDD LIFT VB VSS
device MVP pmos VSS MIRROR_GATE VB VB
device MFR nmos BOOST_BIAS BOOST_BIAS VSS VSS
foreach {name upper lower} {RVB LIFT SHIFT RFB BOOST_BIAS BOOST RT VDD TIA RC IN SNUB} {
    resistor X$name [dict get $size $name w] [dict get $size $name l] $upper $lower
}
device MPI pmos IN PBIAS VDD VDD

# GATE's devices side by side up to the common gate: its source, pull-down, the amplifier's load
# mirror and input pair as ABBA, RZ
device MPF2 pmos GATE PBIAS VDD VDD
device MF nmos GATE BOOST VSS VSS
set half [expr {[fingers MA3] / 2}]
mos XMA3_0 nmos [finger MA3] [length MA3] $half GATE VSS MIRROR VSS
mos XMA4_0 nmos [finger MA4] [length MA4] $half MIRROR VSS MIRROR VSS
mos XMA4_1 nmos [finger MA4] [length MA4] $half MIRROR VSS MIRROR VSS
mos XMA3_1 nmos [finger MA3] [length MA3] $half GATE VSS MIRROR VSS
set half [expr {[fingers MA1] / 2}]
mos XMA1_0 pmos [finger MA1] [length MA1] $half GATE TAIL SOURCE TAIL
mos XMA2_0 pmos [finger MA2] [length MA2] $half MIRROR TAIL VINREF TAIL
mos XMA2_1 pmos [finger MA2] [length MA2] $half MIRROR TAIL VINREF TAIL
mos XMA1_1 pmos [finger MA1] [length MA1] $half GATE TAIL SOURCE TAIL
resistor XRZ [dict get $size RZ w] [dict get $size RZ l] GATE ZERO

# the 25 mA path: the common gate, RS beside its source, the mirror and its cascodes
device MCG pmos MIRROR_GATE GATE SOURCE SOURCE
resistor XRS [dict get $size RS w] [dict get $size RS l] IN SOURCE

# cascodes in pieces: each output piece of 2 fingers sits in an even spread through the input ones
set units [expr {[fingers MC2] / 2}]
set input [fingers MC1]
set done 0
set cascodes {}
for {set k 0} {$k < $units} {incr k} {
    set until [expr {round($input * ($k + 0.5) / $units)}]
    lappend cascodes MC1 [expr {$until - $done}] MC2 [expr {$k < $units - 1 ? 2 : [fingers MC2] - 2 * $k}]
    set done $until
}
lappend cascodes MC1 [expr {$input - $done}]

# the mirror in one diffusion between the cascodes' halves: drains DRAIN_IN, and DRAIN_OUT
# evenly spread through them, so every output finger is an inner one; sources VSS
set drains [expr {([fingers MM1] + [fingers MM2]) / 2}]
set outputs [expr {[fingers MM2] / 2}]
set mirror [list VSS]
set picked {}
for {set k 0} {$k < $outputs} {incr k} { lappend picked [expr {round(($k + 0.5) * $drains / $outputs - 0.5)}] }
for {set k 0} {$k < $drains} {incr k} {
    lappend mirror [expr {$k in $picked ? "DRAIN_OUT" : "DRAIN_IN"}] VSS
}

# dummies at the ends of the mirror's row, every terminal on VSS
proc dummy {name} { stripes $name nmos [finger MC1] [length MC1] {VSS VSS VSS} VSS VSS }
dummy XDUMMY_0

set placed 0
set index 0
foreach {name count} $cascodes {
    if {$name eq "MC1" && $placed < $input / 2 && $placed + $count >= $input / 2} {
        # the mirror goes in where half the input cascode is placed
        set first [expr {$input / 2 - $placed}]
        if {$first > 0} { stripes XMC1_$index nmos [finger MC1] [length MC1] [piece $first MIRROR_GATE DRAIN_IN] VB VSS; incr index }
        stripes XMM nmos [finger MM1] [length MM1] $mirror MIRROR_GATE VSS
        set count [expr {$count - $first}]
        set placed [expr {$placed + $first}]
        if {$count == 0} { continue }
    }
    if {$name eq "MC1"} {
        stripes XMC1_$index nmos [finger MC1] [length MC1] [piece $count MIRROR_GATE DRAIN_IN] VB VSS
        set placed [expr {$placed + $count}]
    } else {
        stripes XMC2_$index nmos [finger MC2] [length MC2] [piece $count TIA DRAIN_OUT] VB VSS
    }
    incr index
}
dummy XDUMMY_1

channels {VSS VDD IB PBIAS SHIFT LIFT BOOST_BIAS TAIL GATE MIRROR ZERO BOOST SNUB IN SOURCE VB TIA DRAIN_OUT DRAIN_IN MIRROR_GATE} {IB PBIAS BOOST_BIAS BOOST MIRROR VINREF SOURCE GATE VDD LIFT IN VB MIRROR_GATE VSS}

# capacitors as in the schematic, m units of at most 30 um (the generator's limit) in a near-square
# array; top plate first, bottom plates on the low-impedance node
set plates {}
foreach {name upper lower} {CXV MIRROR_GATE VB CB LIFT MIRROR_GATE CZ ZERO VSS CFF IN BOOST CC SNUB VSS CTIA TIA VDD} {
    set units [expr {int([dict get $size $name m])}]
    set columns [expr {int(sqrt($units))}]
    while {$units % $columns} { incr columns -1 }
    lappend plates X$name [dict get $size $name w] $columns [expr {$units / $columns}] $upper $lower
}
capacitors $plates
wire
finish {IN TIA VINREF IB VDD VSS}
quit -noprompt
