* shaper alone: the input stage's share of a 5 mA sensor pulse, sunk from TIA against RT
.param kref=0.832 ratio=20 standing=15u
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
Ib vdd ib 10u
* reference as from the bias ladder: fraction of vdd, 5 kOhm, 5 pF
VRS vrs 0 {kref*vdd}
RRS vrs vref 5k
CRS vref 0 5p
* RT and the mirror's output: its standing current and a twentieth of the pulse
RT vdd tia 1k
CT tia 0 0.5p
Istanding tia 0 {standing}
Bpulse tia 0 I = (time > 1u ? 5m/ratio*min((time-1u)/1n, 1)*exp(-max(time-1u-1n, 0)/40n) : 0)
X1 tia sh vref ib vdd 0 shaper
* peak detector input and trigger coupling capacitor
CL sh 0 3p
.save v(sh)
.tran 0.2n 1.6u
.control
run
meas tran base find v(sh) at=0.99u
meas tran top max v(sh) from=1u to=1.5u
* peak time: first crossing of a level just below the maximum
let level = top - 1e-4*(top - base)
meas tran peaked when v(sh)=$&level rise=1 from=1u to=1.5u
let peaking_ns = (peaked - 1u)*1e9
let swing_mv = (top - base)*1e3
echo "peaking_ns = $&peaking_ns"
echo "swing_mv = $&swing_mv"
.endc
.end
