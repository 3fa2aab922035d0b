`timescale 1ns / 1ps

// Reset test: every input is unknown until RST_N falls, and no output may be unknown from then on
module reset_test;

  logic clk, rst_n, ext_trig, trig, cmp, over;
  logic [1:0] mode;
  logic tot, busy, ovf, pdh_reset, pdh_read, ramp_run, trig_az, inj;
  logic [7:0] outputs;
  logic [7:0] unknown_seen = '0;
  bit watching = 1'b0;
  bit clock_on = 1'b0;

  shine_fsm dut (
      .clk(clk),
      .rst_n(rst_n),
      .mode(mode),
      .ext_trig(ext_trig),
      .trig(trig),
      .cmp(cmp),
      .over(over),
      .tot(tot),
      .busy(busy),
      .ovf(ovf),
      .pdh_reset(pdh_reset),
      .pdh_read(pdh_read),
      .ramp_run(ramp_run),
      .trig_az(trig_az),
      .inj(inj)
  );

  assign outputs = {tot, busy, ovf, pdh_reset, pdh_read, ramp_run, trig_az, inj};

  // bit by bit, since Icarus's $isunknown misreads some vectors
  task automatic sample();
    if (watching)
      for (int i = 0; i < 8; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
  endtask

  // 1 ps after a change, so that an output's update within the time step is not counted
  always @(outputs) #0.001 sample();
  always @(negedge clk) sample();

  always begin
    wait (clock_on);
    clk = 1'b0;
    #5 clk = 1'b1;
    #5;
  end

  task automatic cycles_wait(int count);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    int count;
    string names[8];
    names = '{"INJ", "TRIG_AZ", "RAMP_RUN", "PDH_READ", "PDH_RESET", "OVF", "BUSY", "TOT"};
    {clk, rst_n, ext_trig, trig, cmp, over, mode} = 'x;
    #100;

    // reset while the inputs and the clock are still unknown
    rst_n = 1'b0;
    watching = 1'b1;
    #1 sample();
    #50;
    {ext_trig, trig, cmp, over, mode} = '0;
    clock_on = 1'b1;
    cycles_wait(5);
    rst_n = 1'b1;

    // power-up sequence, idle refresh, then an event on each trigger
    cycles_wait(1100);
    mode = 2'd1;
    cycles_wait(5);
    ext_trig = 1'b1;
    cmp = 1'b1;
    cycles_wait(40);
    ext_trig = 1'b0;
    cmp = 1'b0;
    cycles_wait(80);
    mode = 2'd0;
    cycles_wait(5);
    trig = 1'b1;
    cmp = 1'b1;
    cycles_wait(40);
    trig = 1'b0;
    cmp = 1'b0;
    cycles_wait(200);

    count = 0;
    for (int i = 0; i < 8; i++)
      if (unknown_seen[i]) begin
        count++;
        $display("unknown after reset: %s", names[i]);
      end
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
