* SHINE transfer: pedestal, then 0.2 to 20 mA on the self-trigger, and one event over the range
* ngspice loses its timestep at the sequencer's edges with reltol=1e-4, so the whole channel runs at 1e-3,
* with a step guide from each trigger (step_guide.spice). KLU, since Sparse's factoring took ten
* times as long with the bias cell's extraction.
* At slow the 0.2 mA event's trigger also stopped third-order gear at 6.04 us; second order passes.
.option reltol=1e-3 maxord=2 gminsteps=100 klu
.include harness.spice
.include sensor.spice
.include step_guide.spice

* tester pins through 50 Ohm
Vmode1 mode1_source 0 0
Rmode1 mode1_source mode1 50
Vmode0 mode0_source 0 pwl(0 {vddd} 6u {vddd} 6.001u 0)
Rmode0 mode0_source mode0 50
Vext ext_source 0 pwl(0 0 5u 0 5.001u {vddd} 5.05u {vddd} 5.051u 0)
Rext ext_source ext_trig 50
Vcal vcal_source 0 0
Rcal vcal_source vcal 50

* events in rising order, each 1 us or more after the ToT before it ends, as in the pile-up bench
Xevent1 in 0 sensor ipk=0.2m start=7u
Xevent2 in 0 sensor_pulse ipk=1m start=8.2u
Xevent3 in 0 sensor_pulse ipk=2m start=9.4u
Xevent4 in 0 sensor_pulse ipk=5m start=10.7u
Xevent5 in 0 sensor_pulse ipk=10m start=12.3u
Xevent6 in 0 sensor_pulse ipk=15m start=14.4u
Xevent7 in 0 sensor_pulse ipk=20m start=16.9u
* over the linear range: SH clips, and OVF must be set
Xevent8 in 0 sensor_pulse ipk=40m start=19.7u

* time-step guides: the pedestal's trigger and each event
Xguide0 0 step_guide start=5u
Xguide1 0 step_guide start=7u
Xguide2 0 step_guide start=8.2u
Xguide3 0 step_guide start=9.4u
Xguide4 0 step_guide start=10.7u
Xguide5 0 step_guide start=12.3u
Xguide6 0 step_guide start=14.4u
Xguide7 0 step_guide start=16.9u
Xguide8 0 step_guide start=19.7u

.save v(tot) v(ramp_run) v(busy) v(ovf) v(trig) v(xchannel.sh) v(xchannel.hold)
.tran 1n 22.6u 0 2.5n
.control
run
wrdata transfer.txt v(tot) v(ramp_run) v(ovf)
* each stage's share, for the post script
wrdata stages.txt v(xchannel.sh) v(xchannel.hold) v(ramp_run)
* TRIG must stay low between the first auto-zero after reset and the pedestal
meas tran trig_powerup_max max v(trig) from=4.5u to=4.99u
let trig_powerup_fires = trig_powerup_max gt half
print trig_powerup_fires
.endc
.end
