`timescale 1ns / 1ps

// Reset test: every input is unknown until RST_N falls, and no output may be unknown from then on
module reset_test;

  logic clk, rst_n, ext_trig, trig, cmp, over;
  logic [1:0] mode;
  logic [7:0] unknown_seen = '0;
  bit watching = 1'b0;
  bit clock_on = 1'b0;

  `include "shine_ports.svh"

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

  // a 40-cycle trigger on EXT_TRIG or TRIG, with CMP high as long, five cycles after MODE
  task automatic event_on(logic [1:0] value, bit external);
    mode = value;
    cycles_wait(5);
    if (external) ext_trig = 1'b1;
    else trig = 1'b1;
    cmp = 1'b1;
    cycles_wait(40);
    {ext_trig, trig, cmp} = '0;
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
    event_on(dut.MODE_EXTERNAL, 1'b1);
    cycles_wait(80);
    event_on(dut.MODE_SELF, 1'b0);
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
