`timescale 1ns / 1ps

// Behavioural analog channel for the logic testbench. Amplitudes are peak input current in mA.
// SH is a CR-RC pulse that peaks 48 ns after its start, HOLD follows SH's peak while the
// peak detector tracks, and the ramp crosses HOLD after a pedestal plus a time linear in HOLD.
// CMP is low while the ramp is held and rises a start-up delay after RAMP_RUN, as the
// comparator does when the ramp starts. TRIG is random while the auto-zero runs.
module channel_model (
    input  logic pdh_reset,
    input  logic pdh_read,
    input  logic ramp_run,
    input  logic trig_az,
    input  logic inj,
    output logic trig,
    output logic cmp,
    output logic over
);

  // front end
  real peaking_ns = 48.0;
  real threshold_ma = 0.1;  // 8 mV at 80 mV/mA
  real linear_top_ma = 30.0;  // OVER above this HOLD
  real clip_ma = 33.0;  // SH at the rail

  // ramp and comparator: 60 mV below the baseline, 1.38 V/us
  real pedestal_ns = 43.5;
  real slope_ns_per_ma = 58.0;
  real cmp_delay_ns = 5.0;
  real cmp_start_ns = 2.0;  // CMP rises this long after RAMP_RUN
  real cmp_glitch_ns = 3.0;  // shortest CMP pulse when HOLD lies below the ramp's start
  bit  ramp_stuck = 0;  // ramp never reaches HOLD
  bit  hold_below_ramp = 0;  // HOLD under VRS, as with a peak detector that has not settled

  // TRIG stays high this long after the auto-zero ends
  real settle_tail_ns = 12.0;

  // injection: 30 pC gives 0.74 mA; the input needs 700 ns after INJ falls
  real inject_ma = 0.74;
  real recovery_ns = 700.0;

  // faults of the sequence that the model sees
  int  autozero_in_recovery = 0;
  int  autozero_off_baseline = 0;

  localparam int MAX_PULSES = 1024;
  real pulse_start[MAX_PULSES];
  real pulse_amplitude[MAX_PULSES];
  int  pulses = 0;

  real hold = 0.0;
  real sh = 0.0;
  real baseline = 0.0;
  real recover_until = -1.0;
  real autozero_end = -1.0e9;
  integer seed = 17;

  function automatic real shape(real elapsed);
    real x;
    if (elapsed <= 0.0) return 0.0;
    x = elapsed / peaking_ns;
    return x * $exp(1.0 - x);
  endfunction

  function automatic real sh_at(real now);
    real total = 0.0;
    for (int i = 0; i < pulses; i++)
      if (now - pulse_start[i] < 5000.0) total += pulse_amplitude[i] * shape(now - pulse_start[i]);
    return (total > clip_ma) ? clip_ma : total;
  endfunction

  task automatic add_pulse(real amplitude);
    if (pulses < MAX_PULSES) begin
      pulse_start[pulses] = $realtime;
      pulse_amplitude[pulses] = amplitude;
      pulses++;
    end else $fatal(1, "channel_model: more than %0d pulses", MAX_PULSES);
  endtask

  // the ramp's crossing after RAMP_RUN rises, from the held value
  function automatic real crossing_ns(real held);
    real held_clipped = (held > clip_ma) ? clip_ma : held;
    real crossing = pedestal_ns + slope_ns_per_ma * held_clipped + cmp_delay_ns;
    return (crossing < cmp_start_ns + cmp_glitch_ns) ? cmp_start_ns + cmp_glitch_ns : crossing;
  endfunction

  // front end, peak detector and trigger on a 1 ns grid, off the clock's edges
  initial begin
    trig = 1'b0;
    over = 1'b0;
    #0.25;
    forever begin
      sh = sh_at($realtime);
      if (pdh_reset) hold = -10.0;
      else if (!pdh_read) hold = (sh > hold) ? sh : hold;
      over = hold > linear_top_ma;

      if (trig_az) begin
        baseline = sh;
        trig = $random(seed) & 1;
      end else if ($realtime - autozero_end < settle_tail_ns) trig = 1'b1;
      else trig = (sh - baseline) > threshold_ma;
      #1.0;
    end
  end

  always @(negedge trig_az) begin
    autozero_end = $realtime;
    if (sh > threshold_ma / 2.0 || sh < -threshold_ma / 2.0) autozero_off_baseline++;
  end

  always @(posedge trig_az) if ($realtime < recover_until) autozero_in_recovery++;

  // injector: a pulse of the sensor's shape on INJ's rise, its negative on the fall
  // only 0 to 1 and 1 to 0, not the unknown INJ before reset
  logic inj_before = 1'b0;
  always @(inj) begin
    if (inj === 1'b1 && inj_before === 1'b0) add_pulse(inject_ma);
    if (inj === 1'b0 && inj_before === 1'b1) begin
      add_pulse(-inject_ma);
      recover_until = $realtime + recovery_ns;
    end
    inj_before = inj;
  end

  // comparator
  initial begin
    real fall_after;
    cmp = 1'b0;
    forever begin
      @(posedge ramp_run);
      fall_after = hold_below_ramp ? cmp_start_ns + cmp_glitch_ns : crossing_ns(hold);
      fork
        begin
          #(cmp_start_ns) cmp = 1'b1;
          if (!ramp_stuck) #(fall_after - cmp_start_ns) cmp = 1'b0;
          @(negedge ramp_run);
        end
        @(negedge ramp_run);
      join_any
      disable fork;
      cmp = 1'b0;
    end
  end

endmodule
