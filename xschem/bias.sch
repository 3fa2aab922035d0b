v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias currents and references} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=IB_IN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=IB_SH}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=IB_PDH}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=IB_RAMP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=IB_CMP}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=IB_TRIG}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VREF}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VBL}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VTH}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VINREF}
C {iopin.sym} -300 30 0 0 {name=p12 lab=VRS}
C {iopin.sym} -300 120 0 0 {name=p15 lab=VOVR}
C {iopin.sym} -300 60 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 90 0 0 {name=p14 lab=VSS}
T {input mirror, 10 uA from the bench} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN0A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long L for matching; two units each, ABBA with MN1} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1A l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 into the pmos diode} 60 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=VSS}
T {pmos diode and outputs, 10 uA each} 300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {outputs copy this size} 360 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=PBIAS}
C {lab_pin.sym} 320 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -170 0 0 {name=l12 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=IB_IN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 320 170 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l20 lab=IB_SH}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MP3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 320 370 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l24 lab=IB_PDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 320 570 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=l28 lab=IB_RAMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MP5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 320 770 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 320 800 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l32 lab=IB_CMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MP6 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 320 970 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 320 1000 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 1030 0 0 {name=l36 lab=IB_TRIG}
T {reference ladder, 50 uA} 700 -300 0 0 0.3 0.3 {}
T {low resistance so the references settle within 3 us of power-up} 700 -240 0 0 0.2 0.2 {}
T {ratios of VDD: VREF 0.832, VOVR 0.770, VINREF 0.600, VBL 0.250, VRS 0.120; VTH sits 8 mV over VBL. Drawn as 107 units of 2 x 4.8 um (657 Ohm) in series and 4 in parallel; l here is the units' sum, as LVS compares it, so the schematic lacks the inner heads (35 Ohm a unit) and its taps sit up to 2 mV from the drawn ones} 700 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RL1 w=2e-6 l=86.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {18 units, 11.8 kOhm} 740 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 700 -170 0 0 {name=l38 lab=VREF}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RL2 w=2e-6 l=33.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7 units, 4.6 kOhm} 740 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 0 {name=l39 lab=VREF}
C {lab_pin.sym} 700 30 0 0 {name=l40 lab=VOVR}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RL7 w=2e-6 l=86.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {18 units, 11.8 kOhm; VOVR is the over-range threshold, below the peak detector's top at every corner} 740 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 70 0 0 {name=l60 lab=VOVR}
C {lab_pin.sym} 700 130 0 0 {name=l61 lab=VINREF}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RL3 w=2e-6 l=177.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {37 units, 24.3 kOhm} 740 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 170 0 0 {name=l41 lab=VINREF}
C {lab_pin.sym} 700 230 0 0 {name=l42 lab=VTH}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RL4 w=2e-6 l=4.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
T {4 units in parallel, 164 Ohm, the 8 mV threshold} 740 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 370 0 0 {name=l43 lab=VTH}
C {lab_pin.sym} 700 430 0 0 {name=l44 lab=VBL}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=RL5 w=2e-6 l=67.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {14 units, 9.2 kOhm} 740 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 570 0 0 {name=l45 lab=VBL}
C {lab_pin.sym} 700 630 0 0 {name=l46 lab=VRSREF}
C {sg13g2_pr/rppd.sym} 700 800 0 0 {name=RL6 w=2e-6 l=62.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {13 units, 8.5 kOhm} 740 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 770 0 0 {name=l47 lab=VRSREF}
C {lab_pin.sym} 700 830 0 0 {name=l48 lab=VSS}
T {reference decoupling, 5 pF each, 20 pF on VREF; the kit's MIM is at most 30 um square, so in units} 1000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CD1 model=cap_cmim w=28.85e-6 l=28.85e-6 m=16 spiceprefix=X}
T {VREF noise is gained by 6 at SH; four 5 pF units} 1040 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -230 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 1000 -170 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CD2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l51 lab=VINREF}
C {lab_pin.sym} 1000 30 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CD3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
T {VTH and VBL decoupled alike} 1040 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=l53 lab=VTH}
C {lab_pin.sym} 1000 230 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CD4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l55 lab=VBL}
C {lab_pin.sym} 1000 430 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CD5 model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l57 lab=VRSREF}
C {lab_pin.sym} 1000 630 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CD6 model=cap_cmim w=18.25e-6 l=18.25e-6 m=4 spiceprefix=X}
T {2 pF on VOVR against the over-range pair's kick} 1040 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 770 0 0 {name=l62 lab=VOVR}
C {lab_pin.sym} 1000 830 0 0 {name=l63 lab=VSS}
T {VRS buffer, two-stage, unity gain} 1300 -300 0 0 0.3 0.3 {}
T {pmos pair for the low input level; nmos output stage sinks the ramp's reset charge} 1300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MPT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA tail} 1360 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -200 0 0 {name=l59 lab=PBIAS}
C {lab_pin.sym} 1320 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1320 -200 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1320 -170 0 0 {name=l99 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPF1 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feedback input; six 12/2 units a side, ABBA three times with MPR, for an offset under 1 mV} 1360 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 0 0 0 {name=l100 lab=VRS}
C {lab_pin.sym} 1320 -30 0 0 {name=l64 lab=TAIL}
C {lab_pin.sym} 1320 0 0 0 {name=l65 lab=TAIL}
C {lab_pin.sym} 1320 30 0 0 {name=l66 lab=FOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPR1 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference input} 1660 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=l67 lab=VRSREF}
C {lab_pin.sym} 1620 -30 0 0 {name=l68 lab=TAIL}
C {lab_pin.sym} 1620 0 0 0 {name=l69 lab=TAIL}
C {lab_pin.sym} 1620 30 0 0 {name=l70 lab=STAGE1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MNL l=6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load; long L, as gm over the pair's gm refers its mismatch to the input; wide, so that the pair keeps its drain headroom at VRS 0.36 V} 1360 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 200 0 0 {name=l71 lab=FOLD}
C {lab_pin.sym} 1320 170 0 0 {name=l72 lab=FOLD}
C {lab_pin.sym} 1320 200 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1320 230 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNR l=6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l75 lab=FOLD}
C {lab_pin.sym} 1620 170 0 0 {name=l76 lab=STAGE1}
C {lab_pin.sym} 1620 200 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 230 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=MPO1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 uA pull-up, four mirror units} 1960 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -200 0 0 {name=l79 lab=PBIAS}
C {lab_pin.sym} 1920 -230 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1920 -200 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1920 -170 0 0 {name=l82 lab=VRS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MNO l=6u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 times MNR for zero systematic offset; W/L 16 keeps it saturated at VRS} 1960 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 200 0 0 {name=l83 lab=STAGE1}
C {lab_pin.sym} 1920 170 0 0 {name=l84 lab=VRS}
C {lab_pin.sym} 1920 200 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1920 230 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CC model=cap_cmim w=22.35e-6 l=22.35e-6 m=4 spiceprefix=X}
T {3 pF Miller, four units} 2240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -30 0 0 {name=l87 lab=VRS}
C {lab_pin.sym} 2200 30 0 0 {name=l88 lab=ZERO}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RZ w=1e-6 l=34.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {9 kOhm, zero below the output pole} 2240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 170 0 0 {name=l89 lab=ZERO}
C {lab_pin.sym} 2200 230 0 0 {name=l90 lab=STAGE1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN0B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l101 lab=IBIAS}
C {lab_pin.sym} 20 -130 0 0 {name=l102 lab=IBIAS}
C {lab_pin.sym} 20 -100 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1B l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l105 lab=IBIAS}
C {lab_pin.sym} 20 70 0 0 {name=l106 lab=PBIAS}
C {lab_pin.sym} 20 100 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MPF2 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l109 lab=VRS}
C {lab_pin.sym} 1320 70 0 0 {name=l110 lab=TAIL}
C {lab_pin.sym} 1320 100 0 0 {name=l111 lab=TAIL}
C {lab_pin.sym} 1320 130 0 0 {name=l112 lab=FOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=MPR2 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l113 lab=VRSREF}
C {lab_pin.sym} 1620 70 0 0 {name=l114 lab=TAIL}
C {lab_pin.sym} 1620 100 0 0 {name=l115 lab=TAIL}
C {lab_pin.sym} 1620 130 0 0 {name=l116 lab=STAGE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -500 0 0 {name=MPO2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l117 lab=PBIAS}
C {lab_pin.sym} 1920 -530 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1920 -500 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1920 -470 0 0 {name=l120 lab=VRS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MPO3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l121 lab=PBIAS}
C {lab_pin.sym} 1920 -430 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1920 -400 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1920 -370 0 0 {name=l124 lab=VRS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MPO4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l125 lab=PBIAS}
C {lab_pin.sym} 1920 -330 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1920 -300 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1920 -270 0 0 {name=l128 lab=VRS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=MPF3 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l129 lab=VRS}
C {lab_pin.sym} 1420 -530 0 0 {name=l130 lab=TAIL}
C {lab_pin.sym} 1420 -500 0 0 {name=l131 lab=TAIL}
C {lab_pin.sym} 1420 -470 0 0 {name=l132 lab=FOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MPR3 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -500 0 0 {name=l133 lab=VRSREF}
C {lab_pin.sym} 1720 -530 0 0 {name=l134 lab=TAIL}
C {lab_pin.sym} 1720 -500 0 0 {name=l135 lab=TAIL}
C {lab_pin.sym} 1720 -470 0 0 {name=l136 lab=STAGE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MPF4 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l137 lab=VRS}
C {lab_pin.sym} 1420 -430 0 0 {name=l138 lab=TAIL}
C {lab_pin.sym} 1420 -400 0 0 {name=l139 lab=TAIL}
C {lab_pin.sym} 1420 -370 0 0 {name=l140 lab=FOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MPR4 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l141 lab=VRSREF}
C {lab_pin.sym} 1720 -430 0 0 {name=l142 lab=TAIL}
C {lab_pin.sym} 1720 -400 0 0 {name=l143 lab=TAIL}
C {lab_pin.sym} 1720 -370 0 0 {name=l144 lab=STAGE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MPF5 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l145 lab=VRS}
C {lab_pin.sym} 1420 -330 0 0 {name=l146 lab=TAIL}
C {lab_pin.sym} 1420 -300 0 0 {name=l147 lab=TAIL}
C {lab_pin.sym} 1420 -270 0 0 {name=l148 lab=FOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MPR5 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l149 lab=VRSREF}
C {lab_pin.sym} 1720 -330 0 0 {name=l150 lab=TAIL}
C {lab_pin.sym} 1720 -300 0 0 {name=l151 lab=TAIL}
C {lab_pin.sym} 1720 -270 0 0 {name=l152 lab=STAGE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MPF6 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l153 lab=VRS}
C {lab_pin.sym} 1420 -230 0 0 {name=l154 lab=TAIL}
C {lab_pin.sym} 1420 -200 0 0 {name=l155 lab=TAIL}
C {lab_pin.sym} 1420 -170 0 0 {name=l156 lab=FOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=MPR6 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l157 lab=VRSREF}
C {lab_pin.sym} 1720 -230 0 0 {name=l158 lab=TAIL}
C {lab_pin.sym} 1720 -200 0 0 {name=l159 lab=TAIL}
C {lab_pin.sym} 1720 -170 0 0 {name=l160 lab=STAGE1}
