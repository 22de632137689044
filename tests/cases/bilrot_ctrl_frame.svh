// Bilrot phase control testbench frame

  localparam int CODES = 32;
  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;

  logic [9:0] expected [CODES];
  string      table_file;
  int         failures = 0;
  int         unknown_outputs = 0;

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

  // Count unknown output bits of one rotator, then compare the known ones and its code register
  task automatic check_rotator(input string name, input logic [9:0] word, input logic [4:0] register,
                               input int code, input string what);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if ($isunknown(word[bit_index]))
        unknown++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("FAIL %s: %soutputs %b have %0d unknown bits", what, name, word, unknown);
    end else if (word !== expected[code]) begin
      failures++;
      $display("FAIL %s: %soutputs %b, expected %b for code %0d", what, name, word, expected[code], code);
    end else begin
      $display("pass %s: %soutputs %b", what, name, word);
    end
    if (register !== code[4:0]) begin
      failures++;
      $display("FAIL %s: %scode register %b, expected %0d", what, name, register, code);
    end
  endtask
