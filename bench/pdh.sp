* pdh: held error against level, pedestal, track current, read settling, droop and supply
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
Ib vdd ib 10u
* semi-Gaussian shaper pulses (CR-RC, peaking 48 ns) on a 0.515 V baseline, 1 kOhm source;
* SH spans 0.5 to 2.1 V
.param tp=48n base=0.515
.param a1=0.015 a2=0.08 a3=0.4 a4=1.2 a5=1.6
.param t1=6900n t2=11500n t3=16100n t4=20700n t5=25300n
Bsig sig 0 V = {base}
+ + {a1}*(time>{t1} ? (time-{t1})/{tp}*exp(1-(time-{t1})/{tp}) : 0)
+ + {a2}*(time>{t2} ? (time-{t2})/{tp}*exp(1-(time-{t2})/{tp}) : 0)
+ + {a3}*(time>{t3} ? (time-{t3})/{tp}*exp(1-(time-{t3})/{tp}) : 0)
+ + {a4}*(time>{t4} ? (time-{t4})/{tp}*exp(1-(time-{t4})/{tp}) : 0)
+ + {a5}*(time>{t5} ? (time-{t5})/{tp}*exp(1-(time-{t5})/{tp}) : 0)
Rsig sig sh 1k
* FSM sequence as in the channel, 1 ns edges. Each event: RESET 200 ns, SETTLE 100 ns,
* ARMED track 2 us, pulse, READ 140 ns after the pulse start held through a 2 us ramp.
* Event 0 has no pulse; events 1 to 5 carry the amplitudes a1 to a5.
Vreset reset 0 pwl(0 {vdd}
+ 200n {vdd} 201n 0
+ 4600n 0 4601n {vdd}
+ 4800n {vdd} 4801n 0
+ 9200n 0 9201n {vdd}
+ 9400n {vdd} 9401n 0
+ 13800n 0 13801n {vdd}
+ 14000n {vdd} 14001n 0
+ 18400n 0 18401n {vdd}
+ 18600n {vdd} 18601n 0
+ 23000n 0 23001n {vdd}
+ 23200n {vdd} 23201n 0)
Vread read 0 pwl(0 0
+ 2440n 0 2441n {vdd} 4540n {vdd} 4541n 0
+ 7040n 0 7041n {vdd} 9140n {vdd} 9141n 0
+ 11640n 0 11641n {vdd} 13740n {vdd} 13741n 0
+ 16240n 0 16241n {vdd} 18340n {vdd} 18341n 0
+ 20840n 0 20841n {vdd} 22940n {vdd} 22941n 0
+ 25440n 0 25441n {vdd} 27540n {vdd} 27541n 0)
X1 sh hold read reset ib vdd 0 pdh
* comparator input: its 0.25 pF coupling capacitor, whose far side is held in READ, and switches
CL hold 0 300f
.save v(sh) v(hold) i(VDD) v(x1.plate)
.tran 0.2n 27600n
.control
run
* per event k, READ starts at 2441 ns + k*4600 ns. The held value is taken 95 ns into READ,
* the baseline 146 ns before READ, the peak between them.
let start = 2441n + 4600n*vector(6)
let held = vector(6)
let level = vector(6)
let settle = 0
let droop = 0
let k = 0
while k < 6
  let t0 = start[k]
  let th = t0 + 95n
  let tb = t0 - 146n
  let tp0 = t0 - 141n
  let tp1 = t0 - 1n
  let tf = t0 + 299n
  let td = t0 + 199n
  let te = t0 + 1999n
  * a failed measure keeps the value before it, so each starts from a mark
  let hk = -99
  let bk = -99
  let pk = -99
  let fk = -99
  let dk = -99
  let ek = -99
  meas tran hk find v(hold) at=$&th
  meas tran bk find v(sh) at=$&tb
  meas tran pk max v(sh) from=$&tp0 to=$&tp1
  meas tran fk find v(hold) at=$&tf
  meas tran dk find v(hold) at=$&td
  meas tran ek find v(hold) at=$&te
  if hk = -99 or bk = -99 or pk = -99 or fk = -99 or dk = -99 or ek = -99
    echo "pdh measure failed in event $&k"
    quit 1
  end
  let held[k] = hk
  if k = 0
    let level[k] = bk
  else
    let level[k] = pk
  end
  * the window runs past READ's 100 ns, so a HOLD still moving at its end reads over 100 ns
  let outside = (time ge t0)*(time le t0 + 200n)*(abs(v(hold) - fk) gt 0.5m)
  let sk = vecmax(time*outside) - t0
  if sk > settle
    let settle = sk
  end
  let dr = abs(dk - ek)*1000/1.8
  if dr > droop
    let droop = dr
  end
  let k = k + 1
end
meas tran ivdd avg i(VDD) from=0 to=27600n
* the hold device's current, as the slope of the 2.03 pF hold capacitor (on PLATE) times its value
let charging = 2.03p*deriv(v(x1.plate))
meas tran ipeak max charging from=25300n to=25400n
* held error: the held value against SH's peak, or against its baseline for the pulse-free event
let error = 1000*(held - level)
let relative = error - error[0]
let err = vecmax(abs(relative))
let spread = vecmax(error) - vecmin(error)
let r1 = relative[1]
let r2 = relative[2]
let r3 = relative[3]
let r4 = relative[4]
let r5 = relative[5]
let pedestal = error[0]
echo "pdh_err_15mv_mv = $&r1"
echo "pdh_err_80mv_mv = $&r2"
echo "pdh_err_400mv_mv = $&r3"
echo "pdh_err_1200mv_mv = $&r4"
echo "pdh_err_1600mv_mv = $&r5"
let settle = settle*1e9
let ipdh = -ivdd*1e6
let ipeak = ipeak*1e6
echo "pdh_err_mv = $&err"
echo "pdh_err_spread_mv = $&spread"
echo "pdh_pedestal_mv = $&pedestal"
echo "pdh_settle_ns = $&settle"
echo "pdh_droop_mv_us = $&droop"
echo "pdh_supply_ua = $&ipdh"
echo "pdh_track_peak_ua = $&ipeak"
.endc
.end
