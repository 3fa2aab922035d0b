// FSM with one input and one output vector for ngspice's d_cosim, which
// reorders separate ports. d_cosim takes a vector's nodes from its highest
// bit down, so the deck lists them in the order of the bits below, from 7.
module shine_cosim (
    input  wire [7:0] din,
    output wire [7:0] dout
);

  shine_fsm fsm (
      .clk      (din[7]),
      .rst_n    (din[6]),
      .trig     (din[5]),
      .cmp      (din[4]),
      .over     (din[3]),
      .mode     (din[2:1]),
      .ext_trig (din[0]),
      .tot      (dout[7]),
      .busy     (dout[6]),
      .ovf      (dout[5]),
      .pdh_reset(dout[4]),
      .pdh_read (dout[3]),
      .ramp_run (dout[2]),
      .trig_az  (dout[1]),
      .inj      (dout[0])
  );

endmodule
