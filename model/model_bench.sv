`timescale 1ns/1ps

// The calibration logic and the pixel model at 10 MHz, or the model alone in one of the
// threshold or time-over-threshold runs (+mode=search, train, first, iso, tot)
module model_bench #(
  parameter int SLOT_CYCLES = 4,
  parameter int SEARCHES    = 3
);

  localparam real HALF_CYCLE_NS = 50.0;
  localparam int  SEARCH_LIMIT = 400;

  // bisection over charge_e
  localparam real BISECT_HIGH_E = 10000.0;
  localparam int  BISECT_STEPS = 18;

  // the slot train as the logic runs it
  localparam real LEAD_NS = 200.0;
  localparam real SLOT_NS = 400.0;
  localparam real HIGH_NS = 200.0;
  localparam int  COUNTED_SLOT = 4;
  localparam int  CHANGE_SLOT = 3;

  // a hit counts before inj falls, as in the logic's capture window and the transistor bench
  localparam real ISO_WINDOW_NS = 200.0;

  // a detector hit's pulse has ended once hit stays low this long
  localparam real TOT_QUIET_NS = 2000.0;
  localparam real TOT_LIMIT_NS = 20000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       strobe = 1'b0;
  logic       hit;
  logic       inj;
  logic [2:0] code;
  logic       calib_inj;
  logic [2:0] calib_code;
  logic       done;
  logic       range;
  logic       bench_inj = 1'b0;
  logic [2:0] bench_code = 3'd3;
  bit         use_calib = 1'b0;

  assign inj  = use_calib ? calib_inj : bench_inj;
  assign code = use_calib ? calib_code : bench_code;

  calib #(
    .SLOT_CYCLES (SLOT_CYCLES),
    .SEARCHES    (SEARCHES)
  ) u_calib (
    .clk    (clk),
    .rst_n  (rst_n),
    .hit    (hit),
    .strobe (strobe),
    .inj    (calib_inj),
    .code   (calib_code),
    .done   (done),
    .range  (range)
  );

  pixel_model u_pixel (
    .inj  (inj),
    .code (code),
    .hit  (hit)
  );

  always #(HALF_CYCLE_NS) clk = ~clk;

  // hit edges and time high
  int  rises = 0;
  real rise_ns = 0.0;
  real change_ns = 0.0;
  real high_ns = 0.0;

  always @(hit) begin
    change_ns = $realtime;
    if (hit === 1'b1) begin
      rises++;
      rise_ns = $realtime;
    end else begin
      high_ns += $realtime - rise_ns;
    end
  end

  // Runs

  task automatic search_run();
    int cycles;
    use_calib = 1'b1;
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // cycles counts the rising edges from release up to the one that sets done
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles > SEARCH_LIMIT) $fatal(1, "model_bench: no result %0d cycles after reset", SEARCH_LIMIT);
    end while (done !== 1'b1);
    if ((^{calib_code, range}) === 1'bx) $fatal(1, "model_bench: code %b or range %b unknown at done", calib_code, range);
    $display("code = %0d", calib_code);
    $display("range = %0d", range);
    $display("cycles = %0d", cycles);
  endtask

  // One slot train from rest; the counted slot fires when hit rises before inj falls, or is
  // already high at its edge.
  task automatic train_trial(input logic [2:0] target, input logic [2:0] start,
                             input int change_slot, input real electrons, output bit fired);
    int  seen;
    bit  held;
    u_pixel.rest();
    u_pixel.set_charge(electrons);
    bench_inj = 1'b0;
    bench_code = start;
    #(LEAD_NS);
    for (int slot = 0; slot <= COUNTED_SLOT; slot++) begin
      if (slot == change_slot) bench_code = target;
      bench_inj = 1'b1;
      if (slot == COUNTED_SLOT) begin
        seen = rises;
        held = hit === 1'b1;
      end
      #(HIGH_NS);
      if (slot == COUNTED_SLOT) fired = held || rises > seen;
      bench_inj = 1'b0;
      #(SLOT_NS - HIGH_NS);
    end
  endtask

  task automatic iso_trial(input logic [2:0] target, input real electrons, output bit fired);
    int seen;
    bit held;
    u_pixel.rest();
    u_pixel.set_charge(electrons);
    bench_inj = 1'b0;
    bench_code = target;
    #(LEAD_NS);
    seen = rises;
    held = hit === 1'b1;
    bench_inj = 1'b1;
    #(HIGH_NS);
    fired = held || rises > seen;
    bench_inj = 1'b0;
    #(ISO_WINDOW_NS - HIGH_NS);
    #(SLOT_NS);
  endtask

  task automatic trial(input string mode, input logic [2:0] target, input real electrons,
                       output bit fired);
    if (mode == "train")
      train_trial(target, target, 0, electrons, fired);
    else if (mode == "first")
      train_trial(target, target >= 4 ? target - 3'd4 : target + 3'd4, CHANGE_SLOT, electrons, fired);
    else
      iso_trial(target, electrons, fired);
  endtask

  task automatic threshold_run(input string mode, input logic [2:0] target);
    real low, high, middle;
    bit  fired;
    u_pixel.set_noiseless(1'b1);
    low = 0.0;
    high = BISECT_HIGH_E;
    trial(mode, target, high, fired);
    if (!fired) $fatal(1, "model_bench: %s code %0d stays quiet at %g e", mode, target, high);
    trial(mode, target, low, fired);
    if (fired) $fatal(1, "model_bench: %s code %0d fires with no charge", mode, target);
    for (int step = 0; step < BISECT_STEPS; step++) begin
      middle = 0.5 * (low + high);
      trial(mode, target, middle, fired);
      if (fired) high = middle;
      else       low = middle;
    end
    $display("thr_e = %.4f", 0.5 * (low + high));
    $display("trip_mv = %.6f", 1e3 * u_pixel.u_trim.level(target));
    $display("train_gain_uv_per_e = %.6f", 1e6 * u_pixel.u_trim.gain(target));
  endtask

  task automatic tot_run(input logic [2:0] target, input string list);
    real   charges [$];
    string item;
    real   start_ns;
    int    index;

    item = "";
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list[i] == ",") begin
        if (!u_pixel.is_number(item)) $fatal(1, "model_bench: charge '%s' is not a number", item);
        charges.push_back(item.atoreal());
        item = "";
      end else begin
        item = {item, $sformatf("%c", list[i])};
      end
    end

    u_pixel.set_noiseless(1'b1);
    bench_code = target;
    index = 0;
    foreach (charges[i]) begin
      u_pixel.rest();
      #(LEAD_NS);
      if (hit !== 1'b0) $fatal(1, "model_bench: hit is not low before charge %0d", i);
      high_ns = 0.0;
      start_ns = $realtime;
      change_ns = start_ns;
      u_pixel.detector_hit(charges[i]);
      do begin
        #10;
        if ($realtime - start_ns > TOT_LIMIT_NS)
          $fatal(1, "model_bench: hit still high %g ns after %g e", TOT_LIMIT_NS, charges[i]);
      end while (hit !== 1'b0 || $realtime - change_ns < TOT_QUIET_NS);
      $display("tot_ns_%0d = %.3f", i, high_ns);
    end
  endtask

  function automatic logic [2:0] code_argument();
    string text;
    int    number;
    if (!$value$plusargs("code=%s", text)) $fatal(1, "model_bench: +code=C is missing");
    number = text.atoi();
    if (!u_pixel.is_count(text) || number > 7) $fatal(1, "model_bench: code '%s' is not 0 to 7", text);
    return number[2:0];
  endfunction

  initial begin
    string mode, list;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: +mode= is missing");
    #1;
    if (mode == "search") begin
      search_run();
    end else if (mode == "train" || mode == "first" || mode == "iso") begin
      threshold_run(mode, code_argument());
    end else if (mode == "tot") begin
      if (!$value$plusargs("charges=%s", list)) $fatal(1, "model_bench: +charges=E1,E2,... is missing");
      tot_run(code_argument(), list);
    end else begin
      $fatal(1, "model_bench: unknown mode '%s' (search, train, first, iso, tot)", mode);
    end
    $finish(0);
  end

endmodule
