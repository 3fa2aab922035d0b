# SHINE ramp layout: transistors and resistors in one row, the ramp capacitor below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ramp.tcl
source [file join [file dirname [info script]] rows.tcl]
start ramp

# the capacitor's unit from the schematic's netlist, so that a resized capacitor is redrawn by make
set unit [netlist_width ramp XCR]

# control: RUN enters at the left
mos XMPI1 pmos 2 0.45 1 RUNB VDD RUN VDD
mos XMNI1 nmos 1 0.45 1 RUNB VSS RUN VSS
mos XMPI2 pmos 1 0.45 1 RUNI VDD RUNB VDD
mos XMNI2 nmos 0.5 0.45 1 RUNI VSS RUNB VSS
mos XMPI3 pmos 1 0.45 1 RUNIB VDD RUNI VDD
mos XMNI3 nmos 0.5 0.45 1 RUNIB VSS RUNI VSS

# reset, then the steering switches beside the cascode, over the capacitor
mos XMNR nmos 2 0.45 1 RAMP RESTORE RUNB VSS
resistor XRR 1 11.3 RESTORE VRS
mos XMNU nmos 1 0.45 1 VRS SS RUNIB VSS
mos XMNS nmos 0.5 0.45 1 RAMP SS RUNI VSS
mos XMPR pmos 1 0.45 1 RAMP SS RUNB VDD
mos XMPC pmos 8 1 4 SS CS VCP VDD
mos XMPV pmos 8 1 4 VCP VR VCP VDD

# current source and its mirror: four units each as ABBAABBA, shorted dummies at both ends
mos XMPD1 pmos 8 4 1 VDD VDD VDD VDD
foreach {name drain} {XMPB1 PB XMPS1 CS XMPS2 CS XMPB2 PB XMPB3 PB XMPS3 CS XMPS4 CS XMPB4 PB} {
    mos $name pmos 8 4 1 $drain VDD PB VDD
}
mos XMPD2 pmos 8 4 1 VDD VDD VDD VDD

# bias from IB, and RV in two segments joined head to head
mos XMNB nmos 4 2 1 IB VSS IB VSS
mos XMNM nmos 2.18 2 1 PB VSS IB VSS
mos XMNV nmos 2.18 2 1 VCP VSS IB VSS
resistor XRVA 0.5 43.25 "" VDD
resistor XRVB 0.5 43.25 "" VR
jumpers {XRVA XRVB R1}

# RAMP and SS nearest the row; supplies and bias lines between them and the control lines
channels {RAMP SS VSS CS VDD RESTORE VRS PB VCP VR IB RUNB RUNI RUNIB} {VDD RESTORE PB VCP IB RUNB RUNI RUNIB RUN}

# bottom plate on VSS; the top plate RAMP lies under the switches
proc left {name} {
    global devices
    return [lindex [dict get $devices $name bbox] 0]
}
capacitors [list XCR $unit 2 2 RAMP VSS] [list XCR [left XMNR]]
wire
finish {RAMP VRS RUN IB VDD VSS}
quit -noprompt
