* level_up alone: delay from A to Y at 50% points into the channel's load, and its supply current at rest
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
* A from the logic with 0.2 ns edges: high from 100 ns to 200 ns
VA a 0 pwl(0 0 100n 0 100.2n {vddd} 200n {vddd} 200.2n 0)
X1 a y vdd vddd 0 level_up
* channel's load: a switch's gates and the wire to them
CL y 0 50f
.save v(a) v(y) i(VDD) i(VDDD)
.tran 0.02n 300n
.meas tran rise_s trig v(a) val={vddd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_s trig v(a) val={vddd/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran delay_ns param='max(rise_s,fall_s)*1e9'
* rest: the last 35 ns before each edge of A, and after its fall; the supplies deliver negative current
.meas tran idd_low_s avg i(VDD) from=60n to=95n
.meas tran idd_high_s avg i(VDD) from=160n to=195n
.meas tran iddd_low_s avg i(VDDD) from=60n to=95n
.meas tran iddd_high_s avg i(VDDD) from=160n to=195n
.meas tran idd_low_na param='-idd_low_s*1e9'
.meas tran idd_high_na param='-idd_high_s*1e9'
.meas tran iddd_low_na param='-iddd_low_s*1e9'
.meas tran iddd_high_na param='-iddd_high_s*1e9'
.end
