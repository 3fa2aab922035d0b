* trigger: threshold after auto-zero, small pulse, idle, first auto-zero after power-up, reference kicks, over-range
* Each instance has its own bias cell, so each kicks its own ladder and has its own mismatch.
VDD vdd_source 0 pwl(0 0 1u {vdd})
RDD vdd_source vdd 1
VDDD vddd_source 0 pwl(0 0 1u {vddd})
RDDD vddd_source vddd 1

* auto-zero as SETTLE drives it: first one after power-up, then the one before the tests
VAZ az_source 0 pwl(0 0 2.2u 0 2.201u {vddd} 2.3u {vddd} 2.301u 0 4.0u 0 4.001u {vddd} 4.1u {vddd} 4.101u 0)
RAZ az_source az_logic 50
Xup az_logic az vdd vddd 0 level_up

* 1: slow ramp on SH, 5 mV/us from 4.5 us; HOLD ramps through VOVR from 5 us
VS1 s1 0 pwl(0 0.5 4.5u 0.5 9.5u 0.525)
RS1 s1 sh1 100
VH1 h1 0 pwl(0 0.5 5u 0.5 13u {vdd})
RH1 h1 hold1 100
* 2: 16 mV CR-RC pulse peaking 48 ns after 5 us; HOLD steps as in RESET and SETTLE
BS2 s2 0 V = 0.5 + (time > 5u ? 16m*((time-5u)/48n)*exp(1-(time-5u)/48n) : 0)
RS2 s2 sh2 100
VH2 h2 0 pwl(0 0.5 6u 0.5 6.01u 2.2 8u 2.2 8.01u 0 8.2u 0 8.21u 0.5)
RH2 h2 hold2 100
* 3: idle for 10 us after the auto-zero, trigger on its own supply pin for its current
VS3 s3 0 0.5
RS3 s3 sh3 100
VH3 h3 0 0.5
RH3 h3 hold3 100
Vsense3 vdd vdd3 0

Xbias1 ibias1 ib11 ib12 ib13 ib14 ib15 ibt1 vref1 vbl1 vth1 vinref1 vrs1 vovr1 vdd 0 bias
Xbias2 ibias2 ib21 ib22 ib23 ib24 ib25 ibt2 vref2 vbl2 vth2 vinref2 vrs2 vovr2 vdd 0 bias
Xbias3 ibias3 ib31 ib32 ib33 ib34 ib35 ibt3 vref3 vbl3 vth3 vinref3 vrs3 vovr3 vdd 0 bias
Ibias1 vdd_source ibias1 10u
Ibias2 vdd_source ibias2 10u
Ibias3 vdd_source ibias3 10u
X1 sh1 hold1 vbl1 vth1 vovr1 az trig1 over1 ibt1 vdd vddd 0 trigger
X2 sh2 hold2 vbl2 vth2 vovr2 az trig2 over2 ibt2 vdd vddd 0 trigger
X3 sh3 hold3 vbl3 vth3 vovr3 az trig3 over3 ibt3 vdd3 vddd 0 trigger

* the other blocks' bias currents into diode-like loads
Vl11 ib11 0 0.8
Vl12 ib12 0 0.8
Vl13 ib13 0 0.8
Vl14 ib14 0 0.8
Vl15 ib15 0 0.8
Vl21 ib21 0 0.8
Vl22 ib22 0 0.8
Vl23 ib23 0 0.8
Vl24 ib24 0 0.8
Vl25 ib25 0 0.8
Vl31 ib31 0 0.8
Vl32 ib32 0 0.8
Vl33 ib33 0 0.8
Vl34 ib34 0 0.8
Vl35 ib35 0 0.8
* adc_bridge and wire loads
CL1 trig1 0 10f
CL2 trig2 0 10f
CL3 trig3 0 10f
CO1 over1 0 10f
CO2 over2 0 10f
CO3 over3 0 10f
CR1 vrs1 0 50f
CR2 vrs2 0 50f
CR3 vrs3 0 50f

