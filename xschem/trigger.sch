v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level comparators: auto-zeroed trigger on SH, over-range on HOLD; outputs on VDDD} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=SH}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=HOLD}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VBL}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VTH}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VOVR}
C {iopin.sym} -200 0 0 0 {name=p6 lab=AZ}
C {iopin.sym} -200 40 0 0 {name=p7 lab=TRIG}
C {iopin.sym} -200 80 0 0 {name=p8 lab=OVER}
C {iopin.sym} -200 120 0 0 {name=p9 lab=IB}
C {iopin.sym} -200 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p11 lab=VDDD}
C {iopin.sym} -200 240 0 0 {name=p12 lab=VSS}
T {coupling and auto-zero} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=4 spiceprefix=X}
T {about 1.9 pF, shaper load limit 2 pF; four 18 um units, as the generator stops at 30 um; bottom plate on SH} 60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=X}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=SH}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 100 0 0 {name=MAZ l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {closes the first stage in unity gain} 480 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 70 0 0 {name=l3 lab=O1}
C {lab_pin.sym} 440 130 0 0 {name=l4 lab=X}
C {lab_pin.sym} 400 100 0 0 {name=l5 lab=AZ}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MDZ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy takes back the switch's charge; 0.5 um, as a 0.3 um finger fails M1.b and M2.b in the row} 900 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 70 0 0 {name=l7 lab=X}
C {lab_pin.sym} 860 130 0 0 {name=l8 lab=X}
C {lab_pin.sym} 820 100 0 0 {name=l9 lab=AZB}
C {lab_pin.sym} 860 100 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=MRB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference input on VBL during auto-zero} 1320 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 70 0 0 {name=l11 lab=R}
C {lab_pin.sym} 1280 130 0 0 {name=l12 lab=VBL}
C {lab_pin.sym} 1240 100 0 0 {name=l13 lab=AZD}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 100 0 0 {name=MRT l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {and on VTH after it} 1740 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 70 0 0 {name=l15 lab=R}
C {lab_pin.sym} 1700 130 0 0 {name=l16 lab=VTH}
C {lab_pin.sym} 1660 100 0 0 {name=l17 lab=AZDB}
C {lab_pin.sym} 1700 100 0 0 {name=l18 lab=VSS}
T {switch drive} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MZP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 450 0 0 {name=l20 lab=AZB}
C {lab_pin.sym} -20 420 0 0 {name=l21 lab=AZ}
C {lab_pin.sym} 20 420 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=MZN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l23 lab=AZB}
C {lab_pin.sym} 440 450 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 400 420 0 0 {name=l25 lab=AZ}
C {lab_pin.sym} 440 420 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=MYP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 860 450 0 0 {name=l28 lab=AZD}
C {lab_pin.sym} 820 420 0 0 {name=l29 lab=AZB}
C {lab_pin.sym} 860 420 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=MYN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull-down: VBL lets go after the feedback switch} 1320 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 390 0 0 {name=l31 lab=AZD}
C {lab_pin.sym} 1280 450 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1240 420 0 0 {name=l33 lab=AZB}
C {lab_pin.sym} 1280 420 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=CY model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {releases VBL about 4 ns after AZ falls} 1740 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 390 0 0 {name=l35 lab=AZD}
C {lab_pin.sym} 1680 450 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 420 0 0 {name=MWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2120 450 0 0 {name=l38 lab=AZDB}
C {lab_pin.sym} 2080 420 0 0 {name=l39 lab=AZD}
C {lab_pin.sym} 2120 420 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MWN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l41 lab=AZDB}
C {lab_pin.sym} 20 770 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 740 0 0 {name=l43 lab=AZD}
C {lab_pin.sym} 20 740 0 0 {name=l44 lab=VSS}
T {bias} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1060 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {takes 10 uA from the bias cell} 60 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1030 0 0 {name=l45 lab=IB}
C {lab_pin.sym} 20 1090 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -20 1060 0 0 {name=l47 lab=IB}
C {lab_pin.sym} 20 1060 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1060 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 440 1090 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 400 1060 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 440 1060 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1060 0 0 {name=MB2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos bias diode} 900 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1030 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 860 1090 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 820 1060 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 860 1060 0 0 {name=l56 lab=VDD}
T {first stage, auto-zeroed} 0 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1380 0 0 {name=MAT l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 20 uA} 60 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1350 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 1410 0 0 {name=l58 lab=TA}
C {lab_pin.sym} -20 1380 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 20 1380 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1380 0 0 {name=MA1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion for gm; its offset is stored} 480 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1350 0 0 {name=l61 lab=TA}
C {lab_pin.sym} 440 1410 0 0 {name=l62 lab=O1}
C {lab_pin.sym} 400 1380 0 0 {name=l63 lab=X}
C {lab_pin.sym} 440 1380 0 0 {name=l64 lab=TA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1380 0 0 {name=MA2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MA1} 900 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1350 0 0 {name=l65 lab=TA}
C {lab_pin.sym} 860 1410 0 0 {name=l66 lab=DA}
C {lab_pin.sym} 820 1380 0 0 {name=l67 lab=R}
C {lab_pin.sym} 860 1380 0 0 {name=l68 lab=TA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1380 0 0 {name=MAD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode} 1320 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1350 0 0 {name=l69 lab=DA}
C {lab_pin.sym} 1280 1410 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1240 1380 0 0 {name=l71 lab=DA}
C {lab_pin.sym} 1280 1380 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1380 0 0 {name=MAM l=2u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror output} 1740 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1350 0 0 {name=l73 lab=O1}
C {lab_pin.sym} 1700 1410 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1660 1380 0 0 {name=l75 lab=DA}
C {lab_pin.sym} 1700 1380 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1380 0 0 {name=MAS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode share sets the gain near 13} 2160 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1350 0 0 {name=l77 lab=O1}
C {lab_pin.sym} 2120 1410 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2080 1380 0 0 {name=l79 lab=O1}
C {lab_pin.sym} 2120 1380 0 0 {name=l80 lab=VSS}
T {second stage: O1 against VBL, positive-feedback loads} 0 1580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MPT l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 20 uA} 60 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1670 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1730 0 0 {name=l82 lab=TP}
C {lab_pin.sym} -20 1700 0 0 {name=l83 lab=PB}
C {lab_pin.sym} 20 1700 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1700 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {offset here is divided by the first stage's gain} 480 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1670 0 0 {name=l85 lab=TP}
C {lab_pin.sym} 440 1730 0 0 {name=l86 lab=D1}
C {lab_pin.sym} 400 1700 0 0 {name=l87 lab=VBL}
C {lab_pin.sym} 440 1700 0 0 {name=l88 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1700 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MP1} 900 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1670 0 0 {name=l89 lab=TP}
C {lab_pin.sym} 860 1730 0 0 {name=l90 lab=D2}
C {lab_pin.sym} 820 1700 0 0 {name=l91 lab=O1}
C {lab_pin.sym} 860 1700 0 0 {name=l92 lab=TP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1700 0 0 {name=MLD1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l93 lab=D1}
C {lab_pin.sym} 1280 1730 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1240 1700 0 0 {name=l95 lab=D1}
C {lab_pin.sym} 1280 1700 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1700 0 0 {name=MLD2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=l97 lab=D2}
C {lab_pin.sym} 1700 1730 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1660 1700 0 0 {name=l99 lab=D2}
C {lab_pin.sym} 1700 1700 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1700 0 0 {name=MLX1 l=2u w=3.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cross 0.95 of diode: high gain; more gives hysteresis that slows the latch} 2160 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1670 0 0 {name=l101 lab=D1}
C {lab_pin.sym} 2120 1730 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2080 1700 0 0 {name=l103 lab=D2}
C {lab_pin.sym} 2120 1700 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2020 0 0 {name=MLX2 l=2u w=3.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l105 lab=D2}
C {lab_pin.sym} 20 2050 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} -20 2020 0 0 {name=l107 lab=D1}
C {lab_pin.sym} 20 2020 0 0 {name=l108 lab=VSS}
T {to one side} 0 2220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MOA l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l109 lab=OA}
C {lab_pin.sym} 20 2370 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} -20 2340 0 0 {name=l111 lab=D2}
C {lab_pin.sym} 20 2340 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2340 0 0 {name=MOB l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2310 0 0 {name=l113 lab=OD}
C {lab_pin.sym} 440 2370 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 400 2340 0 0 {name=l115 lab=D1}
C {lab_pin.sym} 440 2340 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2340 0 0 {name=MOD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2310 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 860 2370 0 0 {name=l118 lab=OD}
C {lab_pin.sym} 820 2340 0 0 {name=l119 lab=OD}
C {lab_pin.sym} 860 2340 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2340 0 0 {name=MOM l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1280 2370 0 0 {name=l122 lab=OA}
C {lab_pin.sym} 1240 2340 0 0 {name=l123 lab=OD}
C {lab_pin.sym} 1280 2340 0 0 {name=l124 lab=VDD}
T {inverters on VDD} 0 2540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2660 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 20 2690 0 0 {name=l126 lab=OB}
C {lab_pin.sym} -20 2660 0 0 {name=l127 lab=OA}
C {lab_pin.sym} 20 2660 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2660 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2630 0 0 {name=l129 lab=OB}
C {lab_pin.sym} 440 2690 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 400 2660 0 0 {name=l131 lab=OA}
C {lab_pin.sym} 440 2660 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2660 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 860 2690 0 0 {name=l134 lab=OC}
C {lab_pin.sym} 820 2660 0 0 {name=l135 lab=OB}
C {lab_pin.sym} 860 2660 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2660 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l137 lab=OC}
C {lab_pin.sym} 1280 2690 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1240 2660 0 0 {name=l139 lab=OB}
C {lab_pin.sym} 1280 2660 0 0 {name=l140 lab=VSS}
T {level-down to VDDD} 0 2860 0 0 0.3 0.3 {}
T {lv 1/0.3 as in the comparator: a 0.5 um lv finger fails M1.b and M2.b in the row} 600 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2980 0 0 {name=MDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drain never above VDDD} 60 2950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2950 0 0 {name=l141 lab=LA}
C {lab_pin.sym} 20 3010 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} -20 2980 0 0 {name=l143 lab=OB}
C {lab_pin.sym} 20 2980 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2980 0 0 {name=MDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2950 0 0 {name=l145 lab=LB}
C {lab_pin.sym} 440 3010 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 400 2980 0 0 {name=l147 lab=OC}
C {lab_pin.sym} 440 2980 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2980 0 0 {name=MXA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2950 0 0 {name=l149 lab=VDDD}
C {lab_pin.sym} 860 3010 0 0 {name=l150 lab=LA}
C {lab_pin.sym} 820 2980 0 0 {name=l151 lab=LB}
C {lab_pin.sym} 860 2980 0 0 {name=l152 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2980 0 0 {name=MXB l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2950 0 0 {name=l153 lab=VDDD}
C {lab_pin.sym} 1280 3010 0 0 {name=l154 lab=LB}
C {lab_pin.sym} 1240 2980 0 0 {name=l155 lab=LA}
C {lab_pin.sym} 1280 2980 0 0 {name=l156 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2980 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2950 0 0 {name=l157 lab=VDDD}
C {lab_pin.sym} 1700 3010 0 0 {name=l158 lab=TRIG}
C {lab_pin.sym} 1660 2980 0 0 {name=l159 lab=LA}
C {lab_pin.sym} 1700 2980 0 0 {name=l160 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2980 0 0 {name=MTN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2950 0 0 {name=l161 lab=TRIG}
C {lab_pin.sym} 2120 3010 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2080 2980 0 0 {name=l163 lab=LA}
C {lab_pin.sym} 2120 2980 0 0 {name=l164 lab=VSS}
T {over-range: HOLD against VOVR, between full scale and the peak detector's top} 0 3180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=MVT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail 2.5 uA} 60 3270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3270 0 0 {name=l165 lab=TV}
C {lab_pin.sym} 20 3330 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} -20 3300 0 0 {name=l167 lab=IB}
C {lab_pin.sym} 20 3300 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3300 0 0 {name=MV1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off below VOVR; two fingers for the common centroid} 480 3270 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 3270 0 0 {name=l169 lab=VA}
C {lab_pin.sym} 440 3330 0 0 {name=l170 lab=TV}
C {lab_pin.sym} 400 3300 0 0 {name=l171 lab=HOLD}
C {lab_pin.sym} 440 3300 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3300 0 0 {name=MV2 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {always on, so its source stays put and VOVR sees no kick} 900 3270 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 3270 0 0 {name=l173 lab=VB}
C {lab_pin.sym} 860 3330 0 0 {name=l174 lab=TV}
C {lab_pin.sym} 820 3300 0 0 {name=l175 lab=VOVR}
C {lab_pin.sym} 860 3300 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3300 0 0 {name=MVL2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1280 3330 0 0 {name=l178 lab=VB}
C {lab_pin.sym} 1240 3300 0 0 {name=l179 lab=VB}
C {lab_pin.sym} 1280 3300 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3300 0 0 {name=MVL1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1700 3330 0 0 {name=l182 lab=VA}
C {lab_pin.sym} 1660 3300 0 0 {name=l183 lab=VB}
C {lab_pin.sym} 1700 3300 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3300 0 0 {name=MV3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VA falls only to the tail node, so a pmos stage follows} 2160 3270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 3270 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2120 3330 0 0 {name=l186 lab=VC}
C {lab_pin.sym} 2080 3300 0 0 {name=l187 lab=VA}
C {lab_pin.sym} 2120 3300 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3620 0 0 {name=MV3N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5 uA pull-down} 60 3590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3590 0 0 {name=l189 lab=VC}
C {lab_pin.sym} 20 3650 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} -20 3620 0 0 {name=l191 lab=IB}
C {lab_pin.sym} 20 3620 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3620 0 0 {name=MV4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3590 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 440 3650 0 0 {name=l194 lab=VD}
C {lab_pin.sym} 400 3620 0 0 {name=l195 lab=VC}
C {lab_pin.sym} 440 3620 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3620 0 0 {name=MV4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3590 0 0 {name=l197 lab=VD}
C {lab_pin.sym} 860 3650 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 820 3620 0 0 {name=l199 lab=VC}
C {lab_pin.sym} 860 3620 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3620 0 0 {name=MVDA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3590 0 0 {name=l201 lab=VLA}
C {lab_pin.sym} 1280 3650 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1240 3620 0 0 {name=l203 lab=VC}
C {lab_pin.sym} 1280 3620 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3620 0 0 {name=MVDB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3590 0 0 {name=l205 lab=VLB}
C {lab_pin.sym} 1700 3650 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1660 3620 0 0 {name=l207 lab=VD}
C {lab_pin.sym} 1700 3620 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3620 0 0 {name=MVXA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3590 0 0 {name=l209 lab=VDDD}
C {lab_pin.sym} 2120 3650 0 0 {name=l210 lab=VLA}
C {lab_pin.sym} 2080 3620 0 0 {name=l211 lab=VLB}
C {lab_pin.sym} 2120 3620 0 0 {name=l212 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=MVXB l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3910 0 0 {name=l213 lab=VDDD}
C {lab_pin.sym} 20 3970 0 0 {name=l214 lab=VLB}
C {lab_pin.sym} -20 3940 0 0 {name=l215 lab=VLA}
C {lab_pin.sym} 20 3940 0 0 {name=l216 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3940 0 0 {name=MVOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3910 0 0 {name=l217 lab=VDDD}
C {lab_pin.sym} 440 3970 0 0 {name=l218 lab=OVER}
C {lab_pin.sym} 400 3940 0 0 {name=l219 lab=VLA}
C {lab_pin.sym} 440 3940 0 0 {name=l220 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3940 0 0 {name=MVON l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3910 0 0 {name=l221 lab=OVER}
C {lab_pin.sym} 860 3970 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 820 3940 0 0 {name=l223 lab=VLA}
C {lab_pin.sym} 860 3940 0 0 {name=l224 lab=VSS}
