// Bilrot dual phase control

module bilrot_dual_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic load_a, input logic [4:0] phase_a,
  input  logic load_b, input logic [4:0] phase_b,
  output logic a_i_sign, output logic [3:0] a_i_mag, output logic a_q_sign, output logic [3:0] a_q_mag,
  output logic b_i_sign, output logic [3:0] b_i_mag, output logic b_q_sign, output logic [3:0] b_q_mag
);

  // Rotator a
  bilrot_ctrl rotator_a (
    .clk(clk), .rst_n(rst_n), .load(load_a), .phase(phase_a),
    .i_sign(a_i_sign), .i_mag(a_i_mag), .q_sign(a_q_sign), .q_mag(a_q_mag)
  );

  // Rotator b
  bilrot_ctrl rotator_b (
    .clk(clk), .rst_n(rst_n), .load(load_b), .phase(phase_b),
    .i_sign(b_i_sign), .i_mag(b_i_mag), .q_sign(b_q_sign), .q_mag(b_q_mag)
  );

endmodule
