* front end pulse response: input_stage and shaper, sensor pulses of 1, 2, 5, 10 and 20 mA
.param kin=0.6 kref=0.832
.include bench/sensor.spice
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
Ib1 vdd ib1 10u
Ib2 vdd ib2 10u

* references as from the bias ladder: fraction of vdd, 5 kOhm, 5 pF
VINS vins 0 {kin*vdd}
RINS vins vinref 5k
CINS vinref 0 5p
VRS vrs 0 {kref*vdd}
RRS vrs vref 5k
CRS vref 0 5p

* one sensor, 320 pF once; pulses 2.5 us apart in rising order
Xs1 in 0 sensor ipk=1m start=1u
Xs2 in 0 sensor_pulse ipk=2m start=3.5u
Xs3 in 0 sensor_pulse ipk=5m start=6u
Xs4 in 0 sensor_pulse ipk=10m start=8.5u
Xs5 in 0 sensor_pulse ipk=20m start=11u

X1 in tia vinref ib1 vdd 0 input_stage
X2 tia sh vref ib2 vdd 0 shaper

* peak detector input and trigger coupling capacitor
CL sh 0 3p

.save v(in) v(tia) v(sh) i(vdd) v(vdd_s)
.tran 0.2n 13u
.control
set num_threads=1
run
meas tran tia0 find v(tia) at=0.99u
meas tran idd find i(vdd) at=0.99u
meas tran vsup find v(vdd_s) at=0.99u

* swing of each pulse above the baseline just before it
let current = vector(5)
let current[0] = 1
let current[1] = 2
let current[2] = 5
let current[3] = 10
let current[4] = 20
let swing = vector(5)
let inrise = vector(5)
let base = vector(5)
let k = 0
foreach start 1u 3.5u 6u 8.5u 11u
  let late = $start - 10n
  let early = $start - 100n
  let stop = $start + 500n
  unlet sh_base sh_top in_base in_top
  meas tran sh_base avg v(sh) from=$&early to=$&late
  meas tran sh_top max v(sh) from=$start to=$&stop
  meas tran in_base avg v(in) from=$&early to=$&late
  meas tran in_top max v(in) from=$start to=$&stop
  let base[k] = sh_base
  let swing[k] = sh_top - sh_base
  let inrise[k] = in_top - in_base
  let k = k + 1
end

* peak time at 5 mA: first crossing of a level just below the maximum
let top5 = base[2] + swing[2]
let top20 = base[4] + swing[4]
let thr5 = top5 - 1e-4*swing[2]
let thr20 = top20 - 1e-4*swing[4]
meas tran tpk5 when v(sh)=$&thr5 rise=1 from=6u to=6.5u
meas tran tpk20 when v(sh)=$&thr20 rise=1 from=11u to=11.5u
let peaking_ns = (tpk5 - 6u)*1e9
let peaking20_ns = (tpk20 - 11u)*1e9

* bow: largest deviation of the swing from its least-squares line over 1 to 20 mA, of reading
let n = length(current)
let sx = mean(current)*n
let sy = mean(swing)*n
let sxx = mean(current*current)*n
let sxy = mean(current*swing)*n
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let intercept = (sy - slope*sx)/n
let bow_pct = vecmax(abs(swing - intercept - slope*current)/swing)*100
let per_ma = swing/current*1e3
let in_rise_mv = inrise*1e3

let sh_baseline_v = base[0]
let sh_drift_mv = (vecmax(base) - vecmin(base))*1e3
let sh_peak20_v = swing[4]
let sh_peak5_v = swing[2]
let peak_ratio = swing[4]/swing[2]
let in_rise20_mv = inrise[4]*1e3
let tia0_v = tia0
let front_power_mw = -idd*vsup*1e3
let sh_per_ma_1ma_mv = per_ma[0]
let sh_per_ma_2ma_mv = per_ma[1]
let sh_per_ma_5ma_mv = per_ma[2]
let sh_per_ma_10ma_mv = per_ma[3]
let sh_per_ma_20ma_mv = per_ma[4]
let in_rise_1ma_mv = in_rise_mv[0]
let in_rise_20ma_mv = in_rise_mv[4]
echo "peaking_ns = $&peaking_ns"
echo "peaking20_ns = $&peaking20_ns"
echo "sh_baseline_v = $&sh_baseline_v"
echo "sh_drift_mv = $&sh_drift_mv"
echo "sh_peak20_v = $&sh_peak20_v"
echo "sh_peak5_v = $&sh_peak5_v"
echo "peak_ratio = $&peak_ratio"
echo "sh_per_ma_1ma_mv = $&sh_per_ma_1ma_mv"
echo "sh_per_ma_2ma_mv = $&sh_per_ma_2ma_mv"
echo "sh_per_ma_5ma_mv = $&sh_per_ma_5ma_mv"
echo "sh_per_ma_10ma_mv = $&sh_per_ma_10ma_mv"
echo "sh_per_ma_20ma_mv = $&sh_per_ma_20ma_mv"
echo "in_rise_1ma_mv = $&in_rise_1ma_mv"
echo "in_rise_20ma_mv = $&in_rise_20ma_mv"
echo "bow_pct = $&bow_pct"
echo "in_rise20_mv = $&in_rise20_mv"
echo "tia0_v = $&tia0_v"
echo "front_power_mw = $&front_power_mw"
.endc
.end
