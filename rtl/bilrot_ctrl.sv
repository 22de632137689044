// Bilrot phase control

module bilrot_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] phase,
  output logic       i_sign,
  output logic [3:0] i_mag,
  output logic       q_sign,
  output logic [3:0] q_mag
);

  `include "bilrot_weights.svh"

  logic [4:0] code;

  // Phase code register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 5'd0;
    else if (load)
      code <= phase;
  end

  // Weight register
  // Every weight bit comes from a flop, so the DAC switches all move on the
  // edge after load and never see the table's decode glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      {i_sign, i_mag, q_sign, q_mag} <= bilrot_weight(5'd0);
    else
      {i_sign, i_mag, q_sign, q_mag} <= bilrot_weight(code);
  end

endmodule
