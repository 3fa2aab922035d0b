# SHINE bias layout: mirrors, VRS buffer and reference ladder in one row, decoupling below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl
source [file join [file dirname [info script]] rows.tcl]
start bias

# the Miller capacitor's size from the schematic's netlist, so that a resized capacitor is redrawn by make
set miller [netlist_width bias XCC]

# input mirror ABBA, shorted dummies at both ends
mos XMNDL nmos 2 4 1 VSS VSS VSS VSS
mos XMN0A nmos 2 4 1 IBIAS VSS IBIAS VSS
mos XMN1A nmos 2 4 1 PBIAS VSS IBIAS VSS
mos XMN1B nmos 2 4 1 PBIAS VSS IBIAS VSS
mos XMN0B nmos 2 4 1 IBIAS VSS IBIAS VSS
mos XMNDR nmos 2 4 1 VSS VSS VSS VSS

# PMOS mirror: twelve 8/4 units side by side on one gate line, the diode in the middle and
# the buffer's four pull-up units spread around it; shorted dummies at both ends
mos XMPDL pmos 8 4 1 VDD VDD VDD VDD
foreach {name drain} {XMP1 IB_IN XMP2 IB_SH XMPO1 VRS XMP3 IB_PDH XMPO2 VRS XMP0 PBIAS XMPO3 VRS XMPT TAIL XMP4 IB_RAMP XMPO4 VRS XMP5 IB_CMP XMP6 IB_TRIG} {
    mos $name pmos 8 4 1 $drain VDD PBIAS VDD
}
mos XMPDR pmos 8 4 1 VDD VDD VDD VDD

# VRS buffer pair: six 12/2 units a side as ABBA ABBA ABBA, shorted dummies at both ends
mos XMPDA pmos 12 2 1 TAIL TAIL TAIL TAIL
foreach {name drain gate} {
    XMPF1 FOLD VRS XMPR1 STAGE1 VRSREF XMPR2 STAGE1 VRSREF XMPF2 FOLD VRS
    XMPF3 FOLD VRS XMPR3 STAGE1 VRSREF XMPR4 STAGE1 VRSREF XMPF4 FOLD VRS
    XMPF5 FOLD VRS XMPR5 STAGE1 VRSREF XMPR6 STAGE1 VRSREF XMPF6 FOLD VRS} {
    mos $name pmos 12 2 1 $drain TAIL $gate TAIL
}
mos XMPDB pmos 12 2 1 TAIL TAIL TAIL TAIL

# loads side by side, the output device, the zero's resistor
mos XMNL nmos 12 6 1 FOLD VSS FOLD VSS
mos XMNR nmos 12 6 1 STAGE1 VSS FOLD VSS
mos XMNO nmos 8 6 12 VRS VSS STAGE1 VSS
resistor XRZ 1 34.5 ZERO STAGE1

# Reference ladder: 107 units of 2 x 4.8 um in series, all in one direction, joined head to head
# in turn at the top and the bottom, and 4 in parallel for VTH to VBL. Every tap is a whole number
# of units (VDD to VSS: 18, 7, 18, 37, 1/4, 14, 13). 107 puts VREF, whose error SH's baseline
# carries five to six times, within 0.6 mV of its ratio at 3.3 V; the others move by VOVR -10.2,
# VINREF -3.1, VTH +5.5, VBL +5.8 and VRSREF +4.0 mV, and VTH - VBL is 7.69 mV.
set unit_w 2
set unit_l 4.8
set taps {18 VREF 25 VOVR 43 VINREF 80 VTH 94 VRSREF 107 VSS}
set units 107
set vth_unit 80
set other {R1 R2 R2 R1}
# one unit whose run starts at head from; a tap on its far head goes to its channel
proc unit {name from net} {
    global unit_w unit_l other
    set to [dict get $other $from]
    set first [expr {$name eq "XRU1" ? "VDD" : ""}]
    if {$to eq "R1"} {
        resistor $name $unit_w $unit_l $net $first
    } else {
        resistor $name $unit_w $unit_l $first $net
    }
    return $to
}
set saved_gap $gap
set gap 1.0
set from R2
set previous ""
for {set k 1} {$k <= $units} {incr k} {
    set net [expr {[dict exists $taps $k] ? [dict get $taps $k] : ""}]
    set to [unit XRU$k $from $net]
    if {$previous ne ""} { jumpers [list $previous XRU$k $from] }
    set previous XRU$k
    set from $to
    # VTH to VBL: four units in parallel, their VTH heads on VTH's unit and VBL on their other ones
    if {$k == $vth_unit} {
        set far [dict get $other $from]
        foreach n {1 2 3 4} {
            if {$far eq "R2"} {
                resistor XRTH$n $unit_w $unit_l "" [expr {$n == 4 ? "VBL" : ""}]
            } else {
                resistor XRTH$n $unit_w $unit_l [expr {$n == 4 ? "VBL" : ""}] ""
            }
        }
        jumpers [list XRU$k XRTH1 $from XRTH1 XRTH2 $from XRTH2 XRTH3 $from XRTH3 XRTH4 $from \
            XRTH1 XRTH2 $far XRTH2 XRTH3 $far XRTH3 XRTH4 $far]
        set previous XRTH4
        set from $far
    }
}
set gap $saved_gap

# channels: supplies and bias lines nearest the row, the buffer's nets, then the taps
channels {VSS VDD PBIAS IBIAS TAIL FOLD STAGE1 VRS ZERO VRSREF VREF VOVR VINREF VTH VBL IB_IN IB_SH IB_PDH IB_RAMP IB_CMP IB_TRIG} {PBIAS IBIAS VRS VRSREF FOLD STAGE1 ZERO VOVR VINREF VBL VSS VDD TAIL}

# decoupling with bottom plates on VSS, in units of at most 30 um; the Miller capacitor's bottom plate on ZERO
capacitors [list XCC $miller 2 2 VRS ZERO XCD1 28.85 4 4 VREF VSS XCD6 18.25 2 2 VOVR VSS XCD2 28.85 2 2 VINREF VSS \
    XCD3 28.85 2 2 VTH VSS XCD4 28.85 2 2 VBL VSS XCD5 28.85 2 2 VRSREF VSS]
wire
finish {IBIAS IB_IN IB_SH IB_PDH IB_RAMP IB_CMP IB_TRIG VREF VBL VTH VINREF VRS VOVR VDD VSS}
quit -noprompt
