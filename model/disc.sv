`timescale 1ns/1ps

// Discriminator: dref follows din by follow, and hit is high while din minus dref, shifted by
// the leakage and by this injection's noise, exceeds the code's trip level
module disc;

  // thresholds are measured with the benches' 1 nA of detector leakage
  localparam real LEAK_REFERENCE_NA = 1.0;

  real follow;
  real leak_v_per_na;
  real leak_na;
  real noise_e;
  int  seed;
  int  state;
  real noise_electrons;
  bit  noiseless;

  task automatic rest();
    noise_electrons = 0.0;
  endtask

  task automatic reseed();
    state = seed;
    noise_electrons = 0.0;
  endtask

  function automatic real margin(input real din);
    return din - follow * din;
  endfunction

  // one Gaussian sample a draw (Box-Muller), from the integer seed's own sequence
  task automatic draw();
    real u1, u2;
    u1 = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    noise_electrons = noiseless ? 0.0
                    : noise_e * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endtask

  function automatic logic fires(input real din, input real trip, input real gain_v_per_e);
    return margin(din) + leak_v_per_na * (leak_na - LEAK_REFERENCE_NA)
           + noise_electrons * gain_v_per_e > trip;
  endfunction

endmodule
