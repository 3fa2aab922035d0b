* peak detector alone: HOLD's settling in READ after a pulse-free event and after a 1.6 V pulse
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
Ib vdd ib 10u
* shaper pulse (CR-RC, peaking 48 ns) on a 0.515 V baseline through 1 kOhm
Bsig sig 0 V = 0.515 + 1.6*(time>5000n ? (time-5000n)/48n*exp(1-(time-5000n)/48n) : 0)
Rsig sig sh 1k
* RESET 200 ns, SETTLE and track, READ 140 ns after the pulse start; 1 ns edges
Vreset reset 0 pwl(0 {vdd} 200n {vdd} 201n 0 2700n 0 2701n {vdd} 2900n {vdd} 2901n 0)
Vread read 0 pwl(0 0 2441n 0 2442n {vdd} 2640n {vdd} 2641n 0 5140n 0 5141n {vdd} 5400n {vdd})
X1 sh hold read reset ib vdd 0 pdh
* comparator input
CL hold 0 50f
.save v(hold)
.tran 0.2n 5400n
.control
run
* settled: the last time within READ's first 100 ns that HOLD is more than 0.5 mV from its value 150 ns in
let settle = 0
foreach start 2442n 5141n
  let final = -99
  let t_final = $start + 150n
  meas tran final find v(hold) at=$&t_final
  if final = -99
    echo "pdh_alone: no HOLD at $&t_final"
    quit 1
  end
  let outside = (time ge $start)*(time le $start + 100n)*(abs(v(hold) - final) gt 0.5m)
  let late = vecmax(time*outside) - $start
  if late > settle
    let settle = late
  end
end
let pdh_settle_ns = settle*1e9
echo "pdh_settle_ns = $&pdh_settle_ns"
.endc
.end
