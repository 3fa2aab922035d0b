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
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNM l=2u w=2.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {5.5 uA, sets the slope} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPB l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {wide, low saturation voltage} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNV l=2u w=2.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VCP}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {5.5 uA} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RV w=0.5e-6 l=86.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=VR}
T {0.25 V across MPS} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPV l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 2120 30 0 0 {name=l20 lab=VCP}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 2120 0 0 0 {name=l22 lab=VDD}
T {copy of MPC} 2160 -60 0 0 0.2 0.2 {}
T {current source and steering} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPS l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l24 lab=CS}
C {lab_pin.sym} -20 520 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 20 520 0 0 {name=l26 lab=VDD}
T {copy of MPB} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MPC l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l27 lab=CS}
C {lab_pin.sym} 440 550 0 0 {name=l28 lab=SS}
C {lab_pin.sym} 400 520 0 0 {name=l29 lab=VCP}
C {lab_pin.sym} 440 520 0 0 {name=l30 lab=VDD}
T {cascode} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MPR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l31 lab=SS}
C {lab_pin.sym} 860 550 0 0 {name=l32 lab=RAMP}
C {lab_pin.sym} 820 520 0 0 {name=l33 lab=RUNB}
C {lab_pin.sym} 860 520 0 0 {name=l34 lab=VDD}
T {into the capacitor while RUN} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MPU l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l35 lab=SS}
C {lab_pin.sym} 1280 550 0 0 {name=l36 lab=DUMP}
C {lab_pin.sym} 1240 520 0 0 {name=l37 lab=RUND}
C {lab_pin.sym} 1280 520 0 0 {name=l38 lab=VDD}
T {to the dump while held, opens last} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MND l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l39 lab=DUMP}
C {lab_pin.sym} 1700 550 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1660 520 0 0 {name=l41 lab=DUMP}
C {lab_pin.sym} 1700 520 0 0 {name=l42 lab=VSS}
T {dump near VRS so SS barely moves} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 520 0 0 {name=CR model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l43 lab=RAMP}
C {lab_pin.sym} 2100 550 0 0 {name=l44 lab=VSS}
T {4 pF} 2160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l45 lab=RAMP}
C {lab_pin.sym} 20 810 0 0 {name=l46 lab=RESTORE}
C {lab_pin.sym} -20 780 0 0 {name=l47 lab=RUNB}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=VSS}
T {holds RAMP on VRS} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=RR w=1e-6 l=77.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 0 {name=l80 lab=RESTORE}
C {lab_pin.sym} 420 810 0 0 {name=l81 lab=VRS}
T {20 kOhm: the ramp's 4 pF returns to VRS over 80 ns, not as a 6.7 pC kick into the VRS buffer} 470 720 0 0 0.2 0.2 {}
T {control} 0 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l50 lab=RUNB}
C {lab_pin.sym} -20 1040 0 0 {name=l51 lab=RUN}
C {lab_pin.sym} 20 1040 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l53 lab=RUNB}
C {lab_pin.sym} 440 1070 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 400 1040 0 0 {name=l55 lab=RUN}
C {lab_pin.sym} 440 1040 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 860 1070 0 0 {name=l58 lab=RUND}
C {lab_pin.sym} 820 1040 0 0 {name=l59 lab=RUNB}
C {lab_pin.sym} 860 1040 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l61 lab=RUND}
C {lab_pin.sym} 1280 1070 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1240 1040 0 0 {name=l63 lab=RUNB}
C {lab_pin.sym} 1280 1040 0 0 {name=l64 lab=VSS}
T {estimated wire loads} 0 1210 0 0 0.3 0.3 {}
C {capa.sym} 0 1300 0 0 {name=CWRAMP m=1 value=10f}
C {lab_pin.sym} 0 1270 0 0 {name=l65 lab=RAMP}
C {lab_pin.sym} 0 1330 0 0 {name=l66 lab=VSS}
C {capa.sym} 420 1300 0 0 {name=CWSS m=1 value=5f}
C {lab_pin.sym} 420 1270 0 0 {name=l67 lab=SS}
C {lab_pin.sym} 420 1330 0 0 {name=l68 lab=VSS}
C {capa.sym} 840 1300 0 0 {name=CWCS m=1 value=5f}
C {lab_pin.sym} 840 1270 0 0 {name=l69 lab=CS}
C {lab_pin.sym} 840 1330 0 0 {name=l70 lab=VSS}
