# SHINE peak detector layout: transistors in one row, hold and output capacitors below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pdh.tcl
source [file join [file dirname [info script]] rows.tcl]
start pdh
# wider track pitch: coupling between the amplifier's nets slows READ
set track_pitch 1.6

# bias
mos XMNB nmos 4 2 1 IB VSS IB VSS
mos XMNPB nmos 4 2 1 PB VSS IB VSS
mos XMNPB2 nmos 4 2 1 PB2 VSS IB VSS
mos XMPB pmos 4 2 1 PB VDD PB VDD
mos XMPB2 pmos 8 2 2 PB2 VDD PB2 VDD
mos XMPT pmos 8 2 16 TP VDD PB2 VDD
mos XMPX0 pmos 2 2 1 X VDD PB VDD
mos XMPS pmos 8 2 2 D VDD PB VDD
mos XMPL pmos 4 2 1 HOLD VDD PB VDD
mos XMPVL pmos 1 2 1 VCL VDD PB VDD
mos XMNVL nmos 1 4 1 VCL VSS VCL VSS

# input pair in ABBA on its own well at TP, then its NMOS mirror side by side
mos XMPIAA pmos 5 0.5 4 BA TP INP TP
mos XMPIBA pmos 5 0.5 4 X TP CH TP
mos XMPIBB pmos 5 0.5 4 X TP CH TP
mos XMPIAB pmos 5 0.5 4 BA TP INP TP
mos XMNSA nmos 8 0.5 1 BA VSS BA VSS
mos XMNSB nmos 8 0.5 1 X VSS BA VSS
mos XMND nmos 1 0.5 1 X VSS X VSS

# NMOS pair for the top of the input range in ABBA, its tail and its folding mirrors
mos XMNTN nmos 8 2 1 TN VSS IB VSS
mos XMNIAA nmos 5 0.5 1 YA TN INP VSS
mos XMNIBA nmos 5 0.5 1 YB TN CH VSS
mos XMNIBB nmos 5 0.5 1 YB TN CH VSS
mos XMNIAB nmos 5 0.5 1 YA TN INP VSS
mos XMPLA pmos 4 0.5 1 YA VDD YA VDD
mos XMPMA pmos 4 0.5 1 X VDD YA VDD
mos XMPLB pmos 4 0.5 1 YB VDD YB VDD
mos XMPMB pmos 4 0.5 1 BA VDD YB VDD

# track and read stages side by side, with their enables and the read cascode
mos XMN1 nmos 2.7 0.5 2 D E1 X VSS
mos XMN2 nmos 2 0.5 1 K2 E2 X VSS
mos XMNE1 nmos 8 0.45 4 E1 VSS TRK VSS
mos XMNE2 nmos 8 0.45 1 E2 VSS RD VSS
mos XMNC2 nmos 16 0.5 1 HOLD K2 VCL VSS
mos XMPD pmos 6 0.45 4 D VDD D VDD
mos XMPH pmos 6 0.45 1 CH VDD D VDD
mos XMPE pmos 1 0.45 1 D VDD TRK VDD

# reset, bleed and the HOLD follower
mos XMR nmos 2 0.45 1 CH VSS RESET VSS
mos XMPBD pmos 1 8 1 BG VDD PB VDD
mos XMNBD nmos 10 1 1 BG VSS BG VSS
mos XMNBL nmos 0.4 10 1 CH BS BG VSS
mos XMNBS nmos 1 0.45 1 BS VSS TRK VSS
mos XMPF pmos 1 0.45 1 VSS HOLD CH HOLD

# input switches
mos XMNST nmos 2 0.45 1 SH INP RDB VSS
mos XMPST pmos 4 0.45 1 SH INP RD VDD
mos XMNSR nmos 2 0.45 1 HOLD INP RD VSS
mos XMPSR pmos 4 0.45 1 HOLD INP RDB VDD

# phase logic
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

# the amplifier's high-impedance nets alternate with supplies and bias lines, which shield them
channels {VSS X VDD BA IB D PB CH PB2 YA TP YB TN INP E1 HOLD E2 K2 VCL BG BS SH NA TRK RB1 RD RDB} {IB X PB BA PB2 CH TRK YA RD YB RDB INP VCL D BG RESET READ RB1}

# bottom plates on VSS
capacitors {XCHOLD 18.13 2 2 CH VSS XCO 25.8 1 1 HOLD VSS}
wire
finish {SH HOLD READ RESET IB VDD VSS}
quit -noprompt
