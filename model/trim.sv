`timescale 1ns/1ps

// Trip level of din minus dref above rest for each code, and the train gain at that level
module trim;

  real level_v [0:7];
  real gain_v_per_e [0:7];

  task automatic set_code(input int code, input real level, input real gain);
    level_v[code] = level;
    gain_v_per_e[code] = gain;
  endtask

  function automatic real level(input logic [2:0] code);
    return level_v[code];
  endfunction

  function automatic real gain(input logic [2:0] code);
    return gain_v_per_e[code];
  endfunction

endmodule
