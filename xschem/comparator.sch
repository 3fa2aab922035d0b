v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: one input pair behind a switched coupling capacitor; output on VDDD} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=RUN}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=OUT}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=IB}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -200 80 0 0 {name=p8 lab=VSS}
T {bias} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {takes 10 uA from the bias cell} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 100 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=T}
C {lab_pin.sym} 440 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 100 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=VSS}
T {pair tail 20 uA: the first stage settles within the pedestal's 36 ns} 480 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MRS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l9 lab=VR}
C {lab_pin.sym} 860 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=VSS}
T {5 uA into the replica} 900 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 1280 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 100 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 1280 100 0 0 {name=l16 lab=VSS}
T {5 uA into the pmos diode} 1320 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 100 0 0 {name=MB2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1700 130 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1660 100 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1700 100 0 0 {name=l20 lab=VDD}
T {pmos bias diode} 1740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=MRD l=0.5u w=6.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2120 130 0 0 {name=l22 lab=VR}
C {lab_pin.sym} 2080 100 0 0 {name=l23 lab=VR}
C {lab_pin.sym} 2120 100 0 0 {name=l24 lab=VDD}
T {half a load at half its current: VR is where D1 rests; 6.5 um, as a 6.4 um cell took MLX's name} 2160 70 0 0 0.2 0.2 {}
T {coupling capacitor and switches} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=CC model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l25 lab=X}
C {lab_pin.sym} 0 570 0 0 {name=l26 lab=BP}
T {0.25 pF: gate on the top plate, bottom plate switched} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 540 0 0 {name=MAZ l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=l27 lab=D1}
C {lab_pin.sym} 440 570 0 0 {name=l28 lab=X}
C {lab_pin.sym} 400 540 0 0 {name=l29 lab=RUNA}
C {lab_pin.sym} 440 540 0 0 {name=l30 lab=VDD}
T {closes the first stage in unity gain; pmos, as X falls below VSS over the range} 480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 540 0 0 {name=MHN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=l31 lab=BP}
C {lab_pin.sym} 860 570 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 820 540 0 0 {name=l33 lab=HON}
C {lab_pin.sym} 860 540 0 0 {name=l34 lab=VSS}
T {bottom plate on HOLD while RUN is low} 900 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 540 0 0 {name=MHP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 510 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 1280 570 0 0 {name=l36 lab=BP}
C {lab_pin.sym} 1240 540 0 0 {name=l37 lab=HONB}
C {lab_pin.sym} 1280 540 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 540 0 0 {name=MRN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 510 0 0 {name=l39 lab=BP}
C {lab_pin.sym} 1700 570 0 0 {name=l40 lab=INN}
C {lab_pin.sym} 1660 540 0 0 {name=l41 lab=RON}
C {lab_pin.sym} 1700 540 0 0 {name=l42 lab=VSS}
T {on RAMP once HOLD's switch is open} 1740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 540 0 0 {name=MRP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 2120 570 0 0 {name=l44 lab=BP}
C {lab_pin.sym} 2080 540 0 0 {name=l45 lab=RONB}
C {lab_pin.sym} 2120 540 0 0 {name=l46 lab=VDD}
T {first stage} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MI1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l47 lab=D1}
C {lab_pin.sym} 20 1010 0 0 {name=l48 lab=T}
C {lab_pin.sym} -20 980 0 0 {name=l49 lab=X}
C {lab_pin.sym} 20 980 0 0 {name=l50 lab=VSS}
T {offset stored in the reset, so small and short} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 980 0 0 {name=MI2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 950 0 0 {name=l51 lab=D2}
C {lab_pin.sym} 440 1010 0 0 {name=l52 lab=T}
C {lab_pin.sym} 400 980 0 0 {name=l53 lab=VR}
C {lab_pin.sym} 440 980 0 0 {name=l54 lab=VSS}
T {same as MI1} 480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 980 0 0 {name=MLD1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 950 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 860 1010 0 0 {name=l56 lab=D1}
C {lab_pin.sym} 820 980 0 0 {name=l57 lab=D1}
C {lab_pin.sym} 860 980 0 0 {name=l58 lab=VDD}
T {diode loads} 900 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 980 0 0 {name=MLD2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 950 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1280 1010 0 0 {name=l60 lab=D2}
C {lab_pin.sym} 1240 980 0 0 {name=l61 lab=D2}
C {lab_pin.sym} 1280 980 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 980 0 0 {name=MLX1 l=0.5u w=4.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 950 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1700 1010 0 0 {name=l64 lab=D1}
C {lab_pin.sym} 1660 980 0 0 {name=l65 lab=D2}
C {lab_pin.sym} 1700 980 0 0 {name=l66 lab=VDD}
T {cross 0.6 of diode: more gain, no hysteresis} 1740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 980 0 0 {name=MLX2 l=0.5u w=4.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 950 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2120 1010 0 0 {name=l68 lab=D2}
C {lab_pin.sym} 2080 980 0 0 {name=l69 lab=D1}
C {lab_pin.sym} 2120 980 0 0 {name=l70 lab=VDD}
T {second stage, to one side} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1420 0 0 {name=MOA l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 20 1450 0 0 {name=l72 lab=OA}
C {lab_pin.sym} -20 1420 0 0 {name=l73 lab=D1}
C {lab_pin.sym} 20 1420 0 0 {name=l74 lab=VDD}
T {1:1 with the load diode: 10 uA into OA for speed} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1420 0 0 {name=MOB l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1390 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 440 1450 0 0 {name=l76 lab=OD}
C {lab_pin.sym} 400 1420 0 0 {name=l77 lab=D2}
C {lab_pin.sym} 440 1420 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1420 0 0 {name=MOD l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1390 0 0 {name=l79 lab=OD}
C {lab_pin.sym} 860 1450 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 820 1420 0 0 {name=l81 lab=OD}
C {lab_pin.sym} 860 1420 0 0 {name=l82 lab=VSS}
T {2 um2 for its offset, which only the first stage's gain divides} 900 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1420 0 0 {name=MOM l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1390 0 0 {name=l83 lab=OA}
C {lab_pin.sym} 1280 1450 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1240 1420 0 0 {name=l85 lab=OD}
C {lab_pin.sym} 1280 1420 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1420 0 0 {name=MFO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 0 {name=l87 lab=OA}
C {lab_pin.sym} 1700 1450 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1660 1420 0 0 {name=l89 lab=FRC}
C {lab_pin.sym} 1700 1420 0 0 {name=l90 lab=VSS}
T {holds OUT high while RUN is low and a few ns after} 1740 1390 0 0 0.2 0.2 {}
T {decision stage} 0 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1860 0 0 {name=MC l=0.5u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l91 lab=OB}
C {lab_pin.sym} 20 1890 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} -20 1860 0 0 {name=l93 lab=OA}
C {lab_pin.sym} 20 1860 0 0 {name=l94 lab=VSS}
T {decision device} 60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1860 0 0 {name=MCL l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1830 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 440 1890 0 0 {name=l96 lab=OB}
C {lab_pin.sym} 400 1860 0 0 {name=l97 lab=PB}
C {lab_pin.sym} 440 1860 0 0 {name=l98 lab=VDD}
T {pull-up; the timed edge is the pull-down} 480 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1860 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 860 1890 0 0 {name=l100 lab=OC}
C {lab_pin.sym} 820 1860 0 0 {name=l101 lab=OB}
C {lab_pin.sym} 860 1860 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1860 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 0 {name=l103 lab=OC}
C {lab_pin.sym} 1280 1890 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1240 1860 0 0 {name=l105 lab=OB}
C {lab_pin.sym} 1280 1860 0 0 {name=l106 lab=VSS}
T {level-down to VDDD} 0 2180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=MDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l107 lab=LA}
C {lab_pin.sym} 20 2330 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} -20 2300 0 0 {name=l109 lab=OB}
C {lab_pin.sym} 20 2300 0 0 {name=l110 lab=VSS}
T {drain never above VDDD} 60 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2300 0 0 {name=MDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2270 0 0 {name=l111 lab=LB}
C {lab_pin.sym} 440 2330 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 400 2300 0 0 {name=l113 lab=OC}
C {lab_pin.sym} 440 2300 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2300 0 0 {name=MXA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2270 0 0 {name=l115 lab=VDDD}
C {lab_pin.sym} 860 2330 0 0 {name=l116 lab=LA}
C {lab_pin.sym} 820 2300 0 0 {name=l117 lab=LB}
C {lab_pin.sym} 860 2300 0 0 {name=l118 lab=VDDD}
T {1 um by 0.3 um: the row's stubs need that pitch and width} 900 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2300 0 0 {name=MXB l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2270 0 0 {name=l119 lab=VDDD}
C {lab_pin.sym} 1280 2330 0 0 {name=l120 lab=LB}
C {lab_pin.sym} 1240 2300 0 0 {name=l121 lab=LA}
C {lab_pin.sym} 1280 2300 0 0 {name=l122 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2300 0 0 {name=MOP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2270 0 0 {name=l123 lab=VDDD}
C {lab_pin.sym} 1700 2330 0 0 {name=l124 lab=OUT}
C {lab_pin.sym} 1660 2300 0 0 {name=l125 lab=LA}
C {lab_pin.sym} 1700 2300 0 0 {name=l126 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2300 0 0 {name=MON l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2270 0 0 {name=l127 lab=OUT}
C {lab_pin.sym} 2120 2330 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2080 2300 0 0 {name=l129 lab=LA}
C {lab_pin.sym} 2120 2300 0 0 {name=l130 lab=VSS}
T {switch phases from RUN: reset opens, then HOLD's switch, then RAMP's closes} 0 2620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2740 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2710 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 2770 0 0 {name=l132 lab=RUNB}
C {lab_pin.sym} -20 2740 0 0 {name=l133 lab=RUN}
C {lab_pin.sym} 20 2740 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2740 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2710 0 0 {name=l135 lab=RUNB}
C {lab_pin.sym} 440 2770 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 400 2740 0 0 {name=l137 lab=RUN}
C {lab_pin.sym} 440 2740 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2740 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2710 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 860 2770 0 0 {name=l140 lab=RUNA}
C {lab_pin.sym} 820 2740 0 0 {name=l141 lab=RUNB}
C {lab_pin.sym} 860 2740 0 0 {name=l142 lab=VDD}
T {drives the reset switch} 900 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2740 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2710 0 0 {name=l143 lab=RUNA}
C {lab_pin.sym} 1280 2770 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 1240 2740 0 0 {name=l145 lab=RUNB}
C {lab_pin.sym} 1280 2740 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2740 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2710 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1700 2770 0 0 {name=l148 lab=DLYB}
C {lab_pin.sym} 1660 2740 0 0 {name=l149 lab=RUNA}
C {lab_pin.sym} 1700 2740 0 0 {name=l150 lab=VDD}
T {two gates later} 1740 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2740 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2710 0 0 {name=l151 lab=DLYB}
C {lab_pin.sym} 2120 2770 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 2080 2740 0 0 {name=l153 lab=RUNA}
C {lab_pin.sym} 2120 2740 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3060 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 20 3090 0 0 {name=l156 lab=DLY}
C {lab_pin.sym} -20 3060 0 0 {name=l157 lab=DLYB}
C {lab_pin.sym} 20 3060 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3060 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3030 0 0 {name=l159 lab=DLY}
C {lab_pin.sym} 440 3090 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 400 3060 0 0 {name=l161 lab=DLYB}
C {lab_pin.sym} 440 3060 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3060 0 0 {name=MH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3030 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 860 3090 0 0 {name=l164 lab=HN1}
C {lab_pin.sym} 820 3060 0 0 {name=l165 lab=DLY}
C {lab_pin.sym} 860 3060 0 0 {name=l166 lab=VDD}
T {HON = NOR(DLY, RONF)} 900 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3060 0 0 {name=MH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 0 {name=l167 lab=HN1}
C {lab_pin.sym} 1280 3090 0 0 {name=l168 lab=HON}
C {lab_pin.sym} 1240 3060 0 0 {name=l169 lab=RONF}
C {lab_pin.sym} 1280 3060 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3060 0 0 {name=MH3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3030 0 0 {name=l171 lab=HON}
C {lab_pin.sym} 1700 3090 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 1660 3060 0 0 {name=l173 lab=DLY}
C {lab_pin.sym} 1700 3060 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3060 0 0 {name=MH4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 0 {name=l175 lab=HON}
C {lab_pin.sym} 2120 3090 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 2080 3060 0 0 {name=l177 lab=RONF}
C {lab_pin.sym} 2120 3060 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 20 3410 0 0 {name=l180 lab=HONB}
C {lab_pin.sym} -20 3380 0 0 {name=l181 lab=HON}
C {lab_pin.sym} 20 3380 0 0 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3380 0 0 {name=MH6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3350 0 0 {name=l183 lab=HONB}
C {lab_pin.sym} 440 3410 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 400 3380 0 0 {name=l185 lab=HON}
C {lab_pin.sym} 440 3380 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3380 0 0 {name=MH7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3350 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 860 3410 0 0 {name=l188 lab=HONF}
C {lab_pin.sym} 820 3380 0 0 {name=l189 lab=HONB}
C {lab_pin.sym} 860 3380 0 0 {name=l190 lab=VDD}
T {fed back after both gates of the switch} 900 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3380 0 0 {name=MH8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 0 {name=l191 lab=HONF}
C {lab_pin.sym} 1280 3410 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 1240 3380 0 0 {name=l193 lab=HONB}
C {lab_pin.sym} 1280 3380 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3380 0 0 {name=MR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1700 3410 0 0 {name=l196 lab=RN1}
C {lab_pin.sym} 1660 3380 0 0 {name=l197 lab=DLYB}
C {lab_pin.sym} 1700 3380 0 0 {name=l198 lab=VDD}
T {RON = NOR(DLYB, HONF)} 1740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3380 0 0 {name=MR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3350 0 0 {name=l199 lab=RN1}
C {lab_pin.sym} 2120 3410 0 0 {name=l200 lab=RON}
C {lab_pin.sym} 2080 3380 0 0 {name=l201 lab=HONF}
C {lab_pin.sym} 2120 3380 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3700 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l203 lab=RON}
C {lab_pin.sym} 20 3730 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} -20 3700 0 0 {name=l205 lab=DLYB}
C {lab_pin.sym} 20 3700 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3700 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3670 0 0 {name=l207 lab=RON}
C {lab_pin.sym} 440 3730 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 400 3700 0 0 {name=l209 lab=HONF}
C {lab_pin.sym} 440 3700 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3700 0 0 {name=MR5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3670 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 860 3730 0 0 {name=l212 lab=RONB}
C {lab_pin.sym} 820 3700 0 0 {name=l213 lab=RON}
C {lab_pin.sym} 860 3700 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3700 0 0 {name=MR6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3670 0 0 {name=l215 lab=RONB}
C {lab_pin.sym} 1280 3730 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 1240 3700 0 0 {name=l217 lab=RON}
C {lab_pin.sym} 1280 3700 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3700 0 0 {name=MR7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3670 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1700 3730 0 0 {name=l220 lab=RONF}
C {lab_pin.sym} 1660 3700 0 0 {name=l221 lab=RONB}
C {lab_pin.sym} 1700 3700 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3700 0 0 {name=MR8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3670 0 0 {name=l223 lab=RONF}
C {lab_pin.sym} 2120 3730 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 2080 3700 0 0 {name=l225 lab=RONB}
C {lab_pin.sym} 2120 3700 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4020 0 0 {name=MF1 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 4050 0 0 {name=l228 lab=FB1}
C {lab_pin.sym} -20 4020 0 0 {name=l229 lab=RONB}
C {lab_pin.sym} 20 4020 0 0 {name=l230 lab=VDD}
T {weak pull-up: FRC falls a few ns after RON rises} 60 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4020 0 0 {name=MF2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3990 0 0 {name=l231 lab=FB1}
C {lab_pin.sym} 440 4050 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 400 4020 0 0 {name=l233 lab=RONB}
C {lab_pin.sym} 440 4020 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4020 0 0 {name=MF3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3990 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 860 4050 0 0 {name=l236 lab=FRC}
C {lab_pin.sym} 820 4020 0 0 {name=l237 lab=FB1}
C {lab_pin.sym} 860 4020 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4020 0 0 {name=MF4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3990 0 0 {name=l239 lab=FRC}
C {lab_pin.sym} 1280 4050 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 1240 4020 0 0 {name=l241 lab=FB1}
C {lab_pin.sym} 1280 4020 0 0 {name=l242 lab=VSS}
