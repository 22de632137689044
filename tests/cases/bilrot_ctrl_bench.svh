// Bilrot phase control testbench frame

  localparam int CODES = 32;
  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [4:0] phase = 5'd0;
  logic       i_sign, q_sign;
  logic [3:0] i_mag, q_mag;

  logic [9:0] expected [CODES];
  string      table_file;
  int         failures = 0;
  int         unknown_outputs = 0;

  bilrot_ctrl dut (
    .clk(clk), .rst_n(rst_n), .load(load), .phase(phase),
    .i_sign(i_sign), .i_mag(i_mag), .q_sign(q_sign), .q_mag(q_mag)
  );

  wire [9:0] weights = {i_sign, i_mag, q_sign, q_mag};

  task automatic tick();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  // Read the expected weights from +table=, or stop with a failing verdict line
  task automatic read_table(input string verdict);
    if (!$value$plusargs("table=%s", table_file)) begin
      $display("FAIL no +table= file given");
      $display("%s 1 unknown_outputs 0", verdict);
      $finish;
    end
    $readmemh(table_file, expected);
    for (int k = 0; k < CODES; k++)
      if ($isunknown(expected[k])) begin
        $display("FAIL table entry %0d is unreadable", k);
        $display("%s 1 unknown_outputs 0", verdict);
        $finish;
      end
  endtask
