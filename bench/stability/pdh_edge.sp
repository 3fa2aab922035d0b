* pdh track loop on the 20 mA edge: SH rises 1.6 V from its baseline with a 48 ns peaking time
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_in ib_sh ib_pdh ib_ramp ib_cmp ib_trig vref vbl vth vinref vrs vovr vdd 0 bias
Vib_in ib_in 0 0.8
Vib_sh ib_sh 0 0.8
Vib_ramp ib_ramp 0 0.8
Vib_cmp ib_cmp 0 0.8
Vib_trig ib_trig 0 0.8
Bsig sig 0 V = 0.515 + 1.6*(time>1u ? (time-1u)/48n*exp(1-(time-1u)/48n) : 0)
Rsh sig sh 1k
Vread read 0 0
Vreset reset 0 pwl(0 {vdd} 200n {vdd} 201n 0)
Xdut sh hold read reset ib_pdh vdd 0 pdh
Chold hold 0 50f
