`timescale 1ns / 1ps

// Self-checking testbench of the sequencer around the behavioural channel. A monitor cuts the
// outputs into busy periods and records each period's phases, edges and TOT pulses; each case
// then checks its periods against the sequence that the architecture gives. Every failed check
// is printed, and the last line is the number of failures.
module shine_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] mode = 2'd0;
  logic ext_trig = 1'b0;
  logic trig, cmp, over;

  `include "shine_ports.svh"

  channel_model channel (.*);

  // 100 MHz, rising edges at 5 + 10k ns
  always #5 clk = ~clk;

  // sequence lengths and MODE codes come from the FSM (dut.DELAY_CYCLES); see check_architecture
  localparam real PERIOD = 10.0;
  localparam logic [1:0] RESERVED = 2'd3;

  // phases as the outputs show them
  localparam int ARMED = 0;
  localparam int DELAY = 1;
  localparam int READ = 2;
  localparam int RAMP = 3;
  localparam int RESET = 4;
  localparam int SETTLE = 5;
  localparam int ILLEGAL = 6;

  function automatic string letter(int value);
    case (value)
      ARMED: return "A";
      DELAY: return "D";
      READ: return "R";
      RAMP: return "P";
      RESET: return "X";
      SETTLE: return "S";
      default: return "?";
    endcase
  endfunction

  int failures = 0;
  int checks = 0;
  int checked_events = 0;
  string case_name = "power-up";

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  task automatic check_cycles(int got, int want, string what);
    check(got == want, $sformatf("%s lasts %0d cycles, expected %0d", what, got, want));
  endtask

  task automatic check_near(real got, real want, real tolerance, string what);
    check(got >= want - tolerance && got <= want + tolerance,
          $sformatf("%s %0.2f ns, expected %0.2f", what, got, want));
  endtask

  task automatic check_within(real got, real low, real high, string what);
    check(got > low && got <= high, $sformatf("%s %0.2f ns, expected over %0.1f and up to %0.1f", what, got, low, high));
  endtask

  function automatic int phase_now();
    if (!busy) return (pdh_reset | pdh_read | ramp_run | trig_az | inj | tot) ? ILLEGAL : ARMED;
    case ({pdh_reset, pdh_read, ramp_run, trig_az})
      4'b0000: return DELAY;
      4'b0100: return READ;
      4'b0110: return RAMP;
      4'b1000: return RESET;
      4'b0001: return SETTLE;
      default: return ILLEGAL;
    endcase
  endfunction

  // busy periods, from BUSY's rise to the return to ARMED
  localparam int MAX_RECORDS = 512;
  int    records = 0;
  string path[MAX_RECORDS];
  int    cycles[MAX_RECORDS][7];
  bit    ovf_first[MAX_RECORDS][7];
  bit    ovf_last[MAX_RECORDS][7];
  bit    done[MAX_RECORDS];
  real   start[MAX_RECORDS];
  real   finish[MAX_RECORDS];
  int    tot_pulses[MAX_RECORDS];
  real   tot_rise[MAX_RECORDS];
  real   tot_width[MAX_RECORDS];
  int    inj_pulses[MAX_RECORDS];
  real   inj_rise[MAX_RECORDS];
  real   inj_fall[MAX_RECORDS];
  real   ramp_rise[MAX_RECORDS];
  real   ramp_fall[MAX_RECORDS];
  real   reset_rise[MAX_RECORDS];
  real   settle_rise[MAX_RECORDS];
  real   cmp_fall[MAX_RECORDS];
  real   trig_fall_before_settle[MAX_RECORDS];

  int  current = -1;
  int  phase = ARMED;
  int  phase_cycles = 0;
  bit  monitor_on = 1'b0;
  real last_trig_fall = -1.0;
  real armed_since = 0.0;
  bit  unknown_before = 1'b0;

  task automatic open_record();
    if (records == MAX_RECORDS) $fatal(1, "more than %0d busy periods", MAX_RECORDS);
    current = records;
    records++;
    path[current] = "";
    done[current] = 1'b0;
    start[current] = $realtime;
    tot_pulses[current] = 0;
    inj_pulses[current] = 0;
    tot_width[current] = -1.0;
    for (int p = 0; p < 7; p++) cycles[current][p] = 0;
  endtask

  always @(posedge busy) if (monitor_on) open_record();

  always @(negedge clk) begin
    if (monitor_on) begin
      int now_phase;
      bit unknown;
      now_phase = phase_now();
      // Icarus's $isunknown misreads a concatenation, so the reduction carries the x
      unknown = (^outputs) === 1'bx;
      if (unknown != unknown_before)
        check(!unknown, $sformatf("an output is unknown: TOT %b BUSY %b OVF %b RESET %b READ %b RAMP %b AZ %b INJ %b",
                                  tot, busy, ovf, pdh_reset, pdh_read, ramp_run, trig_az, inj));
      unknown_before = unknown;
      check(now_phase != ILLEGAL, $sformatf("illegal output pattern busy %b reset %b read %b ramp %b az %b inj %b tot %b",
                                            busy, pdh_reset, pdh_read, ramp_run, trig_az, inj, tot));
      check(!inj || now_phase == DELAY || now_phase == READ || now_phase == RAMP, "INJ outside DELAY, READ and RAMP");
      check(!tot || now_phase == RAMP, "TOT outside RAMP");
      if (now_phase != ARMED && current >= 0 && !done[current]) begin
        if (now_phase != phase) begin
          path[current] = {path[current], letter(now_phase)};
          ovf_first[current][now_phase] = ovf;
        end
        cycles[current][now_phase]++;
        ovf_last[current][now_phase] = ovf;
      end else if (now_phase == ARMED && phase != ARMED && current >= 0) begin
        done[current] = 1'b1;
        finish[current] = $realtime;
      end
      phase_cycles = (now_phase == phase) ? phase_cycles + 1 : 1;
      phase = now_phase;
    end
  end

  always @(negedge busy) armed_since = $realtime;

  // Edges at BUSY's rise belong to the period that it opens, so an edge is filed 1 ps late,
  // after open_record.
  typedef enum {TOT_RISE, TOT_FALL, INJ_RISE, INJ_FALL, RAMP_RISE, RAMP_FALL, RESET_RISE, SETTLE_RISE, CMP_FALL} edge_t;

  task automatic file_edge(edge_t which);
    real now;
    now = $realtime;
    #0.001;
    if (current < 0) return;
    case (which)
      TOT_RISE: begin
        tot_pulses[current]++;
        if (tot_pulses[current] == 1) tot_rise[current] = now;
      end
      TOT_FALL: if (tot_pulses[current] == 1 && tot_width[current] < 0.0) tot_width[current] = now - tot_rise[current];
      INJ_RISE: begin
        inj_pulses[current]++;
        inj_rise[current] = now;
      end
      INJ_FALL: inj_fall[current] = now;
      RAMP_RISE: ramp_rise[current] = now;
      RAMP_FALL: ramp_fall[current] = now;
      RESET_RISE: reset_rise[current] = now;
      SETTLE_RISE: begin
        settle_rise[current] = now;
        trig_fall_before_settle[current] = last_trig_fall;
      end
      CMP_FALL: cmp_fall[current] = now;
    endcase
  endtask

  always @(posedge tot) file_edge(TOT_RISE);
  always @(negedge tot) file_edge(TOT_FALL);
  always @(posedge inj) file_edge(INJ_RISE);
  always @(negedge inj) file_edge(INJ_FALL);
  always @(posedge ramp_run) file_edge(RAMP_RISE);
  always @(negedge ramp_run) file_edge(RAMP_FALL);
  always @(posedge pdh_reset) file_edge(RESET_RISE);
  always @(posedge trig_az) file_edge(SETTLE_RISE);
  always @(negedge cmp) file_edge(CMP_FALL);
  always @(negedge trig) if (!trig_az) last_trig_fall = $realtime;

  // stimulus helpers

  task automatic cycles_wait(int count);
    repeat (count) @(negedge clk);
  endtask

  // a time off the clock's edges
  task automatic to_mid_cycle();
    @(negedge clk);
    #2;
  endtask

  task automatic wait_armed(int armed_cycles);
    while (busy !== 1'b0) @(negedge clk);
    cycles_wait(armed_cycles);
  endtask

  task automatic wait_phase(int wanted, int into);
    int guard;
    guard = 0;
    while (!(phase == wanted && phase_cycles >= into) && guard < 5000) begin
      @(negedge clk);
      guard++;
    end
    check(guard < 5000, $sformatf("phase %s never reached", letter(wanted)));
  endtask

  task automatic wait_done(int record);
    int guard;
    guard = 0;
    while ((records <= record || !done[record]) && guard < 4000) begin
      @(negedge clk);
      guard++;
    end
    check(guard < 4000, $sformatf("busy period %0d did not start and end", record));
  endtask

  task automatic set_mode(logic [1:0] value);
    mode = value;
  endtask

  task automatic pulse_ext(real width);
    ext_trig = 1'b1;
    #(width);
    ext_trig = 1'b0;
  endtask

  // the time of TRIG's rise after a pulse into the channel
  task automatic fire(real amplitude, output real trigger_time);
    channel.add_pulse(amplitude);
    trigger_time = -1.0;
    fork
      begin
        @(posedge trig);
        trigger_time = $realtime;
      end
      #300;
    join_any
    disable fork;
  endtask

  function automatic int events_so_far();
    int count = 0;
    for (int r = 0; r < records; r++) if (path[r].len() > 0 && path[r][0] == "D") count++;
    return count;
  endfunction

  function automatic real expected_width(real amplitude);
    return channel.crossing_ns(amplitude) - channel.cmp_start_ns;
  endfunction

  // the phases of an event; a case that checks the rest itself calls this alone
  task automatic check_phases(int record, string what);
    checked_events++;
    check(path[record] == "DRPXS", $sformatf("%sphases %s, expected DRPXS", what, path[record]));
  endtask

  // an event from the trigger to ARMED
  task automatic check_event(int record, string label, real trigger_time, real amplitude, int reset_cycles,
                             bit injected, bit ovf_in_ramp, bit ovf_after);
    string what;
    what = $sformatf("%s, busy period %0d", label, record);
    check_phases(record, {what, " "});
    if (trigger_time >= 0.0) check_within(start[record] - trigger_time, 2 * PERIOD, 3 * PERIOD, {what, " BUSY after the trigger"});
    check_cycles(cycles[record][DELAY], dut.DELAY_CYCLES, {what, " DELAY"});
    check_cycles(cycles[record][READ], dut.READ_CYCLES, {what, " READ"});
    check_cycles(cycles[record][RESET], reset_cycles, {what, " RESET"});
    check_cycles(cycles[record][SETTLE], dut.SETTLE_CYCLES, {what, " SETTLE"});
    check(tot_pulses[record] == 1, $sformatf("%s has %0d TOT pulses", what, tot_pulses[record]));
    check_near(tot_width[record], expected_width(amplitude), 0.5, {what, " TOT width"});
    check_near(tot_rise[record] - ramp_rise[record], channel.cmp_start_ns, 0.01, {what, " TOT rise after RAMP_RUN"});
    check_within(ramp_fall[record] - cmp_fall[record], 2 * PERIOD, 3 * PERIOD, {what, " RAMP end after CMP falls"});
    if (injected) begin
      check(inj_pulses[record] == 1, $sformatf("%s has %0d INJ pulses, expected 1", what, inj_pulses[record]));
      check_near(inj_rise[record], start[record], 0.01, {what, " INJ rise against BUSY's"});
      check_near(inj_fall[record], reset_rise[record], 0.01, {what, " INJ fall against RESET's start"});
    end else check(inj_pulses[record] == 0, $sformatf("%s has %0d INJ pulses, expected none", what, inj_pulses[record]));
    check(ovf_first[record][DELAY] == 1'b0, {what, " OVF not cleared as the event starts"});
    check(ovf_last[record][READ] == 1'b0, {what, " OVF set in READ"});
    check(ovf_first[record][RAMP] == ovf_in_ramp, $sformatf("%s OVF %b in RAMP, expected %b", what, ovf_first[record][RAMP], ovf_in_ramp));
    check(ovf_first[record][RESET] == ovf_after && ovf_last[record][SETTLE] == ovf_after,
          $sformatf("%s OVF %b after RAMP, expected %b", what, ovf_first[record][RESET], ovf_after));
  endtask

  // a busy period that no trigger started: the idle refresh or the one after RST_N
  task automatic check_refresh(int record, string label, int reset_cycles);
    string what;
    what = $sformatf("%s, busy period %0d", label, record);
    check(path[record] == "XS", $sformatf("%s phases %s, expected XS", what, path[record]));
    if (reset_cycles >= 0) check_cycles(cycles[record][RESET], reset_cycles, {what, " RESET"});
    check_cycles(cycles[record][SETTLE], dut.SETTLE_CYCLES, {what, " SETTLE"});
    check(tot_pulses[record] == 0 && inj_pulses[record] == 0, {what, " has TOT or INJ pulses"});
  endtask

  task automatic check_no_event(string label, int events_before);
    check(events_so_far() == events_before,
          $sformatf("%s started %0d events, expected none", label, events_so_far() - events_before));
  endtask

  // The bench takes the sequence's lengths and the MODE codes from the FSM, so that it cannot
  // drift from the RTL. This check holds them to the architecture's table (and RESET's
  // 80-cycle extension to doc/logic.md), so that a wrong constant still fails.
  task automatic check_architecture();
    check(dut.DELAY_CYCLES == 10 && dut.READ_CYCLES == 10 && dut.RAMP_CYCLES == 250 && dut.RESET_CYCLES == 20 &&
          dut.RESET_INJ_CYCLES == 100 && dut.RESET_EXTEND_CYCLES == 80 && dut.SETTLE_CYCLES == 10 &&
          dut.IDLE_CYCLES == 1000 && dut.MODE_SELF == 0 && dut.MODE_EXTERNAL == 1 && dut.MODE_INJECT == 2,
          $sformatf({"FSM constants DELAY %0d READ %0d RAMP %0d RESET %0d, %0d or +%0d SETTLE %0d IDLE %0d MODE %0d %0d %0d, ",
                     "expected 10 10 250 20, 100 or +80 10 1000 and MODE 0 1 2"},
                    dut.DELAY_CYCLES, dut.READ_CYCLES, dut.RAMP_CYCLES, dut.RESET_CYCLES, dut.RESET_INJ_CYCLES,
                    dut.RESET_EXTEND_CYCLES, dut.SETTLE_CYCLES, dut.IDLE_CYCLES, dut.MODE_SELF, dut.MODE_EXTERNAL,
                    dut.MODE_INJECT));
  endtask

  // sequences of the cases

  // EXT_TRIG 20 cycles into ARMED, with a pulse into the channel unless pulse_ma is 0
  task automatic start_external(real pulse_ma, output int first, output real trigger_time);
    wait_armed(20);
    to_mid_cycle();
    first = records;
    trigger_time = $realtime;
    if (pulse_ma != 0.0) channel.add_pulse(pulse_ma);
    pulse_ext(50.0);
  endtask

  // a pulse into the channel 20 cycles into ARMED, for the self-trigger
  task automatic start_self(real amplitude, output int first, output real trigger_time);
    wait_armed(20);
    to_mid_cycle();
    first = records;
    fire(amplitude, trigger_time);
  endtask

  // the rest of an event without OVF, and its checks
  task automatic finish_event(int first, string label, real trigger_time, real amplitude, bit injected);
    wait_done(first);
    check_event(first, label, trigger_time, amplitude, injected ? dut.RESET_INJ_CYCLES : dut.RESET_CYCLES, injected, 0, 0);
  endtask

  // a whole event, started by TRIG or EXT_TRIG after a pulse of amplitude mA, or by EXT_TRIG
  // in the injection mode, where the injector gives the pulse
  typedef enum {BY_TRIG, BY_EXT_TRIG, BY_INJECTION} start_t;

  task automatic run_event(start_t by, real amplitude, string label);
    real trigger_time;
    int first;
    if (by == BY_TRIG) start_self(amplitude, first, trigger_time);
    else start_external(by == BY_INJECTION ? 0.0 : amplitude, first, trigger_time);
    if (by == BY_INJECTION) finish_event(first, label, trigger_time, channel.inject_ma, 1);
    else finish_event(first, label, trigger_time, amplitude, 0);
  endtask

  // a trigger that must start nothing: a pulse of amplitude mA into the channel, or EXT_TRIG
  // where amplitude is 0
  task automatic ignored_trigger(string label, real amplitude, output real trigger_time);
    int events;
    events = events_so_far();
    to_mid_cycle();
    trigger_time = -1.0;
    if (amplitude != 0.0) fire(amplitude, trigger_time);
    else pulse_ext(50.0);
    cycles_wait(60);
    check_no_event(label, events);
  endtask

  // the refresh that ends the next stretch of ARMED without a trigger
  task automatic idle_period(string label);
    real entered;
    int first;
    wait_armed(0);
    entered = armed_since;
    first = records;
    wait_done(first);
    check_near(start[first] - entered, dut.IDLE_CYCLES * PERIOD, 0.01, {"ARMED before the ", label});
    check_refresh(first, label, dut.RESET_CYCLES);
  endtask

  // cases

  task automatic self_trigger();
    real amplitudes[5];
    real trigger_time;
    amplitudes = '{0.2, 1.0, 5.0, 20.0, 2.0};
    case_name = "self-trigger";
    set_mode(dut.MODE_SELF);
    foreach (amplitudes[i]) run_event(BY_TRIG, amplitudes[i], $sformatf("%0.1f mA", amplitudes[i]));
    wait_armed(20);
    ignored_trigger("0.05 mA under the threshold", 0.05, trigger_time);
    check(trigger_time < 0.0, "TRIG fired below the threshold");
    ignored_trigger("EXT_TRIG in the self-trigger mode", 0.0, trigger_time);
  endtask

  task automatic external_trigger();
    real ignored;
    case_name = "external trigger";
    set_mode(dut.MODE_EXTERNAL);
    wait_armed(20);
    ignored_trigger("TRIG in the external mode", 1.0, ignored);
    // HOLD still holds the ignored 1 mA, so the coincident 2 mA peak is the larger
    run_event(BY_EXT_TRIG, 2.0, "2 mA on EXT_TRIG");
    run_event(BY_EXT_TRIG, 0.0, "pedestal on EXT_TRIG");
  endtask

  task automatic injection();
    real charges[3];
    int recovery_faults;
    charges = '{3.0, 10.0, 30.0};
    case_name = "test injection";
    recovery_faults = channel.autozero_in_recovery;
    set_mode(dut.MODE_INJECT);
    foreach (charges[i]) begin
      channel.inject_ma = charges[i] / 40.5;
      run_event(BY_INJECTION, 0.0, $sformatf("%0.0f pC", charges[i]));
    end
    check(channel.autozero_in_recovery == recovery_faults, "auto-zero while the input recovers from INJ's fall");
  endtask

  task automatic timeout();
    real trigger_time;
    int first;
    case_name = "timeout";
    set_mode(dut.MODE_EXTERNAL);
    channel.ramp_stuck = 1;
    start_external(5.0, first, trigger_time);
    wait_done(first);
    channel.ramp_stuck = 0;
    check_phases(first, "");
    check_cycles(cycles[first][RAMP], dut.RAMP_CYCLES, "RAMP with CMP stuck high");
    check_near(tot_width[first], dut.RAMP_CYCLES * PERIOD - channel.cmp_start_ns, 0.01, "TOT width at the timeout");
    check(ovf_last[first][RAMP] == 1'b0, "OVF set before the timeout");
    check(ovf_first[first][RESET] == 1'b1 && ovf_last[first][SETTLE] == 1'b1, "OVF not set by the timeout");
    check_cycles(cycles[first][RESET], dut.RESET_CYCLES, "RESET after the timeout");
    cycles_wait(50);
    check(ovf === 1'b1, "OVF not held in ARMED after the timeout");
    run_event(BY_EXT_TRIG, 1.0, "1 mA after the timeout");
  endtask

  task automatic over_range();
    real amplitudes[3];
    bit flagged[3];
    real trigger_time;
    int first;
    amplitudes = '{40.0, 20.0, 25.0};
    flagged = '{1, 0, 0};
    case_name = "over-range";
    set_mode(dut.MODE_EXTERNAL);
    foreach (amplitudes[i]) begin
      start_external(amplitudes[i], first, trigger_time);
      wait_done(first);
      check_event(first, $sformatf("%0.0f mA", amplitudes[i]), trigger_time, amplitudes[i], dut.RESET_CYCLES, 0,
                  flagged[i], flagged[i]);
      check(cycles[first][RAMP] < dut.RAMP_CYCLES, $sformatf("%0.0f mA ran into the timeout", amplitudes[i]));
    end
  endtask

  // An injection moved to the external mode, and back, in each phase. The event keeps the
  // mode that it left ARMED with, and the next one takes the new mode.
  task automatic mode_changes();
    int phases[5];
    logic [1:0] from_mode, to_mode;
    real trigger_time;
    int first;
    phases = '{DELAY, READ, RAMP, RESET, SETTLE};
    for (int direction = 0; direction < 2; direction++) begin
      from_mode = direction ? dut.MODE_EXTERNAL : dut.MODE_INJECT;
      to_mode = direction ? dut.MODE_INJECT : dut.MODE_EXTERNAL;
      channel.inject_ma = 10.0 / 40.5;
      foreach (phases[i]) begin
        case_name = $sformatf("MODE %0d to %0d in %s", from_mode, to_mode, letter(phases[i]));
        set_mode(from_mode);
        start_external(from_mode == dut.MODE_EXTERNAL ? 1.0 : 0.0, first, trigger_time);
        wait_phase(phases[i], 3);
        #2 set_mode(to_mode);
        if (from_mode == dut.MODE_INJECT)
          finish_event(first, "event of the old mode", trigger_time, channel.inject_ma, 1);
        else finish_event(first, "event of the old mode", trigger_time, 1.0, 0);

        if (to_mode == dut.MODE_INJECT) run_event(BY_INJECTION, 0.0, "event of the new mode");
        else run_event(BY_EXT_TRIG, 1.0, "event of the new mode");
      end
    end

    // in ARMED, MODE counts only once it has passed its synchroniser
    case_name = "MODE in ARMED";
    set_mode(dut.MODE_EXTERNAL);
    wait_armed(20);
    to_mid_cycle();
    first = records;
    trigger_time = $realtime;
    channel.add_pulse(1.0);
    ext_trig = 1'b1;
    #(PERIOD);
    set_mode(dut.MODE_INJECT);
    #(40.0) ext_trig = 1'b0;
    finish_event(first, "EXT_TRIG a cycle before MODE 2", trigger_time, 1.0, 0);

    wait_armed(20);
    set_mode(dut.MODE_SELF);
    cycles_wait(3);
    ignored_trigger("EXT_TRIG three cycles after MODE 0", 0.0, trigger_time);
    to_mid_cycle();
    first = records;
    fire(1.0, trigger_time);
    finish_event(first, "self-trigger three cycles after MODE 0", trigger_time, 1.0, 0);

    case_name = "MODE 3";
    wait_armed(20);
    set_mode(RESERVED);
    cycles_wait(3);
    first = events_so_far();
    to_mid_cycle();
    pulse_ext(50.0);
    cycles_wait(60);
    fire(1.0, trigger_time);
    cycles_wait(60);
    check_no_event("EXT_TRIG and TRIG in the reserved mode", first);
  endtask

  // The idle channel passes through RESET and SETTLE every 1000 ARMED cycles; the refresh
  // also clears the peak that the reserved mode left in HOLD.
  task automatic idle_refresh();
    real trigger_time;
    int first;
    case_name = "idle refresh";
    for (int i = 0; i < 2; i++) idle_period("refresh");
    check(ovf === 1'b0, "OVF set by the refresh");

    set_mode(dut.MODE_SELF);
    run_event(BY_TRIG, 1.0, "1 mA after the refresh");

    // an event just before the count ends restarts it
    wait_armed(0);
    cycles_wait(dut.IDLE_CYCLES - 8);
    to_mid_cycle();
    first = records;
    fire(1.0, trigger_time);
    finish_event(first, "1 mA in the last ARMED cycles", trigger_time, 1.0, 0);
    idle_period("refresh after an event");
  endtask

  task automatic reset_in_ramp();
    real trigger_time, released;
    int first, recovery_faults;
    for (int injected = 0; injected < 2; injected++) begin
      case_name = injected ? "RST_N in an injection's RAMP" : "RST_N in RAMP";
      set_mode(injected ? dut.MODE_INJECT : dut.MODE_EXTERNAL);
      channel.inject_ma = 30.0 / 40.5;
      recovery_faults = channel.autozero_in_recovery;
      start_external(injected ? 0.0 : 10.0, first, trigger_time);
      wait_phase(RAMP, injected ? 4 : 20);
      #2 rst_n = 1'b0;
      #0.1;
      check(outputs === 8'b0101_0000,
            $sformatf("outputs %b at RST_N, expected TOT 0 BUSY 1 OVF 0 RESET 1 and the rest 0", outputs));
      cycles_wait(3);
      rst_n = 1'b1;
      released = $realtime;
      wait_done(first);
      check_phases(first, "");
      check_near(settle_rise[first] - released, dut.RESET_CYCLES * PERIOD - PERIOD / 2, 0.01, "RESET after RST_N rises");
      check_cycles(cycles[first][SETTLE], dut.SETTLE_CYCLES, "SETTLE after RST_N");
      check(tot_pulses[first] == 1 && tot_width[first] > 0.0, "TOT not ended by RST_N");
      check(tot_rise[first] + tot_width[first] <= released - 3 * PERIOD + 2.1, "TOT ran past RST_N");
      if (injected) begin
        check(inj_pulses[first] == 1 && inj_fall[first] <= released - 3 * PERIOD + 2.1, "INJ not ended by RST_N");
        // RESET after RST_N is the short one whatever the event was, so the input may not
        // have recovered from INJ's fall by SETTLE; doc/logic.md says why this stands
        channel.autozero_in_recovery = recovery_faults;
      end

      set_mode(dut.MODE_EXTERNAL);
      run_event(BY_EXT_TRIG, 2.0, "2 mA after RST_N");
    end
  endtask

  task automatic trigger_while_busy();
    int phases[5];
    real trigger_time;
    int first, events;
    phases = '{DELAY, READ, RAMP, RESET, SETTLE};
    case_name = "trigger while busy";
    set_mode(dut.MODE_EXTERNAL);
    events = events_so_far();
    start_external(5.0, first, trigger_time);
    foreach (phases[i]) begin
      wait_phase(phases[i], 3);
      #2 pulse_ext(30.0);
    end
    finish_event(first, "5 mA with EXT_TRIG in every phase", trigger_time, 5.0, 0);
    check(events_so_far() == events + 1, "EXT_TRIG while busy started an event");

    // EXT_TRIG rising in SETTLE and high into ARMED has no edge there
    start_external(1.0, first, trigger_time);
    wait_phase(SETTLE, 3);
    events = events_so_far();
    #2 pulse_ext(200.0);
    wait_done(first);
    cycles_wait(40);
    check(events_so_far() == events, "EXT_TRIG held from SETTLE into ARMED started an event");
    check_event(first, "1 mA before EXT_TRIG held into ARMED", trigger_time, 1.0, dut.RESET_CYCLES, 0, 0, 0);

    // a small pulse in RAMP: TRIG is ignored, and the peak detector reads on
    set_mode(dut.MODE_SELF);
    events = events_so_far();
    start_self(5.0, first, trigger_time);
    wait_phase(RAMP, 3);
    #2 channel.add_pulse(0.5);
    finish_event(first, "5 mA with a 0.5 mA pulse in RAMP", trigger_time, 5.0, 0);
    check(events_so_far() == events + 1, "TRIG while busy started an event");
  endtask

  // TRIG high in RESET holds RESET until TRIG has been quiet, so that SETTLE's auto-zero
  // sees the baseline; TRIG still high from SETTLE into ARMED starts nothing.
  task automatic trigger_through_settle();
    real trigger_time;
    int first, events, off_baseline;
    case_name = "TRIG through SETTLE";
    set_mode(dut.MODE_SELF);
    off_baseline = channel.autozero_off_baseline;
    start_self(1.0, first, trigger_time);
    wait_phase(RESET, 5);
    events = events_so_far();
    #2 channel.add_pulse(20.0);
    wait_done(first);
    check_phases(first, "");
    check(cycles[first][RESET] > dut.RESET_CYCLES, "RESET not held while TRIG is high");
    check_within(settle_rise[first] - trig_fall_before_settle[first], 10 * PERIOD, 14 * PERIOD,
                 "SETTLE after TRIG falls");
    check(events_so_far() == events, "the pulse in RESET started an event");
    check(channel.autozero_off_baseline == off_baseline, "SETTLE's auto-zero saw the pulse");

    run_event(BY_TRIG, 1.0, "1 mA after the pulse in RESET");

    // TRIG stuck high: RESET ends at its limit and the trigger stays blind until TRIG falls
    start_self(1.0, first, trigger_time);
    wait_phase(RESET, 5);
    events = events_so_far();
    channel.threshold_ma = -1.0;
    wait_done(first);
    checked_events++;
    check_cycles(cycles[first][RESET], dut.RESET_CYCLES + dut.RESET_EXTEND_CYCLES, "RESET with TRIG stuck high");
    cycles_wait(50);
    check(events_so_far() == events, "TRIG stuck high from SETTLE into ARMED started an event");
    channel.threshold_ma = 0.1;
    run_event(BY_TRIG, 2.0, "2 mA once TRIG is free");
  endtask

  // CMP is blind in the first two RAMP cycles, and counts from the third
  task automatic comparator_start();
    real starts[3];
    real trigger_time;
    int first;
    starts = '{9.0, 15.0, 25.0};
    set_mode(dut.MODE_EXTERNAL);
    foreach (starts[i]) begin
      case_name = $sformatf("CMP rising %0.0f ns into RAMP", starts[i]);
      channel.cmp_start_ns = starts[i];
      run_event(BY_EXT_TRIG, 2.0, "2 mA");
    end
    channel.cmp_start_ns = 2.0;

    case_name = "CMP low from the third RAMP cycle";
    channel.hold_below_ramp = 1;
    start_external(0.0, first, trigger_time);
    wait_done(first);
    channel.hold_below_ramp = 0;
    check_phases(first, "");
    check_cycles(cycles[first][RAMP], 5, "RAMP with CMP low after a start-up glitch");
    check_near(tot_width[first], channel.cmp_glitch_ns, 0.01, "TOT width of the glitch");
  endtask

  initial begin
    real released;
    if ($test$plusargs("vcd")) begin
      $dumpfile("shine_tb.vcd");
      $dumpvars(0, shine_tb);
    end

    // power-up: RESET, then SETTLE, then ARMED
    monitor_on = 1'b1;
    #1 rst_n = 1'b0;
    cycles_wait(5);
    rst_n = 1'b1;
    released = $realtime;
    wait_done(0);
    check_refresh(0, "power-up", -1);
    check_near(settle_rise[0] - released, dut.RESET_CYCLES * PERIOD - PERIOD / 2, 0.01, "RESET after RST_N rises");
    check_architecture();

    self_trigger();
    external_trigger();
    injection();
    timeout();
    over_range();
    mode_changes();
    idle_refresh();
    reset_in_ramp();
    trigger_while_busy();
    trigger_through_settle();
    comparator_start();

    if ($test$plusargs("list"))
      for (int r = 0; r < records; r++)
        $display("period %0d at %0.1f ns: %s D %0d R %0d P %0d X %0d S %0d, TOT %0d of %0.2f ns, INJ %0d", r, start[r],
                 path[r], cycles[r][DELAY], cycles[r][READ], cycles[r][RAMP], cycles[r][RESET], cycles[r][SETTLE],
                 tot_pulses[r], tot_width[r], inj_pulses[r]);

    case_name = "whole run";
    check(channel.autozero_in_recovery == 0, "auto-zero while the input recovers from INJ's fall");
    check(events_so_far() == checked_events,
          $sformatf("%0d events started, %0d of them by the cases", events_so_far(), checked_events));
    $display("checks = %0d", checks);
    $display("events = %0d", events_so_far());
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung case ends the run with a failure
  initial begin
    #5ms;
    $display("FAIL the bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
