v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SHINE input stage: regulated common gate, mirror 1:20, RT} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=TIA}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VINREF}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {bias} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 140 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l4 lab=VSS}
T {IB diode, 10 uA} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 0 {name=MB1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 110 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 400 140 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 440 170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 140 0 0 {name=l8 lab=VSS}
T {2x, 20 uA} 470 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 140 0 0 {name=MP0 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 140 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 860 170 0 0 {name=l11 lab=PBIAS}
C {lab_pin.sym} 860 140 0 0 {name=l12 lab=VDD}
T {pmos diode, 20 uA} 890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 140 0 0 {name=MPI l=2u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 110 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 140 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1280 170 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 1280 140 0 0 {name=l16 lab=VDD}
T {15x, 300 uA into IN} 1310 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 140 0 0 {name=MPT l=2u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 110 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 140 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 1700 170 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1700 140 0 0 {name=l20 lab=VDD}
T {5x, 100 uA tail} 1730 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MPV l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 20 410 0 0 {name=l23 lab=LIFT}
C {lab_pin.sym} 20 380 0 0 {name=l24 lab=VDD}
T {20 uA into LIFT} 50 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 380 0 0 {name=MVB l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l25 lab=SHIFT}
C {lab_pin.sym} 400 380 0 0 {name=l26 lab=MIRROR_GATE}
C {lab_pin.sym} 440 410 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 440 380 0 0 {name=l28 lab=SHIFT}
T {follower, SHIFT one Vsg above MIRROR_GATE} 470 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 380 0 0 {name=RVB w=1e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 350 0 0 {name=l29 lab=LIFT}
C {lab_pin.sym} 840 410 0 0 {name=l30 lab=SHIFT}
T {31 kOhm, LIFT 0.6 V above SHIFT} 890 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 380 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 350 0 0 {name=l31 lab=VB}
C {lab_pin.sym} 1240 380 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 1280 410 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1280 380 0 0 {name=l34 lab=VSS}
T {10 uA through MVF} 1310 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 380 0 0 {name=CXV model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l35 lab=MIRROR_GATE}
C {lab_pin.sym} 1680 410 0 0 {name=l36 lab=VB}
T {5.4 pF, couples MIRROR_GATE's steps into VB} 1730 330 0 0 0.2 0.2 {}
T {regulation amplifier} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MA1 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=SOURCE}
C {lab_pin.sym} 20 730 0 0 {name=l39 lab=GATE}
C {lab_pin.sym} 20 700 0 0 {name=l40 lab=TAIL}
T {wide pair in weak inversion, bulk on tail; senses SOURCE, so RS stays outside the regulated node} 50 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 700 0 0 {name=MA2 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 400 700 0 0 {name=l42 lab=VINREF}
C {lab_pin.sym} 440 730 0 0 {name=l43 lab=MIRROR}
C {lab_pin.sym} 440 700 0 0 {name=l44 lab=TAIL}
T {same as MA1} 470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 700 0 0 {name=MA3 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l45 lab=GATE}
C {lab_pin.sym} 820 700 0 0 {name=l46 lab=MIRROR}
C {lab_pin.sym} 860 730 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 860 700 0 0 {name=l48 lab=VSS}
T {mirror load, output to GATE; wide, so it stays saturated with GATE at 0.2 V} 890 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 700 0 0 {name=MA4 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l49 lab=MIRROR}
C {lab_pin.sym} 1240 700 0 0 {name=l50 lab=MIRROR}
C {lab_pin.sym} 1280 730 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1280 700 0 0 {name=l52 lab=VSS}
T {same as MA3} 1310 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 700 0 0 {name=RZ w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 670 0 0 {name=l53 lab=GATE}
C {lab_pin.sym} 1680 730 0 0 {name=l54 lab=ZERO}
T {5 kOhm, sets loop gain above 1 MHz} 1730 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 940 0 0 {name=CZ model=cap_cmim w=29.4e-6 l=29.4e-6 m=30 spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l55 lab=ZERO}
C {lab_pin.sym} 0 970 0 0 {name=l56 lab=VSS}
T {38.9 pF, high loop gain at DC; its doublet lies below 1 MHz, where it settles far outside the shaping time at every amplitude} 50 890 0 0 0.2 0.2 {}
T {fast path, class AB pull-down of GATE} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1340 0 0 {name=MF l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l57 lab=GATE}
C {lab_pin.sym} -20 1340 0 0 {name=l58 lab=BOOST}
C {lab_pin.sym} 20 1370 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1340 0 0 {name=l60 lab=VSS}
T {pulls GATE down on fast edges} 50 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1340 0 0 {name=CFF model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 420 1310 0 0 {name=l61 lab=IN}
C {lab_pin.sym} 420 1370 0 0 {name=l62 lab=BOOST}
T {2.4 pF, couples IN steps to MF} 470 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1340 0 0 {name=RFB w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1310 0 0 {name=l63 lab=BOOST_BIAS}
C {lab_pin.sym} 840 1370 0 0 {name=l64 lab=BOOST}
T {about 100 kOhm, high pass near 0.7 MHz} 890 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1340 0 0 {name=MFR l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l65 lab=BOOST_BIAS}
C {lab_pin.sym} 1240 1340 0 0 {name=l66 lab=BOOST_BIAS}
C {lab_pin.sym} 1280 1370 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1280 1340 0 0 {name=l68 lab=VSS}
T {replica diode, half of MF} 1310 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1340 0 0 {name=MPF1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1310 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1660 1340 0 0 {name=l70 lab=PBIAS}
C {lab_pin.sym} 1700 1370 0 0 {name=l71 lab=BOOST_BIAS}
C {lab_pin.sym} 1700 1340 0 0 {name=l72 lab=VDD}
T {10 uA into replica} 1730 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1580 0 0 {name=MPF2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1580 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 20 1610 0 0 {name=l75 lab=GATE}
C {lab_pin.sym} 20 1580 0 0 {name=l76 lab=VDD}
T {20 uA, balances MF} 50 1530 0 0 0.2 0.2 {}
T {common gate} 0 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RS w=100e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 0 {name=l77 lab=IN}
C {lab_pin.sym} 0 2010 0 0 {name=l78 lab=SOURCE}
T {about 10 Ohm, damps the sensor's 320 pF at 20 mA; IN rises 0.2 V over SOURCE there} 50 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1980 0 0 {name=MCG l=0.45u w=875u ng=35 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 0 {name=l79 lab=SOURCE}
C {lab_pin.sym} 400 1980 0 0 {name=l80 lab=GATE}
C {lab_pin.sym} 440 2010 0 0 {name=l81 lab=MIRROR_GATE}
C {lab_pin.sym} 440 1980 0 0 {name=l82 lab=SOURCE}
T {carries up to 25 mA, bulk on source; GATE stays 0.25 V above VSS at 20 mA at slow} 470 1930 0 0 0.2 0.2 {}
T {bare-pad snubber} 840 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 840 1980 0 0 {name=RC w=5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1950 0 0 {name=l113 lab=IN}
C {lab_pin.sym} 840 2010 0 0 {name=l114 lab=SNUB}
T {about 200 Ohm} 890 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1980 0 0 {name=CC model=cap_cmim w=27.33e-6 l=27.33e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 1260 1950 0 0 {name=l115 lab=SNUB}
C {lab_pin.sym} 1260 2010 0 0 {name=l116 lab=VSS}
T {10 pF; without the sensor it sets the input pole below the gate pole} 1310 1930 0 0 0.2 0.2 {}
T {mirror 20:1} 0 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2380 0 0 {name=MM1 l=3.6u w=3680u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 0 {name=l83 lab=DRAIN_IN}
C {lab_pin.sym} -20 2380 0 0 {name=l84 lab=MIRROR_GATE}
C {lab_pin.sym} 20 2410 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 20 2380 0 0 {name=l86 lab=VSS}
T {20 units of MM2 as one instance; the model draws its Vt from the whole area, as for 20 separate units} 50 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2380 0 0 {name=MM2 l=3.6u w=184u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2350 0 0 {name=l87 lab=DRAIN_OUT}
C {lab_pin.sym} 400 2380 0 0 {name=l88 lab=MIRROR_GATE}
C {lab_pin.sym} 440 2410 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 440 2380 0 0 {name=l90 lab=VSS}
T {unit; 662 um2 for 0.27 mV Vt sigma, W/L 51 for strong inversion from 65 uA; longer L starves MCG at slow and slows MIRROR_GATE} 470 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2380 0 0 {name=MC1 l=2u w=4000u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2350 0 0 {name=l91 lab=MIRROR_GATE}
C {lab_pin.sym} 820 2380 0 0 {name=l92 lab=VB}
C {lab_pin.sym} 860 2410 0 0 {name=l93 lab=DRAIN_IN}
C {lab_pin.sym} 860 2380 0 0 {name=l94 lab=VSS}
T {cascode, 20 units, L 2u against DIBL; 25 um fingers keep the row short} 890 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2380 0 0 {name=MC2 l=2u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2350 0 0 {name=l95 lab=TIA}
C {lab_pin.sym} 1240 2380 0 0 {name=l96 lab=VB}
C {lab_pin.sym} 1280 2410 0 0 {name=l97 lab=DRAIN_OUT}
C {lab_pin.sym} 1280 2380 0 0 {name=l98 lab=VSS}
T {cascode, same current density as MC1} 1310 2330 0 0 0.2 0.2 {}
T {transimpedance} 0 2640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2780 0 0 {name=RT w=4e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2750 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 0 2810 0 0 {name=l100 lab=TIA}
T {about 1 kOhm, 1 V drop at 20 mA} 50 2730 0 0 0.2 0.2 {}
T {cascode bias driver} 2100 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 380 0 0 {name=MVF l=0.5u w=800u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 2080 380 0 0 {name=l201 lab=LIFT}
C {lab_pin.sym} 2120 410 0 0 {name=l202 lab=VB}
C {lab_pin.sym} 2120 380 0 0 {name=l203 lab=VSS}
T {follower, charges MC1's gate on rising edges} 2150 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 380 0 0 {name=CB model=cap_cmim w=28.28e-6 l=28.28e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2520 350 0 0 {name=l204 lab=LIFT}
C {lab_pin.sym} 2520 410 0 0 {name=l205 lab=MIRROR_GATE}
T {2.4 pF, LIFT follows MIRROR_GATE's edges} 2570 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 380 0 0 {name=MVP l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 350 0 0 {name=l206 lab=VB}
C {lab_pin.sym} 2920 380 0 0 {name=l207 lab=MIRROR_GATE}
C {lab_pin.sym} 2960 410 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 2960 380 0 0 {name=l209 lab=VB}
T {off at rest; pulls VB down as MIRROR_GATE falls} 2990 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2780 0 0 {name=CTIA model=cap_cmim w=29e-6 l=29e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 420 2750 0 0 {name=l210 lab=TIA}
C {lab_pin.sym} 420 2810 0 0 {name=l211 lab=VDD}
T {5 pF, 5 ns across RT: slows TIA's edge for the shaper's integrator} 470 2730 0 0 0.2 0.2 {}
