`timescale 1ns/1ps

// Real-number model of one pixel channel. Charge steps sfo, which returns at a constant slope
// outside the feedback pair's linear range and exponentially inside it; din is sfo through the
// AC coupling, and hit compares din minus dref with the trip level of the applied code. The
// trip levels are set at load time so that the model's own slot train fires exactly at the
// thresholds that the transistor benches measured in that train.
module pixel_model (
  input  logic       inj,
  input  logic [2:0] code,
  output logic       hit
);

  // samples every 1 ns, half a step off the ns grid so that edges never race them
  localparam real STEP_NS = 1.0;
  localparam real STEP_S  = STEP_NS * 1e-9;

  // the search's train: 400 ns slots, inj high 200 ns, first edge 200 ns after rest, fifth
  // slot counted
  localparam real TRAIN_LEAD_NS = 200.0;
  localparam real TRAIN_SLOT_NS = 400.0;
  localparam real TRAIN_HIGH_NS = 200.0;
  localparam int  TRAIN_COUNTED = 4;

  // charge on either side of a threshold for the train gain
  localparam real GAIN_SPAN_E = 25.0;

  localparam int KEYS = 19;

  csa  u_csa ();
  acc  u_acc ();
  trim u_trim ();
  disc u_disc ();
  inj  u_inj ();

  real value [0:KEYS-1];
  bit  loaded = 1'b0;
  real pending_e = 0.0;
  bit  pending = 1'b0;

  initial hit = 1'b0;

  // Parameter file

  function automatic string key_name(input int key);
    case (key)
      0:  return "gain_sfo_v_per_e";
      1:  return "tau_f_s";
      2:  return "slope_v_per_s";
      3:  return "couple";
      4:  return "tau_hp_s";
      5:  return "follow";
      6:  return "leak_v_per_na";
      7:  return "leak_na";
      16: return "noise_e";
      17: return "seed";
      18: return "charge_e";
      default: return $sformatf("thr_train_e%0d", key - 8);
    endcase
  endfunction

  function automatic bit is_number(input string text);
    int i, digits;
    byte c;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 1'b0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_count(input string text);
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  function automatic real get(input string name);
    for (int k = 0; k < KEYS; k++)
      if (key_name(k) == name) return value[k];
    $fatal(1, "pixel_model: no key %s", name);
    return 0.0;
  endfunction

  task automatic need(input bit condition, input string name, input string rule);
    if (!condition) $fatal(1, "pixel_model: %s = %g, must be %s", name, get(name), rule);
  endtask

  task automatic load_params(input string path);
    int    file, count, line_number, hash, key;
    bit    seen [0:KEYS-1];
    string line, name, text, extra;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pixel_model: cannot read parameter file '%s'", path);
    for (int k = 0; k < KEYS; k++) seen[k] = 1'b0;
    line_number = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      hash = -1;
      for (int i = 0; i < line.len() && hash < 0; i++)
        if (line[i] == "#") hash = i;
      if (hash == 0) continue;
      if (hash > 0) line = line.substr(0, hash - 1);
      name = "";
      text = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0 || name == "") continue;
      if (count != 2)
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, line);

      key = -1;
      for (int k = 0; k < KEYS; k++)
        if (key_name(k) == name) key = k;
      if (key < 0) $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, name);
      if (seen[key]) $fatal(1, "%s:%0d: key '%s' given twice", path, line_number, name);
      if (name == "seed" && !is_count(text))
        $fatal(1, "%s:%0d: seed '%s' is not a count", path, line_number, text);
      if (name != "seed" && !is_number(text))
        $fatal(1, "%s:%0d: %s '%s' is not a number", path, line_number, name, text);
      seen[key] = 1'b1;
      value[key] = text.atoreal();
    end
    $fclose(file);

    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "%s: no value for '%s'", path, key_name(k));

    need(get("gain_sfo_v_per_e") > 0.0, "gain_sfo_v_per_e", "positive");
    need(get("tau_f_s") > 0.0, "tau_f_s", "positive");
    need(get("slope_v_per_s") > 0.0, "slope_v_per_s", "positive");
    need(get("couple") > 0.0 && get("couple") <= 1.0, "couple", "above 0 and at most 1");
    need(get("tau_hp_s") > 0.0, "tau_hp_s", "positive");
    need(get("follow") >= 0.0 && get("follow") < 1.0, "follow", "at least 0 and below 1");
    need(get("leak_na") >= 0.0, "leak_na", "at least 0");
    need(get("noise_e") >= 0.0, "noise_e", "at least 0");
    need(get("charge_e") >= 0.0, "charge_e", "at least 0");
    need(get("seed") < 2147483648.0, "seed", "below 2^31");
    for (int c = 0; c < 8; c++)
      need(get($sformatf("thr_train_e%0d", c)) > 0.0, $sformatf("thr_train_e%0d", c), "positive");

    u_csa.gain_v_per_e  = get("gain_sfo_v_per_e");
    u_csa.tau_f_s       = get("tau_f_s");
    u_csa.slope_v_per_s = get("slope_v_per_s");
    u_acc.couple        = get("couple");
    u_acc.tau_hp_s      = get("tau_hp_s");
    u_disc.follow       = get("follow");
    u_disc.leak_v_per_na = get("leak_v_per_na");
    u_disc.leak_na      = get("leak_na");
    u_disc.noise_e      = get("noise_e");
    u_disc.seed         = int'(get("seed"));
    u_inj.charge_e      = get("charge_e");

    derive_trips();
    rest();
    u_disc.reseed();
    loaded = 1'b1;
  endtask

  // Chain

  task automatic rest();
    u_csa.rest();
    u_acc.rest();
    u_disc.rest();
    u_inj.rest();
    pending = 1'b0;
    pending_e = 0.0;
  endtask

  task automatic evolve(input real dt_s);
    real start;
    start = u_csa.sfo;
    u_csa.advance(dt_s);
    u_acc.advance(u_csa.sfo - start, dt_s);
  endtask

  task automatic kick(input real electrons);
    real start;
    start = u_csa.sfo;
    u_csa.charge(electrons);
    u_acc.advance(u_csa.sfo - start, 0.0);
  endtask

  // Trip levels

  // Peak of din minus dref above rest in the counted slot of the steady train, sampled on
  // the same grid and through the same chain as the running model.
  task automatic train_peak(input real electrons, output real peak);
    real  t_ns, into_ns, counted_ns;
    int   slot, samples;
    logic level, last;
    counted_ns = TRAIN_LEAD_NS + TRAIN_COUNTED * TRAIN_SLOT_NS;
    samples = int'($ceil((counted_ns + TRAIN_HIGH_NS) / STEP_NS));
    u_csa.rest();
    u_acc.rest();
    last = 1'b0;
    peak = -1.0e30;
    for (int k = 0; k < samples; k++) begin
      t_ns = (k + 0.5) * STEP_NS;
      level = 1'b0;
      if (t_ns >= TRAIN_LEAD_NS) begin
        slot = int'($floor((t_ns - TRAIN_LEAD_NS) / TRAIN_SLOT_NS));
        into_ns = t_ns - TRAIN_LEAD_NS - slot * TRAIN_SLOT_NS;
        level = slot <= TRAIN_COUNTED && into_ns < TRAIN_HIGH_NS;
      end
      evolve(STEP_S);
      if (level && !last) kick(electrons);
      if (!level && last) kick(-electrons);
      last = level;
      if (t_ns > counted_ns && u_disc.margin(u_acc.din) > peak) peak = u_disc.margin(u_acc.din);
    end
  endtask

  task automatic derive_trips();
    real threshold, level, above, below;
    for (int c = 0; c < 8; c++) begin
      threshold = get($sformatf("thr_train_e%0d", c));
      train_peak(threshold, level);
      train_peak(threshold + GAIN_SPAN_E, above);
      train_peak(threshold - GAIN_SPAN_E, below);
      if (above <= below)
        $fatal(1, "pixel_model: the train's peak does not rise with charge at code %0d", c);
      u_trim.set_code(c, level, (above - below) / (2.0 * GAIN_SPAN_E));
    end
  endtask

  // Bench access

  task automatic detector_hit(input real electrons);
    pending_e = pending_e + electrons;
    pending = 1'b1;
  endtask

  task automatic set_charge(input real electrons);
    u_inj.charge_e = electrons;
  endtask

  task automatic set_noiseless(input bit quiet);
    u_disc.noiseless = quiet;
  endtask

  // Running

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load_params(path);
  end

  initial begin
    real electrons;
    logic rising;
    #(STEP_NS / 2.0);
    if (!loaded) $fatal(1, "pixel_model: no parameters (+params=PATH or load_params)");
    forever begin
      evolve(STEP_S);
      u_inj.edge_charge(inj, electrons, rising);
      if (rising) u_disc.draw();
      if (electrons != 0.0) kick(electrons);
      if (pending) begin
        u_disc.draw();
        kick(pending_e);
        pending = 1'b0;
        pending_e = 0.0;
      end
      hit = u_disc.fires(u_acc.din, u_trim.level(code), u_trim.gain(code));
      #(STEP_NS);
    end
  end

endmodule