.save v(sh1) v(trig1) v(hold1) v(over1) v(vovr1) v(trig2) v(over2) v(vref2) v(vovr2) v(trig3) v(over3) v(x3.x)
+ v(vbl3) v(vth3) v(vref3) v(az) i(Vsense3)
.tran 1n 14.2u 0 5n

* threshold above the level that SH had during the auto-zero
.meas tran shtrip find v(sh1) when v(trig1)={vddd/2} rise=1 from=4.2u
.meas tran trig_threshold_mv param='(shtrip-0.5)*1e3'
.meas tran t2max max v(trig2) from=4.2u to=5.5u
.meas tran trig_fires_small param='t2max > vddd/2 ? 1 : 0'
.meas tran t3max max v(trig3) from=4.2u to=14.2u
.meas tran trig_idle_fires param='t3max > vddd/2 ? 1 : 0'
.meas tran xa find v(x3.x) at=4.2u
.meas tran xb find v(x3.x) at=14.19u

* no trigger between the first auto-zero after power-up and the next one
.meas tran p1max max v(trig1) from=2.4u to=3.99u
.meas tran p2max max v(trig2) from=2.4u to=3.99u
.meas tran p3max max v(trig3) from=2.4u to=3.99u
.meas tran trig_powerup_fires param='max(p1max, max(p2max, p3max)) > vddd/2 ? 1 : 0'

* reference kicks: auto-zero at 4 us, and HOLD swinging 0.5, 2.2, 0, 0.5 V under the over-range input
.meas tran vbl0 find v(vbl3) at=3.99u
.meas tran vblhi max v(vbl3) from=4u to=4.4u
.meas tran vbllo min v(vbl3) from=4u to=4.4u
.meas tran vth0 find v(vth3) at=3.99u
.meas tran vthhi max v(vth3) from=4u to=4.4u
.meas tran vthlo min v(vth3) from=4u to=4.4u
.meas tran vref0 find v(vref3) at=3.99u
.meas tran vrefhi max v(vref3) from=4u to=4.4u
.meas tran vreflo min v(vref3) from=4u to=4.4u
.meas tran vrefh0 find v(vref2) at=5.99u
.meas tran vrefhhi max v(vref2) from=6u to=8.5u
.meas tran vrefhlo min v(vref2) from=6u to=8.5u
.meas tran vovrh0 find v(vovr2) at=5.99u
.meas tran vovrhhi max v(vovr2) from=6u to=8.5u
.meas tran vovrhlo min v(vovr2) from=6u to=8.5u

* over-range: trip of HOLD against VOVR, and no flag at rest or from HOLD's steps below VOVR
.meas tran holdtrip find v(hold1) when v(over1)={vddd/2} rise=1 from=5u
.meas tran ovrtrip find v(vovr1) when v(over1)={vddd/2} rise=1 from=5u
.meas tran over_offset_mv param='(holdtrip-ovrtrip)*1e3'
.meas tran o2max max v(over2) from=2.4u to=14.2u
.meas tran o3max max v(over3) from=2.4u to=14.2u
.meas tran over_false param='max(o2max, o3max) > vddd/2 ? 1 : 0'

* current of one trigger, idle, less the 10 uA that IB brings from the bias cell
.meas tran ivdd avg i(Vsense3) from=5u to=6u
.meas tran trig_drift_mv_10us param='(xb-xa)*1e3'
.meas tran kick_vbl_mv param='max(vblhi-vbl0, vbl0-vbllo)*1e3'
.meas tran kick_vth_mv param='max(vthhi-vth0, vth0-vthlo)*1e3'
.meas tran kick_vref_mv param='max(vrefhi-vref0, vref0-vreflo)*1e3'
.meas tran kick_vref_hold_mv param='max(vrefhhi-vrefh0, vrefh0-vrefhlo)*1e3'
.meas tran kick_vovr_hold_mv param='max(vovrhhi-vovrh0, vovrh0-vovrhlo)*1e3'
.meas tran trig_ivdd_ua param='ivdd*1e6'
.meas tran trig_power_mw param='ivdd*vdd*1e3'
.end
