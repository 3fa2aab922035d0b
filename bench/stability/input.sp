* input stage loop with its real references; op is the DC current into IN, csens the capacitance on IN
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias ib_in ib_sh ib_pdh ib_ramp ib_cmp ib_trig vref vbl vth vinref vrs vovr vdd 0 bias
Vib_pdh ib_pdh 0 0.8
Vib_ramp ib_ramp 0 0.8
Vib_cmp ib_cmp 0 0.8
Vib_trig ib_trig 0 0.8
Csensor in 0 {csens}
Iin 0 in {op}
Cload sh 0 3p
Xdut in tia vinref ib_in vdd 0 input_stage
Xshaper tia sh vref ib_sh vdd 0 shaper
