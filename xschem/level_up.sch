v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to 3.3 V level shifter} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
T {input inverter on VDDD, thin oxide} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {thin oxide: an hv PMOS at 1.08 V raised AB in 1 ns} 60 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VDDD}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 90 0 0 {name=l4 lab=AB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MIP} 60 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=AB}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=VSS}
T {cross-coupled loads} 300 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 60 0 0 {name=MLA l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak against pull-downs at 1.08 V; 0.5/2 raised SA in 2.6 ns} 360 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 60 0 0 {name=l9 lab=SB}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 90 0 0 {name=l12 lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 60 0 0 {name=MLB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MLA} 660 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 60 0 0 {name=l13 lab=SA}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 90 0 0 {name=l16 lab=SB}
T {pull-downs} 300 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MPA l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, gate sees only 1.08 V at slow} 360 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=A}
C {lab_pin.sym} 320 170 0 0 {name=l18 lab=SA}
C {lab_pin.sym} 320 200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MPB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as MPA} 660 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=AB}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=SB}
C {lab_pin.sym} 620 200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 230 0 0 {name=l24 lab=VSS}
T {output inverter} 900 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 60 0 0 {name=MOP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives switch gates} 960 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 60 0 0 {name=l25 lab=SA}
C {lab_pin.sym} 920 30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 920 60 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 920 90 0 0 {name=l28 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MOP} 960 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=SA}
C {lab_pin.sym} 920 170 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 920 200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 230 0 0 {name=l32 lab=VSS}
