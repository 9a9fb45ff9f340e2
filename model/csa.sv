`timescale 1ns/1ps

// Charge amplifier with its constant-current return, as seen at sfo (volts above rest)
module csa;

  real gain_v_per_e;
  real tau_f_s;
  real slope_v_per_s;
  real sfo;

  task automatic rest();
    sfo = 0.0;
  endtask

  task automatic charge(input real electrons);
    sfo = sfo + gain_v_per_e * electrons;
  endtask

  // dv/dt = -slope tanh(v / (slope tau_f)) has the exact solution
  // sinh(v(t) / w) = sinh(v(0) / w) exp(-t / tau_f) with w = slope tau_f. Far outside the pair's
  // linear range sinh overflows, so there we work with its logarithm.
  task automatic advance(input real dt_s);
    real width, x, decay, y;
    width = slope_v_per_s * tau_f_s;
    x = sfo / width;
    decay = dt_s / tau_f_s;
    if (x > 20.0 || x < -20.0) begin
      y = (x > 0.0 ? x : -x) - decay;
      if (y > 20.0) x = y;
      else          x = $asinh(0.5 * $exp(y));
      if (sfo < 0.0) x = -x;
    end else begin
      x = $asinh($sinh(x) * $exp(-decay));
    end
    sfo = x * width;
  endtask

endmodule
