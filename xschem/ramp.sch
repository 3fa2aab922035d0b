v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp: cascoded PMOS current into 4 pF from VRS} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VRS}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=RUN}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {bias} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode 10 uA} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNM l=2u w=2.18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {5.5 uA, sets the slope} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNV l=2u w=2.18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VCP}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {5.5 uA} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RV w=0.5e-6 l=86.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1260 30 0 0 {name=l14 lab=VR}
T {0.25 V across MPS: MPC saturated to 2.5 V at slow} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPV l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 lab=VR}
C {lab_pin.sym} 1700 30 0 0 {name=l16 lab=VCP}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=VCP}
C {lab_pin.sym} 1700 0 0 0 {name=l18 lab=VDD}
T {copy of MPC} 1740 -60 0 0 0.2 0.2 {}
T {mirror, four units interdigitated with MPS} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPB1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l20 lab=PB}
C {lab_pin.sym} -20 260 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 20 260 0 0 {name=l22 lab=VDD}
T {unit, wide: low saturation voltage} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MPB2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 440 290 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 400 260 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 440 260 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MPB3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 860 290 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 820 260 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 860 260 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MPB4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 290 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 1240 260 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 1280 260 0 0 {name=l34 lab=VDD}
T {current source and steering} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPS1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l36 lab=CS}
C {lab_pin.sym} -20 520 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 20 520 0 0 {name=l38 lab=VDD}
T {unit of MPB} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MPS2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 440 550 0 0 {name=l40 lab=CS}
C {lab_pin.sym} 400 520 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 440 520 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MPS3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 860 550 0 0 {name=l44 lab=CS}
C {lab_pin.sym} 820 520 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 860 520 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MPS4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1280 550 0 0 {name=l48 lab=CS}
C {lab_pin.sym} 1240 520 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 1280 520 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MPC l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l51 lab=CS}
C {lab_pin.sym} 1700 550 0 0 {name=l52 lab=SS}
C {lab_pin.sym} 1660 520 0 0 {name=l53 lab=VCP}
C {lab_pin.sym} 1700 520 0 0 {name=l54 lab=VDD}
T {cascode} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=SS}
C {lab_pin.sym} 20 810 0 0 {name=l56 lab=RAMP}
C {lab_pin.sym} -20 780 0 0 {name=l57 lab=RUNB}
C {lab_pin.sym} 20 780 0 0 {name=l58 lab=VDD}
T {into the capacitor while RUN; small, as its channel charge comes and goes with RAMP} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MNS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l59 lab=RAMP}
C {lab_pin.sym} 440 810 0 0 {name=l60 lab=SS}
C {lab_pin.sym} 400 780 0 0 {name=l61 lab=RUNI}
C {lab_pin.sym} 440 780 0 0 {name=l62 lab=VSS}
T {passes the low end, where MPR is off; minimum size for the same reason} 480 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MNU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l63 lab=VRS}
C {lab_pin.sym} 860 810 0 0 {name=l64 lab=SS}
C {lab_pin.sym} 820 780 0 0 {name=l65 lab=RUNIB}
C {lab_pin.sym} 860 780 0 0 {name=l66 lab=VSS}
T {dumps into VRS while held and opens last, so SS stays at RAMP's start} 900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=CR model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l67 lab=RAMP}
C {lab_pin.sym} 1260 810 0 0 {name=l68 lab=VSS}
T {4 pF in four units; the generator draws at most 30 um} 1320 720 0 0 0.2 0.2 {}
T {reset} 0 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l69 lab=RAMP}
C {lab_pin.sym} 20 1070 0 0 {name=l70 lab=RESTORE}
C {lab_pin.sym} -20 1040 0 0 {name=l71 lab=RUNB}
C {lab_pin.sym} 20 1040 0 0 {name=l72 lab=VSS}
T {holds RAMP on VRS} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=RR w=1e-6 l=11.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1010 0 0 {name=l73 lab=RESTORE}
C {lab_pin.sym} 420 1070 0 0 {name=l74 lab=VRS}
T {3 kOhm, about 20 ns with CR: settled within RESET; the VRS buffer takes a 0.6 mA peak} 480 980 0 0 0.2 0.2 {}
T {control: RUNB, then RUNI closes MNS, then RUNIB opens MNU} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l76 lab=RUNB}
C {lab_pin.sym} -20 1300 0 0 {name=l77 lab=RUN}
C {lab_pin.sym} 20 1300 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l79 lab=RUNB}
C {lab_pin.sym} 440 1330 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 400 1300 0 0 {name=l81 lab=RUN}
C {lab_pin.sym} 440 1300 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 860 1330 0 0 {name=l84 lab=RUNI}
C {lab_pin.sym} 820 1300 0 0 {name=l85 lab=RUNB}
C {lab_pin.sym} 860 1300 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l87 lab=RUNI}
C {lab_pin.sym} 1280 1330 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1240 1300 0 0 {name=l89 lab=RUNB}
C {lab_pin.sym} 1280 1300 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MPI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1700 1330 0 0 {name=l92 lab=RUNIB}
C {lab_pin.sym} 1660 1300 0 0 {name=l93 lab=RUNI}
C {lab_pin.sym} 1700 1300 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l95 lab=RUNIB}
C {lab_pin.sym} 2120 1330 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2080 1300 0 0 {name=l97 lab=RUNI}
C {lab_pin.sym} 2120 1300 0 0 {name=l98 lab=VSS}
T {no estimated wire loads: the cell is drawn, and its extraction carries them} 0 1470 0 0 0.2 0.2 {}
