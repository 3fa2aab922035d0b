* whole-channel harness: supplies from a ramp through 1 Ohm, bias current, channel and sequencer,
* clock and reset through 50 Ohm. The including bench drives MODE, EXT_TRIG and VCAL.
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

Vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n 4.5n 10n)
Rclk clk_source clk 50
* reset held until IN and SH have settled (about 3.7 us at fast), so the first auto-zero sees the real baseline
Vrst rst_source 0 pwl(0 0 4u 0 4.001u {vddd})
Rrst rst_source rst_n 50
.csparam half={vddd/2}
