# SHINE peak detector layout: transistors in one row, hold and output capacitors below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pdh.tcl
source [file join [file dirname [info script]] rows.tcl]
start pdh
# wider track pitch: coupling between the amplifier's nets slows READ
set track_pitch 1.6

# bias diodes and the cascode gate
mos XMNB nmos 4 2 1 IB VSS IB VSS
mos XMNPB nmos 4 2 1 PB VSS IB VSS
mos XMPB pmos 4 2 1 PB VDD PB VDD
mos XMPVL pmos 1 2 1 VCL VDD PB VDD
mos XMNVL nmos 1 4 1 VCL VSS VCL VSS
mos XMPBD pmos 1 2 1 BG VDD PB VDD
mos XMNBD nmos 5 1 2 BG VSS BG VSS

# phase logic: READ and RESET enter at the left
mos XMPN1 pmos 4 0.45 1 NA VDD READ VDD
mos XMPN2 pmos 4 0.45 1 TRK NA RESET VDD
mos XMNN1 nmos 1 0.45 1 TRK VSS READ VSS
mos XMNN2 nmos 1 0.45 1 TRK VSS RESET VSS
mos XMPI1 pmos 1 0.45 1 RB1 VDD READ VDD
mos XMNI1 nmos 0.5 0.45 1 RB1 VSS READ VSS
mos XMPI2 pmos 1 0.45 1 RD VDD RB1 VDD
mos XMNI2 nmos 0.5 0.45 1 RD VSS RB1 VSS
mos XMPI3 pmos 1 0.45 1 RDB VDD RD VDD
mos XMNI3 nmos 0.5 0.45 1 RDB VSS RD VSS

# input switches beside the pair, so INP stays short
mos XMNST nmos 2 0.45 1 SH INP RDB VSS
mos XMPST pmos 4 0.45 1 SH INP RD VDD
mos XMNSR nmos 2 0.45 1 HOLD INP RD VSS
mos XMPSR pmos 4 0.45 1 HOLD INP RDB VDD

# the zero's resistor, near the hold capacitor's top plate
resistor XRZERO 2 2 CH PLATE

# tail, then the input pair in ABBA on its own wells at TP, with shorted dummies at both ends
mos XMPT pmos 8 2 4 TP VDD PB VDD
mos XMPIDL pmos 5 0.5 2 TP TP TP TP
# TP on the outer stripes: X and BA get two of the five stripes, with less junction
mos XMPIAA pmos 5 0.5 4 TP BA INP TP
mos XMPIBA pmos 5 0.5 4 TP X CH TP
mos XMPIBB pmos 5 0.5 4 TP X CH TP
mos XMPIAB pmos 5 0.5 4 TP BA INP TP
mos XMPIDR pmos 5 0.5 2 TP TP TP TP

# X from the pair to MN1 is as short as the row allows: its capacitance slows the track loop
# NMOS mirror interdigitated (ABBA), the X standing source, then MN2, MND and MN1 side by side
mos XMNSAA nmos 4 0.5 1 BA VSS BA VSS
mos XMNSBA nmos 4 0.5 1 X VSS BA VSS
mos XMNSBB nmos 4 0.5 1 X VSS BA VSS
mos XMNSAB nmos 4 0.5 1 BA VSS BA VSS
mos XMPX0 pmos 2 2 1 X VDD PB VDD
mos XMN2 nmos 2 0.5 1 K2 E2 X VSS
mos XMND nmos 1 0.5 1 X VSS X VSS
mos XMN1 nmos 4 0.5 2 D E1 X VSS

# track stage; the 4:1 hold mirror interdigitated as A B A
mos XMNE1 nmos 8 0.45 4 E1 VSS TRK VSS
mos XMPS pmos 8 2 2 D VDD PB VDD
mos XMPDA pmos 6 0.45 2 D VDD D VDD
mos XMPH pmos 6 0.45 1 CH VDD D VDD
mos XMPDB pmos 6 0.45 2 D VDD D VDD
mos XMPE pmos 1 0.45 1 D VDD TRK VDD

# on CH: HOLD follower, the bleed beside its switch and reset
# BL short: in READ the 16 nA bleed discharges it slowly, and its coupling to CH reads as droop
mos XMPF pmos 1 0.45 1 VSS HOLD CH HOLD
mos XMNBL nmos 0.4 10 1 BL VSS BG VSS
mos XMNBE nmos 1 0.45 1 CH BL TRK VSS
mos XMR nmos 2 0.45 1 CH VSS RESET VSS

# read stage: enable, cascode and HOLD's source
mos XMNE2 nmos 8 0.45 1 E2 VSS RD VSS
mos XMNC2 nmos 8 0.5 2 HOLD K2 VCL VSS
mos XMPL pmos 4 2 1 HOLD VDD PB VDD

# X nearest the row in both channels, then BL, whose short track lies clear of X's; the amplifier's
# other nets alternate with supplies and bias lines, which shield them; logic lines lie outermost
channels {X BL VSS BA VDD PB D IB CH TP HOLD VCL INP BG K2 E1 E2 SH NA TRK RB1 RD RDB PLATE} {X IB BA PB D VCL CH BG INP TP TRK RD RDB RESET READ RB1}

# bottom plates on VSS, the quiet side; each capacitor lies under the devices on its top plate
proc left {name} {
    global devices
    return [lindex [dict get $devices $name bbox] 0]
}
# four 18.13 um units: the generator draws at most 30 um
capacitors {XCHOLD 18.13 2 2 PLATE VSS XCO 25.8 1 1 HOLD VSS} [list XCHOLD [left XMPIBA] XCO [left XMNE2]]
wire
finish {SH HOLD READ RESET IB VDD VSS}
quit -noprompt
