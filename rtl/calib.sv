// A 10 ns time unit and precision: inside ngspice the Verilog side advances in whole
// ticks of the precision, and a rejected analog step may go back up to one tick without
// a time-reversal error. The logic has no delays of its own.
`timescale 10ns/10ns

// Threshold trim search for one pixel. After reset we wait for the amplifier to
// settle, then run SEARCHES complete successive-approximation searches of the 3-bit
// code in one unbroken train of injection slots of SLOT_CYCLES clock cycles, and apply
// the rounded mean of their codes. A trial code fires when at least three of its four
// counted slots return a hit; every code change is followed by one uncounted lead-in
// slot, so each counted slot sees the same injection history and a settled reference.
// Code 7 gets a check of its own when the mean lands there, range flags a result
// outside the trim span, and after done every rising edge of strobe runs one slot.
module calib #(
  parameter int STARTUP_WAIT = 40,
  parameter int SLOT_CYCLES  = 4,
  parameter int SEARCHES     = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hit,
  input  logic       strobe,
  output logic       inj,
  output logic [2:0] code,
  output logic       done,
  output logic       range
);

  // slot timing
  // inj rises on the edge that starts a slot and the hit is read on the edge that
  // starts the next one. The window closes when inj falls, and the read sees the
  // hit flop as it stood then, two synchroniser stages later. At 4 cycles both
  // stages run on the rising edge, so inj falls after cycle 1. Shorter slots leave
  // no room for that, so the second stage runs on the falling edge: inj still gets
  // 200 ns at 3 cycles, and 100 ns at 2, where a 200 ns window would end on the read.
  localparam int         INJ_CYCLES = SLOT_CYCLES == 2 ? 1 : 2;
  localparam logic [1:0] FALL_CYCLE = 2'(INJ_CYCLES - 1);
  localparam logic [1:0] LAST_CYCLE = 2'(SLOT_CYCLES - 1);
  localparam logic [5:0] WAIT_LAST  = 6'(STARTUP_WAIT - 1);

  // reset sync, wait, two warm-up slots, five slots a step, and the code-7 step
  localparam int LONGEST_CYCLES = 2 + STARTUP_WAIT + SLOT_CYCLES * (2 + 15 * SEARCHES + 5);

  if (SLOT_CYCLES < 2 || SLOT_CYCLES > 4)
    $error("calib: SLOT_CYCLES must be 2, 3 or 4");
  if (SEARCHES < 1 || SEARCHES > 6)
    $error("calib: SEARCHES must lie between 1 and 6");
  if (STARTUP_WAIT < 1 || STARTUP_WAIT > 64)
    $error("calib: STARTUP_WAIT must lie between 1 and 64");
  if (LONGEST_CYCLES > 256)
    $error("calib: the search with its code-7 step would end after cycle 256");

  typedef enum logic [1:0] {WAITING, TRAIN, IDLE, TEST_SLOT} state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic       run_n;
  logic       armed;
  logic       captured;
  logic       hit_first;
  logic       hit_seen;
  logic [5:0] timer;
  logic [2:0] slot;
  logic [1:0] warm;
  logic [2:0] fires;
  logic [1:0] bit_pos;
  logic [2:0] search;
  logic [5:0] code_sum;
  logic       final_check;
  logic [2:0] result;
  logic [2:0] code_q;
  logic       inj_q;
  logic       done_q;
  logic       range_q;
  logic       strobe_q;
  logic       strobe_d;
  logic       strobe_rise;
  logic       pending;

  logic       counted;
  logic [2:0] fires_now;
  logic       fire;
  logic [2:0] step;
  logic [2:0] next_result;
  logic [2:0] next_step;
  logic [2:0] next_code;
  logic [5:0] final_sum;
  logic [2:0] mean_code;

  // reset release
  // Reset is asserted at once and released on the clock, so the first state
  // change never races the rst_n edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // hit capture
  // The discriminator pulse can be far shorter than a clock period, so it
  // clocks its own flop. The flop is armed while inj is high. Through the
  // two-flop synchronizer the read at the next slot's first edge sees the flop
  // as it stood when inj fell, so a hit counts only when it comes while inj is
  // high, and the reverse edge and recovery are never counted.
  always_ff @(posedge hit or negedge armed)
    if (!armed) captured <= 1'b0;
    else        captured <= 1'b1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) hit_first <= 1'b0;
    else        hit_first <= captured;

  // half a period (50 ns at 10 MHz) is ample to resolve the first stage
  if (SLOT_CYCLES == 4) begin : full_cycle_sync
    always_ff @(posedge clk or negedge run_n)
      if (!run_n) hit_seen <= 1'b0;
      else        hit_seen <= hit_first;
  end else begin : half_cycle_sync
    always_ff @(negedge clk or negedge run_n)
      if (!run_n) hit_seen <= 1'b0;
      else        hit_seen <= hit_first;
  end

  // strobe edge
  // Only strobe_q samples the asynchronous strobe, and it has a whole period
  // to resolve before the edge reaches the state flops.
  assign strobe_rise = strobe_q && !strobe_d;

  // search arithmetic
  // Slot 0 of a step is the lead-in. The read at the end of slot 4 is the
  // step's last, so the decision includes it.
  assign counted     = slot != 3'd0 && warm == 2'd0;
  assign fires_now   = fires + {2'b00, hit_seen && counted};
  assign fire        = fires_now >= 3'd3;
  assign step        = 3'd1 << bit_pos;
  assign next_result = fire ? result : result + step;
  assign next_step   = 3'd1 << (bit_pos - 2'd1);
  assign final_sum   = code_sum + {3'b000, next_result};
  // Nearest code, and a tie of an even count goes up to the higher code (the
  // lower threshold). For three searches this is (sum + 1) / 3.
  assign mean_code   = 3'((final_sum + 6'(SEARCHES / 2)) / 6'(SEARCHES));

  always_comb begin
    if (bit_pos != 2'd0) next_code = next_result + next_step - 3'd1;
    else                 next_code = 3'd3;
  end

  // sequencer
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state       <= WAITING;
      timer       <= '0;
      slot        <= '0;
      warm        <= 2'd2;
      fires       <= '0;
      bit_pos     <= 2'd2;
      search      <= '0;
      code_sum    <= '0;
      final_check <= 1'b0;
      result      <= '0;
      code_q      <= 3'd3;
      inj_q       <= 1'b0;
      armed       <= 1'b0;
      done_q      <= 1'b0;
      range_q     <= 1'b0;
      strobe_q    <= 1'b0;
      strobe_d    <= 1'b0;
      pending     <= 1'b0;
    end else begin
      strobe_q <= strobe;
      strobe_d <= strobe_q;

      case (state)
        WAITING: begin
          if (timer == WAIT_LAST) begin
            timer <= '0;
            inj_q <= 1'b1;
            armed <= 1'b1;
            state <= TRAIN;
          end else begin
            timer <= timer + 6'd1;
          end
        end

        TRAIN: begin
          timer <= timer + 6'd1;

          if (timer[1:0] == FALL_CYCLE) begin
            inj_q <= 1'b0;
            armed <= 1'b0;
          end

          if (timer[1:0] == LAST_CYCLE) begin
            timer <= '0;
            inj_q <= 1'b1;
            armed <= 1'b1;

            if (warm != 2'd0) begin
              warm <= warm - 2'd1;
            end else if (slot != 3'd4) begin
              slot  <= slot + 3'd1;
              fires <= fires_now;
            end else begin
              slot  <= '0;
              fires <= '0;

              if (final_check) begin
                inj_q   <= 1'b0;
                armed   <= 1'b0;
                range_q <= !fire;
                done_q  <= 1'b1;
                state   <= IDLE;
              end else if (bit_pos != 2'd0) begin
                result  <= next_result;
                bit_pos <= bit_pos - 2'd1;
                code_q  <= next_code;
              end else if (search != 3'(SEARCHES - 1)) begin
                code_sum <= final_sum;
                search   <= search + 3'd1;
                result   <= '0;
                bit_pos  <= 2'd2;
                code_q   <= next_code;
              end else if (mean_code == 3'd7) begin
                // code 7 is a trial of no search, so it gets a step of its own
                final_check <= 1'b1;
                code_q      <= 3'd7;
              end else begin
                // code 0 means the threshold may lie above the trim span
                inj_q   <= 1'b0;
                armed   <= 1'b0;
                code_q  <= mean_code;
                range_q <= mean_code == 3'd0;
                done_q  <= 1'b1;
                state   <= IDLE;
              end
            end
          end
        end

        IDLE: begin
          if (pending || strobe_rise) begin
            pending <= 1'b0;
            timer   <= '0;
            inj_q   <= 1'b1;
            armed   <= 1'b1;
            state   <= TEST_SLOT;
          end
        end

        TEST_SLOT: begin
          timer <= timer + 6'd1;

          // one edge during a slot is kept and runs the next slot
          if (strobe_rise) pending <= 1'b1;

          if (timer[1:0] == FALL_CYCLE) begin
            inj_q <= 1'b0;
            armed <= 1'b0;
          end

          if (timer[1:0] == LAST_CYCLE) state <= IDLE;
        end

        default: state <= WAITING;
      endcase
    end
  end

  // outputs
  // Forced low while rst_n is low, so they are known even before the first
  // clock edge of a simulation.
  assign inj   = inj_q & rst_n;
  assign code  = code_q & {3{rst_n}};
  assign done  = done_q & rst_n;
  assign range = range_q & rst_n;

endmodule
