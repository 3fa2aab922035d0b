// The sequencer and its outputs, for every bench of the logic. The bench declares and drives
// CLK, RST_N, MODE, EXT_TRIG, TRIG, CMP and OVER before it includes this file.
logic tot, busy, ovf, pdh_reset, pdh_read, ramp_run, trig_az, inj;

// every output, in the order that failures print them
logic [7:0] outputs;
assign outputs = {tot, busy, ovf, pdh_reset, pdh_read, ramp_run, trig_az, inj};

shine_fsm dut (.*);
