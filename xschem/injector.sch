v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test charge injector} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VCAL}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=INJ}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
T {injection capacitor} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CINJ model=cap_cmim w=27.13e-6 l=27.13e-6 m=9 spiceprefix=X}
T {top plate on IN; 9 units as the generator draws at most 30 um, 10.00 pF with edges and array coupling} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=PLATE}
T {series resistor} 200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=RINJ w=2e-6 l=30.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 kOhm, 40 ns with CINJ like the crystal decay} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 30 0 0 {name=l3 lab=PLATE}
C {lab_pin.sym} 200 90 0 0 {name=l4 lab=STEP}
T {INJ inverter} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=INJ}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l8 lab=INJB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l9 lab=INJ}
C {lab_pin.sym} 20 330 0 0 {name=l10 lab=INJB}
C {lab_pin.sym} 20 360 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 390 0 0 {name=l12 lab=VSS}
T {VCAL gate, on while INJ is high} 300 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=MCN l=0.45u w=15u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 100 Ohm, small against 4 kOhm} 360 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 220 0 0 {name=l13 lab=INJ}
C {lab_pin.sym} 320 190 0 0 {name=l14 lab=VCAL}
C {lab_pin.sym} 320 220 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l16 lab=STEP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 360 0 0 {name=MCP l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {carries VCAL near 3 V} 360 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 360 0 0 {name=l17 lab=INJB}
C {lab_pin.sym} 320 330 0 0 {name=l18 lab=VCAL}
C {lab_pin.sym} 320 360 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 390 0 0 {name=l20 lab=STEP}
T {ground gate, on while INJ is low} 600 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MGN l=0.45u w=15u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as MCN} 660 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 220 0 0 {name=l21 lab=INJB}
C {lab_pin.sym} 620 190 0 0 {name=l22 lab=STEP}
C {lab_pin.sym} 620 220 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l24 lab=VSS}
