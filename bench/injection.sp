* SHINE test injection: 3, 10 and 30 pC through an exact 10 pF, then through the injector
* ngspice loses its timestep at the sequencer's edges with reltol=1e-4, so the whole channel runs at 1e-3,
* with a step guide from each trigger, since 3 pC reads only 4 ns above the pedestal
.option reltol=1e-3 klu
.include harness.spice
.include step_guide.spice

* production tester's load: a bare pad and probe, no sensor
Cpad in 0 4p

* external trigger: pedestal at 5 us, exact steps at 7, 11 and 15 us; test injection from 18 us
Vmode1 mode1_source 0 pwl(0 0 18u 0 18.001u {vddd})
Rmode1 mode1_source mode1 50
Vmode0 mode0_source 0 pwl(0 {vddd} 18u {vddd} 18.001u 0)
Rmode0 mode0_source mode0 50
Vext ext_source 0 pulse(0 {vddd} 5u 1n 1n 50n 2u 1)
Vext6 ext6 ext_source pulse(0 {vddd} 7u 1n 1n 50n 4u 3)
Vext18 ext18 ext6 pulse(0 {vddd} 19u 1n 1n 50n 4u 3)
Rext ext18 ext_trig 50

* tester's VCAL level for each injection, set 1 us ahead
Vcal vcal_source 0 pwl(0 0 18u 0 18.01u 0.3 22u 0.3 22.01u 1 26u 1 26.01u 3)
Rcal vcal_source vcal 50

* exact path: the same 4 kOhm rppd and an ideal 10 pF, stepped when the FSM would raise INJ
* Smooth edges, 1 ns up and 10 ns down as the steps were drawn before: a pwl step's corner at
* 1 V/ns stopped the run's time step on KLU at every corner (doc/design_failures.md).
Bexact exact_source 0 V = 0.3*0.5*(tanh((time-7.0305u)/0.25n) - tanh((time-9.005u)/2.5n))
+ + 1*0.5*(tanh((time-11.0305u)/0.25n) - tanh((time-13.005u)/2.5n))
+ + 3*0.5*(tanh((time-15.0305u)/0.25n) - tanh((time-17.005u)/2.5n))
Rexact_source exact_source exact_step 50
Xrexact exact_step exact_plate vss rppd w=2e-6 l=30.6e-6 m=1 b=0
Cexact exact_plate in 10p

* time-step guides: the pedestal, each exact step and each injection
Xguide0 0 step_guide start=5u
Xguide1 0 step_guide start=7.03u
Xguide2 0 step_guide start=11.03u
Xguide3 0 step_guide start=15.03u
Xguide4 0 step_guide start=19u
Xguide5 0 step_guide start=23u
Xguide6 0 step_guide start=27u

.save v(tot) v(in)
.tran 1n 30u 0 2.5n
.control
run
meas tran pedestal trig v(tot) val=half rise=1 targ v(tot) val=half fall=1
meas tran exact3 trig v(tot) val=half rise=2 targ v(tot) val=half fall=2
meas tran exact10 trig v(tot) val=half rise=3 targ v(tot) val=half fall=3
meas tran exact30 trig v(tot) val=half rise=4 targ v(tot) val=half fall=4
meas tran inj3 trig v(tot) val=half rise=5 targ v(tot) val=half fall=5
meas tran inj10 trig v(tot) val=half rise=6 targ v(tot) val=half fall=6
meas tran inj30 trig v(tot) val=half rise=7 targ v(tot) val=half fall=7
let err3 = 100*abs(inj3 - exact3)/(exact3 - pedestal)
let err10 = 100*abs(inj10 - exact10)/(exact10 - pedestal)
let err30 = 100*abs(inj30 - exact30)/(exact30 - pedestal)
let inj_err_pct = err3
if err10 > inj_err_pct
  let inj_err_pct = err10
end
if err30 > inj_err_pct
  let inj_err_pct = err30
end
let gain_ns_pc = 1e9*(inj30 - inj3)/27
let pedestal_ns = pedestal*1e9

* IN below its baseline after each exact step, before the step falls 2 us later
let in_overshoot_mv = 0
foreach start 7.03u 11.03u 15.03u
  let early = $start - 300n
  let late = $start - 20n
  let stop = $start + 1.9u
  unlet in_base in_low
  meas tran in_base avg v(in) from=$&early to=$&late
  meas tran in_low min v(in) from=$start to=$&stop
  let undershoot = (in_base - in_low)*1e3
  if undershoot > in_overshoot_mv
    let in_overshoot_mv = undershoot
  end
end
print err3 err10 err30 inj_err_pct gain_ns_pc pedestal_ns in_overshoot_mv
.endc
.end
