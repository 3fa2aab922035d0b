v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SHINE shaper: pole-zero network and integrator} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=TIA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=SH}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VREF}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {pole-zero network and integrator} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CD model=cap_cmim w=25e-6 l=25e-6 m=25 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l1 lab=POLE_ZERO}
C {lab_pin.sym} 0 170 0 0 {name=l2 lab=TIA}
T {23.9 pF as 25 units; bottom plate on TIA, which RT holds low} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=RPZ w=2e-6 l=12.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 110 0 0 {name=l3 lab=TIA}
C {lab_pin.sym} 420 170 0 0 {name=l4 lab=POLE_ZERO}
T {1.65 kOhm, RPZ*CD = 40 ns} 470 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 140 0 0 {name=RI w=2e-6 l=30.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 110 0 0 {name=l5 lab=POLE_ZERO}
C {lab_pin.sym} 840 170 0 0 {name=l6 lab=SUM}
T {about 4 kOhm} 890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 140 0 0 {name=RF w=2e-6 l=213e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 110 0 0 {name=l7 lab=SUM}
C {lab_pin.sym} 1260 170 0 0 {name=l8 lab=SH}
T {27.7 kOhm, DC gain RF/(RPZ+RI) about 5} 1310 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 140 0 0 {name=CF model=cap_cmim w=16e-6 l=16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1680 110 0 0 {name=l9 lab=SUM}
C {lab_pin.sym} 1680 170 0 0 {name=l10 lab=SH}
T {1.6 pF as 4 units, sets peaking near 48 ns; bottom plate on SH} 1730 90 0 0 0.2 0.2 {}
T {bias} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=IB}
C {lab_pin.sym} -20 460 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 20 490 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l14 lab=VSS}
T {IB diode, 10 uA} 50 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 460 0 0 {name=MT l=2u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 400 460 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 440 490 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 440 460 0 0 {name=l18 lab=VSS}
T {tail, 12x, 120 uA} 470 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 460 0 0 {name=MN l=2u w=72u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l19 lab=SH}
C {lab_pin.sym} 820 460 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 860 490 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 860 460 0 0 {name=l22 lab=VSS}
T {output sink, 18x, 180 uA} 890 410 0 0 0.2 0.2 {}
T {integrator amplifier, nmos input at VREF} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 860 0 0 {name=MI1 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=MIRROR}
C {lab_pin.sym} -20 860 0 0 {name=l24 lab=SUM}
C {lab_pin.sym} 20 890 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 860 0 0 {name=l26 lab=VSS}
T {wide pair in weak inversion, low noise} 50 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 860 0 0 {name=MI2 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l27 lab=STAGE1}
C {lab_pin.sym} 400 860 0 0 {name=l28 lab=VREF}
C {lab_pin.sym} 440 890 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 440 860 0 0 {name=l30 lab=VSS}
T {same as MI1} 470 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 860 0 0 {name=ML1 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 860 0 0 {name=l32 lab=MIRROR}
C {lab_pin.sym} 860 890 0 0 {name=l33 lab=MIRROR}
C {lab_pin.sym} 860 860 0 0 {name=l34 lab=VDD}
T {mirror load} 890 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 860 0 0 {name=ML2 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1240 860 0 0 {name=l36 lab=MIRROR}
C {lab_pin.sym} 1280 890 0 0 {name=l37 lab=STAGE1}
C {lab_pin.sym} 1280 860 0 0 {name=l38 lab=VDD}
T {same as ML1} 1310 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 860 0 0 {name=MO l=0.5u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1660 860 0 0 {name=l40 lab=STAGE1}
C {lab_pin.sym} 1700 890 0 0 {name=l41 lab=SH}
C {lab_pin.sym} 1700 860 0 0 {name=l42 lab=VDD}
T {output, pulls SH up} 1730 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RC w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l43 lab=STAGE1}
C {lab_pin.sym} 0 1130 0 0 {name=l44 lab=MILLER}
T {nulling resistor} 50 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l45 lab=MILLER}
C {lab_pin.sym} 420 1130 0 0 {name=l46 lab=SH}
T {Miller compensation} 470 1050 0 0 0.2 0.2 {}
