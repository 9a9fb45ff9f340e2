`timescale 1ns/1ps

// AC coupling: din (volts above rest) is couple times sfo through a high-pass of tau_hp
module acc;

  real couple;
  real tau_hp_s;
  real din;

  task automatic rest();
    din = 0.0;
  endtask

  // A change of sfo spread over dt reaches din on average half a step late, so it decays by
  // half a step's factor. A step of sfo (dt = 0) passes whole.
  task automatic advance(input real sfo_change, input real dt_s);
    din = din * $exp(-dt_s / tau_hp_s) + couple * sfo_change * $exp(-0.5 * dt_s / tau_hp_s);
  endtask

endmodule
