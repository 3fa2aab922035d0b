* ramp: time error against the best line at the 1 mA and 20 mA crossing levels
* A full ramp to the timeout, the shortest hold the sequencer allows (RESET, SETTLE, two sync
* cycles, DELAY and READ: 520 ns), then the measured ramp. bench/ramp.py reads ramp.txt.
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* the bias cell's mirror output
Ib vdd ib 10u
* buffered VRS: 0.12 of VDD behind the buffer's output resistance
Vrs vrs_s 0 {0.12*vdd}
Rrs vrs_s vrs 200
* RUN from the level shifter: 0.5 ns edges, 2.5 us timeout ramp, 520 ns hold, 2 us measured ramp
Vrun run 0 pwl(0 0 300n 0 300.5n {vdd} 2800n {vdd} 2800.5n 0 3320n 0 3320.5n {vdd} 5320n {vdd} 5320.5n 0)
X1 ramp vrs run ib vdd 0 ramp
* comparator input and 30 fF of wire
CL ramp 0 100f
.save v(ramp) v(run) v(vrs) i(VDD)
.tran 0.5n 5.5u 0 1n
.control
run
wrdata ramp.txt v(ramp) v(run) v(vrs) i(VDD)
.endc
.end
