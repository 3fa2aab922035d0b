# Test mode

The production tester checks every die with the injector, without a sensor. In test mode (MODE 2) a rising EXT_TRIG asserts INJ, which switches the lower plate of the 10 pF injection capacitor from VSS to VCAL through 4 kOhm. The charge on IN is 10 pF times VCAL, and the 40 ns time constant gives a pulse of the sensor's shape. INJ falls when the event enters RESET, and RESET then lasts 1 us so that the input recovers from the negative step.

The sequence is a pedestal on the external trigger (MODE 1), then 3, 10 and 30 pC through the injector with VCAL at 0.3, 1 and 3 V. The injection bench runs the same charges through an exact 10 pF with the same 4 kOhm for comparison. IN carries the tester's load, a bare pad of 4 pF, and no sensor, so the input loop runs at its smallest input capacitance. `make testmode CORNER=slow` runs it and judges three figures.

| Figure | Limits | Reason |
|---|---|---|
| gain_ns_pc | 1.1 to 1.9 ns/pC | ToT per injected charge from 3 to 30 pC. The design gives about 1.48 ns/pC (60 ns/mA over 40.5 pC/mA), and the ramp slope and the shaper gain move it by up to about 20% over corners |
| pedestal_ns | 40 to 200 ns | The ramp must start below the baseline at every corner (positive pedestal), and a pedestal over 200 ns means that the baseline or VRS is off |
| inj_err_pct | at most 15% | The specification's limit on the injector against an exact capacitor |

The bench also prints in_overshoot_mv, the largest dip of IN below its baseline after each of the three exact steps. It shows whether the input loop rings on the bare pad, and it is printed but not judged.

The injection bench at slow on this commit printed gain_ns_pc = 1.532, pedestal_ns = 104.5, inj_err_pct = 3.57 and in_overshoot_mv = 0.34, and bench/testmode.py gave TESTMODE PASS.
