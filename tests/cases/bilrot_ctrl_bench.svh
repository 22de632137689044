// Bilrot phase control testbench ports

  `include "bilrot_ctrl_frame.svh"

  logic       load = 1'b0;
  logic [4:0] phase = 5'd0;
  logic       i_sign, q_sign;
  logic [3:0] i_mag, q_mag;

  bilrot_ctrl dut (
    .clk(clk), .rst_n(rst_n), .load(load), .phase(phase),
    .i_sign(i_sign), .i_mag(i_mag), .q_sign(q_sign), .q_mag(q_mag)
  );

  wire [9:0] weights = {i_sign, i_mag, q_sign, q_mag};
