// Bilrot dual phase control for d_cosim

`timescale 1ns / 1ps

// The d_cosim bridge maps its first input and output to the MSB of each vector
module bilrot_dual_ctrl_shim (
  input  logic [13:0] controls,
  output logic [29:0] state
);

  logic [9:0] weights_a, weights_b;

  bilrot_dual_ctrl ctrl (
    .clk(controls[13]), .rst_n(controls[12]),
    .load_a(controls[11]), .phase_a(controls[10:6]), .load_b(controls[5]), .phase_b(controls[4:0]),
    .a_i_sign(weights_a[9]), .a_i_mag(weights_a[8:5]), .a_q_sign(weights_a[4]), .a_q_mag(weights_a[3:0]),
    .b_i_sign(weights_b[9]), .b_i_mag(weights_b[8:5]), .b_q_sign(weights_b[4]), .b_q_mag(weights_b[3:0])
  );

  // Expose both phase code registers for the register check
  assign state = {ctrl.rotator_a.code, weights_a, ctrl.rotator_b.code, weights_b};

endmodule
