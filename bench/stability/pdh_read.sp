* pdh read loop: the amplifier buffers the hold capacitor, held at a level through 1 GOhm
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_in ib_sh ib_pdh ib_ramp ib_cmp ib_trig vref vbl vth vinref vrs vovr vdd 0 bias
Vib_in ib_in 0 0.8
Vib_sh ib_sh 0 0.8
Vib_ramp ib_ramp 0 0.8
Vib_cmp ib_cmp 0 0.8
Vib_trig ib_trig 0 0.8
Vsh sh_source 0 {level}
Rsh sh_source sh 1k
Vread read 0 {vdd}
Vreset reset 0 0
Xdut sh hold read reset ib_pdh vdd 0 pdh
Chold hold 0 50f
* the hold capacitor is an inner node; 1 GOhm to the level gives it a DC point
Rhold xdut.ch hold_level 1g
Vhold hold_level 0 {level}
