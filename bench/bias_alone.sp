* SHINE bias alone: one instance on an ideal 10 uA, VDD swept over 2.97 to 3.63 V
* Each block current flows into a source at its block's bias diode level at 10 uA and typical:
* 0.92 V for the 4/2 diodes (input stage, shaper, peak detector, ramp), 0.83 V for the 4/1
* ones (comparator, trigger).
Vdd vdd 0 {vdd}
* IBIAS from its own pin, so that bias_uw is the cell's own power
Vbias bias_source 0 {vdd}
Ibias bias_source ibias 10u
Xdut ibias ib_in ib_sh ib_pdh ib_ramp ib_cmp ib_trig vref vbl vth vinref vrs vovr vdd 0 bias
Vib_in ib_in 0 0.92
Vib_sh ib_sh 0 0.92
Vib_pdh ib_pdh 0 0.92
Vib_ramp ib_ramp 0 0.92
Vib_cmp ib_cmp 0 0.83
Vib_trig ib_trig 0 0.83
* the ramp's current, steered into VRS while the ramp is held, and its capacitor
Iramp vdd vrs 0
Cramp vrs 0 4.2p
.control
* block currents and the cell's own power at the corner's supply
op
let in_ua = i(vib_in)*1e6
let sh_ua = i(vib_sh)*1e6
let pdh_ua = i(vib_pdh)*1e6
let ramp_ua = i(vib_ramp)*1e6
let cmp_ua = i(vib_cmp)*1e6
let trig_ua = i(vib_trig)*1e6
let bias_uw = (-i(vdd)*1e6 - in_ua - sh_ua - pdh_ua - ramp_ua - cmp_ua - trig_ua)*v(vdd)
print in_ua sh_ua pdh_ua ramp_ua cmp_ua trig_ua bias_uw
* ladder ratios at the sweep's ends
dc vdd 2.97 3.63 0.66
let vref_ratio_low = v(vref)[0]/v(vdd)[0]
let vref_ratio_high = v(vref)[1]/v(vdd)[1]
let vovr_ratio_low = v(vovr)[0]/v(vdd)[0]
let vovr_ratio_high = v(vovr)[1]/v(vdd)[1]
print vref_ratio_low vref_ratio_high vovr_ratio_low vovr_ratio_high
* the buffer's error over the sweep, with the ramp's 5.5 uA into VRS and without
dc vdd 2.97 3.63 0.01 iramp 0 5.5u 5.5u
let vrs_err_mv = vecmax(abs(v(vrs) - v(xdut.vrsref)))*1e3
print vrs_err_mv
.endc
.end
