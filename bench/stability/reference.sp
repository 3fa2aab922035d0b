* VRS buffer: block outputs into diode-like loads; op=1 hangs the held ramp capacitor on VRS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xdut ibias ib1 ib2 ib3 ib4 ib5 ib6 vref vbl vth vinref vrs vovr vdd 0 bias
Vib1 ib1 0 0.8
Vib2 ib2 0 0.8
Vib3 ib3 0 0.8
Vib4 ib4 0 0.8
Vib5 ib5 0 0.8
Vib6 ib6 0 0.8
Rswitch vrs ramp {1k + (1 - op)*1e12}
Cramp ramp 0 4.2p
Ccomparator vrs 0 50f
