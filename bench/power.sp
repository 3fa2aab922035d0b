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
* The clock's edges are listed in four 125 ps steps, written by tools/clock_pwl.py. Listed edges
* reach the end; the same clock as a repeating pwl stopped at 3.47 us and as a smooth tanh at
* 3.45 us (doc/design_failures.md, Timestep in the power run). Ten 50 ps steps read 4.484 mW
* in 996 CPU-seconds and four 125 ps steps 4.487 mW in 639 s (hand runs at typical on KLU).
Vclk clk_source 0 pwl(0 0 3.400000e-06 {vddd*0.00} 3.400125e-06 {vddd*0.25} 3.400250e-06 {vddd*0.50} 3.400375e-06 {vddd*0.75} 3.400500e-06 {vddd*1.00} 3.405000e-06 {vddd*1.00} 3.405125e-06 {vddd*0.75} 3.405250e-06 {vddd*0.50} 3.405375e-06 {vddd*0.25} 3.405500e-06 {vddd*0.00} 3.410000e-06 {vddd*0.00} 3.410125e-06 {vddd*0.25} 3.410250e-06 {vddd*0.50} 3.410375e-06 {vddd*0.75} 3.410500e-06 {vddd*1.00} 3.415000e-06 {vddd*1.00} 3.415125e-06 {vddd*0.75} 3.415250e-06 {vddd*0.50} 3.415375e-06 {vddd*0.25} 3.415500e-06 {vddd*0.00} 3.420000e-06 {vddd*0.00} 3.420125e-06 {vddd*0.25} 3.420250e-06 {vddd*0.50} 3.420375e-06 {vddd*0.75} 3.420500e-06 {vddd*1.00} 3.425000e-06 {vddd*1.00} 3.425125e-06 {vddd*0.75} 3.425250e-06 {vddd*0.50} 3.425375e-06 {vddd*0.25} 3.425500e-06 {vddd*0.00} 3.430000e-06 {vddd*0.00} 3.430125e-06 {vddd*0.25} 3.430250e-06 {vddd*0.50} 3.430375e-06 {vddd*0.75} 3.430500e-06 {vddd*1.00} 3.435000e-06 {vddd*1.00} 3.435125e-06 {vddd*0.75} 3.435250e-06 {vddd*0.50} 3.435375e-06 {vddd*0.25} 3.435500e-06 {vddd*0.00} 3.440000e-06 {vddd*0.00} 3.440125e-06 {vddd*0.25} 3.440250e-06 {vddd*0.50} 3.440375e-06 {vddd*0.75} 3.440500e-06 {vddd*1.00} 3.445000e-06 {vddd*1.00} 3.445125e-06 {vddd*0.75} 3.445250e-06 {vddd*0.50} 3.445375e-06 {vddd*0.25} 3.445500e-06 {vddd*0.00} 3.450000e-06 {vddd*0.00} 3.450125e-06 {vddd*0.25} 3.450250e-06 {vddd*0.50} 3.450375e-06 {vddd*0.75} 3.450500e-06 {vddd*1.00} 3.455000e-06 {vddd*1.00} 3.455125e-06 {vddd*0.75} 3.455250e-06 {vddd*0.50} 3.455375e-06 {vddd*0.25} 3.455500e-06 {vddd*0.00} 3.460000e-06 {vddd*0.00} 3.460125e-06 {vddd*0.25} 3.460250e-06 {vddd*0.50} 3.460375e-06 {vddd*0.75} 3.460500e-06 {vddd*1.00} 3.465000e-06 {vddd*1.00} 3.465125e-06 {vddd*0.75} 3.465250e-06 {vddd*0.50} 3.465375e-06 {vddd*0.25} 3.465500e-06 {vddd*0.00} 3.470000e-06 {vddd*0.00} 3.470125e-06 {vddd*0.25} 3.470250e-06 {vddd*0.50} 3.470375e-06 {vddd*0.75} 3.470500e-06 {vddd*1.00} 3.475000e-06 {vddd*1.00} 3.475125e-06 {vddd*0.75} 3.475250e-06 {vddd*0.50} 3.475375e-06 {vddd*0.25} 3.475500e-06 {vddd*0.00} 3.480000e-06 {vddd*0.00} 3.480125e-06 {vddd*0.25} 3.480250e-06 {vddd*0.50} 3.480375e-06 {vddd*0.75} 3.480500e-06 {vddd*1.00} 3.485000e-06 {vddd*1.00} 3.485125e-06 {vddd*0.75} 3.485250e-06 {vddd*0.50} 3.485375e-06 {vddd*0.25} 3.485500e-06 {vddd*0.00} 3.490000e-06 {vddd*0.00} 3.490125e-06 {vddd*0.25} 3.490250e-06 {vddd*0.50} 3.490375e-06 {vddd*0.75} 3.490500e-06 {vddd*1.00} 3.495000e-06 {vddd*1.00} 3.495125e-06 {vddd*0.75} 3.495250e-06 {vddd*0.50} 3.495375e-06 {vddd*0.25} 3.495500e-06 {vddd*0.00} 3.500000e-06 {vddd*0.00} 3.500125e-06 {vddd*0.25} 3.500250e-06 {vddd*0.50} 3.500375e-06 {vddd*0.75} 3.500500e-06 {vddd*1.00} 3.505000e-06 {vddd*1.00} 3.505125e-06 {vddd*0.75} 3.505250e-06 {vddd*0.50} 3.505375e-06 {vddd*0.25} 3.505500e-06 {vddd*0.00} 3.510000e-06 {vddd*0.00} 3.510125e-06 {vddd*0.25} 3.510250e-06 {vddd*0.50} 3.510375e-06 {vddd*0.75} 3.510500e-06 {vddd*1.00} 3.515000e-06 {vddd*1.00} 3.515125e-06 {vddd*0.75} 3.515250e-06 {vddd*0.50} 3.515375e-06 {vddd*0.25} 3.515500e-06 {vddd*0.00} 3.520000e-06 {vddd*0.00} 3.520125e-06 {vddd*0.25} 3.520250e-06 {vddd*0.50} 3.520375e-06 {vddd*0.75} 3.520500e-06 {vddd*1.00} 3.525000e-06 {vddd*1.00} 3.525125e-06 {vddd*0.75} 3.525250e-06 {vddd*0.50} 3.525375e-06 {vddd*0.25} 3.525500e-06 {vddd*0.00} 3.530000e-06 {vddd*0.00} 3.530125e-06 {vddd*0.25} 3.530250e-06 {vddd*0.50} 3.530375e-06 {vddd*0.75} 3.530500e-06 {vddd*1.00} 3.535000e-06 {vddd*1.00} 3.535125e-06 {vddd*0.75} 3.535250e-06 {vddd*0.50} 3.535375e-06 {vddd*0.25} 3.535500e-06 {vddd*0.00} 3.540000e-06 {vddd*0.00} 3.540125e-06 {vddd*0.25} 3.540250e-06 {vddd*0.50} 3.540375e-06 {vddd*0.75} 3.540500e-06 {vddd*1.00} 3.545000e-06 {vddd*1.00} 3.545125e-06 {vddd*0.75} 3.545250e-06 {vddd*0.50} 3.545375e-06 {vddd*0.25} 3.545500e-06 {vddd*0.00} 3.550000e-06 {vddd*0.00} 3.550125e-06 {vddd*0.25} 3.550250e-06 {vddd*0.50} 3.550375e-06 {vddd*0.75} 3.550500e-06 {vddd*1.00} 3.555000e-06 {vddd*1.00} 3.555125e-06 {vddd*0.75} 3.555250e-06 {vddd*0.50} 3.555375e-06 {vddd*0.25} 3.555500e-06 {vddd*0.00} 3.560000e-06 {vddd*0.00} 3.560125e-06 {vddd*0.25} 3.560250e-06 {vddd*0.50} 3.560375e-06 {vddd*0.75} 3.560500e-06 {vddd*1.00} 3.565000e-06 {vddd*1.00} 3.565125e-06 {vddd*0.75} 3.565250e-06 {vddd*0.50} 3.565375e-06 {vddd*0.25} 3.565500e-06 {vddd*0.00} 3.570000e-06 {vddd*0.00} 3.570125e-06 {vddd*0.25} 3.570250e-06 {vddd*0.50} 3.570375e-06 {vddd*0.75} 3.570500e-06 {vddd*1.00} 3.575000e-06 {vddd*1.00} 3.575125e-06 {vddd*0.75} 3.575250e-06 {vddd*0.50} 3.575375e-06 {vddd*0.25} 3.575500e-06 {vddd*0.00} 3.580000e-06 {vddd*0.00} 3.580125e-06 {vddd*0.25} 3.580250e-06 {vddd*0.50} 3.580375e-06 {vddd*0.75} 3.580500e-06 {vddd*1.00} 3.585000e-06 {vddd*1.00} 3.585125e-06 {vddd*0.75} 3.585250e-06 {vddd*0.50} 3.585375e-06 {vddd*0.25} 3.585500e-06 {vddd*0.00} 3.590000e-06 {vddd*0.00} 3.590125e-06 {vddd*0.25} 3.590250e-06 {vddd*0.50} 3.590375e-06 {vddd*0.75} 3.590500e-06 {vddd*1.00} 3.595000e-06 {vddd*1.00} 3.595125e-06 {vddd*0.75} 3.595250e-06 {vddd*0.50} 3.595375e-06 {vddd*0.25} 3.595500e-06 {vddd*0.00} 3.600000e-06 {vddd*0.00} 3.600125e-06 {vddd*0.25} 3.600250e-06 {vddd*0.50} 3.600375e-06 {vddd*0.75} 3.600500e-06 {vddd*1.00} 3.605000e-06 {vddd*1.00} 3.605125e-06 {vddd*0.75} 3.605250e-06 {vddd*0.50} 3.605375e-06 {vddd*0.25} 3.605500e-06 {vddd*0.00} 3.610000e-06 {vddd*0.00} 3.610125e-06 {vddd*0.25} 3.610250e-06 {vddd*0.50} 3.610375e-06 {vddd*0.75} 3.610500e-06 {vddd*1.00} 3.615000e-06 {vddd*1.00} 3.615125e-06 {vddd*0.75} 3.615250e-06 {vddd*0.50} 3.615375e-06 {vddd*0.25} 3.615500e-06 {vddd*0.00} 3.620000e-06 {vddd*0.00} 3.620125e-06 {vddd*0.25} 3.620250e-06 {vddd*0.50} 3.620375e-06 {vddd*0.75} 3.620500e-06 {vddd*1.00} 3.625000e-06 {vddd*1.00} 3.625125e-06 {vddd*0.75} 3.625250e-06 {vddd*0.50} 3.625375e-06 {vddd*0.25} 3.625500e-06 {vddd*0.00} 3.630000e-06 {vddd*0.00} 3.630125e-06 {vddd*0.25} 3.630250e-06 {vddd*0.50} 3.630375e-06 {vddd*0.75} 3.630500e-06 {vddd*1.00} 3.635000e-06 {vddd*1.00} 3.635125e-06 {vddd*0.75} 3.635250e-06 {vddd*0.50} 3.635375e-06 {vddd*0.25} 3.635500e-06 {vddd*0.00} 3.640000e-06 {vddd*0.00} 3.640125e-06 {vddd*0.25} 3.640250e-06 {vddd*0.50} 3.640375e-06 {vddd*0.75} 3.640500e-06 {vddd*1.00} 3.645000e-06 {vddd*1.00} 3.645125e-06 {vddd*0.75} 3.645250e-06 {vddd*0.50} 3.645375e-06 {vddd*0.25} 3.645500e-06 {vddd*0.00} 3.650000e-06 {vddd*0.00} 3.650125e-06 {vddd*0.25} 3.650250e-06 {vddd*0.50} 3.650375e-06 {vddd*0.75} 3.650500e-06 {vddd*1.00} 3.655000e-06 {vddd*1.00} 3.655125e-06 {vddd*0.75} 3.655250e-06 {vddd*0.50} 3.655375e-06 {vddd*0.25} 3.655500e-06 {vddd*0.00} 3.660000e-06 {vddd*0.00} 3.660125e-06 {vddd*0.25} 3.660250e-06 {vddd*0.50} 3.660375e-06 {vddd*0.75} 3.660500e-06 {vddd*1.00} 3.665000e-06 {vddd*1.00} 3.665125e-06 {vddd*0.75} 3.665250e-06 {vddd*0.50} 3.665375e-06 {vddd*0.25} 3.665500e-06 {vddd*0.00} 3.670000e-06 {vddd*0.00} 3.670125e-06 {vddd*0.25} 3.670250e-06 {vddd*0.50} 3.670375e-06 {vddd*0.75} 3.670500e-06 {vddd*1.00} 3.675000e-06 {vddd*1.00} 3.675125e-06 {vddd*0.75} 3.675250e-06 {vddd*0.50} 3.675375e-06 {vddd*0.25} 3.675500e-06 {vddd*0.00} 3.680000e-06 {vddd*0.00} 3.680125e-06 {vddd*0.25} 3.680250e-06 {vddd*0.50} 3.680375e-06 {vddd*0.75} 3.680500e-06 {vddd*1.00} 3.685000e-06 {vddd*1.00} 3.685125e-06 {vddd*0.75} 3.685250e-06 {vddd*0.50} 3.685375e-06 {vddd*0.25} 3.685500e-06 {vddd*0.00} 3.690000e-06 {vddd*0.00} 3.690125e-06 {vddd*0.25} 3.690250e-06 {vddd*0.50} 3.690375e-06 {vddd*0.75} 3.690500e-06 {vddd*1.00} 3.695000e-06 {vddd*1.00} 3.695125e-06 {vddd*0.75} 3.695250e-06 {vddd*0.50} 3.695375e-06 {vddd*0.25} 3.695500e-06 {vddd*0.00} 3.700000e-06 {vddd*0.00} 3.700125e-06 {vddd*0.25} 3.700250e-06 {vddd*0.50} 3.700375e-06 {vddd*0.75} 3.700500e-06 {vddd*1.00} 3.705000e-06 {vddd*1.00} 3.705125e-06 {vddd*0.75} 3.705250e-06 {vddd*0.50} 3.705375e-06 {vddd*0.25} 3.705500e-06 {vddd*0.00} 3.710000e-06 {vddd*0.00} 3.710125e-06 {vddd*0.25} 3.710250e-06 {vddd*0.50} 3.710375e-06 {vddd*0.75} 3.710500e-06 {vddd*1.00} 3.715000e-06 {vddd*1.00} 3.715125e-06 {vddd*0.75} 3.715250e-06 {vddd*0.50} 3.715375e-06 {vddd*0.25} 3.715500e-06 {vddd*0.00} 3.720000e-06 {vddd*0.00} 3.720125e-06 {vddd*0.25} 3.720250e-06 {vddd*0.50} 3.720375e-06 {vddd*0.75} 3.720500e-06 {vddd*1.00} 3.725000e-06 {vddd*1.00} 3.725125e-06 {vddd*0.75} 3.725250e-06 {vddd*0.50} 3.725375e-06 {vddd*0.25} 3.725500e-06 {vddd*0.00} 3.730000e-06 {vddd*0.00} 3.730125e-06 {vddd*0.25} 3.730250e-06 {vddd*0.50} 3.730375e-06 {vddd*0.75} 3.730500e-06 {vddd*1.00} 3.735000e-06 {vddd*1.00} 3.735125e-06 {vddd*0.75} 3.735250e-06 {vddd*0.50} 3.735375e-06 {vddd*0.25} 3.735500e-06 {vddd*0.00} 3.740000e-06 {vddd*0.00} 3.740125e-06 {vddd*0.25} 3.740250e-06 {vddd*0.50} 3.740375e-06 {vddd*0.75} 3.740500e-06 {vddd*1.00} 3.745000e-06 {vddd*1.00} 3.745125e-06 {vddd*0.75} 3.745250e-06 {vddd*0.50} 3.745375e-06 {vddd*0.25} 3.745500e-06 {vddd*0.00} 3.750000e-06 {vddd*0.00} 3.750125e-06 {vddd*0.25} 3.750250e-06 {vddd*0.50} 3.750375e-06 {vddd*0.75} 3.750500e-06 {vddd*1.00} 3.755000e-06 {vddd*1.00} 3.755125e-06 {vddd*0.75} 3.755250e-06 {vddd*0.50} 3.755375e-06 {vddd*0.25} 3.755500e-06 {vddd*0.00} 3.760000e-06 {vddd*0.00} 3.760125e-06 {vddd*0.25} 3.760250e-06 {vddd*0.50} 3.760375e-06 {vddd*0.75} 3.760500e-06 {vddd*1.00} 3.765000e-06 {vddd*1.00} 3.765125e-06 {vddd*0.75} 3.765250e-06 {vddd*0.50} 3.765375e-06 {vddd*0.25} 3.765500e-06 {vddd*0.00} 3.770000e-06 {vddd*0.00} 3.770125e-06 {vddd*0.25} 3.770250e-06 {vddd*0.50} 3.770375e-06 {vddd*0.75} 3.770500e-06 {vddd*1.00} 3.775000e-06 {vddd*1.00} 3.775125e-06 {vddd*0.75} 3.775250e-06 {vddd*0.50} 3.775375e-06 {vddd*0.25} 3.775500e-06 {vddd*0.00} 3.780000e-06 {vddd*0.00} 3.780125e-06 {vddd*0.25} 3.780250e-06 {vddd*0.50} 3.780375e-06 {vddd*0.75} 3.780500e-06 {vddd*1.00} 3.785000e-06 {vddd*1.00} 3.785125e-06 {vddd*0.75} 3.785250e-06 {vddd*0.50} 3.785375e-06 {vddd*0.25} 3.785500e-06 {vddd*0.00} 3.790000e-06 {vddd*0.00} 3.790125e-06 {vddd*0.25} 3.790250e-06 {vddd*0.50} 3.790375e-06 {vddd*0.75} 3.790500e-06 {vddd*1.00} 3.795000e-06 {vddd*1.00} 3.795125e-06 {vddd*0.75} 3.795250e-06 {vddd*0.50} 3.795375e-06 {vddd*0.25} 3.795500e-06 {vddd*0.00} 3.800000e-06 {vddd*0.00} 3.800125e-06 {vddd*0.25} 3.800250e-06 {vddd*0.50} 3.800375e-06 {vddd*0.75} 3.800500e-06 {vddd*1.00} 3.805000e-06 {vddd*1.00} 3.805125e-06 {vddd*0.75} 3.805250e-06 {vddd*0.50} 3.805375e-06 {vddd*0.25} 3.805500e-06 {vddd*0.00} 3.810000e-06 {vddd*0.00} 3.810125e-06 {vddd*0.25} 3.810250e-06 {vddd*0.50} 3.810375e-06 {vddd*0.75} 3.810500e-06 {vddd*1.00} 3.815000e-06 {vddd*1.00} 3.815125e-06 {vddd*0.75} 3.815250e-06 {vddd*0.50} 3.815375e-06 {vddd*0.25} 3.815500e-06 {vddd*0.00} 3.820000e-06 {vddd*0.00} 3.820125e-06 {vddd*0.25} 3.820250e-06 {vddd*0.50} 3.820375e-06 {vddd*0.75} 3.820500e-06 {vddd*1.00} 3.825000e-06 {vddd*1.00} 3.825125e-06 {vddd*0.75} 3.825250e-06 {vddd*0.50} 3.825375e-06 {vddd*0.25} 3.825500e-06 {vddd*0.00} 3.830000e-06 {vddd*0.00} 3.830125e-06 {vddd*0.25} 3.830250e-06 {vddd*0.50} 3.830375e-06 {vddd*0.75} 3.830500e-06 {vddd*1.00} 3.835000e-06 {vddd*1.00} 3.835125e-06 {vddd*0.75} 3.835250e-06 {vddd*0.50} 3.835375e-06 {vddd*0.25} 3.835500e-06 {vddd*0.00} 3.840000e-06 {vddd*0.00} 3.840125e-06 {vddd*0.25} 3.840250e-06 {vddd*0.50} 3.840375e-06 {vddd*0.75} 3.840500e-06 {vddd*1.00} 3.845000e-06 {vddd*1.00} 3.845125e-06 {vddd*0.75} 3.845250e-06 {vddd*0.50} 3.845375e-06 {vddd*0.25} 3.845500e-06 {vddd*0.00} 3.850000e-06 {vddd*0.00} 3.850125e-06 {vddd*0.25} 3.850250e-06 {vddd*0.50} 3.850375e-06 {vddd*0.75} 3.850500e-06 {vddd*1.00} 3.855000e-06 {vddd*1.00} 3.855125e-06 {vddd*0.75} 3.855250e-06 {vddd*0.50} 3.855375e-06 {vddd*0.25} 3.855500e-06 {vddd*0.00} 3.860000e-06 {vddd*0.00} 3.860125e-06 {vddd*0.25} 3.860250e-06 {vddd*0.50} 3.860375e-06 {vddd*0.75} 3.860500e-06 {vddd*1.00} 3.865000e-06 {vddd*1.00} 3.865125e-06 {vddd*0.75} 3.865250e-06 {vddd*0.50} 3.865375e-06 {vddd*0.25} 3.865500e-06 {vddd*0.00} 3.870000e-06 {vddd*0.00} 3.870125e-06 {vddd*0.25} 3.870250e-06 {vddd*0.50} 3.870375e-06 {vddd*0.75} 3.870500e-06 {vddd*1.00} 3.875000e-06 {vddd*1.00} 3.875125e-06 {vddd*0.75} 3.875250e-06 {vddd*0.50} 3.875375e-06 {vddd*0.25} 3.875500e-06 {vddd*0.00} 3.880000e-06 {vddd*0.00} 3.880125e-06 {vddd*0.25} 3.880250e-06 {vddd*0.50} 3.880375e-06 {vddd*0.75} 3.880500e-06 {vddd*1.00} 3.885000e-06 {vddd*1.00} 3.885125e-06 {vddd*0.75} 3.885250e-06 {vddd*0.50} 3.885375e-06 {vddd*0.25} 3.885500e-06 {vddd*0.00} 3.890000e-06 {vddd*0.00} 3.890125e-06 {vddd*0.25} 3.890250e-06 {vddd*0.50} 3.890375e-06 {vddd*0.75} 3.890500e-06 {vddd*1.00} 3.895000e-06 {vddd*1.00} 3.895125e-06 {vddd*0.75} 3.895250e-06 {vddd*0.50} 3.895375e-06 {vddd*0.25} 3.895500e-06 {vddd*0.00} 3.900000e-06 {vddd*0.00} 3.900125e-06 {vddd*0.25} 3.900250e-06 {vddd*0.50} 3.900375e-06 {vddd*0.75} 3.900500e-06 {vddd*1.00} 3.905000e-06 {vddd*1.00} 3.905125e-06 {vddd*0.75} 3.905250e-06 {vddd*0.50} 3.905375e-06 {vddd*0.25} 3.905500e-06 {vddd*0.00} 3.910000e-06 {vddd*0.00} 3.910125e-06 {vddd*0.25} 3.910250e-06 {vddd*0.50} 3.910375e-06 {vddd*0.75} 3.910500e-06 {vddd*1.00} 3.915000e-06 {vddd*1.00} 3.915125e-06 {vddd*0.75} 3.915250e-06 {vddd*0.50} 3.915375e-06 {vddd*0.25} 3.915500e-06 {vddd*0.00} 3.920000e-06 {vddd*0.00} 3.920125e-06 {vddd*0.25} 3.920250e-06 {vddd*0.50} 3.920375e-06 {vddd*0.75} 3.920500e-06 {vddd*1.00} 3.925000e-06 {vddd*1.00} 3.925125e-06 {vddd*0.75} 3.925250e-06 {vddd*0.50} 3.925375e-06 {vddd*0.25} 3.925500e-06 {vddd*0.00} 3.930000e-06 {vddd*0.00} 3.930125e-06 {vddd*0.25} 3.930250e-06 {vddd*0.50} 3.930375e-06 {vddd*0.75} 3.930500e-06 {vddd*1.00} 3.935000e-06 {vddd*1.00} 3.935125e-06 {vddd*0.75} 3.935250e-06 {vddd*0.50} 3.935375e-06 {vddd*0.25} 3.935500e-06 {vddd*0.00} 3.940000e-06 {vddd*0.00} 3.940125e-06 {vddd*0.25} 3.940250e-06 {vddd*0.50} 3.940375e-06 {vddd*0.75} 3.940500e-06 {vddd*1.00} 3.945000e-06 {vddd*1.00} 3.945125e-06 {vddd*0.75} 3.945250e-06 {vddd*0.50} 3.945375e-06 {vddd*0.25} 3.945500e-06 {vddd*0.00} 3.950000e-06 {vddd*0.00} 3.950125e-06 {vddd*0.25} 3.950250e-06 {vddd*0.50} 3.950375e-06 {vddd*0.75} 3.950500e-06 {vddd*1.00} 3.955000e-06 {vddd*1.00} 3.955125e-06 {vddd*0.75} 3.955250e-06 {vddd*0.50} 3.955375e-06 {vddd*0.25} 3.955500e-06 {vddd*0.00} 3.960000e-06 {vddd*0.00} 3.960125e-06 {vddd*0.25} 3.960250e-06 {vddd*0.50} 3.960375e-06 {vddd*0.75} 3.960500e-06 {vddd*1.00} 3.965000e-06 {vddd*1.00} 3.965125e-06 {vddd*0.75} 3.965250e-06 {vddd*0.50} 3.965375e-06 {vddd*0.25} 3.965500e-06 {vddd*0.00} 3.970000e-06 {vddd*0.00} 3.970125e-06 {vddd*0.25} 3.970250e-06 {vddd*0.50} 3.970375e-06 {vddd*0.75} 3.970500e-06 {vddd*1.00} 3.975000e-06 {vddd*1.00} 3.975125e-06 {vddd*0.75} 3.975250e-06 {vddd*0.50} 3.975375e-06 {vddd*0.25} 3.975500e-06 {vddd*0.00} 3.980000e-06 {vddd*0.00} 3.980125e-06 {vddd*0.25} 3.980250e-06 {vddd*0.50} 3.980375e-06 {vddd*0.75} 3.980500e-06 {vddd*1.00} 3.985000e-06 {vddd*1.00} 3.985125e-06 {vddd*0.75} 3.985250e-06 {vddd*0.50} 3.985375e-06 {vddd*0.25} 3.985500e-06 {vddd*0.00} 3.990000e-06 {vddd*0.00} 3.990125e-06 {vddd*0.25} 3.990250e-06 {vddd*0.50} 3.990375e-06 {vddd*0.75} 3.990500e-06 {vddd*1.00} 3.995000e-06 {vddd*1.00} 3.995125e-06 {vddd*0.75} 3.995250e-06 {vddd*0.50} 3.995375e-06 {vddd*0.25} 3.995500e-06 {vddd*0.00})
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
