# SHINE shaper layout: transistors and resistors in one row, capacitors below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shaper.tcl
source [file join [file dirname [info script]] rows.tcl]
start shaper

# transistors: bias, tail and output sinks, the input pair as ABBA, the PMOS mirror as ABBA, output
mos XMB0 nmos 4 2 1 IB VSS IB VSS
mos XMT nmos 4 2 12 TAIL VSS IB VSS
mos XMN nmos 4 2 18 SH VSS IB VSS
mos XMI1A nmos 10 1 5 MIRROR TAIL SUM VSS
mos XMI2A nmos 10 1 5 STAGE1 TAIL VREF VSS
mos XMI2B nmos 10 1 5 STAGE1 TAIL VREF VSS
mos XMI1B nmos 10 1 5 MIRROR TAIL SUM VSS
mos XML1A pmos 4 1 2 MIRROR VDD MIRROR VDD
mos XML2A pmos 4 1 2 STAGE1 VDD MIRROR VDD
mos XML2B pmos 4 1 2 STAGE1 VDD MIRROR VDD
mos XML1B pmos 4 1 2 MIRROR VDD MIRROR VDD
mos XMO pmos 4 0.5 12 SH VDD STAGE1 VDD

# resistors; RF is five segments in series, joined head to head
resistor XRPZ 2 12.4 POLE_ZERO TIA
resistor XRI 2 30.4 POLE_ZERO SUM
resistor XRFA 2 42.6 SUM ""
resistor XRFB 2 42.6 "" ""
resistor XRFC 2 42.6 "" ""
resistor XRFD 2 42.6 "" ""
resistor XRFE 2 42.6 "" SH
resistor XRC 1 10 MILLER STAGE1
jumpers {XRFA XRFB R2 XRFB XRFC R1 XRFC XRFD R2 XRFD XRFE R1}

channels {VSS VDD IB TAIL SH MIRROR STAGE1 SUM TIA POLE_ZERO MILLER} {IB SUM VREF MIRROR STAGE1 POLE_ZERO MILLER}

# bottom plates on the low-impedance node
capacitors {XCD 25 5 5 POLE_ZERO TIA XCF 16 2 2 SUM SH XCC 26 1 1 MILLER SH}
wire
finish {TIA SH VREF IB VDD VSS}
quit -noprompt
