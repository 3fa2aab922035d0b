* SHINE pile-up: a second 20 mA event 1 us after a lone one, and 20 mA pulses just before and inside SETTLE
* ngspice loses its timestep at the sequencer's edges with reltol=1e-4, so the whole channel runs at 1e-3.
* No step guides (step_guide.spice): the 2.5 ns step moves a 20 mA ToT by about 1 ns, a tenth of
* a percent against the row's 2%.
.option reltol=1e-3 klu
.include harness.spice
.include sensor.spice

* pedestal on the external trigger, then the self-trigger
Vmode1 mode1_source 0 0
Rmode1 mode1_source mode1 50
Vmode0 mode0_source 0 pwl(0 {vddd} 6u {vddd} 6.001u 0)
Rmode0 mode0_source mode0 50
Vext ext_source 0 pwl(0 0 5u 0 5.001u {vddd} 5.05u {vddd} 5.051u 0)
Rext ext_source ext_trig 50
Vcal vcal_source 0 0
Rcal vcal_source vcal 50

* lone events at fixed times: 20 mA, 1 mA, and the first 20 mA of the pair
Xlone in 0 sensor ipk=20m start=7u
Xsmall in 0 sensor_pulse ipk=1m start=10.6u
Xfirst in 0 sensor_pulse ipk=20m start=12.4u

* pulses placed while the run goes: the run stops at the event before each, and its source is set
* to the start time; 1 s keeps a pulse off until then
Vsecond second_at 0 1
Vbefore before_at 0 1
Vdisturbed disturbed_at 0 1
Vinside inside_at 0 1
Vlate late_at 0 1
Xsecond in 0 second_at sensor_pulse_at ipk=20m
Xbefore in 0 before_at sensor_pulse_at ipk=20m
Xdisturbed in 0 disturbed_at sensor_pulse_at ipk=1m
Xinside in 0 inside_at sensor_pulse_at ipk=20m
Xlate in 0 late_at sensor_pulse_at ipk=1m

.save v(tot) v(trig_az) v(pdh_reset)
.tran 1n 32u 0 2.5n
.control
* the pair's first ToT ends: the second 20 mA follows 1 us later
stop when time > 13u
run
delete all
stop when v(tot) < $&half
resume
let pair_end = time[length(time) - 1]
let second = pair_end + 1u
alter vsecond dc = $&second

* the second one's RESET: a 20 mA pulse 100 ns before its SETTLE, then 1 mA as long after the
* second 20 mA as the lone 1 mA is after the lone 20 mA
let wait = second + 0.5u
delete all
stop when time > $&wait
resume
delete all
stop when v(pdh_reset) > $&half
resume
let before = time[length(time) - 1] + 100n
let disturbed = second + 3.6u
alter vbefore dc = $&before
alter vdisturbed dc = $&disturbed

* that 1 mA event's SETTLE: 20 mA inside it, which blinds the trigger until the idle refresh, and
* 1 mA after the refresh
let wait = disturbed + 0.1u
delete all
stop when time > $&wait
resume
delete all
stop when v(trig_az) > $&half
resume
let settle_disturbed = time[length(time) - 1]
let inside = settle_disturbed + 30n
let late = settle_disturbed + 10.7u
alter vinside dc = $&inside
alter vlate dc = $&late
delete all
resume

* ToT: pedestal, lone 20 mA, lone 1 mA, the pair, then the 1 mA events after each disturbance
meas tran pedestal trig v(tot) val=half rise=1 targ v(tot) val=half fall=1
meas tran lone trig v(tot) val=half rise=2 targ v(tot) val=half fall=2
meas tran small trig v(tot) val=half rise=3 targ v(tot) val=half fall=3
meas tran piled trig v(tot) val=half rise=5 targ v(tot) val=half fall=5
let latest = late - 10n
meas tran small_before trig v(tot) val=half td=$&disturbed rise=1 targ v(tot) val=half td=$&disturbed fall=1
meas tran small_inside trig v(tot) val=half td=$&latest rise=1 targ v(tot) val=half td=$&latest fall=1
meas tran settle_inside when v(trig_az)=half rise=1 td=$&disturbed
let pileup_err_pct = 100*abs(piled - lone)/(lone - pedestal)
let settle_before_err_pct = 100*abs(small_before - small)/(small - pedestal)
let settle_inside_err_pct = 100*abs(small_inside - small)/(small - pedestal)
let settle_inside_offset_ns = (inside - settle_inside)*1e9
let lone_us = lone*1e6
let small_ns = small*1e9
let piled_us = piled*1e6
print lone_us small_ns piled_us pileup_err_pct
print settle_before_err_pct settle_inside_err_pct settle_inside_offset_ns
.endc
.end
