`timescale 1ns/1ps

// Self-checking testbench for calib against a behavioural pixel.

module pixel_model (
  input  logic       inj,
  input  logic [2:0] code,
  input  logic [23:0] first_codes,  // smallest firing code in each search, 8 for never
  input  int         hits_at_edge,  // counted slots out of four that fire at that code
  input  logic       late_pattern,  // the boundary code fires in the last slots, not the first
  input  int         delay,         // ns from the inj edge
  input  int         width,         // ns
  input  logic       late_glitch,   // extra pulse after the reverse edge
  input  int         glitch_delay,  // ns from the reverse edge
  input  logic       clear,
  output logic       hit
);

  // A search starts at code 3 and its later trials never return there, so a
  // change to code 3 opens the next search. Slot 0 after a code change is the
  // lead-in, and the first step has two more ahead of it.
  int         search;
  int         slot_count;
  logic [2:0] last_code;
  logic       fire_now;
  int         first_code;
  int         counted_index;

  initial hit = 1'b0;

  always @(posedge clear) begin
    search     = 0;
    slot_count = -2;
    last_code  = 3'd3;
  end

  always @(posedge inj) begin
    if (code !== last_code) begin
      slot_count = 0;
      if (code == 3'd3) search = search + 1;
    end
    last_code = code;
    first_code = first_codes[4 * (search > 5 ? 5 : search) +: 4];
    counted_index = slot_count - 1;
    if (first_code > 7)          fire_now = 1'b0;
    else if (code > first_code)  fire_now = 1'b1;
    else if (code == first_code)
      fire_now = late_pattern ? counted_index >= 4 - hits_at_edge
                              : counted_index >= 0 && counted_index < hits_at_edge;
    else                         fire_now = 1'b0;
    slot_count = slot_count + 1;
    if (fire_now) fork
      begin
        #(delay) hit = 1'b1;
        #(width) hit = 1'b0;
      end
    join_none
  end

  always @(negedge inj) begin
    if (late_glitch) fork
      begin
        #(glitch_delay) hit = 1'b1;
        #10  hit = 1'b0;
      end
    join_none
  end

endmodule


module calib_tb #(
  parameter int SLOT_CYCLES = 4,
  parameter int SEARCHES    = 3
);

  localparam realtime PERIOD = 100.0;
  localparam int WAIT = 40;
  localparam int INJ_CYCLES = SLOT_CYCLES == 2 ? 1 : 2;
  localparam realtime SLOT = SLOT_CYCLES * PERIOD;
  localparam realtime WINDOW = INJ_CYCLES * PERIOD;

  // the longest wait that the timer holds and that still ends the code-7 case
  // within 256 cycles
  localparam int WAIT_BUDGET = 256 - 2 - SLOT_CYCLES * (2 + 15 * SEARCHES + 5);
  localparam int WAIT_ALT = WAIT_BUDGET < 64 ? WAIT_BUDGET : 64;

  // hits at 60 % of the window by default (120 ns at 4-cycle slots)
  localparam int HIT_DELAY = int'(0.6 * WINDOW);

  // recovery glitch halfway between the reverse edge and the next slot
  localparam int GLITCH_DELAY = int'((SLOT - WINDOW) / 2);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       strobe = 1'b0;
  logic       hit, hit_alt;
  logic       inj, inj_alt;
  logic [2:0] code, code_alt;
  logic       done, done_alt;
  logic       range, range_alt;

  int         first_codes [6] = '{8, 8, 8, 8, 8, 8};
  logic [23:0] first_code_bits;
  int         hits_at_edge = 4;
  logic       late_pattern = 1'b0;
  int         delay = HIT_DELAY;
  int         width = 10;
  logic       late_glitch = 1'b0;
  logic       clear = 1'b0;

  int passed = 0;
  int failed = 0;

  always #(PERIOD / 2) clk = ~clk;

  calib #(.SLOT_CYCLES(SLOT_CYCLES), .SEARCHES(SEARCHES)) dut (
    .clk(clk), .rst_n(rst_n), .hit(hit), .strobe(strobe),
    .inj(inj), .code(code), .done(done), .range(range)
  );

  calib #(.STARTUP_WAIT(WAIT_ALT), .SLOT_CYCLES(SLOT_CYCLES), .SEARCHES(SEARCHES)) dut_alt (
    .clk(clk), .rst_n(rst_n), .hit(hit_alt), .strobe(1'b0),
    .inj(inj_alt), .code(code_alt), .done(done_alt), .range(range_alt)
  );

  pixel_model pixel (
    .inj(inj), .code(code), .first_codes(first_code_bits), .hits_at_edge(hits_at_edge), .late_pattern(late_pattern),
    .delay(delay), .width(width), .late_glitch(late_glitch), .glitch_delay(GLITCH_DELAY),
    .clear(clear), .hit(hit)
  );

  pixel_model pixel_alt (
    .inj(inj_alt), .code(code_alt), .first_codes(first_code_bits), .hits_at_edge(hits_at_edge), .late_pattern(late_pattern),
    .delay(delay), .width(width), .late_glitch(late_glitch), .glitch_delay(GLITCH_DELAY),
    .clear(clear), .hit(hit_alt)
  );

  always_comb
    for (int s = 0; s < 6; s++) first_code_bits[4 * s +: 4] = 4'(first_codes[s]);

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $realtime);
    end
  endtask

  // unknown outputs
  // Checked a quarter period after every rising edge, reset included. The
  // outputs are gathered into one net first because Icarus 13 gave wrong
  // $isunknown results on some concatenations written in place.
  logic [11:0] outputs_now;
  assign outputs_now = {inj, code, done, range, inj_alt, code_alt, done_alt, range_alt};

  int unknown_seen = 0;
  always @(posedge clk) begin
    #(PERIOD / 4);
    if ($isunknown(outputs_now)) unknown_seen++;
  end

  // inj pulse bookkeeping
  // In the train every slot starts one slot after the last, and a code holds
  // through the slot ahead of each injection it is tried with.
  int      inj_rises = 0;
  int      wrong_width = 0;
  int      wrong_gap = 0;
  int      early_code = 0;
  realtime inj_start = 0;
  realtime code_change = 0;
  always @(code) code_change = $realtime;
  always @(posedge inj) begin
    if (inj_rises > 0 && !done && $realtime - inj_start != SLOT) wrong_gap++;
    if (inj_rises > 0 && !done && code_change > $realtime - SLOT
        && code_change != $realtime) early_code++;
    inj_rises++;
    inj_start = $realtime;
  end
  always @(negedge inj) begin
    if (rst_n === 1'b1 && $realtime - inj_start != WINDOW) wrong_width++;
  end

  // two cycles of reset synchronizer, the wait, two warm-up slots, then five
  // slots a step
  function automatic int search_slots(input logic check_seven);
    return 2 + SEARCHES * 3 * 5 + (check_seven ? 5 : 0);
  endfunction

  function automatic int search_cycles(input int wait_cycles, input logic check_seven);
    return 2 + wait_cycles + SLOT_CYCLES * search_slots(check_seven);
  endfunction

  // smallest code that fires at least three of four in the pixel model
  function automatic int model_code(input int first_code);
    for (int c = 0; c < 8; c++) begin
      if (first_code <= 7 && (c > first_code || (c == first_code && hits_at_edge >= 3)))
        return c;
    end
    return 8;
  endfunction

  // one search's result: a code that never fires ends the search at 7
  function automatic int search_result(input int first_code);
    int c;
    c = model_code(first_code);
    return c > 7 ? 7 : c;
  endfunction

  task automatic reset_pixel();
    clear = 1'b1;
    #1 clear = 1'b0;
  endtask

  // the searches from reset, then the result checks
  task automatic run_search(
    input string name,
    input int    expect_code,
    input logic  expect_range,
    input logic  strobe_early = 1'b0
  );
    int   count;
    int   cycles;
    int   cycles_alt;
    int   first_inj;
    int   first_inj_alt;
    logic check_seven;

    rst_n = 1'b0;
    reset_pixel();
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    check({name, ": outputs low in reset"},
          inj === 1'b0 && code === 3'd0 && done === 1'b0 && range === 1'b0);
    @(negedge clk);
    #(PERIOD / 5);
    rst_n = 1'b1;
    inj_rises = 0;
    wrong_width = 0;
    wrong_gap = 0;
    early_code = 0;
    #1;
    check({name, ": code 3 from reset release"}, code === 3'd3 && inj === 1'b0);

    cycles = 0;
    cycles_alt = 0;
    first_inj = 0;
    first_inj_alt = 0;
    count = 0;
    while ((cycles == 0 || cycles_alt == 0) && count < 400) begin
      @(posedge clk);
      count++;
      #1;
      if (inj === 1'b1 && first_inj == 0) first_inj = count;
      if (inj_alt === 1'b1 && first_inj_alt == 0) first_inj_alt = count;
      if (done === 1'b1 && cycles == 0) cycles = count;
      if (done_alt === 1'b1 && cycles_alt == 0) cycles_alt = count;
      if (strobe_early && count == 60) strobe = 1'b1;
      if (strobe_early && count == 63) strobe = 1'b0;
    end

    // the code-7 step runs when the mean lands on 7
    check_seven = expect_code == 7;
    check({name, ": code"}, code === 3'(expect_code));
    check({name, ": range"}, range === expect_range);
    check({name, ": first injection after the wait"}, first_inj == 2 + WAIT);
    check({name, ": done cycles"}, cycles == search_cycles(WAIT, check_seven));
    check({name, ": done within 256 cycles"}, cycles <= 256 && cycles_alt <= 256);
    check({name, ": injections"}, inj_rises == search_slots(check_seven));
    check({name, ": inj width"}, wrong_width == 0);
    check({name, ": slots back to back"}, wrong_gap == 0);
    check({name, ": code held through a slot before each trial"}, early_code == 0);
    check({name, ": inj low after done"}, inj === 1'b0);
    if (code !== 3'(expect_code) || range !== expect_range ||
        cycles != search_cycles(WAIT, check_seven))
      $display("  %s: code %0d range %0d after %0d cycles", name, code, range, cycles);

    check({name, ": result with the longer wait"},
          code_alt === 3'(expect_code) && range_alt === expect_range);
    check({name, ": cycles with the longer wait"},
          first_inj_alt == 2 + WAIT_ALT && cycles_alt == search_cycles(WAIT_ALT, check_seven));
  endtask

  // nearest code to the mean, a tie going up to the higher code
  function automatic int rounded_mean(input int sum);
    return $floor(real'(sum) / SEARCHES + 0.5);
  endfunction

  // expectation from the pixel model: rounded mean of the searches, with the
  // code-7 step deciding range when the mean is 7
  task automatic run_model_search(input string name);
    int sum;
    int mean;
    logic seven_fires;

    sum = 0;
    for (int s = 0; s < SEARCHES; s++) sum += search_result(first_codes[s]);
    mean = rounded_mean(sum);
    seven_fires = model_code(first_codes[SEARCHES - 1]) <= 7;
    if (mean == 7)      run_search(name, 7, !seven_fires);
    else                run_search(name, mean, mean == 0);
  endtask

  // the pattern repeats over the searches
  task automatic set_codes(input int a, input int b, input int c);
    for (int s = 0; s < 6; s++) first_codes[s] = s % 3 == 0 ? a : s % 3 == 1 ? b : c;
  endtask

  // the first searches fire from one code, the rest from the next
  task automatic split_codes(input int low, input int low_searches);
    for (int s = 0; s < 6; s++) first_codes[s] = s < low_searches ? low : low + 1;
  endtask

  // strobe edges after done
  task automatic strobe_pulse(input int high_cycles);
    @(posedge clk);
    #1 strobe = 1'b1;
    repeat (high_cycles) @(posedge clk);
    #1 strobe = 1'b0;
  endtask

  task automatic check_strobe(input string name);
    logic [2:0] kept_code;
    logic       kept_range;

    kept_code = code;
    kept_range = range;
    inj_rises = 0;
    wrong_width = 0;

    strobe_pulse(1);
    repeat (20) @(posedge clk);
    check({name, ": one slot per short strobe"}, inj_rises == 1);

    strobe_pulse(5);
    repeat (20) @(posedge clk);
    check({name, ": one slot per long strobe"}, inj_rises == 2);

    // second edge lands inside the first slot
    strobe_pulse(1);
    repeat (SLOT_CYCLES - 3) @(posedge clk);
    strobe_pulse(1);
    repeat (40) @(posedge clk);
    check({name, ": edge during a slot runs the next slot"}, inj_rises == 4);

    check({name, ": strobe slot width"}, wrong_width == 0);
    check({name, ": code kept"}, code === kept_code && range === kept_range && done === 1'b1);
  endtask

  // rst_n starts low without an edge, as a declaration gives it
  initial begin
    #1;
    check("outputs known at time 0+",
          !$isunknown(outputs_now) && inj === 1'b0 && code === 3'd0);

    // the same boundary in every search, short hits
    for (int k = 0; k < 8; k++) begin
      set_codes(k, k, k);
      run_model_search($sformatf("fires from %0d", k));
    end

    set_codes(8, 8, 8);
    run_model_search("never fires");
    check_strobe("never fires");

    // boundary code with three or two counted slots out of four, first or last
    for (int pattern = 0; pattern < 2; pattern++) begin
      late_pattern = pattern[0];
      for (int hits = 3; hits >= 2; hits--) begin
        hits_at_edge = hits;
        for (int k = 0; k < 8; k++) begin
          set_codes(k, k, k);
          run_model_search($sformatf("%0d of 4 at %0d, %s", hits, k,
                                     late_pattern ? "last slots" : "first slots"));
        end
      end
    end
    late_pattern = 1'b0;
    hits_at_edge = 4;

    // Searches that disagree, in every split of a count that differs by one code.
    // The fraction runs from 1 / SEARCHES to 1 - 1 / SEARCHES, a half included
    // when the count is even.
    for (int low = 0; low < 7; low += 3) begin
      for (int j = 1; j < SEARCHES; j++) begin
        split_codes(low, j);
        run_model_search($sformatf("%0d of %0d searches at %0d, the rest at %0d", j, SEARCHES,
                                   low, low + 1));
      end
    end

    // three searches: the mean rounds down at a third, up at two thirds
    if (SEARCHES == 3) begin
      set_codes(3, 3, 4);
      run_search("mean 3 1/3 rounds down", 3, 1'b0);
      set_codes(4, 3, 4);
      run_search("mean 3 2/3 rounds up", 4, 1'b0);
      set_codes(2, 4, 3);
      run_search("mean 3 exactly", 3, 1'b0);
      set_codes(0, 0, 1);
      run_search("mean 1/3 rounds to 0, range", 0, 1'b1);
      set_codes(0, 1, 1);
      run_search("mean 2/3 rounds to 1", 1, 1'b0);
      set_codes(6, 7, 7);
      run_search("mean 6 2/3 rounds to 7, code 7 fires", 7, 1'b0);
      set_codes(7, 8, 6);
      run_search("mean 6 2/3 rounds to 7, last search fires at 6", 7, 1'b0);
      set_codes(7, 7, 8);
      run_search("mean 7, code 7 quiet in the check", 7, 1'b1);
      set_codes(6, 6, 8);
      run_search("mean 6 1/3 rounds to 6", 6, 1'b0);
    end

    for (int a = 0; a < 9; a += 4) begin
      for (int b = 1; b < 9; b += 3) begin
        set_codes(a, b, 5);
        run_model_search($sformatf("mixed %0d %0d 5", a, b));
      end
    end

    // hand-written results for the cases with range
    set_codes(0, 0, 0);
    run_search("range on code 0", 0, 1'b1);
    set_codes(7, 7, 7);
    run_search("only code 7 fires", 7, 1'b0);
    set_codes(8, 8, 8);
    run_search("nothing fires", 7, 1'b1);
    check_strobe("range on code 7");

    // hit shapes and timing
    set_codes(5, 5, 5);
    // high past the read, though not into the next slot, which needs an edge
    width = int'(SLOT) - HIT_DELAY - 30;
    run_search("long hit", 5, 1'b0);
    width = 10;
    delay = int'(WINDOW) - 20;
    run_search("late hit inside the window", 5, 1'b0);
    delay = int'(WINDOW) + 60;
    run_search("hit after the reverse edge not counted", 7, 1'b1);
    delay = HIT_DELAY;

    // a pulse after every reverse edge must not count
    late_glitch = 1'b1;
    set_codes(8, 8, 8);
    run_search("recovery glitch, never fires", 7, 1'b1);
    set_codes(2, 2, 2);
    run_search("recovery glitch, fires from 2", 2, 1'b0);
    late_glitch = 1'b0;

    // strobe before done is ignored
    set_codes(6, 6, 6);
    run_search("strobe during search", 6, 1'b0, 1'b1);
    check_strobe("fires from 6");

    // reset in the middle of a search
    set_codes(3, 3, 3);
    rst_n = 1'b0;
    reset_pixel();
    repeat (3) @(posedge clk);
    #(PERIOD / 5) rst_n = 1'b1;
    repeat (120) @(posedge clk);
    #1 rst_n = 1'b0;
    #1 check("reset mid-search clears at once",
             inj === 1'b0 && code === 3'd0 && done === 1'b0 && range === 1'b0);
    run_search("after mid-search reset", 3, 1'b0);

    check("no unknown output", unknown_seen == 0);

    $display("SLOT_CYCLES %0d SEARCHES %0d: %0d passed, %0d failed", SLOT_CYCLES, SEARCHES,
             passed, failed);
    if (failed != 0) $fatal(1, "calib_tb failed");
    $finish;
  end

endmodule
