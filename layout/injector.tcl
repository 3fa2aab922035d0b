# SHINE injector layout: switch, inverter and resistor in one row, the injection capacitor below
# (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/injector.tcl
source [file join [file dirname [info script]] rows.tcl]
start injector

# the capacitor's unit from the schematic's netlist, so that a resized capacitor is redrawn by make
set unit [netlist_width injector XCINJ]

# series resistor at the left, STEP to the switch above and PLATE down to the capacitor
resistor XRINJ 2 30.6 STEP PLATE
# transmission gate to VCAL and the ground gate, over IN's exit from the capacitor
mos XMCN nmos 3.75 0.45 4 VCAL STEP INJ VSS
mos XMCP pmos 5 0.45 8 STEP VCAL INJB VDD
mos XMGN nmos 3.75 0.45 4 STEP VSS INJB VSS
# INJ inverter
mos XMIP pmos 2 0.45 1 INJB VDD INJ VDD
mos XMIN nmos 1 0.45 1 INJB VSS INJ VSS

# STEP nearest the row; IN and PLATE nearest the capacitor, so that their stubs cross no track
channels {STEP VCAL INJB VSS VDD PLATE IN} {STEP INJB INJ}

# 3 x 3 units; the top plate IN leaves under the switch
proc left {name} {
    global devices
    return [lindex [dict get $devices $name bbox] 0]
}
capacitors [list XCINJ $unit 3 3 IN PLATE] [list XCINJ [expr {[left XMCN] - 2.0 - 0.5 * $unit}]]
wire
finish {IN VCAL INJ VDD VSS}
quit -noprompt
