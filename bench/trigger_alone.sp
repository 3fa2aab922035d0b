* trigger alone: threshold after an auto-zero, and the over-range trip against VOVR
* One instance on ideal sources: VBL and VTH 8 mV apart on the ladder's level, VOVR at 0.77 of VDD
* and 10 uA into IB, as the bias cell gives them.
VDD vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})
VBL vbl 0 pwl(0 0 1u {0.25*vdd})
VTH vth 0 pwl(0 0 1u {0.25*vdd+8m})
VOVR vovr 0 pwl(0 0 1u {0.77*vdd})
IB vdd ib 10u

* auto-zero as SETTLE drives it through level_up: the first after power-up, then the one measured
* The first leaves X short: it slews from VSS at 20 uA and is still settling when AZ falls.
VAZ az 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.3u {vdd} 1.301u 0 1.7u 0 1.701u {vdd} 1.8u {vdd} 1.801u 0)
* SH rests at 0.5 V, then rises 5 mV/us from 2.2 us
VSH sh 0 pwl(0 0.5 2.2u 0.5 5.2u 0.515)
* HOLD steps to 50 mV below VOVR, then ramps to 50 mV above it, 50 mV/us
VHOLD hold 0 pwl(0 0.5 5.2u 0.5 5.21u {0.77*vdd-50m} 5.7u {0.77*vdd-50m} 7.7u {0.77*vdd+50m})

X1 sh hold vbl vth vovr az trig over ib vdd vddd 0 trigger
* adc_bridge and wire loads
CT trig 0 10f
CO over 0 10f

.save v(sh) v(trig) v(hold) v(over) v(vovr)
.tran 1n 7.8u 0 5n

* TRIG must be low between the auto-zero and the ramp, or there is no threshold (figure 0)
.meas tran restmax max v(trig) from=2u to=2.2u
.meas tran shtrip find v(sh) when v(trig)={vddd/2} rise=1 from=2.2u
.meas tran threshold_mv param='restmax > vddd/2 ? 0 : (shtrip-0.5)*1e3'

* OVER must be low 50 mV below VOVR (figure -100 otherwise), then rise before 50 mV above it
.meas tran belowmax max v(over) from=5.4u to=5.7u
.meas tran holdtrip find v(hold) when v(over)={vddd/2} rise=1 from=5.7u
.meas tran ovr find v(vovr) at=5.7u
.meas tran over_offset_mv param='belowmax > vddd/2 ? -100 : (holdtrip-ovr)*1e3'
.end
