* SiPM sensor: linear 1 ns rise, 40 ns decay, 320 pF across
.subckt sensor out ref ipk=1m start=1u
Xpulse out ref sensor_pulse ipk={ipk} start={start}
Csensor out ref 320p
.ends sensor

* a further pulse of the same sensor, without its capacitance
.subckt sensor_pulse out ref ipk=1m start=1u
Bpulse ref out I={ipk}*(time>{start} ? min((time-{start})/1n, 1)*exp(-max(time-{start}-1n, 0)/40n) : 0)
.ends sensor_pulse

* a further pulse that starts at the time given by the voltage on AT, for pulses that a bench
* places while it runs
.subckt sensor_pulse_at out ref at ipk=1m
Bpulse ref out I={ipk}*(time>v(at) ? min((time-v(at))/1n, 1)*exp(-max(time-v(at)-1n, 0)/40n) : 0)
.ends sensor_pulse_at
