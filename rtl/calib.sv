`timescale 1ns/1ps

// Threshold trim search for one pixel. After reset we wait for the amplifier to
// settle, then search the 3-bit code by successive approximation: each trial code
// gets four 12-cycle injection slots and fires when at least three slots return a
// hit, and the smallest firing code is kept. Code 7 gets a check of its own when the
// search ends there, range flags a result outside the trim span, and after done
// every rising edge of strobe runs one more injection slot.
module calib #(
  // at most 62, so the code-7 case still ends within 256 cycles of reset release
  parameter int STARTUP_WAIT = 40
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

  // inj falls and the hit is read on the edge that ends READ_CYCLE
  localparam logic [5:0] READ_CYCLE = 6'd5;
  localparam logic [5:0] STEP_CYCLE = 6'd6;
  localparam logic [5:0] LAST_CYCLE = 6'd11;
  localparam logic [5:0] WAIT_LAST  = 6'(STARTUP_WAIT - 1);

  typedef enum logic [1:0] {WAITING, SEARCH_SLOT, IDLE, TEST_SLOT} state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic       run_n;
  logic       armed;
  logic       captured;
  logic [1:0] hit_sync;
  logic       hit_seen;
  logic [5:0] timer;
  logic [1:0] slot;
  logic [2:0] fires;
  logic [1:0] bit_pos;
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

  logic       fire;
  logic [2:0] step;
  logic [2:0] next_result;
  logic [2:0] next_step;
  logic [2:0] next_code;

  // reset release
  // Reset is asserted at once and released on the clock, so the first state
  // change never races the rst_n edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // hit capture
  // The discriminator pulse can be far shorter than a clock period, so it
  // clocks its own flop. The flop is held clear outside the first six cycles
  // of a slot, which also drops hits from the falling inj edge and recovery.
  // Through the two-flop synchronizer the read at cycle 6 sees the flop as it
  // stood at cycle 4, so a hit counts only when it comes within 400 ns of the
  // inj edge.
  always_ff @(posedge hit or negedge armed)
    if (!armed) captured <= 1'b0;
    else        captured <= 1'b1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) hit_sync <= 2'b00;
    else        hit_sync <= {hit_sync[0], captured};

  assign hit_seen = hit_sync[1];

  // strobe edge
  // Only strobe_q samples the asynchronous strobe, and it has a whole period
  // to resolve before the edge reaches the state flops.
  assign strobe_rise = strobe_q && !strobe_d;

  // search arithmetic
  assign fire        = fires >= 3'd3;
  assign step        = 3'd1 << bit_pos;
  assign next_result = fire ? result : result + step;
  assign next_step   = 3'd1 << (bit_pos - 2'd1);

  always_comb begin
    if (final_check)          next_code = code_q;
    else if (bit_pos != 2'd0) next_code = next_result + next_step - 3'd1;
    else                      next_code = next_result;
  end

  // sequencer
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state       <= WAITING;
      timer       <= '0;
      slot        <= '0;
      fires       <= '0;
      bit_pos     <= 2'd2;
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
            slot  <= '0;
            fires <= '0;
            inj_q <= 1'b1;
            armed <= 1'b1;
            state <= SEARCH_SLOT;
          end else begin
            timer <= timer + 6'd1;
          end
        end

        SEARCH_SLOT: begin
          timer <= timer + 6'd1;

          if (timer == READ_CYCLE) begin
            inj_q <= 1'b0;
            armed <= 1'b0;
            fires <= fires + {2'b00, hit_seen};
          end

          // The next trial code goes out right after the last read of a step,
          // which leaves the reference five cycles before the next slot.
          if (timer == STEP_CYCLE && slot == 2'd3) code_q <= next_code;

          if (timer == LAST_CYCLE) begin
            timer <= '0;
            if (slot != 2'd3) begin
              slot  <= slot + 2'd1;
              inj_q <= 1'b1;
              armed <= 1'b1;
            end else begin
              slot  <= '0;
              fires <= '0;

              if (final_check) begin
                range_q <= !fire;
                done_q  <= 1'b1;
                state   <= IDLE;
              end else if (bit_pos != 2'd0) begin
                result  <= next_result;
                bit_pos <= bit_pos - 2'd1;
                inj_q   <= 1'b1;
                armed   <= 1'b1;
              end else if (next_result == 3'd7) begin
                // code 7 was never a trial, so it gets a step of its own
                result      <= 3'd7;
                final_check <= 1'b1;
                inj_q       <= 1'b1;
                armed       <= 1'b1;
              end else begin
                // code 0 firing means the threshold may lie above the trim span
                result  <= next_result;
                range_q <= next_result == 3'd0;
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

          if (timer == READ_CYCLE) begin
            inj_q <= 1'b0;
            armed <= 1'b0;
          end

          if (timer == LAST_CYCLE) state <= IDLE;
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
