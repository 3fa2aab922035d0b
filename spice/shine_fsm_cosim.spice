* SHINE sequencer in d_cosim, with its bridges
* The library is built by 'make cosim'. Bridge delays stand for a flip-flop's
* clock-to-output and an input buffer, so no edge reaches the analog side at zero delay.
* CLK is a digital node: the harness makes the clock in the event domain.
.subckt shine_fsm_cosim CLK RST_N MODE1 MODE0 EXT_TRIG TRIG CMP OVER TOT BUSY OVF PDH_RESET PDH_READ RAMP_RUN TRIG_AZ INJ vddd_level=1.2
Ain [RST_N TRIG CMP OVER MODE1 MODE0 EXT_TRIG] [drst_n dtrig dcmp dover dmode1 dmode0 dext_trig] fsm_in
Afsm [CLK drst_n dtrig dcmp dover dmode1 dmode0 dext_trig] [dtot dbusy dovf dpdh_reset dpdh_read dramp_run dtrig_az dinj] fsm_logic
Aout [dtot dbusy dovf dpdh_reset dpdh_read dramp_run dtrig_az dinj] [TOT BUSY OVF PDH_RESET PDH_READ RAMP_RUN TRIG_AZ INJ] fsm_out
.model fsm_in adc_bridge(in_low={vddd_level/2} in_high={vddd_level/2} rise_delay=50p fall_delay=50p)
.model fsm_logic d_cosim(simulation="$ROOT/build/cosim/shine_cosim.so")
.model fsm_out dac_bridge(out_low=0 out_high={vddd_level} t_rise=200p t_fall=200p)
.ends shine_fsm_cosim
