`timescale 1ns/1ps

// Self-checking testbench for calib against a behavioural pixel.

module pixel_model (
  input  logic       inj,
  input  logic [2:0] code,
  input  int         first_code,    // smallest firing code, 8 for never
  input  int         hits_at_edge,  // slots out of four that fire at first_code
  input  int         delay,         // ns from the inj edge
  input  int         width,         // ns
  input  logic       late_glitch,   // extra pulse during recovery
  input  logic       clear,
  output logic       hit
);

  int         slot_count;
  logic [2:0] last_code;
  logic       fire_now;

  initial hit = 1'b0;

  always @(posedge clear) begin
    slot_count = 0;
    last_code  = 3'bxxx;
  end

  // the boundary code fires in the first hits_at_edge slots of each group of four
  always @(posedge inj) begin
    if (code !== last_code) slot_count = 0;
    last_code = code;
    if (first_code > 7)            fire_now = 1'b0;
    else if (code > first_code)    fire_now = 1'b1;
    else if (code == first_code)   fire_now = (slot_count % 4) < hits_at_edge;
    else                           fire_now = 1'b0;
    slot_count = slot_count + 1;
    if (fire_now) begin
      #(delay) hit = 1'b1;
      #(width) hit = 1'b0;
    end
  end

  always @(negedge inj) begin
    if (late_glitch) begin
      #250 hit = 1'b1;
      #10  hit = 1'b0;
    end
  end

endmodule


module calib_tb;

  localparam realtime PERIOD = 100.0;
  localparam int WAIT = 40;
  localparam int WAIT_ALT = 62;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       strobe = 1'b0;
  logic       hit, hit_alt;
  logic       inj, inj_alt;
  logic [2:0] code, code_alt;
  logic       done, done_alt;
  logic       range, range_alt;

  int         first_code = 8;
  int         hits_at_edge = 4;
  int         delay = 150;
  int         width = 10;
  logic       late_glitch = 1'b0;
  logic       clear = 1'b0;

  int passed = 0;
  int failed = 0;

  always #(PERIOD / 2) clk = ~clk;

  calib dut (
    .clk(clk), .rst_n(rst_n), .hit(hit), .strobe(strobe),
    .inj(inj), .code(code), .done(done), .range(range)
  );

  calib #(.STARTUP_WAIT(WAIT_ALT)) dut_alt (
    .clk(clk), .rst_n(rst_n), .hit(hit_alt), .strobe(1'b0),
    .inj(inj_alt), .code(code_alt), .done(done_alt), .range(range_alt)
  );

  pixel_model pixel (
    .inj(inj), .code(code), .first_code(first_code), .hits_at_edge(hits_at_edge),
    .delay(delay), .width(width), .late_glitch(late_glitch), .clear(clear), .hit(hit)
  );

  pixel_model pixel_alt (
    .inj(inj_alt), .code(code_alt), .first_code(first_code), .hits_at_edge(hits_at_edge),
    .delay(delay), .width(width), .late_glitch(late_glitch), .clear(clear), .hit(hit_alt)
  );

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
  int      inj_rises = 0;
  int      wrong_width = 0;
  int      wrong_gap = 0;
  int      early_code = 0;
  realtime inj_start;
  realtime inj_end = 0;
  realtime code_change = 0;
  always @(code) code_change = $realtime;
  always @(posedge inj) begin
    if (inj_rises > 0 && $realtime - inj_end != 6 * PERIOD) wrong_gap++;
    inj_rises++;
    inj_start = $realtime;
  end
  always @(negedge inj) begin
    inj_end = $realtime;
    if (rst_n === 1'b1 && inj_end - inj_start != 6 * PERIOD) wrong_width++;
  end

  // the code must hold from five cycles before an inj edge to the read
  always @(negedge inj) begin
    if (rst_n === 1'b1 && code_change > inj_start - 5 * PERIOD) early_code++;
  end

  // two cycles of reset synchronizer, the wait, then 48 cycles a step
  function automatic int search_cycles(input int wait_cycles, input logic four_steps);
    return 2 + wait_cycles + (four_steps ? 4 : 3) * 48;
  endfunction

  // smallest code that fires at least three of four in the pixel model
  function automatic int model_code();
    for (int c = 0; c < 8; c++) begin
      if (first_code <= 7 && (c > first_code || (c == first_code && hits_at_edge >= 3)))
        return c;
    end
    return 8;
  endfunction

  task automatic reset_pixel();
    clear = 1'b1;
    #1 clear = 1'b0;
  endtask

  // one search from reset, then the result checks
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
    logic four_steps;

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

    four_steps = (expect_code == 7);
    check({name, ": code"}, code === 3'(expect_code));
    check({name, ": range"}, range === expect_range);
    check({name, ": first injection after the wait"}, first_inj == 2 + WAIT);
    check({name, ": done cycles"}, cycles == search_cycles(WAIT, four_steps));
    check({name, ": injections"}, inj_rises == (four_steps ? 16 : 12));
    check({name, ": inj width"}, wrong_width == 0);
    check({name, ": slots back to back"}, wrong_gap == 0);
    check({name, ": code settles five cycles"}, early_code == 0);
    if (code !== 3'(expect_code) || range !== expect_range ||
        cycles != search_cycles(WAIT, four_steps))
      $display("  %s: code %0d range %0d after %0d cycles", name, code, range, cycles);

    check({name, ": result with the longer wait"},
          code_alt === 3'(expect_code) && range_alt === expect_range);
    check({name, ": cycles with the longer wait"},
          first_inj_alt == 2 + WAIT_ALT && cycles_alt == search_cycles(WAIT_ALT, four_steps)
          && cycles_alt <= 256);
  endtask

  // expectation from the pixel model
  task automatic run_model_search(input string name);
    int expect_code;

    expect_code = model_code();
    if (expect_code > 7) run_search(name, 7, 1'b1);
    else                 run_search(name, expect_code, expect_code == 0);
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
    repeat (3) @(posedge clk);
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

    // firing from each code upwards, short hits
    for (int k = 0; k < 8; k++) begin
      first_code = k;
      hits_at_edge = 4;
      run_model_search($sformatf("fires from %0d", k));
    end

    first_code = 8;
    run_model_search("never fires");
    check_strobe("never fires");

    // boundary code with three or two slots out of four
    for (int hits = 3; hits >= 2; hits--) begin
      hits_at_edge = hits;
      for (int k = 0; k < 8; k++) begin
        first_code = k;
        run_model_search($sformatf("%0d of 4 at %0d", hits, k));
      end
    end

    // hand-written results for the cases with range
    hits_at_edge = 4;
    first_code = 0;
    run_search("range on code 0", 0, 1'b1);
    first_code = 7;
    run_search("only code 7 fires", 7, 1'b0);
    first_code = 8;
    run_search("nothing fires", 7, 1'b1);
    check_strobe("range on code 7");

    // hit shapes and timing
    hits_at_edge = 4;
    first_code = 5;
    width = 400;
    run_search("long hit", 5, 1'b0);
    width = 10;
    delay = 350;
    run_search("late hit inside the window", 5, 1'b0);
    delay = 450;
    run_search("hit past cycle 4 not counted", 7, 1'b1);
    delay = 150;

    // a pulse in every recovery must not count
    late_glitch = 1'b1;
    first_code = 8;
    run_search("recovery glitch, never fires", 7, 1'b1);
    first_code = 2;
    run_search("recovery glitch, fires from 2", 2, 1'b0);
    late_glitch = 1'b0;

    // strobe before done is ignored
    first_code = 6;
    run_search("strobe during search", 6, 1'b0, 1'b1);
    check_strobe("fires from 6");

    // reset in the middle of a search
    first_code = 3;
    rst_n = 1'b0;
    reset_pixel();
    repeat (3) @(posedge clk);
    #(PERIOD / 5) rst_n = 1'b1;
    repeat (80) @(posedge clk);
    #1 rst_n = 1'b0;
    #1 check("reset mid-search clears at once",
             inj === 1'b0 && code === 3'd0 && done === 1'b0 && range === 1'b0);
    run_search("after mid-search reset", 3, 1'b0);

    check("no unknown output", unknown_seen == 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "calib_tb failed");
    $finish;
  end

endmodule
