`timescale 1ns/1ps

// Injection: each edge of inj puts charge_e electrons on the input, the falling edge of the
// other sign
module inj;

  real  charge_e;
  logic level;

  task automatic rest();
    level = 1'b0;
  endtask

  task automatic edge_charge(input logic now, output real electrons, output logic rising);
    electrons = 0.0;
    rising = 1'b0;
    if (now === 1'b1 && level !== 1'b1) begin
      electrons = charge_e;
      rising = 1'b1;
    end else if (now !== 1'b1 && level === 1'b1) begin
      electrons = -charge_e;
    end
    level = now === 1'b1;
  endtask

endmodule
