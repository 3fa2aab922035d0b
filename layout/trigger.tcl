# SHINE trigger layout: transistors in one row, the coupling and delay capacitors below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trigger.tcl
source [file join [file dirname [info script]] rows.tcl]
start trigger

# switch drive: AZ enters at the left, the delayed AZD over its capacitor
mos XMZP pmos 1 0.45 1 AZB VDD AZ VDD
mos XMZN nmos 0.5 0.45 1 AZB VSS AZ VSS
mos XMYP pmos 1 0.45 1 AZD VDD AZB VDD
mos XMYN nmos 0.5 4 1 AZD VSS AZB VSS
mos XMWP pmos 1 0.45 1 AZDB VDD AZD VDD
mos XMWN nmos 0.5 0.45 1 AZDB VSS AZD VSS
# reference switches, bias
mos XMRB nmos 0.6 0.45 1 R VBL AZD VSS
mos XMRT nmos 0.6 0.45 1 R VTH AZDB VSS
mos XMB0 nmos 4 1 1 IB VSS IB VSS
mos XMB1 nmos 4 1 1 PB VSS IB VSS
mos XMB2 pmos 5 1 2 PB VDD PB VDD
mos XMAT pmos 10 1 2 TA VDD PB VDD
# auto-zero switch and its dummy beside the first pair, over the coupling capacitor
mos XMAZ nmos 1 0.45 1 O1 X AZ VSS
mos XMDZ nmos 0.5 0.45 1 X X AZB VSS
# first pair ABBA with shorted dummies at both ends, then its mirror
mos XMADL pmos 10 0.5 1 VDD VDD VDD VDD
mos XMA1A pmos 10 0.5 1 O1 TA X TA
mos XMA2A pmos 10 0.5 1 DA TA R TA
mos XMA2B pmos 10 0.5 1 DA TA R TA
mos XMA1B pmos 10 0.5 1 O1 TA X TA
mos XMADR pmos 10 0.5 1 VDD VDD VDD VDD
mos XMAD nmos 4 2 1 DA VSS DA VSS
mos XMAM nmos 3.5 2 1 O1 VSS DA VSS
mos XMAS nmos 0.5 2 1 O1 VSS O1 VSS
# second pair ABBA with dummies, then its loads symmetric about their centre
mos XMPT pmos 10 1 2 TP VDD PB VDD
mos XMPDL pmos 4 1 1 VDD VDD VDD VDD
mos XMP1A pmos 4 1 1 D1 TP VBL TP
mos XMP2A pmos 4 1 1 D2 TP O1 TP
mos XMP2B pmos 4 1 1 D2 TP O1 TP
mos XMP1B pmos 4 1 1 D1 TP VBL TP
mos XMPDR pmos 4 1 1 VDD VDD VDD VDD
mos XMLDL nmos 4 2 1 VSS VSS VSS VSS
mos XMLD1 nmos 4 2 1 D1 VSS D1 VSS
mos XMLX1 nmos 3.8 2 1 D1 VSS D2 VSS
mos XMLX2 nmos 3.8 2 1 D2 VSS D1 VSS
mos XMLD2 nmos 4 2 1 D2 VSS D2 VSS
mos XMLDR nmos 4 2 1 VSS VSS VSS VSS
# to one side, inverters, level-down to VDDD
mos XMOA nmos 3.2 2 1 OA VSS D2 VSS
mos XMOB nmos 3.2 2 1 OD VSS D1 VSS
mos XMOD pmos 4 1 1 OD VDD OD VDD
mos XMOM pmos 4 1 1 OA VDD OD VDD
mos XMI1P pmos 2 0.45 1 OB VDD OA VDD
mos XMI1N nmos 1 0.45 1 OB VSS OA VSS
mos XMI2P pmos 2 0.45 1 OC VDD OB VDD
mos XMI2N nmos 1 0.45 1 OC VSS OB VSS
mos XMDA nmos 1 0.45 1 LA VSS OB VSS
mos XMDB nmos 1 0.45 1 LB VSS OC VSS
mos XMXA lv_pmos 1 0.3 1 LA VDDD LB VDDD
mos XMXB lv_pmos 1 0.3 1 LB VDDD LA VDDD
mos XMTP lv_pmos 1 0.13 1 TRIG VDDD LA VDDD
mos XMTN lv_nmos 1 0.3 1 TRIG VSS LA VSS
# over-range: pair ABBA with shorted dummies, loads, inverters, level-down
mos XMVT nmos 1 1 1 TV VSS IB VSS
mos XMVDL nmos 2 1 1 VSS VSS VSS VSS
mos XMV1A nmos 2 1 1 VA TV HOLD VSS
mos XMV2A nmos 2 1 1 VB TV VOVR VSS
mos XMV2B nmos 2 1 1 VB TV VOVR VSS
mos XMV1B nmos 2 1 1 VA TV HOLD VSS
mos XMVDR nmos 2 1 1 VSS VSS VSS VSS
mos XMVL2 pmos 2 1 1 VB VDD VB VDD
mos XMVL1 pmos 2 1 1 VA VDD VB VDD
mos XMV3P pmos 2 0.45 1 VC VDD VA VDD
mos XMV3N nmos 1 1 1 VC VSS IB VSS
mos XMV4P pmos 2 0.45 1 VD VDD VC VDD
mos XMV4N nmos 1 0.45 1 VD VSS VC VSS
mos XMVDA nmos 1 0.45 1 VLA VSS VC VSS
mos XMVDB nmos 1 0.45 1 VLB VSS VD VSS
mos XMVXA lv_pmos 1 0.3 1 VLA VDDD VLB VDDD
mos XMVXB lv_pmos 1 0.3 1 VLB VDDD VLA VDDD
mos XMVOP lv_pmos 1 0.13 1 OVER VDDD VLA VDDD
mos XMVON lv_nmos 1 0.3 1 OVER VSS VLA VSS

# X nearest the row in both channels, D1 and D2 apart with supplies between them; SH, on the
# coupling capacitor's bottom plate alone, lies outermost over the capacitor
channels {X VSS O1 TA DA R VBL VTH VDD D1 TP D2 IB PB OA OD OB OC LA LB VDDD TRIG TV VA VB VC VD VLA VLB OVER AZB AZD AZDB SH} {X R O1 VBL DA VDD D1 VSS D2 PB IB OD OA OB OC LA LB HOLD VOVR VB VA VC VD VLA VLB AZ AZB AZD AZDB}

# bottom plates on the driven side: SH for the coupling capacitor, VSS for the delay's; X on a top plate
proc left {name} {
    global devices
    return [lindex [dict get $devices $name bbox] 0]
}
capacitors {XCY 6 1 1 AZD VSS XCC 18 2 2 X SH} [list XCY [left XMYN] XCC [left XMAZ]]
wire
finish {SH HOLD VBL VTH VOVR AZ TRIG OVER IB VDD VDDD VSS}
quit -noprompt
