// SHINE event sequencer.
// An event starts in ARMED on a trigger of the latched mode, waits DELAY for the shaper to
// peak, switches the peak detector to READ, then runs the ramp until the comparator sees it
// cross the held peak. RESET empties the hold capacitor and lasts until TRIG has been quiet,
// and SETTLE auto-zeroes the trigger on the quiet baseline; an idle channel passes through
// both every 1000 cycles. OVF flags a ramp timeout or a held peak beyond the linear range.
module shine_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       ext_trig,
    input  logic       trig,
    input  logic       cmp,
    input  logic       over,
    output logic       tot,
    output logic       busy,
    output logic       ovf,
    output logic       pdh_reset,
    output logic       pdh_read,
    output logic       ramp_run,
    output logic       trig_az,
    output logic       inj
);

  localparam int DELAY_CYCLES = 10;
  localparam int READ_CYCLES = 10;
  localparam int RAMP_CYCLES = 250;
  localparam int RESET_CYCLES = 20;
  localparam int RESET_INJ_CYCLES = 100;
  localparam int RESET_EXTEND_CYCLES = 80;
  localparam int QUIET_CYCLES = 10;
  localparam int TRIG_BLANK_CYCLES = 5;
  localparam int SETTLE_CYCLES = 10;
  localparam int IDLE_CYCLES = 1000;
  localparam int CMP_FIRST_CYCLE = 2;
  localparam int SYNC_STAGES = 2;

  localparam logic [1:0] MODE_SELF = 2'd0;
  localparam logic [1:0] MODE_EXTERNAL = 2'd1;
  localparam logic [1:0] MODE_INJECT = 2'd2;

  typedef enum logic [2:0] {
    ARMED  = 3'd0,
    DELAY  = 3'd1,
    READ   = 3'd2,
    RAMP   = 3'd3,
    RESET  = 3'd4,
    SETTLE = 3'd5
  } state_t;

  state_t state;
  logic [1:0] trig_sync, cmp_sync, ext_sync, over_sync;
  logic [1:0] mode_meta, mode_sync;
  logic trig_last, ext_last;
  logic [9:0] count, count_next;
  logic inj_seen;

  // two-stage synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig_sync <= '0;
      cmp_sync  <= '0;
      ext_sync  <= '0;
      over_sync <= '0;
      mode_meta <= '0;
      mode_sync <= '0;
      trig_last <= 1'b0;
      ext_last  <= 1'b0;
    end else begin
      trig_sync <= {trig_sync[0], trig};
      cmp_sync  <= {cmp_sync[0], cmp};
      ext_sync  <= {ext_sync[0], ext_trig};
      over_sync <= {over_sync[0], over};
      mode_meta <= mode;
      mode_sync <= mode_meta;
      trig_last <= trig_sync[1];
      ext_last  <= ext_sync[1];
    end
  end

  // cycles since TRIG was last seen high, up to QUIET_CYCLES
  logic [3:0] quiet;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) quiet <= '0;
    else if (trig_sync[1]) quiet <= '0;
    else if (quiet != 4'(QUIET_CYCLES)) quiet <= quiet + 1'b1;
  end

  logic trig_rise, ext_rise, start;
  assign trig_rise = trig_sync[1] & ~trig_last;
  assign ext_rise  = ext_sync[1] & ~ext_last;

  // TRIG is undefined while the auto-zero runs and settles within about 15 ns of its end, so
  // a self-trigger counts only once the synchronisers hold TRIG from after SETTLE
  logic trig_ready;
  assign trig_ready = count >= 10'(TRIG_BLANK_CYCLES);

  // MODE 3 is reserved and takes no trigger
  always_comb begin
    case (mode_sync)
      MODE_SELF:     start = trig_rise & trig_ready;
      MODE_EXTERNAL: start = ext_rise;
      MODE_INJECT:   start = ext_rise;
      default:       start = 1'b0;
    endcase
  end

  state_t next;
  logic [9:0] reset_cycles;
  assign reset_cycles = inj_seen ? 10'(RESET_INJ_CYCLES) : 10'(RESET_CYCLES);
  logic inj_next, inj_seen_next, ovf_next;

  // next state; every decision on MODE is taken here, as the event leaves ARMED
  always_comb begin
    next          = state;
    count_next    = count + 1'b1;
    inj_next      = inj;
    inj_seen_next = inj_seen;
    ovf_next      = ovf;
    unique case (state)
      ARMED:
        if (start) begin
          next          = DELAY;
          count_next    = '0;
          ovf_next      = 1'b0;
          inj_next      = mode_sync == MODE_INJECT;
          inj_seen_next = mode_sync == MODE_INJECT;
        end else if (count == 10'(IDLE_CYCLES - 1)) begin
          next       = RESET;
          count_next = '0;
        end
      DELAY:
        if (count == 10'(DELAY_CYCLES - 1)) begin
          next       = READ;
          count_next = '0;
        end
      // HOLD has settled by the last READ cycle; earlier it still sits a gate voltage high
      READ:
        if (count == 10'(READ_CYCLES - 1)) begin
          next       = RAMP;
          count_next = '0;
          ovf_next   = ovf | over_sync[1];
        end
      // HOLD and the comparator need two cycles after the ramp starts, so CMP counts from the
      // third. The synchroniser is two cycles late, so count here is two ahead of CMP's sample.
      RAMP:
        if (count >= 10'(CMP_FIRST_CYCLE + SYNC_STAGES) && !cmp_sync[1]) begin
          next       = RESET;
          count_next = '0;
          inj_next   = 1'b0;
        end else if (count == 10'(RAMP_CYCLES - 1)) begin
          next       = RESET;
          count_next = '0;
          inj_next   = 1'b0;
          ovf_next   = 1'b1;
        end
      // after an injection the input needs the long reset to recover from the falling step;
      // a pulse on SH holds RESET until TRIG is quiet, up to RESET_EXTEND_CYCLES more
      RESET:
        if (count >= reset_cycles - 1'b1 && (quiet == 4'(QUIET_CYCLES) ||
                                             count == reset_cycles + 10'(RESET_EXTEND_CYCLES - 1))) begin
          next          = SETTLE;
          count_next    = '0;
          inj_seen_next = 1'b0;
        end
      SETTLE:
        if (count == 10'(SETTLE_CYCLES - 1)) begin
          next       = ARMED;
          count_next = '0;
        end
      default: begin
        next       = RESET;
        count_next = '0;
      end
    endcase
  end

  // control lines come straight from flip-flops, so the analog switches see no decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= RESET;
      count     <= '0;
      inj       <= 1'b0;
      inj_seen  <= 1'b0;
      ovf       <= 1'b0;
      busy      <= 1'b1;
      pdh_read  <= 1'b0;
      ramp_run  <= 1'b0;
      pdh_reset <= 1'b1;
      trig_az   <= 1'b0;
    end else begin
      state     <= next;
      count     <= count_next;
      inj       <= inj_next;
      inj_seen  <= inj_seen_next;
      ovf       <= ovf_next;
      busy      <= next != ARMED;
      pdh_read  <= next == READ || next == RAMP;
      ramp_run  <= next == RAMP;
      pdh_reset <= next == RESET;
      trig_az   <= next == SETTLE;
    end
  end

  assign tot = ramp_run & cmp;

endmodule
