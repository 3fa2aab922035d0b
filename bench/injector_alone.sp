* injector alone: charge per volt into IN at VCAL of 0.3, 1 and 3 V against an exact 10 pF
VDD vdd 0 {vdd}
* IN held at VINREF (0.6 of VDD) by an ideal source; the charge through it is integrated
VIN in_source 0 {0.6*vdd}
VQ in_source in 0
* charge meter: i(VQ) mirrored into 10 pF, so v(q) in volts is the charge over 10 pF
FQ q 0 VQ 1
CQ q 0 10p
RQ q 0 1e15
* tester's VCAL through 50 Ohm, set 500 ns before each injection
Vcal vcal_source 0 pwl(0 0 0.5u 0 0.501u 0.3 2.5u 0.3 2.501u 1 4.5u 1 4.501u 3)
Rcal vcal_source vcal 50
* INJ from a level shifter, high for 1 us, 25 time constants
Vinj inj 0 pwl(0 0 1u 0 1.0005u {vdd} 2u {vdd} 2.0005u 0 3u 0 3.0005u {vdd} 4u {vdd} 4.0005u 0
+ 5u 0 5.0005u {vdd} 6u {vdd} 6.0005u 0)
X1 in vcal inj vdd 0 injector
.save v(q) v(inj) v(vcal)
.tran 1n 6.5u
* charge taken 10 ns before INJ rises and 10 ns before it falls
.meas tran q0a find v(q) at=0.99u
.meas tran q0b find v(q) at=1.99u
.meas tran q1a find v(q) at=2.99u
.meas tran q1b find v(q) at=3.99u
.meas tran q2a find v(q) at=4.99u
.meas tran q2b find v(q) at=5.99u
* charge per volt against 10 pF; v(q) rises by VCAL for an exact 10 pF
.meas tran err_3pc_pct param='100*((q0b-q0a)/0.3-1)'
.meas tran err_10pc_pct param='100*((q1b-q1a)/1-1)'
.meas tran err_30pc_pct param='100*((q2b-q2a)/3-1)'
.meas tran inj_err_pct param='max(max(abs(err_3pc_pct),abs(err_10pc_pct)),abs(err_30pc_pct))'
.end
