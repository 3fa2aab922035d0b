* SHINE power: whole channel with the gate-level sequencer, armed and clocked
* The clock runs only for the last 0.6 us (reset, SETTLE, armed idle), because
* the standard cells make every clock edge slow to simulate.
.include ../spice/shine_channel.spice
.include ../build/synth/shine_fsm.spice

* supplies ramp up through 1 Ohm
Vdd vdd_source 0 pwl(0 0 1u {vdd})
Rdd vdd_source vdd 1
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 1
Vss vss_source 0 0
Rss vss_source vss 1
* The sequencer returns its current through its own ground pin, as a digital ground pad would.
Rssd vss_source vssd 1
Ibias bias_source ibias 10u
Vbias bias_source 0 {vdd}

Xchannel in vcal ibias vdd vddd vss cmp trig over pdh_reset pdh_read ramp_run trig_az inj shine_channel
Xfsm clk rst_n mode_0 mode_1 ext_trig trig cmp over tot busy ovf pdh_reset pdh_read ramp_run trig_az inj vddd vssd shine_fsm
Csensor in 0 320p

* tester pins through 50 Ohm; reset is released after five clock cycles
Vclk clk_source 0 pulse(0 {vddd} 3.4u 0.5n 0.5n 4.5n 10n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 3.45u 0 3.451u {vddd})
Rrst rst_source rst_n 50
Vmode0 mode0_source 0 0
Rmode0 mode0_source mode_0 50
Vmode1 mode1_source 0 0
Rmode1 mode1_source mode_1 50
Vext ext_source 0 0
Rext ext_source ext_trig 50
Vcal vcal_source 0 0
Rcal vcal_source vcal 50

.save v(vdd_source) v(vddd_source) i(vdd) i(vddd) v(busy)
.tran 1n 4u 0 5n
* armed from about 3.76 us on
.meas tran armed_at when v(busy)={vddd/2} fall=last
.meas tran vdd_mw avg par('-v(vdd_source)*i(vdd)*1000') from=3.8u to=4u
.meas tran vddd_mw avg par('-v(vddd_source)*i(vddd)*1000') from=3.8u to=4u
.meas tran power_mw param='vdd_mw + vddd_mw'
.end
