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
Xfsm clk rst_n mode_0 mode_1 ext_trig trig cmp over tot busy ovf pdh_reset pdh_read ramp_run trig_az inj vddd_logic vssd shine_fsm
* the sequencer's supply current on its own
Vsense_logic vddd vddd_logic 0
Csensor in 0 320p

* tester pins through 50 Ohm; reset is released after five clock cycles
* The clock's edges are drawn in ten 50 ps steps, as listed here. This list reached the end
* in one run; the same clock as a repeating pwl stopped at 3.47 us, so it is no cure
* (doc/design_failures.md, Timestep in the power run).
Vclk clk_source 0 pwl(0 0 3.400000e-06 0 3.400050e-06 {vddd*0.1} 3.400100e-06 {vddd*0.2} 3.400150e-06 {vddd*0.3} 3.400200e-06 {vddd*0.4} 3.400250e-06 {vddd*0.5} 3.400300e-06 {vddd*0.6} 3.400350e-06 {vddd*0.7} 3.400400e-06 {vddd*0.8} 3.400450e-06 {vddd*0.9} 3.400500e-06 {vddd*1.0} 3.405000e-06 {vddd} 3.405050e-06 {vddd*0.9} 3.405100e-06 {vddd*0.8} 3.405150e-06 {vddd*0.7} 3.405200e-06 {vddd*0.6} 3.405250e-06 {vddd*0.5} 3.405300e-06 {vddd*0.4} 3.405350e-06 {vddd*0.3} 3.405400e-06 {vddd*0.2} 3.405450e-06 {vddd*0.1} 3.405500e-06 {vddd*0.0} 3.410000e-06 0 3.410050e-06 {vddd*0.1} 3.410100e-06 {vddd*0.2} 3.410150e-06 {vddd*0.3} 3.410200e-06 {vddd*0.4} 3.410250e-06 {vddd*0.5} 3.410300e-06 {vddd*0.6} 3.410350e-06 {vddd*0.7} 3.410400e-06 {vddd*0.8} 3.410450e-06 {vddd*0.9} 3.410500e-06 {vddd*1.0} 3.415000e-06 {vddd} 3.415050e-06 {vddd*0.9} 3.415100e-06 {vddd*0.8} 3.415150e-06 {vddd*0.7} 3.415200e-06 {vddd*0.6} 3.415250e-06 {vddd*0.5} 3.415300e-06 {vddd*0.4} 3.415350e-06 {vddd*0.3} 3.415400e-06 {vddd*0.2} 3.415450e-06 {vddd*0.1} 3.415500e-06 {vddd*0.0} 3.420000e-06 0 3.420050e-06 {vddd*0.1} 3.420100e-06 {vddd*0.2} 3.420150e-06 {vddd*0.3} 3.420200e-06 {vddd*0.4} 3.420250e-06 {vddd*0.5} 3.420300e-06 {vddd*0.6} 3.420350e-06 {vddd*0.7} 3.420400e-06 {vddd*0.8} 3.420450e-06 {vddd*0.9} 3.420500e-06 {vddd*1.0} 3.425000e-06 {vddd} 3.425050e-06 {vddd*0.9} 3.425100e-06 {vddd*0.8} 3.425150e-06 {vddd*0.7} 3.425200e-06 {vddd*0.6} 3.425250e-06 {vddd*0.5} 3.425300e-06 {vddd*0.4} 3.425350e-06 {vddd*0.3} 3.425400e-06 {vddd*0.2} 3.425450e-06 {vddd*0.1} 3.425500e-06 {vddd*0.0} 3.430000e-06 0 3.430050e-06 {vddd*0.1} 3.430100e-06 {vddd*0.2} 3.430150e-06 {vddd*0.3} 3.430200e-06 {vddd*0.4} 3.430250e-06 {vddd*0.5} 3.430300e-06 {vddd*0.6} 3.430350e-06 {vddd*0.7} 3.430400e-06 {vddd*0.8} 3.430450e-06 {vddd*0.9} 3.430500e-06 {vddd*1.0} 3.435000e-06 {vddd} 3.435050e-06 {vddd*0.9} 3.435100e-06 {vddd*0.8} 3.435150e-06 {vddd*0.7} 3.435200e-06 {vddd*0.6} 3.435250e-06 {vddd*0.5} 3.435300e-06 {vddd*0.4} 3.435350e-06 {vddd*0.3} 3.435400e-06 {vddd*0.2} 3.435450e-06 {vddd*0.1} 3.435500e-06 {vddd*0.0} 3.440000e-06 0 3.440050e-06 {vddd*0.1} 3.440100e-06 {vddd*0.2} 3.440150e-06 {vddd*0.3} 3.440200e-06 {vddd*0.4} 3.440250e-06 {vddd*0.5} 3.440300e-06 {vddd*0.6} 3.440350e-06 {vddd*0.7} 3.440400e-06 {vddd*0.8} 3.440450e-06 {vddd*0.9} 3.440500e-06 {vddd*1.0} 3.445000e-06 {vddd} 3.445050e-06 {vddd*0.9} 3.445100e-06 {vddd*0.8} 3.445150e-06 {vddd*0.7} 3.445200e-06 {vddd*0.6} 3.445250e-06 {vddd*0.5} 3.445300e-06 {vddd*0.4} 3.445350e-06 {vddd*0.3} 3.445400e-06 {vddd*0.2} 3.445450e-06 {vddd*0.1} 3.445500e-06 {vddd*0.0} 3.450000e-06 0 3.450050e-06 {vddd*0.1} 3.450100e-06 {vddd*0.2} 3.450150e-06 {vddd*0.3} 3.450200e-06 {vddd*0.4} 3.450250e-06 {vddd*0.5} 3.450300e-06 {vddd*0.6} 3.450350e-06 {vddd*0.7} 3.450400e-06 {vddd*0.8} 3.450450e-06 {vddd*0.9} 3.450500e-06 {vddd*1.0} 3.455000e-06 {vddd} 3.455050e-06 {vddd*0.9} 3.455100e-06 {vddd*0.8} 3.455150e-06 {vddd*0.7} 3.455200e-06 {vddd*0.6} 3.455250e-06 {vddd*0.5} 3.455300e-06 {vddd*0.4} 3.455350e-06 {vddd*0.3} 3.455400e-06 {vddd*0.2} 3.455450e-06 {vddd*0.1} 3.455500e-06 {vddd*0.0} 3.460000e-06 0 3.460050e-06 {vddd*0.1} 3.460100e-06 {vddd*0.2} 3.460150e-06 {vddd*0.3} 3.460200e-06 {vddd*0.4} 3.460250e-06 {vddd*0.5} 3.460300e-06 {vddd*0.6} 3.460350e-06 {vddd*0.7} 3.460400e-06 {vddd*0.8} 3.460450e-06 {vddd*0.9} 3.460500e-06 {vddd*1.0} 3.465000e-06 {vddd} 3.465050e-06 {vddd*0.9} 3.465100e-06 {vddd*0.8} 3.465150e-06 {vddd*0.7} 3.465200e-06 {vddd*0.6} 3.465250e-06 {vddd*0.5} 3.465300e-06 {vddd*0.4} 3.465350e-06 {vddd*0.3} 3.465400e-06 {vddd*0.2} 3.465450e-06 {vddd*0.1} 3.465500e-06 {vddd*0.0} 3.470000e-06 0 3.470050e-06 {vddd*0.1} 3.470100e-06 {vddd*0.2} 3.470150e-06 {vddd*0.3} 3.470200e-06 {vddd*0.4} 3.470250e-06 {vddd*0.5} 3.470300e-06 {vddd*0.6} 3.470350e-06 {vddd*0.7} 3.470400e-06 {vddd*0.8} 3.470450e-06 {vddd*0.9} 3.470500e-06 {vddd*1.0} 3.475000e-06 {vddd} 3.475050e-06 {vddd*0.9} 3.475100e-06 {vddd*0.8} 3.475150e-06 {vddd*0.7} 3.475200e-06 {vddd*0.6} 3.475250e-06 {vddd*0.5} 3.475300e-06 {vddd*0.4} 3.475350e-06 {vddd*0.3} 3.475400e-06 {vddd*0.2} 3.475450e-06 {vddd*0.1} 3.475500e-06 {vddd*0.0} 3.480000e-06 0 3.480050e-06 {vddd*0.1} 3.480100e-06 {vddd*0.2} 3.480150e-06 {vddd*0.3} 3.480200e-06 {vddd*0.4} 3.480250e-06 {vddd*0.5} 3.480300e-06 {vddd*0.6} 3.480350e-06 {vddd*0.7} 3.480400e-06 {vddd*0.8} 3.480450e-06 {vddd*0.9} 3.480500e-06 {vddd*1.0} 3.485000e-06 {vddd} 3.485050e-06 {vddd*0.9} 3.485100e-06 {vddd*0.8} 3.485150e-06 {vddd*0.7} 3.485200e-06 {vddd*0.6} 3.485250e-06 {vddd*0.5} 3.485300e-06 {vddd*0.4} 3.485350e-06 {vddd*0.3} 3.485400e-06 {vddd*0.2} 3.485450e-06 {vddd*0.1} 3.485500e-06 {vddd*0.0} 3.490000e-06 0 3.490050e-06 {vddd*0.1} 3.490100e-06 {vddd*0.2} 3.490150e-06 {vddd*0.3} 3.490200e-06 {vddd*0.4} 3.490250e-06 {vddd*0.5} 3.490300e-06 {vddd*0.6} 3.490350e-06 {vddd*0.7} 3.490400e-06 {vddd*0.8} 3.490450e-06 {vddd*0.9} 3.490500e-06 {vddd*1.0} 3.495000e-06 {vddd} 3.495050e-06 {vddd*0.9} 3.495100e-06 {vddd*0.8} 3.495150e-06 {vddd*0.7} 3.495200e-06 {vddd*0.6} 3.495250e-06 {vddd*0.5} 3.495300e-06 {vddd*0.4} 3.495350e-06 {vddd*0.3} 3.495400e-06 {vddd*0.2} 3.495450e-06 {vddd*0.1} 3.495500e-06 {vddd*0.0} 3.500000e-06 0 3.500050e-06 {vddd*0.1} 3.500100e-06 {vddd*0.2} 3.500150e-06 {vddd*0.3} 3.500200e-06 {vddd*0.4} 3.500250e-06 {vddd*0.5} 3.500300e-06 {vddd*0.6} 3.500350e-06 {vddd*0.7} 3.500400e-06 {vddd*0.8} 3.500450e-06 {vddd*0.9} 3.500500e-06 {vddd*1.0} 3.505000e-06 {vddd} 3.505050e-06 {vddd*0.9} 3.505100e-06 {vddd*0.8} 3.505150e-06 {vddd*0.7} 3.505200e-06 {vddd*0.6} 3.505250e-06 {vddd*0.5} 3.505300e-06 {vddd*0.4} 3.505350e-06 {vddd*0.3} 3.505400e-06 {vddd*0.2} 3.505450e-06 {vddd*0.1} 3.505500e-06 {vddd*0.0} 3.510000e-06 0 3.510050e-06 {vddd*0.1} 3.510100e-06 {vddd*0.2} 3.510150e-06 {vddd*0.3} 3.510200e-06 {vddd*0.4} 3.510250e-06 {vddd*0.5} 3.510300e-06 {vddd*0.6} 3.510350e-06 {vddd*0.7} 3.510400e-06 {vddd*0.8} 3.510450e-06 {vddd*0.9} 3.510500e-06 {vddd*1.0} 3.515000e-06 {vddd} 3.515050e-06 {vddd*0.9} 3.515100e-06 {vddd*0.8} 3.515150e-06 {vddd*0.7} 3.515200e-06 {vddd*0.6} 3.515250e-06 {vddd*0.5} 3.515300e-06 {vddd*0.4} 3.515350e-06 {vddd*0.3} 3.515400e-06 {vddd*0.2} 3.515450e-06 {vddd*0.1} 3.515500e-06 {vddd*0.0} 3.520000e-06 0 3.520050e-06 {vddd*0.1} 3.520100e-06 {vddd*0.2} 3.520150e-06 {vddd*0.3} 3.520200e-06 {vddd*0.4} 3.520250e-06 {vddd*0.5} 3.520300e-06 {vddd*0.6} 3.520350e-06 {vddd*0.7} 3.520400e-06 {vddd*0.8} 3.520450e-06 {vddd*0.9} 3.520500e-06 {vddd*1.0} 3.525000e-06 {vddd} 3.525050e-06 {vddd*0.9} 3.525100e-06 {vddd*0.8} 3.525150e-06 {vddd*0.7} 3.525200e-06 {vddd*0.6} 3.525250e-06 {vddd*0.5} 3.525300e-06 {vddd*0.4} 3.525350e-06 {vddd*0.3} 3.525400e-06 {vddd*0.2} 3.525450e-06 {vddd*0.1} 3.525500e-06 {vddd*0.0} 3.530000e-06 0 3.530050e-06 {vddd*0.1} 3.530100e-06 {vddd*0.2} 3.530150e-06 {vddd*0.3} 3.530200e-06 {vddd*0.4} 3.530250e-06 {vddd*0.5} 3.530300e-06 {vddd*0.6} 3.530350e-06 {vddd*0.7} 3.530400e-06 {vddd*0.8} 3.530450e-06 {vddd*0.9} 3.530500e-06 {vddd*1.0} 3.535000e-06 {vddd} 3.535050e-06 {vddd*0.9} 3.535100e-06 {vddd*0.8} 3.535150e-06 {vddd*0.7} 3.535200e-06 {vddd*0.6} 3.535250e-06 {vddd*0.5} 3.535300e-06 {vddd*0.4} 3.535350e-06 {vddd*0.3} 3.535400e-06 {vddd*0.2} 3.535450e-06 {vddd*0.1} 3.535500e-06 {vddd*0.0} 3.540000e-06 0 3.540050e-06 {vddd*0.1} 3.540100e-06 {vddd*0.2} 3.540150e-06 {vddd*0.3} 3.540200e-06 {vddd*0.4} 3.540250e-06 {vddd*0.5} 3.540300e-06 {vddd*0.6} 3.540350e-06 {vddd*0.7} 3.540400e-06 {vddd*0.8} 3.540450e-06 {vddd*0.9} 3.540500e-06 {vddd*1.0} 3.545000e-06 {vddd} 3.545050e-06 {vddd*0.9} 3.545100e-06 {vddd*0.8} 3.545150e-06 {vddd*0.7} 3.545200e-06 {vddd*0.6} 3.545250e-06 {vddd*0.5} 3.545300e-06 {vddd*0.4} 3.545350e-06 {vddd*0.3} 3.545400e-06 {vddd*0.2} 3.545450e-06 {vddd*0.1} 3.545500e-06 {vddd*0.0} 3.550000e-06 0 3.550050e-06 {vddd*0.1} 3.550100e-06 {vddd*0.2} 3.550150e-06 {vddd*0.3} 3.550200e-06 {vddd*0.4} 3.550250e-06 {vddd*0.5} 3.550300e-06 {vddd*0.6} 3.550350e-06 {vddd*0.7} 3.550400e-06 {vddd*0.8} 3.550450e-06 {vddd*0.9} 3.550500e-06 {vddd*1.0} 3.555000e-06 {vddd} 3.555050e-06 {vddd*0.9} 3.555100e-06 {vddd*0.8} 3.555150e-06 {vddd*0.7} 3.555200e-06 {vddd*0.6} 3.555250e-06 {vddd*0.5} 3.555300e-06 {vddd*0.4} 3.555350e-06 {vddd*0.3} 3.555400e-06 {vddd*0.2} 3.555450e-06 {vddd*0.1} 3.555500e-06 {vddd*0.0} 3.560000e-06 0 3.560050e-06 {vddd*0.1} 3.560100e-06 {vddd*0.2} 3.560150e-06 {vddd*0.3} 3.560200e-06 {vddd*0.4} 3.560250e-06 {vddd*0.5} 3.560300e-06 {vddd*0.6} 3.560350e-06 {vddd*0.7} 3.560400e-06 {vddd*0.8} 3.560450e-06 {vddd*0.9} 3.560500e-06 {vddd*1.0} 3.565000e-06 {vddd} 3.565050e-06 {vddd*0.9} 3.565100e-06 {vddd*0.8} 3.565150e-06 {vddd*0.7} 3.565200e-06 {vddd*0.6} 3.565250e-06 {vddd*0.5} 3.565300e-06 {vddd*0.4} 3.565350e-06 {vddd*0.3} 3.565400e-06 {vddd*0.2} 3.565450e-06 {vddd*0.1} 3.565500e-06 {vddd*0.0} 3.570000e-06 0 3.570050e-06 {vddd*0.1} 3.570100e-06 {vddd*0.2} 3.570150e-06 {vddd*0.3} 3.570200e-06 {vddd*0.4} 3.570250e-06 {vddd*0.5} 3.570300e-06 {vddd*0.6} 3.570350e-06 {vddd*0.7} 3.570400e-06 {vddd*0.8} 3.570450e-06 {vddd*0.9} 3.570500e-06 {vddd*1.0} 3.575000e-06 {vddd} 3.575050e-06 {vddd*0.9} 3.575100e-06 {vddd*0.8} 3.575150e-06 {vddd*0.7} 3.575200e-06 {vddd*0.6} 3.575250e-06 {vddd*0.5} 3.575300e-06 {vddd*0.4} 3.575350e-06 {vddd*0.3} 3.575400e-06 {vddd*0.2} 3.575450e-06 {vddd*0.1} 3.575500e-06 {vddd*0.0} 3.580000e-06 0 3.580050e-06 {vddd*0.1} 3.580100e-06 {vddd*0.2} 3.580150e-06 {vddd*0.3} 3.580200e-06 {vddd*0.4} 3.580250e-06 {vddd*0.5} 3.580300e-06 {vddd*0.6} 3.580350e-06 {vddd*0.7} 3.580400e-06 {vddd*0.8} 3.580450e-06 {vddd*0.9} 3.580500e-06 {vddd*1.0} 3.585000e-06 {vddd} 3.585050e-06 {vddd*0.9} 3.585100e-06 {vddd*0.8} 3.585150e-06 {vddd*0.7} 3.585200e-06 {vddd*0.6} 3.585250e-06 {vddd*0.5} 3.585300e-06 {vddd*0.4} 3.585350e-06 {vddd*0.3} 3.585400e-06 {vddd*0.2} 3.585450e-06 {vddd*0.1} 3.585500e-06 {vddd*0.0} 3.590000e-06 0 3.590050e-06 {vddd*0.1} 3.590100e-06 {vddd*0.2} 3.590150e-06 {vddd*0.3} 3.590200e-06 {vddd*0.4} 3.590250e-06 {vddd*0.5} 3.590300e-06 {vddd*0.6} 3.590350e-06 {vddd*0.7} 3.590400e-06 {vddd*0.8} 3.590450e-06 {vddd*0.9} 3.590500e-06 {vddd*1.0} 3.595000e-06 {vddd} 3.595050e-06 {vddd*0.9} 3.595100e-06 {vddd*0.8} 3.595150e-06 {vddd*0.7} 3.595200e-06 {vddd*0.6} 3.595250e-06 {vddd*0.5} 3.595300e-06 {vddd*0.4} 3.595350e-06 {vddd*0.3} 3.595400e-06 {vddd*0.2} 3.595450e-06 {vddd*0.1} 3.595500e-06 {vddd*0.0} 3.600000e-06 0 3.600050e-06 {vddd*0.1} 3.600100e-06 {vddd*0.2} 3.600150e-06 {vddd*0.3} 3.600200e-06 {vddd*0.4} 3.600250e-06 {vddd*0.5} 3.600300e-06 {vddd*0.6} 3.600350e-06 {vddd*0.7} 3.600400e-06 {vddd*0.8} 3.600450e-06 {vddd*0.9} 3.600500e-06 {vddd*1.0} 3.605000e-06 {vddd} 3.605050e-06 {vddd*0.9} 3.605100e-06 {vddd*0.8} 3.605150e-06 {vddd*0.7} 3.605200e-06 {vddd*0.6} 3.605250e-06 {vddd*0.5} 3.605300e-06 {vddd*0.4} 3.605350e-06 {vddd*0.3} 3.605400e-06 {vddd*0.2} 3.605450e-06 {vddd*0.1} 3.605500e-06 {vddd*0.0} 3.610000e-06 0 3.610050e-06 {vddd*0.1} 3.610100e-06 {vddd*0.2} 3.610150e-06 {vddd*0.3} 3.610200e-06 {vddd*0.4} 3.610250e-06 {vddd*0.5} 3.610300e-06 {vddd*0.6} 3.610350e-06 {vddd*0.7} 3.610400e-06 {vddd*0.8} 3.610450e-06 {vddd*0.9} 3.610500e-06 {vddd*1.0} 3.615000e-06 {vddd} 3.615050e-06 {vddd*0.9} 3.615100e-06 {vddd*0.8} 3.615150e-06 {vddd*0.7} 3.615200e-06 {vddd*0.6} 3.615250e-06 {vddd*0.5} 3.615300e-06 {vddd*0.4} 3.615350e-06 {vddd*0.3} 3.615400e-06 {vddd*0.2} 3.615450e-06 {vddd*0.1} 3.615500e-06 {vddd*0.0} 3.620000e-06 0 3.620050e-06 {vddd*0.1} 3.620100e-06 {vddd*0.2} 3.620150e-06 {vddd*0.3} 3.620200e-06 {vddd*0.4} 3.620250e-06 {vddd*0.5} 3.620300e-06 {vddd*0.6} 3.620350e-06 {vddd*0.7} 3.620400e-06 {vddd*0.8} 3.620450e-06 {vddd*0.9} 3.620500e-06 {vddd*1.0} 3.625000e-06 {vddd} 3.625050e-06 {vddd*0.9} 3.625100e-06 {vddd*0.8} 3.625150e-06 {vddd*0.7} 3.625200e-06 {vddd*0.6} 3.625250e-06 {vddd*0.5} 3.625300e-06 {vddd*0.4} 3.625350e-06 {vddd*0.3} 3.625400e-06 {vddd*0.2} 3.625450e-06 {vddd*0.1} 3.625500e-06 {vddd*0.0} 3.630000e-06 0 3.630050e-06 {vddd*0.1} 3.630100e-06 {vddd*0.2} 3.630150e-06 {vddd*0.3} 3.630200e-06 {vddd*0.4} 3.630250e-06 {vddd*0.5} 3.630300e-06 {vddd*0.6} 3.630350e-06 {vddd*0.7} 3.630400e-06 {vddd*0.8} 3.630450e-06 {vddd*0.9} 3.630500e-06 {vddd*1.0} 3.635000e-06 {vddd} 3.635050e-06 {vddd*0.9} 3.635100e-06 {vddd*0.8} 3.635150e-06 {vddd*0.7} 3.635200e-06 {vddd*0.6} 3.635250e-06 {vddd*0.5} 3.635300e-06 {vddd*0.4} 3.635350e-06 {vddd*0.3} 3.635400e-06 {vddd*0.2} 3.635450e-06 {vddd*0.1} 3.635500e-06 {vddd*0.0} 3.640000e-06 0 3.640050e-06 {vddd*0.1} 3.640100e-06 {vddd*0.2} 3.640150e-06 {vddd*0.3} 3.640200e-06 {vddd*0.4} 3.640250e-06 {vddd*0.5} 3.640300e-06 {vddd*0.6} 3.640350e-06 {vddd*0.7} 3.640400e-06 {vddd*0.8} 3.640450e-06 {vddd*0.9} 3.640500e-06 {vddd*1.0} 3.645000e-06 {vddd} 3.645050e-06 {vddd*0.9} 3.645100e-06 {vddd*0.8} 3.645150e-06 {vddd*0.7} 3.645200e-06 {vddd*0.6} 3.645250e-06 {vddd*0.5} 3.645300e-06 {vddd*0.4} 3.645350e-06 {vddd*0.3} 3.645400e-06 {vddd*0.2} 3.645450e-06 {vddd*0.1} 3.645500e-06 {vddd*0.0} 3.650000e-06 0 3.650050e-06 {vddd*0.1} 3.650100e-06 {vddd*0.2} 3.650150e-06 {vddd*0.3} 3.650200e-06 {vddd*0.4} 3.650250e-06 {vddd*0.5} 3.650300e-06 {vddd*0.6} 3.650350e-06 {vddd*0.7} 3.650400e-06 {vddd*0.8} 3.650450e-06 {vddd*0.9} 3.650500e-06 {vddd*1.0} 3.655000e-06 {vddd} 3.655050e-06 {vddd*0.9} 3.655100e-06 {vddd*0.8} 3.655150e-06 {vddd*0.7} 3.655200e-06 {vddd*0.6} 3.655250e-06 {vddd*0.5} 3.655300e-06 {vddd*0.4} 3.655350e-06 {vddd*0.3} 3.655400e-06 {vddd*0.2} 3.655450e-06 {vddd*0.1} 3.655500e-06 {vddd*0.0} 3.660000e-06 0 3.660050e-06 {vddd*0.1} 3.660100e-06 {vddd*0.2} 3.660150e-06 {vddd*0.3} 3.660200e-06 {vddd*0.4} 3.660250e-06 {vddd*0.5} 3.660300e-06 {vddd*0.6} 3.660350e-06 {vddd*0.7} 3.660400e-06 {vddd*0.8} 3.660450e-06 {vddd*0.9} 3.660500e-06 {vddd*1.0} 3.665000e-06 {vddd} 3.665050e-06 {vddd*0.9} 3.665100e-06 {vddd*0.8} 3.665150e-06 {vddd*0.7} 3.665200e-06 {vddd*0.6} 3.665250e-06 {vddd*0.5} 3.665300e-06 {vddd*0.4} 3.665350e-06 {vddd*0.3} 3.665400e-06 {vddd*0.2} 3.665450e-06 {vddd*0.1} 3.665500e-06 {vddd*0.0} 3.670000e-06 0 3.670050e-06 {vddd*0.1} 3.670100e-06 {vddd*0.2} 3.670150e-06 {vddd*0.3} 3.670200e-06 {vddd*0.4} 3.670250e-06 {vddd*0.5} 3.670300e-06 {vddd*0.6} 3.670350e-06 {vddd*0.7} 3.670400e-06 {vddd*0.8} 3.670450e-06 {vddd*0.9} 3.670500e-06 {vddd*1.0} 3.675000e-06 {vddd} 3.675050e-06 {vddd*0.9} 3.675100e-06 {vddd*0.8} 3.675150e-06 {vddd*0.7} 3.675200e-06 {vddd*0.6} 3.675250e-06 {vddd*0.5} 3.675300e-06 {vddd*0.4} 3.675350e-06 {vddd*0.3} 3.675400e-06 {vddd*0.2} 3.675450e-06 {vddd*0.1} 3.675500e-06 {vddd*0.0} 3.680000e-06 0 3.680050e-06 {vddd*0.1} 3.680100e-06 {vddd*0.2} 3.680150e-06 {vddd*0.3} 3.680200e-06 {vddd*0.4} 3.680250e-06 {vddd*0.5} 3.680300e-06 {vddd*0.6} 3.680350e-06 {vddd*0.7} 3.680400e-06 {vddd*0.8} 3.680450e-06 {vddd*0.9} 3.680500e-06 {vddd*1.0} 3.685000e-06 {vddd} 3.685050e-06 {vddd*0.9} 3.685100e-06 {vddd*0.8} 3.685150e-06 {vddd*0.7} 3.685200e-06 {vddd*0.6} 3.685250e-06 {vddd*0.5} 3.685300e-06 {vddd*0.4} 3.685350e-06 {vddd*0.3} 3.685400e-06 {vddd*0.2} 3.685450e-06 {vddd*0.1} 3.685500e-06 {vddd*0.0} 3.690000e-06 0 3.690050e-06 {vddd*0.1} 3.690100e-06 {vddd*0.2} 3.690150e-06 {vddd*0.3} 3.690200e-06 {vddd*0.4} 3.690250e-06 {vddd*0.5} 3.690300e-06 {vddd*0.6} 3.690350e-06 {vddd*0.7} 3.690400e-06 {vddd*0.8} 3.690450e-06 {vddd*0.9} 3.690500e-06 {vddd*1.0} 3.695000e-06 {vddd} 3.695050e-06 {vddd*0.9} 3.695100e-06 {vddd*0.8} 3.695150e-06 {vddd*0.7} 3.695200e-06 {vddd*0.6} 3.695250e-06 {vddd*0.5} 3.695300e-06 {vddd*0.4} 3.695350e-06 {vddd*0.3} 3.695400e-06 {vddd*0.2} 3.695450e-06 {vddd*0.1} 3.695500e-06 {vddd*0.0} 3.700000e-06 0 3.700050e-06 {vddd*0.1} 3.700100e-06 {vddd*0.2} 3.700150e-06 {vddd*0.3} 3.700200e-06 {vddd*0.4} 3.700250e-06 {vddd*0.5} 3.700300e-06 {vddd*0.6} 3.700350e-06 {vddd*0.7} 3.700400e-06 {vddd*0.8} 3.700450e-06 {vddd*0.9} 3.700500e-06 {vddd*1.0} 3.705000e-06 {vddd} 3.705050e-06 {vddd*0.9} 3.705100e-06 {vddd*0.8} 3.705150e-06 {vddd*0.7} 3.705200e-06 {vddd*0.6} 3.705250e-06 {vddd*0.5} 3.705300e-06 {vddd*0.4} 3.705350e-06 {vddd*0.3} 3.705400e-06 {vddd*0.2} 3.705450e-06 {vddd*0.1} 3.705500e-06 {vddd*0.0} 3.710000e-06 0 3.710050e-06 {vddd*0.1} 3.710100e-06 {vddd*0.2} 3.710150e-06 {vddd*0.3} 3.710200e-06 {vddd*0.4} 3.710250e-06 {vddd*0.5} 3.710300e-06 {vddd*0.6} 3.710350e-06 {vddd*0.7} 3.710400e-06 {vddd*0.8} 3.710450e-06 {vddd*0.9} 3.710500e-06 {vddd*1.0} 3.715000e-06 {vddd} 3.715050e-06 {vddd*0.9} 3.715100e-06 {vddd*0.8} 3.715150e-06 {vddd*0.7} 3.715200e-06 {vddd*0.6} 3.715250e-06 {vddd*0.5} 3.715300e-06 {vddd*0.4} 3.715350e-06 {vddd*0.3} 3.715400e-06 {vddd*0.2} 3.715450e-06 {vddd*0.1} 3.715500e-06 {vddd*0.0} 3.720000e-06 0 3.720050e-06 {vddd*0.1} 3.720100e-06 {vddd*0.2} 3.720150e-06 {vddd*0.3} 3.720200e-06 {vddd*0.4} 3.720250e-06 {vddd*0.5} 3.720300e-06 {vddd*0.6} 3.720350e-06 {vddd*0.7} 3.720400e-06 {vddd*0.8} 3.720450e-06 {vddd*0.9} 3.720500e-06 {vddd*1.0} 3.725000e-06 {vddd} 3.725050e-06 {vddd*0.9} 3.725100e-06 {vddd*0.8} 3.725150e-06 {vddd*0.7} 3.725200e-06 {vddd*0.6} 3.725250e-06 {vddd*0.5} 3.725300e-06 {vddd*0.4} 3.725350e-06 {vddd*0.3} 3.725400e-06 {vddd*0.2} 3.725450e-06 {vddd*0.1} 3.725500e-06 {vddd*0.0} 3.730000e-06 0 3.730050e-06 {vddd*0.1} 3.730100e-06 {vddd*0.2} 3.730150e-06 {vddd*0.3} 3.730200e-06 {vddd*0.4} 3.730250e-06 {vddd*0.5} 3.730300e-06 {vddd*0.6} 3.730350e-06 {vddd*0.7} 3.730400e-06 {vddd*0.8} 3.730450e-06 {vddd*0.9} 3.730500e-06 {vddd*1.0} 3.735000e-06 {vddd} 3.735050e-06 {vddd*0.9} 3.735100e-06 {vddd*0.8} 3.735150e-06 {vddd*0.7} 3.735200e-06 {vddd*0.6} 3.735250e-06 {vddd*0.5} 3.735300e-06 {vddd*0.4} 3.735350e-06 {vddd*0.3} 3.735400e-06 {vddd*0.2} 3.735450e-06 {vddd*0.1} 3.735500e-06 {vddd*0.0} 3.740000e-06 0 3.740050e-06 {vddd*0.1} 3.740100e-06 {vddd*0.2} 3.740150e-06 {vddd*0.3} 3.740200e-06 {vddd*0.4} 3.740250e-06 {vddd*0.5} 3.740300e-06 {vddd*0.6} 3.740350e-06 {vddd*0.7} 3.740400e-06 {vddd*0.8} 3.740450e-06 {vddd*0.9} 3.740500e-06 {vddd*1.0} 3.745000e-06 {vddd} 3.745050e-06 {vddd*0.9} 3.745100e-06 {vddd*0.8} 3.745150e-06 {vddd*0.7} 3.745200e-06 {vddd*0.6} 3.745250e-06 {vddd*0.5} 3.745300e-06 {vddd*0.4} 3.745350e-06 {vddd*0.3} 3.745400e-06 {vddd*0.2} 3.745450e-06 {vddd*0.1} 3.745500e-06 {vddd*0.0} 3.750000e-06 0 3.750050e-06 {vddd*0.1} 3.750100e-06 {vddd*0.2} 3.750150e-06 {vddd*0.3} 3.750200e-06 {vddd*0.4} 3.750250e-06 {vddd*0.5} 3.750300e-06 {vddd*0.6} 3.750350e-06 {vddd*0.7} 3.750400e-06 {vddd*0.8} 3.750450e-06 {vddd*0.9} 3.750500e-06 {vddd*1.0} 3.755000e-06 {vddd} 3.755050e-06 {vddd*0.9} 3.755100e-06 {vddd*0.8} 3.755150e-06 {vddd*0.7} 3.755200e-06 {vddd*0.6} 3.755250e-06 {vddd*0.5} 3.755300e-06 {vddd*0.4} 3.755350e-06 {vddd*0.3} 3.755400e-06 {vddd*0.2} 3.755450e-06 {vddd*0.1} 3.755500e-06 {vddd*0.0} 3.760000e-06 0 3.760050e-06 {vddd*0.1} 3.760100e-06 {vddd*0.2} 3.760150e-06 {vddd*0.3} 3.760200e-06 {vddd*0.4} 3.760250e-06 {vddd*0.5} 3.760300e-06 {vddd*0.6} 3.760350e-06 {vddd*0.7} 3.760400e-06 {vddd*0.8} 3.760450e-06 {vddd*0.9} 3.760500e-06 {vddd*1.0} 3.765000e-06 {vddd} 3.765050e-06 {vddd*0.9} 3.765100e-06 {vddd*0.8} 3.765150e-06 {vddd*0.7} 3.765200e-06 {vddd*0.6} 3.765250e-06 {vddd*0.5} 3.765300e-06 {vddd*0.4} 3.765350e-06 {vddd*0.3} 3.765400e-06 {vddd*0.2} 3.765450e-06 {vddd*0.1} 3.765500e-06 {vddd*0.0} 3.770000e-06 0 3.770050e-06 {vddd*0.1} 3.770100e-06 {vddd*0.2} 3.770150e-06 {vddd*0.3} 3.770200e-06 {vddd*0.4} 3.770250e-06 {vddd*0.5} 3.770300e-06 {vddd*0.6} 3.770350e-06 {vddd*0.7} 3.770400e-06 {vddd*0.8} 3.770450e-06 {vddd*0.9} 3.770500e-06 {vddd*1.0} 3.775000e-06 {vddd} 3.775050e-06 {vddd*0.9} 3.775100e-06 {vddd*0.8} 3.775150e-06 {vddd*0.7} 3.775200e-06 {vddd*0.6} 3.775250e-06 {vddd*0.5} 3.775300e-06 {vddd*0.4} 3.775350e-06 {vddd*0.3} 3.775400e-06 {vddd*0.2} 3.775450e-06 {vddd*0.1} 3.775500e-06 {vddd*0.0} 3.780000e-06 0 3.780050e-06 {vddd*0.1} 3.780100e-06 {vddd*0.2} 3.780150e-06 {vddd*0.3} 3.780200e-06 {vddd*0.4} 3.780250e-06 {vddd*0.5} 3.780300e-06 {vddd*0.6} 3.780350e-06 {vddd*0.7} 3.780400e-06 {vddd*0.8} 3.780450e-06 {vddd*0.9} 3.780500e-06 {vddd*1.0} 3.785000e-06 {vddd} 3.785050e-06 {vddd*0.9} 3.785100e-06 {vddd*0.8} 3.785150e-06 {vddd*0.7} 3.785200e-06 {vddd*0.6} 3.785250e-06 {vddd*0.5} 3.785300e-06 {vddd*0.4} 3.785350e-06 {vddd*0.3} 3.785400e-06 {vddd*0.2} 3.785450e-06 {vddd*0.1} 3.785500e-06 {vddd*0.0} 3.790000e-06 0 3.790050e-06 {vddd*0.1} 3.790100e-06 {vddd*0.2} 3.790150e-06 {vddd*0.3} 3.790200e-06 {vddd*0.4} 3.790250e-06 {vddd*0.5} 3.790300e-06 {vddd*0.6} 3.790350e-06 {vddd*0.7} 3.790400e-06 {vddd*0.8} 3.790450e-06 {vddd*0.9} 3.790500e-06 {vddd*1.0} 3.795000e-06 {vddd} 3.795050e-06 {vddd*0.9} 3.795100e-06 {vddd*0.8} 3.795150e-06 {vddd*0.7} 3.795200e-06 {vddd*0.6} 3.795250e-06 {vddd*0.5} 3.795300e-06 {vddd*0.4} 3.795350e-06 {vddd*0.3} 3.795400e-06 {vddd*0.2} 3.795450e-06 {vddd*0.1} 3.795500e-06 {vddd*0.0} 3.800000e-06 0 3.800050e-06 {vddd*0.1} 3.800100e-06 {vddd*0.2} 3.800150e-06 {vddd*0.3} 3.800200e-06 {vddd*0.4} 3.800250e-06 {vddd*0.5} 3.800300e-06 {vddd*0.6} 3.800350e-06 {vddd*0.7} 3.800400e-06 {vddd*0.8} 3.800450e-06 {vddd*0.9} 3.800500e-06 {vddd*1.0} 3.805000e-06 {vddd} 3.805050e-06 {vddd*0.9} 3.805100e-06 {vddd*0.8} 3.805150e-06 {vddd*0.7} 3.805200e-06 {vddd*0.6} 3.805250e-06 {vddd*0.5} 3.805300e-06 {vddd*0.4} 3.805350e-06 {vddd*0.3} 3.805400e-06 {vddd*0.2} 3.805450e-06 {vddd*0.1} 3.805500e-06 {vddd*0.0} 3.810000e-06 0 3.810050e-06 {vddd*0.1} 3.810100e-06 {vddd*0.2} 3.810150e-06 {vddd*0.3} 3.810200e-06 {vddd*0.4} 3.810250e-06 {vddd*0.5} 3.810300e-06 {vddd*0.6} 3.810350e-06 {vddd*0.7} 3.810400e-06 {vddd*0.8} 3.810450e-06 {vddd*0.9} 3.810500e-06 {vddd*1.0} 3.815000e-06 {vddd} 3.815050e-06 {vddd*0.9} 3.815100e-06 {vddd*0.8} 3.815150e-06 {vddd*0.7} 3.815200e-06 {vddd*0.6} 3.815250e-06 {vddd*0.5} 3.815300e-06 {vddd*0.4} 3.815350e-06 {vddd*0.3} 3.815400e-06 {vddd*0.2} 3.815450e-06 {vddd*0.1} 3.815500e-06 {vddd*0.0} 3.820000e-06 0 3.820050e-06 {vddd*0.1} 3.820100e-06 {vddd*0.2} 3.820150e-06 {vddd*0.3} 3.820200e-06 {vddd*0.4} 3.820250e-06 {vddd*0.5} 3.820300e-06 {vddd*0.6} 3.820350e-06 {vddd*0.7} 3.820400e-06 {vddd*0.8} 3.820450e-06 {vddd*0.9} 3.820500e-06 {vddd*1.0} 3.825000e-06 {vddd} 3.825050e-06 {vddd*0.9} 3.825100e-06 {vddd*0.8} 3.825150e-06 {vddd*0.7} 3.825200e-06 {vddd*0.6} 3.825250e-06 {vddd*0.5} 3.825300e-06 {vddd*0.4} 3.825350e-06 {vddd*0.3} 3.825400e-06 {vddd*0.2} 3.825450e-06 {vddd*0.1} 3.825500e-06 {vddd*0.0} 3.830000e-06 0 3.830050e-06 {vddd*0.1} 3.830100e-06 {vddd*0.2} 3.830150e-06 {vddd*0.3} 3.830200e-06 {vddd*0.4} 3.830250e-06 {vddd*0.5} 3.830300e-06 {vddd*0.6} 3.830350e-06 {vddd*0.7} 3.830400e-06 {vddd*0.8} 3.830450e-06 {vddd*0.9} 3.830500e-06 {vddd*1.0} 3.835000e-06 {vddd} 3.835050e-06 {vddd*0.9} 3.835100e-06 {vddd*0.8} 3.835150e-06 {vddd*0.7} 3.835200e-06 {vddd*0.6} 3.835250e-06 {vddd*0.5} 3.835300e-06 {vddd*0.4} 3.835350e-06 {vddd*0.3} 3.835400e-06 {vddd*0.2} 3.835450e-06 {vddd*0.1} 3.835500e-06 {vddd*0.0} 3.840000e-06 0 3.840050e-06 {vddd*0.1} 3.840100e-06 {vddd*0.2} 3.840150e-06 {vddd*0.3} 3.840200e-06 {vddd*0.4} 3.840250e-06 {vddd*0.5} 3.840300e-06 {vddd*0.6} 3.840350e-06 {vddd*0.7} 3.840400e-06 {vddd*0.8} 3.840450e-06 {vddd*0.9} 3.840500e-06 {vddd*1.0} 3.845000e-06 {vddd} 3.845050e-06 {vddd*0.9} 3.845100e-06 {vddd*0.8} 3.845150e-06 {vddd*0.7} 3.845200e-06 {vddd*0.6} 3.845250e-06 {vddd*0.5} 3.845300e-06 {vddd*0.4} 3.845350e-06 {vddd*0.3} 3.845400e-06 {vddd*0.2} 3.845450e-06 {vddd*0.1} 3.845500e-06 {vddd*0.0} 3.850000e-06 0 3.850050e-06 {vddd*0.1} 3.850100e-06 {vddd*0.2} 3.850150e-06 {vddd*0.3} 3.850200e-06 {vddd*0.4} 3.850250e-06 {vddd*0.5} 3.850300e-06 {vddd*0.6} 3.850350e-06 {vddd*0.7} 3.850400e-06 {vddd*0.8} 3.850450e-06 {vddd*0.9} 3.850500e-06 {vddd*1.0} 3.855000e-06 {vddd} 3.855050e-06 {vddd*0.9} 3.855100e-06 {vddd*0.8} 3.855150e-06 {vddd*0.7} 3.855200e-06 {vddd*0.6} 3.855250e-06 {vddd*0.5} 3.855300e-06 {vddd*0.4} 3.855350e-06 {vddd*0.3} 3.855400e-06 {vddd*0.2} 3.855450e-06 {vddd*0.1} 3.855500e-06 {vddd*0.0} 3.860000e-06 0 3.860050e-06 {vddd*0.1} 3.860100e-06 {vddd*0.2} 3.860150e-06 {vddd*0.3} 3.860200e-06 {vddd*0.4} 3.860250e-06 {vddd*0.5} 3.860300e-06 {vddd*0.6} 3.860350e-06 {vddd*0.7} 3.860400e-06 {vddd*0.8} 3.860450e-06 {vddd*0.9} 3.860500e-06 {vddd*1.0} 3.865000e-06 {vddd} 3.865050e-06 {vddd*0.9} 3.865100e-06 {vddd*0.8} 3.865150e-06 {vddd*0.7} 3.865200e-06 {vddd*0.6} 3.865250e-06 {vddd*0.5} 3.865300e-06 {vddd*0.4} 3.865350e-06 {vddd*0.3} 3.865400e-06 {vddd*0.2} 3.865450e-06 {vddd*0.1} 3.865500e-06 {vddd*0.0} 3.870000e-06 0 3.870050e-06 {vddd*0.1} 3.870100e-06 {vddd*0.2} 3.870150e-06 {vddd*0.3} 3.870200e-06 {vddd*0.4} 3.870250e-06 {vddd*0.5} 3.870300e-06 {vddd*0.6} 3.870350e-06 {vddd*0.7} 3.870400e-06 {vddd*0.8} 3.870450e-06 {vddd*0.9} 3.870500e-06 {vddd*1.0} 3.875000e-06 {vddd} 3.875050e-06 {vddd*0.9} 3.875100e-06 {vddd*0.8} 3.875150e-06 {vddd*0.7} 3.875200e-06 {vddd*0.6} 3.875250e-06 {vddd*0.5} 3.875300e-06 {vddd*0.4} 3.875350e-06 {vddd*0.3} 3.875400e-06 {vddd*0.2} 3.875450e-06 {vddd*0.1} 3.875500e-06 {vddd*0.0} 3.880000e-06 0 3.880050e-06 {vddd*0.1} 3.880100e-06 {vddd*0.2} 3.880150e-06 {vddd*0.3} 3.880200e-06 {vddd*0.4} 3.880250e-06 {vddd*0.5} 3.880300e-06 {vddd*0.6} 3.880350e-06 {vddd*0.7} 3.880400e-06 {vddd*0.8} 3.880450e-06 {vddd*0.9} 3.880500e-06 {vddd*1.0} 3.885000e-06 {vddd} 3.885050e-06 {vddd*0.9} 3.885100e-06 {vddd*0.8} 3.885150e-06 {vddd*0.7} 3.885200e-06 {vddd*0.6} 3.885250e-06 {vddd*0.5} 3.885300e-06 {vddd*0.4} 3.885350e-06 {vddd*0.3} 3.885400e-06 {vddd*0.2} 3.885450e-06 {vddd*0.1} 3.885500e-06 {vddd*0.0} 3.890000e-06 0 3.890050e-06 {vddd*0.1} 3.890100e-06 {vddd*0.2} 3.890150e-06 {vddd*0.3} 3.890200e-06 {vddd*0.4} 3.890250e-06 {vddd*0.5} 3.890300e-06 {vddd*0.6} 3.890350e-06 {vddd*0.7} 3.890400e-06 {vddd*0.8} 3.890450e-06 {vddd*0.9} 3.890500e-06 {vddd*1.0} 3.895000e-06 {vddd} 3.895050e-06 {vddd*0.9} 3.895100e-06 {vddd*0.8} 3.895150e-06 {vddd*0.7} 3.895200e-06 {vddd*0.6} 3.895250e-06 {vddd*0.5} 3.895300e-06 {vddd*0.4} 3.895350e-06 {vddd*0.3} 3.895400e-06 {vddd*0.2} 3.895450e-06 {vddd*0.1} 3.895500e-06 {vddd*0.0} 3.900000e-06 0 3.900050e-06 {vddd*0.1} 3.900100e-06 {vddd*0.2} 3.900150e-06 {vddd*0.3} 3.900200e-06 {vddd*0.4} 3.900250e-06 {vddd*0.5} 3.900300e-06 {vddd*0.6} 3.900350e-06 {vddd*0.7} 3.900400e-06 {vddd*0.8} 3.900450e-06 {vddd*0.9} 3.900500e-06 {vddd*1.0} 3.905000e-06 {vddd} 3.905050e-06 {vddd*0.9} 3.905100e-06 {vddd*0.8} 3.905150e-06 {vddd*0.7} 3.905200e-06 {vddd*0.6} 3.905250e-06 {vddd*0.5} 3.905300e-06 {vddd*0.4} 3.905350e-06 {vddd*0.3} 3.905400e-06 {vddd*0.2} 3.905450e-06 {vddd*0.1} 3.905500e-06 {vddd*0.0} 3.910000e-06 0 3.910050e-06 {vddd*0.1} 3.910100e-06 {vddd*0.2} 3.910150e-06 {vddd*0.3} 3.910200e-06 {vddd*0.4} 3.910250e-06 {vddd*0.5} 3.910300e-06 {vddd*0.6} 3.910350e-06 {vddd*0.7} 3.910400e-06 {vddd*0.8} 3.910450e-06 {vddd*0.9} 3.910500e-06 {vddd*1.0} 3.915000e-06 {vddd} 3.915050e-06 {vddd*0.9} 3.915100e-06 {vddd*0.8} 3.915150e-06 {vddd*0.7} 3.915200e-06 {vddd*0.6} 3.915250e-06 {vddd*0.5} 3.915300e-06 {vddd*0.4} 3.915350e-06 {vddd*0.3} 3.915400e-06 {vddd*0.2} 3.915450e-06 {vddd*0.1} 3.915500e-06 {vddd*0.0} 3.920000e-06 0 3.920050e-06 {vddd*0.1} 3.920100e-06 {vddd*0.2} 3.920150e-06 {vddd*0.3} 3.920200e-06 {vddd*0.4} 3.920250e-06 {vddd*0.5} 3.920300e-06 {vddd*0.6} 3.920350e-06 {vddd*0.7} 3.920400e-06 {vddd*0.8} 3.920450e-06 {vddd*0.9} 3.920500e-06 {vddd*1.0} 3.925000e-06 {vddd} 3.925050e-06 {vddd*0.9} 3.925100e-06 {vddd*0.8} 3.925150e-06 {vddd*0.7} 3.925200e-06 {vddd*0.6} 3.925250e-06 {vddd*0.5} 3.925300e-06 {vddd*0.4} 3.925350e-06 {vddd*0.3} 3.925400e-06 {vddd*0.2} 3.925450e-06 {vddd*0.1} 3.925500e-06 {vddd*0.0} 3.930000e-06 0 3.930050e-06 {vddd*0.1} 3.930100e-06 {vddd*0.2} 3.930150e-06 {vddd*0.3} 3.930200e-06 {vddd*0.4} 3.930250e-06 {vddd*0.5} 3.930300e-06 {vddd*0.6} 3.930350e-06 {vddd*0.7} 3.930400e-06 {vddd*0.8} 3.930450e-06 {vddd*0.9} 3.930500e-06 {vddd*1.0} 3.935000e-06 {vddd} 3.935050e-06 {vddd*0.9} 3.935100e-06 {vddd*0.8} 3.935150e-06 {vddd*0.7} 3.935200e-06 {vddd*0.6} 3.935250e-06 {vddd*0.5} 3.935300e-06 {vddd*0.4} 3.935350e-06 {vddd*0.3} 3.935400e-06 {vddd*0.2} 3.935450e-06 {vddd*0.1} 3.935500e-06 {vddd*0.0} 3.940000e-06 0 3.940050e-06 {vddd*0.1} 3.940100e-06 {vddd*0.2} 3.940150e-06 {vddd*0.3} 3.940200e-06 {vddd*0.4} 3.940250e-06 {vddd*0.5} 3.940300e-06 {vddd*0.6} 3.940350e-06 {vddd*0.7} 3.940400e-06 {vddd*0.8} 3.940450e-06 {vddd*0.9} 3.940500e-06 {vddd*1.0} 3.945000e-06 {vddd} 3.945050e-06 {vddd*0.9} 3.945100e-06 {vddd*0.8} 3.945150e-06 {vddd*0.7} 3.945200e-06 {vddd*0.6} 3.945250e-06 {vddd*0.5} 3.945300e-06 {vddd*0.4} 3.945350e-06 {vddd*0.3} 3.945400e-06 {vddd*0.2} 3.945450e-06 {vddd*0.1} 3.945500e-06 {vddd*0.0} 3.950000e-06 0 3.950050e-06 {vddd*0.1} 3.950100e-06 {vddd*0.2} 3.950150e-06 {vddd*0.3} 3.950200e-06 {vddd*0.4} 3.950250e-06 {vddd*0.5} 3.950300e-06 {vddd*0.6} 3.950350e-06 {vddd*0.7} 3.950400e-06 {vddd*0.8} 3.950450e-06 {vddd*0.9} 3.950500e-06 {vddd*1.0} 3.955000e-06 {vddd} 3.955050e-06 {vddd*0.9} 3.955100e-06 {vddd*0.8} 3.955150e-06 {vddd*0.7} 3.955200e-06 {vddd*0.6} 3.955250e-06 {vddd*0.5} 3.955300e-06 {vddd*0.4} 3.955350e-06 {vddd*0.3} 3.955400e-06 {vddd*0.2} 3.955450e-06 {vddd*0.1} 3.955500e-06 {vddd*0.0} 3.960000e-06 0 3.960050e-06 {vddd*0.1} 3.960100e-06 {vddd*0.2} 3.960150e-06 {vddd*0.3} 3.960200e-06 {vddd*0.4} 3.960250e-06 {vddd*0.5} 3.960300e-06 {vddd*0.6} 3.960350e-06 {vddd*0.7} 3.960400e-06 {vddd*0.8} 3.960450e-06 {vddd*0.9} 3.960500e-06 {vddd*1.0} 3.965000e-06 {vddd} 3.965050e-06 {vddd*0.9} 3.965100e-06 {vddd*0.8} 3.965150e-06 {vddd*0.7} 3.965200e-06 {vddd*0.6} 3.965250e-06 {vddd*0.5} 3.965300e-06 {vddd*0.4} 3.965350e-06 {vddd*0.3} 3.965400e-06 {vddd*0.2} 3.965450e-06 {vddd*0.1} 3.965500e-06 {vddd*0.0} 3.970000e-06 0 3.970050e-06 {vddd*0.1} 3.970100e-06 {vddd*0.2} 3.970150e-06 {vddd*0.3} 3.970200e-06 {vddd*0.4} 3.970250e-06 {vddd*0.5} 3.970300e-06 {vddd*0.6} 3.970350e-06 {vddd*0.7} 3.970400e-06 {vddd*0.8} 3.970450e-06 {vddd*0.9} 3.970500e-06 {vddd*1.0} 3.975000e-06 {vddd} 3.975050e-06 {vddd*0.9} 3.975100e-06 {vddd*0.8} 3.975150e-06 {vddd*0.7} 3.975200e-06 {vddd*0.6} 3.975250e-06 {vddd*0.5} 3.975300e-06 {vddd*0.4} 3.975350e-06 {vddd*0.3} 3.975400e-06 {vddd*0.2} 3.975450e-06 {vddd*0.1} 3.975500e-06 {vddd*0.0} 3.980000e-06 0 3.980050e-06 {vddd*0.1} 3.980100e-06 {vddd*0.2} 3.980150e-06 {vddd*0.3} 3.980200e-06 {vddd*0.4} 3.980250e-06 {vddd*0.5} 3.980300e-06 {vddd*0.6} 3.980350e-06 {vddd*0.7} 3.980400e-06 {vddd*0.8} 3.980450e-06 {vddd*0.9} 3.980500e-06 {vddd*1.0} 3.985000e-06 {vddd} 3.985050e-06 {vddd*0.9} 3.985100e-06 {vddd*0.8} 3.985150e-06 {vddd*0.7} 3.985200e-06 {vddd*0.6} 3.985250e-06 {vddd*0.5} 3.985300e-06 {vddd*0.4} 3.985350e-06 {vddd*0.3} 3.985400e-06 {vddd*0.2} 3.985450e-06 {vddd*0.1} 3.985500e-06 {vddd*0.0} 3.990000e-06 0 3.990050e-06 {vddd*0.1} 3.990100e-06 {vddd*0.2} 3.990150e-06 {vddd*0.3} 3.990200e-06 {vddd*0.4} 3.990250e-06 {vddd*0.5} 3.990300e-06 {vddd*0.6} 3.990350e-06 {vddd*0.7} 3.990400e-06 {vddd*0.8} 3.990450e-06 {vddd*0.9} 3.990500e-06 {vddd*1.0} 3.995000e-06 {vddd} 3.995050e-06 {vddd*0.9} 3.995100e-06 {vddd*0.8} 3.995150e-06 {vddd*0.7} 3.995200e-06 {vddd*0.6} 3.995250e-06 {vddd*0.5} 3.995300e-06 {vddd*0.4} 3.995350e-06 {vddd*0.3} 3.995400e-06 {vddd*0.2} 3.995450e-06 {vddd*0.1} 3.995500e-06 {vddd*0.0})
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

