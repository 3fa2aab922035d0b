* SHINE pile-up: a second 20 mA event 1 us after a lone one, and 20 mA pulses just before and inside SETTLE
* ngspice loses its timestep at the sequencer's edges with reltol=1e-4, so the whole channel runs at 1e-3
.option reltol=1e-3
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

* pulses that the first run leaves out start after its end; their times are set from the first run
.param second_start=40u small_start=10.6u before_start=40u inside_start=40u late_start=40u
Xfirst in 0 sensor ipk=20m start=7u
Xsecond in 0 sensor_pulse ipk=20m start={second_start}
Xsmall in 0 sensor_pulse ipk=1m start={small_start}
Xbefore in 0 sensor_pulse ipk=20m start={before_start}
Xinside in 0 sensor_pulse ipk=20m start={inside_start}
Xlate in 0 sensor_pulse ipk=1m start={late_start}

.save v(tot) v(trig_az)
.tran 1n 12u 0 2.5n
.control
* lone events: pedestal, 20 mA at 7 us, 1 mA at 10.6 us
run
meas tran lone_end when v(tot)=half fall=2
meas tran settle_lone when v(trig_az)=half rise=3
meas tran settle_small when v(trig_az)=half rise=4
meas tran pedestal trig v(tot) val=half rise=1 targ v(tot) val=half fall=1
meas tran lone trig v(tot) val=half rise=2 targ v(tot) val=half fall=2
meas tran small trig v(tot) val=half rise=3 targ v(tot) val=half fall=3
let second = lone_end + 1u
let before = settle_lone - 100n
let inside = settle_small + 30n
let late = settle_small + 10.7u
let latest = late - 10n
let small_ns = small*1e9
let lone_us = lone*1e6
print lone_us small_ns
* vectors stay with their run's plot, so the next runs take them as variables
set second = "$&second"
set before = "$&before"
set inside = "$&inside"
set late = "$&late"
set latest = "$&latest"
set pedestal = "$&pedestal"
set lone = "$&lone"
set small = "$&small"

* a second 20 mA event 1 us after the first ToT
alterparam second_start = $second
alterparam small_start = 40u
reset
run
meas tran piled trig v(tot) val=half rise=3 targ v(tot) val=half fall=3
let pileup_err_pct = 100*abs(piled - $lone)/($lone - $pedestal)
let piled_us = piled*1e6
print pileup_err_pct piled_us

* 20 mA 100 ns before the SETTLE after the lone 20 mA, then the 1 mA event; then 20 mA inside the
* SETTLE after that one, which blinds the trigger until the idle refresh, and 1 mA after the refresh
alterparam second_start = 40u
alterparam small_start = 10.6u
alterparam before_start = $before
alterparam inside_start = $inside
alterparam late_start = $late
reset
tran 1n 23u 0 2.5n
meas tran small_before trig v(tot) val=half td=10.6u rise=1 targ v(tot) val=half td=10.6u fall=1
meas tran settle_inside when v(trig_az)=half rise=1 td=10.7u
meas tran small_inside trig v(tot) val=half td=$latest rise=1 targ v(tot) val=half td=$latest fall=1
let settle_before_err_pct = 100*abs(small_before - $small)/($small - $pedestal)
let settle_inside_err_pct = 100*abs(small_inside - $small)/($small - $pedestal)
let settle_inside_offset_ns = ($inside - settle_inside)*1e9
print settle_before_err_pct settle_inside_err_pct settle_inside_offset_ns
.endc
.end
