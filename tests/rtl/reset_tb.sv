`timescale 1ns/1ps

// Reset testbench for calib: unknown inputs until and during reset, every allowed
// slot length and search count side by side.

module reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam int RUN_CYCLES = 300;

  // Every input starts unknown. rst_n is driven low at time 0 and the others stay
  // unknown or floating well into reset, as an unfriendly chip-level bench leaves them.
  logic clk;
  logic rst_n;
  logic strobe;
  logic hostile = 1'b1;
  logic hostile_hit;
  logic clock_on = 1'b0;

  int pairs = 0;
  int finished = 0;
  int unknown_bits = 0;
  int unknown_samples = 0;
  event report;

  always #(PERIOD / 2) if (clock_on) clk = clk === 1'b1 ? 1'b0 : 1'b1;

  for (genvar slot = 2; slot <= 4; slot++) begin : slot_length
    for (genvar count = 1; count <= 6; count++) begin : search_count
      if (2 + 40 + slot * (2 + 15 * count + 5) <= 256) begin : pair
        // Fires from a code of its own, so that some pairs end in range at 0 and
        // some run the code-7 step.
        localparam int FIRE_FROM = (slot * count) % 9;

        logic       hit;
        logic       pulse = 1'b0;
        logic       inj;
        logic [2:0] code;
        logic       done;
        logic       range;
        logic [5:0] outputs_now;
        logic [5:0] ever_unknown = '0;
        logic       seen_done = 1'b0;

        calib #(.SLOT_CYCLES(slot), .SEARCHES(count)) dut (
          .clk(clk), .rst_n(rst_n), .hit(hit), .strobe(strobe),
          .inj(inj), .code(code), .done(done), .range(range)
        );

        // a short hit inside every window once the inputs are known
        assign hit = hostile ? hostile_hit : pulse;
        always @(posedge inj)
          if (!hostile && code >= FIRE_FROM) fork
            begin
              #60 pulse = 1'b1;
              #10 pulse = 1'b0;
            end
          join_none

        assign outputs_now = {inj, code, done, range};

        // Every bit that is ever unknown counts once. Sampled at every output change
        // once its time step has settled, and every nanosecond.
        task automatic sample();
          for (int b = 0; b < 6; b++) begin
            if ($isunknown(outputs_now[b])) begin
              if (!ever_unknown[b])
                $display("unknown output: SLOT_CYCLES %0d SEARCHES %0d bit %0d at %0t ns",
                         slot, count, b, $realtime);
              ever_unknown[b] = 1'b1;
              unknown_samples++;
            end
          end
        endtask

        always @(outputs_now) #0.001 sample();
        initial begin
          #0.001;
          forever begin
            sample();
            #1;
          end
        end

        always @(posedge done) seen_done = 1'b1;
        always @(negedge rst_n) seen_done = 1'b0;

        initial pairs++;
        always @(report) begin
          unknown_bits += $countones(ever_unknown);
          if (seen_done) finished++;
        end
      end
    end
  end

  // hostile inputs, while rst_n is low
  task automatic unknown_inputs(input int steps);
    for (int i = 0; i < steps; i++) begin
      case (i % 5)
        0: begin hostile_hit = 1'bx; strobe = 1'bz; end
        1: begin hostile_hit = 1'b1; strobe = 1'bx; end
        2: begin hostile_hit = 1'bz; strobe = 1'b1; end
        3: begin hostile_hit = 1'b0; strobe = 1'bx; end
        4: begin hostile_hit = 1'bx; strobe = 1'b0; end
      endcase
      #37;
    end
  endtask

  task automatic known_inputs();
    hostile_hit = 1'b0;
    strobe = 1'b0;
    hostile = 1'b0;
  endtask

  task automatic strobe_pulses(input int pulses);
    repeat (pulses) begin
      @(posedge clk);
      #13 strobe = 1'b1;
      repeat (2) @(posedge clk);
      #13 strobe = 1'b0;
      repeat (10) @(posedge clk);
    end
  endtask

  initial begin
    rst_n = 1'b0;

    // clock unknown, then floating, then running, all in reset
    #250 clk = 1'bz;
    unknown_inputs(10);
    clock_on = 1'b1;
    unknown_inputs(30);
    known_inputs();

    // release clear of an edge, run to done, test slots
    @(negedge clk);
    #20 rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    strobe_pulses(3);

    // reset in the middle of a search, between edges, with the inputs unknown again
    hostile = 1'b1;
    #31 rst_n = 1'b0;
    unknown_inputs(8);
    known_inputs();
    @(negedge clk);
    #20 rst_n = 1'b1;
    repeat (120) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (3) @(posedge clk);

    // release on a rising edge, whichever way the race goes
    @(posedge clk) rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    strobe_pulses(2);

    ->report;
    #1;
    $display("%0d parameter pairs, %0d reached done after the last release", pairs, finished);
    $display("%0d unknown samples", unknown_samples);
    $display("unknown outputs = %0d", unknown_bits);
    if (finished != pairs) $fatal(1, "reset_tb: a pair never finished its search");
    $finish;
  end

endmodule