* The options of the transfer bench. At reltol=1e-4 the run took 17 minutes on one thread, and
* with these 12.5 minutes, for a power 0.03% lower. reltol=1e-3 alone stopped at 0.48 us.
.option reltol=1e-3 maxord=2 gminsteps=100 klu
.save v(vdd_source) v(vddd_source) i(vdd) i(vddd) v(busy) i(vsense_logic)
.save i(v.xchannel.vsense_bias) i(v.xchannel.vsense_input) i(v.xchannel.vsense_shaper) i(v.xchannel.vsense_pdh) i(v.xchannel.vsense_ramp) i(v.xchannel.vsense_comparator) i(v.xchannel.vsense_comparator_logic) i(v.xchannel.vsense_trigger) i(v.xchannel.vsense_trigger_logic) i(v.xchannel.vsense_injector) i(v.xchannel.vsense_up) i(v.xchannel.vsense_up_logic)
.tran 1n 4u 0 5n
* armed from about 3.76 us on
.meas tran armed_at when v(busy)={vddd/2} fall=last
.meas tran vdd_mw avg par('-v(vdd_source)*i(vdd)*1000') from=3.8u to=4u
.meas tran vddd_mw avg par('-v(vddd_source)*i(vddd)*1000') from=3.8u to=4u
.meas tran power_mw param='vdd_mw + vddd_mw'

* each block's share: its supply currents through the channel's sense sources, and the sequencer's
.meas tran bias_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_bias))*1000') from=3.8u to=4u
.meas tran input_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_input))*1000') from=3.8u to=4u
.meas tran shaper_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_shaper))*1000') from=3.8u to=4u
.meas tran pdh_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_pdh))*1000') from=3.8u to=4u
.meas tran ramp_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_ramp))*1000') from=3.8u to=4u
.meas tran comparator_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_comparator) + v(vddd_source)*i(v.xchannel.vsense_comparator_logic))*1000') from=3.8u to=4u
.meas tran trigger_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_trigger) + v(vddd_source)*i(v.xchannel.vsense_trigger_logic))*1000') from=3.8u to=4u
.meas tran injector_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_injector))*1000') from=3.8u to=4u
.meas tran level_up_mw avg par('(v(vdd_source)*i(v.xchannel.vsense_up) + v(vddd_source)*i(v.xchannel.vsense_up_logic))*1000') from=3.8u to=4u
.meas tran logic_mw avg par('v(vddd_source)*i(vsense_logic)*1000') from=3.8u to=4u
.end
