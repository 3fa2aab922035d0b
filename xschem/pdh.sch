v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase offset-free peak detect and hold} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=SH}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=HOLD}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=READ}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=RESET}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=IB}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
T {bias} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode 10 uA} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNPB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {10 uA} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {pmos diode} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPT l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=TP}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
T {pair tail 80 uA} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPX0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1700 30 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
T {I0 = 5 uA into X keeps the X pole fast} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPS l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l22 lab=D}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=PB}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {40 uA = 8 x I0, cancels the I0 copy in MN1} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPL l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {10 uA = 2 x I0, cancels the I0 copy in MN2} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MPVL l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 440 290 0 0 {name=l30 lab=VCL}
C {lab_pin.sym} 400 260 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VDD}
T {2.5 uA} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MNVL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=VCL}
C {lab_pin.sym} 860 290 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 260 0 0 {name=l35 lab=VCL}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {weak diode sets cascode gate} 900 200 0 0 0.2 0.2 {}
T {pmos input pair, bulk on tail, wide for headroom at 2.2 V; CH stays on MPIB} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPIA l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l37 lab=TP}
C {lab_pin.sym} 20 550 0 0 {name=l38 lab=BA}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=INP}
C {lab_pin.sym} 20 520 0 0 {name=l40 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MPIB l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l41 lab=TP}
C {lab_pin.sym} 440 550 0 0 {name=l42 lab=X}
C {lab_pin.sym} 400 520 0 0 {name=l43 lab=CH}
C {lab_pin.sym} 440 520 0 0 {name=l44 lab=TP}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MNSA l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l45 lab=BA}
C {lab_pin.sym} 860 550 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l47 lab=BA}
C {lab_pin.sym} 860 520 0 0 {name=l48 lab=VSS}
T {mirror load} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MNSB l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l49 lab=X}
C {lab_pin.sym} 1280 550 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1240 520 0 0 {name=l51 lab=BA}
C {lab_pin.sym} 1280 520 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l53 lab=X}
C {lab_pin.sym} 1700 550 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1660 520 0 0 {name=l55 lab=X}
C {lab_pin.sym} 1700 520 0 0 {name=l56 lab=VSS}
T {X diode, stage output in current mode} 1740 460 0 0 0.2 0.2 {}
T {track stage: MN1 8 x MND, 4:1 mirror into the hold capacitor sets the crossover} 0 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l57 lab=D}
C {lab_pin.sym} 20 810 0 0 {name=l58 lab=E1}
C {lab_pin.sym} -20 780 0 0 {name=l59 lab=X}
C {lab_pin.sym} 20 780 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MNE1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l61 lab=E1}
C {lab_pin.sym} 440 810 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 400 780 0 0 {name=l63 lab=TRK}
C {lab_pin.sym} 440 780 0 0 {name=l64 lab=VSS}
T {track enable} 480 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MPD l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 860 810 0 0 {name=l66 lab=D}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=D}
C {lab_pin.sym} 860 780 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=MPH l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1280 810 0 0 {name=l70 lab=CH}
C {lab_pin.sym} 1240 780 0 0 {name=l71 lab=D}
C {lab_pin.sym} 1280 780 0 0 {name=l72 lab=VDD}
T {hold device, 1/4 of MPD, 150 uA peak} 1320 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MPE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1700 810 0 0 {name=l74 lab=D}
C {lab_pin.sym} 1660 780 0 0 {name=l75 lab=TRK}
C {lab_pin.sym} 1700 780 0 0 {name=l76 lab=VDD}
T {turns hold device off} 1740 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=CHOLD model=cap_cmim w=18.13e-6 l=18.13e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l77 lab=PLATE}
C {lab_pin.sym} 2100 810 0 0 {name=l78 lab=VSS}
T {hold capacitor 2 pF, four units: the generator draws at most 30 um} 2160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 780 0 0 {name=RZERO w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 750 0 0 {name=l173 lab=CH}
C {lab_pin.sym} 2520 810 0 0 {name=l174 lab=PLATE}
T {300 Ohm in series with the hold capacitor: its zero near the crossover gives the track loop its margin, and at 130 uA it takes 39 mV of the hold device's headroom} 2580 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l79 lab=CH}
C {lab_pin.sym} 20 1070 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l81 lab=RESET}
C {lab_pin.sym} 20 1040 0 0 {name=l82 lab=VSS}
T {reset} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MPBD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 440 1070 0 0 {name=l84 lab=BG}
C {lab_pin.sym} 400 1040 0 0 {name=l85 lab=PB}
C {lab_pin.sym} 440 1040 0 0 {name=l86 lab=VDD}
T {2.5 uA} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MNBD l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l87 lab=BG}
C {lab_pin.sym} 860 1070 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 820 1040 0 0 {name=l89 lab=BG}
C {lab_pin.sym} 860 1040 0 0 {name=l90 lab=VSS}
T {wide diode, weak inversion} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MNBL l=10u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l91 lab=BL}
C {lab_pin.sym} 1280 1070 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1240 1040 0 0 {name=l93 lab=BG}
C {lab_pin.sym} 1280 1040 0 0 {name=l94 lab=VSS}
T {bleed 16 nA removes the reacquisition overshoot} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=MNBE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l95 lab=CH}
C {lab_pin.sym} 1700 1070 0 0 {name=l96 lab=BL}
C {lab_pin.sym} 1660 1040 0 0 {name=l97 lab=TRK}
C {lab_pin.sym} 1700 1040 0 0 {name=l98 lab=VSS}
T {bleed only in track} 1740 980 0 0 0.2 0.2 {}
T {read stage: MN2 2 x MND, cascoded against the HOLD swing} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l99 lab=K2}
C {lab_pin.sym} 20 1330 0 0 {name=l100 lab=E2}
C {lab_pin.sym} -20 1300 0 0 {name=l101 lab=X}
C {lab_pin.sym} 20 1300 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MNE2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l103 lab=E2}
C {lab_pin.sym} 440 1330 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 400 1300 0 0 {name=l105 lab=RD}
C {lab_pin.sym} 440 1300 0 0 {name=l106 lab=VSS}
T {read enable} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MNC2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l107 lab=HOLD}
C {lab_pin.sym} 860 1330 0 0 {name=l108 lab=K2}
C {lab_pin.sym} 820 1300 0 0 {name=l109 lab=VCL}
C {lab_pin.sym} 860 1300 0 0 {name=l110 lab=VSS}
T {cascode, wide for the read slew} 900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=MPF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l111 lab=HOLD}
C {lab_pin.sym} 1280 1330 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1240 1300 0 0 {name=l113 lab=CH}
C {lab_pin.sym} 1280 1300 0 0 {name=l114 lab=HOLD}
T {follower presets HOLD above CH, off in read} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=CO model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l115 lab=HOLD}
C {lab_pin.sym} 1680 1330 0 0 {name=l116 lab=VSS}
T {1 pF read loop compensation} 1740 1240 0 0 0.2 0.2 {}
T {input switches} 0 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNST l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=SH}
C {lab_pin.sym} 20 1590 0 0 {name=l118 lab=INP}
C {lab_pin.sym} -20 1560 0 0 {name=l119 lab=RDB}
C {lab_pin.sym} 20 1560 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MPST l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l121 lab=INP}
C {lab_pin.sym} 440 1590 0 0 {name=l122 lab=SH}
C {lab_pin.sym} 400 1560 0 0 {name=l123 lab=RD}
C {lab_pin.sym} 440 1560 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1560 0 0 {name=MNSR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l125 lab=HOLD}
C {lab_pin.sym} 860 1590 0 0 {name=l126 lab=INP}
C {lab_pin.sym} 820 1560 0 0 {name=l127 lab=RD}
C {lab_pin.sym} 860 1560 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1560 0 0 {name=MPSR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l129 lab=INP}
C {lab_pin.sym} 1280 1590 0 0 {name=l130 lab=HOLD}
C {lab_pin.sym} 1240 1560 0 0 {name=l131 lab=RDB}
C {lab_pin.sym} 1280 1560 0 0 {name=l132 lab=VDD}
T {control: track off first, read on two gates later} 0 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MPN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l134 lab=NA}
C {lab_pin.sym} -20 1820 0 0 {name=l135 lab=READ}
C {lab_pin.sym} 20 1820 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1820 0 0 {name=MPN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l137 lab=NA}
C {lab_pin.sym} 440 1850 0 0 {name=l138 lab=TRK}
C {lab_pin.sym} 400 1820 0 0 {name=l139 lab=RESET}
C {lab_pin.sym} 440 1820 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1820 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l141 lab=TRK}
C {lab_pin.sym} 860 1850 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 820 1820 0 0 {name=l143 lab=READ}
C {lab_pin.sym} 860 1820 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1820 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l145 lab=TRK}
C {lab_pin.sym} 1280 1850 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1240 1820 0 0 {name=l147 lab=RESET}
C {lab_pin.sym} 1280 1820 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1820 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1700 1850 0 0 {name=l150 lab=RB1}
C {lab_pin.sym} 1660 1820 0 0 {name=l151 lab=READ}
C {lab_pin.sym} 1700 1820 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l153 lab=RB1}
C {lab_pin.sym} 2120 1850 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2080 1820 0 0 {name=l155 lab=READ}
C {lab_pin.sym} 2120 1820 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 20 2110 0 0 {name=l158 lab=RD}
C {lab_pin.sym} -20 2080 0 0 {name=l159 lab=RB1}
C {lab_pin.sym} 20 2080 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2080 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 0 {name=l161 lab=RD}
C {lab_pin.sym} 440 2110 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 400 2080 0 0 {name=l163 lab=RB1}
C {lab_pin.sym} 440 2080 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2080 0 0 {name=MPI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 860 2110 0 0 {name=l166 lab=RDB}
C {lab_pin.sym} 820 2080 0 0 {name=l167 lab=RD}
C {lab_pin.sym} 860 2080 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2080 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l169 lab=RDB}
C {lab_pin.sym} 1280 2110 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1240 2080 0 0 {name=l171 lab=RD}
C {lab_pin.sym} 1280 2080 0 0 {name=l172 lab=VSS}
