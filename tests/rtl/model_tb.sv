`timescale 1ns/1ps

// Self-checking testbench: calib around the pixel model, every allowed slot length and
// search count side by side, against the thresholds of one parameter file (+params=PATH)

module model_tb;

  localparam realtime PERIOD = 100.0;
  localparam int WAIT = 40;
  localparam int RUN_LIMIT = 300;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic strobe = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // the bench's own reading of the parameter file
  string path;
  real   thresholds [8];
  real   charge = -1.0;
  real   noise = -1.0;
  int    implied;
  bit    need_rounding;

  int checks = 0;
  int failures = 0;
  int rounded_down = 0;
  int rounded_up = 0;
  int ties = 0;
  int cycle = 0;
  int all_finished = 0;

  // each pair answers these in the same time step
  event tally_finished;
  event strobe_start;
  event strobe_end;
  event reset_asserted;

  always @(posedge clk) if (rst_n === 1'b1) cycle++;

  task automatic check(input string name, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (t = %0t ns)", name, $realtime);
    end
  endtask

  task automatic read_params();
    int    file;
    int    count;
    int    index;
    real   number;
    string line, name;

    for (int c = 0; c < 8; c++) thresholds[c] = -1.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot read %s", path);
    while ($fgets(line, file) != 0) begin
      count = $sscanf(line, "%s %f", name, number);
      if (count != 2 || name[0] == "#") continue;
      if (name == "charge_e") charge = number;
      if (name == "noise_e") noise = number;
      for (int c = 0; c < 8; c++)
        if (name == $sformatf("thr_train_e%0d", c)) thresholds[c] = number;
    end
    $fclose(file);
    if (charge < 0.0 || noise < 0.0) $fatal(1, "model_tb: no charge_e or noise_e in %s", path);
    for (int c = 0; c < 8; c++)
      if (thresholds[c] < 0.0) $fatal(1, "model_tb: no thr_train_e%0d in %s", c, path);

    // smallest code whose threshold lies below the injection, 8 when none does
    implied = 8;
    for (int c = 7; c >= 0; c--) if (thresholds[c] < charge) implied = c;
  endtask

  for (genvar slot_cycles = 2; slot_cycles <= 4; slot_cycles++) begin : slot_length
    for (genvar searches = 1; searches <= 6; searches++) begin : search_count
      if (2 + WAIT + slot_cycles * (2 + 15 * searches + 5) <= 256) begin : pair
        localparam realtime SLOT = slot_cycles * PERIOD;
        localparam realtime WINDOW = (slot_cycles == 2 ? 1 : 2) * PERIOD;
        localparam int STEPS = 3 * searches;

        logic       hit;
        logic       inj;
        logic [2:0] code;
        logic       done;
        logic       range;
        string      label;

        initial label = $sformatf("SLOT_CYCLES %0d SEARCHES %0d", slot_cycles, searches);

        calib #(.SLOT_CYCLES(slot_cycles), .SEARCHES(searches)) dut (
          .clk(clk), .rst_n(rst_n), .hit(hit), .strobe(strobe),
          .inj(inj), .code(code), .done(done), .range(range)
        );

        pixel_model pixel (.inj(inj), .code(code), .hit(hit));

        // Scoreboard. The search is worked out again from the hits that the model
        // gives inside each window: a hit counts on its rising edge while inj is high,
        // as the capture flop sees it.
        int         slot_index;
        logic       slot_hit;
        logic [2:0] slot_code;
        realtime    rise_time;
        int         hits;
        int         result;
        int         sum;
        int         trial;
        int         expect_code;
        bit         expect_range;
        bit         expect_ready;
        bit         seven_step;
        bit         finished;
        int         wrong_trials;
        int         wrong_widths;
        int         wrong_gaps;
        int         test_slots;
        int         wrong_test_slots;

        task automatic clear_board();
          slot_index = 0;
          hits = 0;
          result = 0;
          sum = 0;
          expect_ready = 1'b0;
          seven_step = 1'b0;
          finished = 1'b0;
          wrong_trials = 0;
          wrong_widths = 0;
          wrong_gaps = 0;
        endtask

        initial clear_board();
        always @(negedge rst_n) clear_board();

        always @(posedge inj) begin
          if (done === 1'b1) begin
            test_slots++;
            if (code !== 3'(expect_code)) wrong_test_slots++;
          end else if (slot_index > 0 && $realtime - rise_time != SLOT) begin
            wrong_gaps++;
          end
          rise_time = $realtime;
          slot_hit = 1'b0;
          slot_code = code;
        end

        always @(posedge hit) if (inj === 1'b1) slot_hit = 1'b1;

        always @(negedge inj) if (rst_n === 1'b1) begin
          if ($realtime - rise_time != WINDOW) wrong_widths++;
          if (done !== 1'b1) score_slot();
        end

        // nearest code to the mean, a tie going up to the higher code
        function automatic int rounded_mean(input int total);
          return $floor(real'(total) / searches + 0.5);
        endfunction

        task automatic score_slot();
          int step;
          int position;
          int bit_weight;
          bit fire;

          // two warm-up slots at code 3, then five slots a step, the first a lead-in
          if (slot_index < 2) begin
            if (slot_code !== 3'd3) wrong_trials++;
          end else begin
            step = (slot_index - 2) / 5;
            position = (slot_index - 2) % 5;
            bit_weight = 4 >> (step % 3);
            if (position == 0) begin
              if (step < STEPS) begin
                if (bit_weight == 4) result = 0;
                trial = result + bit_weight - 1;
              end else begin
                trial = 7;
              end
            end
            if (step > STEPS || (step == STEPS && !seven_step) || slot_code !== 3'(trial))
              wrong_trials++;
            if (position > 0 && slot_hit) hits++;

            if (position == 4) begin
              fire = hits >= 3;
              hits = 0;
              if (step < STEPS) begin
                if (!fire) result += bit_weight;
                if (bit_weight == 1) sum += result;
                if (step == STEPS - 1) begin
                  expect_code = rounded_mean(sum);
                  if (expect_code == 7) begin
                    seven_step = 1'b1;
                  end else begin
                    expect_range = expect_code == 0;
                    expect_ready = 1'b1;
                  end
                end
              end else if (step == STEPS) begin
                expect_range = !fire;
                expect_ready = 1'b1;
              end
            end
          end
          slot_index++;
        endtask

        // result checks when done rises
        always @(posedge done) if (rst_n === 1'b1) begin
          int slots;
          int fraction;

          finished = 1'b1;
          slots = 2 + 5 * STEPS + (seven_step ? 5 : 0);
          check({label, ": search decided before done"}, expect_ready);
          check({label, ": code from the hits seen"}, code === 3'(expect_code));
          check({label, ": range from the hits seen"}, range === expect_range);
          check({label, ": trial codes"}, wrong_trials == 0);
          check({label, ": injections"}, slot_index == slots);
          check({label, ": inj width"}, wrong_widths == 0);
          check({label, ": slots back to back"}, wrong_gaps == 0);
          check({label, ": done cycles"}, cycle == 2 + WAIT + slot_cycles * slots);
          check({label, ": done within 256 cycles"}, cycle <= 256);
          if (code !== 3'(expect_code) || range !== expect_range)
            $display("  %s: code %0d range %0d, the hits seen give code %0d range %0d", label,
                     code, range, expect_code, expect_range);

          // The thresholds fix the answer only without noise, and only in the train
          // that they were measured in. Shorter slots leave din at another offset
          // before each slot (and 2-cycle slots close the window at 100 ns), so there
          // the hits seen are the reference.
          if (noise == 0.0 && slot_cycles == 4) begin
            check({label, ": code the thresholds imply"},
                  code === 3'(implied > 7 ? 7 : implied));
            check({label, ": range the thresholds imply"},
                  range === (implied == 0 || implied > 7));
            if (code !== 3'(implied > 7 ? 7 : implied))
              $display("  %s: code %0d, the thresholds imply %0d", label, code, implied);
          end

          fraction = sum % searches;
          if (fraction != 0 && 2 * fraction < searches) rounded_down++;
          if (fraction != 0 && 2 * fraction > searches) rounded_up++;
          if (fraction != 0 && 2 * fraction == searches) ties++;

          #1 check({label, ": inj low after done"}, inj === 1'b0);
        end

        always @(tally_finished) all_finished += finished;

        // a strobe after done runs exactly one slot, short or long
        always @(strobe_start) begin
          test_slots = 0;
          wrong_test_slots = 0;
          wrong_widths = 0;
        end

        always @(strobe_end) begin
          check({label, ": one slot per strobe"}, test_slots == 2);
          check({label, ": strobe slots at the applied code"}, wrong_test_slots == 0);
          check({label, ": strobe slot width"}, wrong_widths == 0);
          check({label, ": done held through strobe slots"}, done === 1'b1);
        end

        always @(reset_asserted)
          check({label, ": outputs low at once on a reset mid-search"},
                inj === 1'b0 && code === 3'd0 && done === 1'b0 && range === 1'b0);
      end
    end
  end

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 5);
    cycle = 0;
    rst_n = 1'b1;
  endtask

  task automatic strobe_pulse(input int high_cycles);
    @(posedge clk);
    #1 strobe = 1'b1;
    repeat (high_cycles) @(posedge clk);
    #1 strobe = 1'b0;
    repeat (3 * 4 + 8) @(posedge clk);
  endtask

  task automatic count_finished(input string name);
    all_finished = 0;
    ->tally_finished;
    #0.001 check(name, all_finished == 13);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_tb: no +params=PATH");
    need_rounding = $test$plusargs("rounding");
    read_params();
    $display("model_tb %s: thresholds imply %0d, noise %0g e", path, implied, noise);

    // one complete search from reset
    repeat (3) @(posedge clk);
    release_reset();
    repeat (RUN_LIMIT) @(posedge clk);
    count_finished("every pair done after the first release");

    // strobe slots
    ->strobe_start;
    strobe_pulse(1);
    strobe_pulse(5);
    ->strobe_end;

    // reset in the middle of a search, then a clean restart to the same checks
    #13 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    repeat (60) @(posedge clk);
    #17 rst_n = 1'b0;
    #1 ->reset_asserted;
    repeat (3) @(posedge clk);
    release_reset();
    repeat (RUN_LIMIT) @(posedge clk);
    count_finished("every pair done after the mid-search reset");

    $display("searches rounded down %0d, up %0d, ties %0d", rounded_down, rounded_up, ties);
    if (need_rounding) begin
      check("a mean rounded down", rounded_down > 0);
      check("a mean rounded up", rounded_up > 0);
      check("a tie rounded up", ties > 0);
    end

    $display("model_tb %s: %0d checks, %0d failed", path, checks, failures);
    $finish;
  end

endmodule
