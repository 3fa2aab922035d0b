* transfer deck with four events and one over the range, for the measurement tests
.subckt sensor out ref ipk=1m start=1u
Xpulse out ref sensor_pulse ipk={ipk} start={start}
.ends sensor
Xevent1 in 0 sensor ipk=0.2m start=6u
Xevent2 in 0 sensor_pulse ipk=1m start=10u
Xevent3 in 0 sensor_pulse ipk=5m start=14u
Xevent4 in 0 sensor_pulse ipk=20m start=18u
Xevent5 in 0 sensor_pulse ipk=40m start=22u
.tran 1n 26u
.end
