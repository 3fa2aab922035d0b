* cells netlist for the noise grouping tests
.subckt input_stage IN TIA VINREF IB VDD VSS
XMCG MIRROR_GATE GATE SOURCE SOURCE sg13_hv_pmos w=700u l=0.45u ng=35 m=1
XRT VDD TIA VSS rppd w=4e-6 l=15e-6 m=1 b=0
.ends input_stage
.subckt shaper TIA SH VREF IB VDD VSS
X7 POLE_ZERO TIA cap_cmim w=25e-6 l=25e-6 m=1
X12 TIA POLE_ZERO VSS rppd w=2e-6 l=12.4e-6 m=1 b=0
X13 SUM SH VSS rppd w=2e-6 l=42.6e-6 m=1 b=0
X20 MIRROR SUM TAIL VSS sg13_hv_nmos w=10u l=1u m=1
X21 STAGE1 MILLER VSS rppd w=1e-6 l=10e-6 m=1 b=0
.ends shaper
