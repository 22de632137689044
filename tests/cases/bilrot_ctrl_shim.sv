// Bilrot phase control for d_cosim

`timescale 1ns / 1ps

// The d_cosim bridge maps its first input and output to the MSB of each vector
module bilrot_ctrl_shim (
  input  logic [7:0]  controls,
  output logic [14:0] state
);

  logic       i_sign, q_sign;
  logic [3:0] i_mag, q_mag;

  bilrot_ctrl ctrl (
    .clk(controls[7]), .rst_n(controls[6]), .load(controls[5]), .phase(controls[4:0]),
    .i_sign(i_sign), .i_mag(i_mag), .q_sign(q_sign), .q_mag(q_mag)
  );

  // Expose the phase code register for the register check
  assign state = {ctrl.code, i_sign, i_mag, q_sign, q_mag};

endmodule
