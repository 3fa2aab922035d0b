# SHINE comparator layout: transistors in one row, the coupling capacitor below (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl
source [file join [file dirname [info script]] rows.tcl]
start comparator

# phase logic: RUN enters at the left
mos XMP1 pmos 1 0.45 1 RUNB VDD RUN VDD
mos XMN1 nmos 0.5 0.45 1 RUNB VSS RUN VSS
mos XMP2 pmos 1 0.45 1 RUNA VDD RUNB VDD
mos XMN2 nmos 0.5 0.45 1 RUNA VSS RUNB VSS
mos XMP3 pmos 1 0.45 1 DLYB VDD RUNA VDD
mos XMN3 nmos 0.5 0.45 1 DLYB VSS RUNA VSS
mos XMP4 pmos 1 0.45 1 DLY VDD DLYB VDD
mos XMN4 nmos 0.5 0.45 1 DLY VSS DLYB VSS
mos XMH1 pmos 2 0.45 1 HN1 VDD DLY VDD
mos XMH2 pmos 2 0.45 1 HON HN1 RONF VDD
mos XMH3 nmos 0.5 0.45 1 HON VSS DLY VSS
mos XMH4 nmos 0.5 0.45 1 HON VSS RONF VSS
mos XMH5 pmos 1 0.45 1 HONB VDD HON VDD
mos XMH6 nmos 0.5 0.45 1 HONB VSS HON VSS
mos XMH7 pmos 1 0.45 1 HONF VDD HONB VDD
mos XMH8 nmos 0.5 0.45 1 HONF VSS HONB VSS
mos XMR1 pmos 2 0.45 1 RN1 VDD DLYB VDD
mos XMR2 pmos 2 0.45 1 RON RN1 HONF VDD
mos XMR3 nmos 0.5 0.45 1 RON VSS DLYB VSS
mos XMR4 nmos 0.5 0.45 1 RON VSS HONF VSS
mos XMR5 pmos 1 0.45 1 RONB VDD RON VDD
mos XMR6 nmos 0.5 0.45 1 RONB VSS RON VSS
mos XMR7 pmos 1 0.45 1 RONF VDD RONB VDD
mos XMR8 nmos 0.5 0.45 1 RONF VSS RONB VSS
mos XMF1 pmos 0.5 3 1 FB1 VDD RONB VDD
mos XMF2 nmos 0.5 0.45 1 FB1 VSS RONB VSS
mos XMF3 pmos 1 0.45 1 FRC VDD FB1 VDD
mos XMF4 nmos 0.5 0.45 1 FRC VSS FB1 VSS
# bias, the replica and the tail, then the bottom plate switches and the reset beside the pair
mos XMB0 nmos 4 1 1 IB VSS IB VSS
mos XMB1 nmos 2 1 1 PB VSS IB VSS
mos XMB2 pmos 5 1 1 PB VDD PB VDD
mos XMRS nmos 2 1 1 VR VSS IB VSS
mos XMRD pmos 6.5 0.5 1 VR VDD VR VDD
mos XMT nmos 4 1 2 T VSS IB VSS
mos XMHN nmos 2 0.45 1 INP BP HON VSS
mos XMHP pmos 4 0.45 1 INP BP HONB VDD
mos XMRN nmos 2 0.45 1 INN BP RON VSS
mos XMRP pmos 4 0.45 1 INN BP RONB VDD
mos XMAZ pmos 0.6 0.45 1 D1 X RUNA VDD
# input pair ABBA with shorted dummies at both ends; the loads and the second stage follow at
# once, as D1 and D2 set the first stage's speed
mos XMIDL nmos 2 0.5 1 VSS VSS VSS VSS
mos XMI1A nmos 2 0.5 1 D1 T X VSS
mos XMI2A nmos 2 0.5 1 D2 T VR VSS
mos XMI2B nmos 2 0.5 1 D2 T VR VSS
mos XMI1B nmos 2 0.5 1 D1 T X VSS
mos XMIDR nmos 2 0.5 1 VSS VSS VSS VSS
mos XMLD1 pmos 4 0.5 2 D1 VDD D1 VDD
mos XMLX1 pmos 2.4 0.5 2 D1 VDD D2 VDD
mos XMLX2 pmos 2.4 0.5 2 D2 VDD D1 VDD
mos XMLD2 pmos 4 0.5 2 D2 VDD D2 VDD
# second and decision stages
mos XMOA pmos 4 0.5 2 OA VDD D1 VDD
mos XMOB pmos 4 0.5 2 OD VDD D2 VDD
mos XMOD nmos 4 0.5 1 OD VSS OD VSS
mos XMOM nmos 4 0.5 1 OA VSS OD VSS
mos XMFO nmos 1 0.45 1 OA VSS FRC VSS
mos XMC nmos 1.1 0.5 1 OB VSS OA VSS
mos XMCL pmos 5 1 1 OB VDD PB VDD
mos XMI2P pmos 2 0.45 1 OC VDD OB VDD
mos XMI2N nmos 1 0.45 1 OC VSS OB VSS
# level-down to VDDD
mos XMDA nmos 1 0.45 1 LA VSS OB VSS
mos XMDB nmos 1 0.45 1 LB VSS OC VSS
mos XMXA lv_pmos 1 0.3 1 LA VDDD LB VDDD
mos XMXB lv_pmos 1 0.3 1 LB VDDD LA VDDD
mos XMOP lv_pmos 1 0.3 1 OUT VDDD LA VDDD
mos XMON lv_nmos 1 0.3 1 OUT VSS LA VSS

# X nearest the row in both channels, D1 and D2 apart with supplies between them; the phase
# lines lie outermost
channels {X D1 VSS D2 VDD VR T IB PB BP INP INN OA OD OB OC LA LB VDDD OUT RUNA RUNB DLYB DLY HN1 HON HONB HONF RN1 RON RONB RONF FB1 FRC} {X D1 VSS D2 VR IB PB OD OA OB OC LA LB FRC RUN RUNB RUNA DLYB DLY RONF HON HONB HONF RON RONB FB1}

# the bottom plate is the switched one, the top plate the gate; under the pair
proc left {name} {
    global devices
    return [lindex [dict get $devices $name bbox] 0]
}
capacitors {XCC 13 1 1 X BP} [list XCC [left XMAZ]]
wire
finish {INP INN RUN OUT IB VDD VDDD VSS}
quit -noprompt
