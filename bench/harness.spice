* whole-channel harness: supplies from a ramp through 1 Ohm, bias current, channel and sequencer,
* reset through 50 Ohm. The including bench drives MODE, EXT_TRIG and VCAL.
.include ../spice/shine_channel.spice
.include ../spice/shine_fsm_cosim.spice

Vdd vdd_source 0 pwl(0 0 1u {vdd})
Rdd vdd_source vdd 1
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 1
Vss vss_source 0 0
Rss vss_source vss 1
Ibias vdd_source ibias 10u

Xchannel in vcal ibias vdd vddd vss cmp trig over pdh_reset pdh_read ramp_run trig_az inj shine_channel
Xfsm clk rst_n mode1 mode0 ext_trig trig cmp over tot busy ovf pdh_reset pdh_read ramp_run trig_az inj shine_fsm_cosim vddd_level={vddd}

* 100 MHz clock, made in the event domain: it feeds only the sequencer's d_cosim, and an analog
* clock cut the time step at each of its edges, which took two thirds of a run's time.
Vclock_control clock_control 0 1
Aclock clock_control clk clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=180 rise_delay=50p fall_delay=50p)
* reset held until IN and SH have settled (about 3.7 us at fast), so the first auto-zero sees the real baseline
Vrst rst_source 0 pwl(0 0 4u 0 4.001u {vddd})
Rrst rst_source rst_n 50
.csparam half={vddd/2}
