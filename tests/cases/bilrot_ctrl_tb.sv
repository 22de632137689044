// Bilrot phase control testbench

`timescale 1ns / 1ps

module bilrot_ctrl_tb;

  localparam int CODES = 32;
  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [4:0] phase = 5'd0;
  logic       i_sign, q_sign;
  logic [3:0] i_mag, q_mag;

  logic [9:0] expected [CODES];
  logic [9:0] held;
  string      table_file;
  int         failures = 0;
  int         unknown_outputs = 0;
  int         code;

  bilrot_ctrl dut (
    .clk(clk), .rst_n(rst_n), .load(load), .phase(phase),
    .i_sign(i_sign), .i_mag(i_mag), .q_sign(q_sign), .q_mag(q_mag)
  );

  wire [9:0] weights = {i_sign, i_mag, q_sign, q_mag};

  task automatic check(input logic [9:0] want, input string what);
    if ($isunknown(weights)) begin
      unknown_outputs++;
      $display("FAIL %s: outputs %b are unknown", what, weights);
    end else if (weights !== want) begin
      failures++;
      $display("FAIL %s: outputs %b, expected %b", what, weights, want);
    end
  endtask

  task automatic tick();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("table=%s", table_file)) begin
      $display("FAIL no +table= file given");
      $display("failures 1 unknown_outputs 0");
      $finish;
    end
    $readmemh(table_file, expected);
    for (int k = 0; k < CODES; k++)
      if ($isunknown(expected[k])) begin
        $display("FAIL table entry %0d is unreadable", k);
        $display("failures 1 unknown_outputs 0");
        $finish;
      end

    // Reset with the clock stopped
    #5 rst_n = 1'b0;
    #5 check(expected[0], "reset without clock");
    tick();
    tick();
    check(expected[0], "reset held over two edges");
    #3 rst_n = 1'b1;
    tick();
    check(expected[0], "after reset release");
    $display("reset: outputs %b", weights);

    // Load every code in a scrambled order
    for (int n = 0; n < CODES; n++) begin
      code = (13 * n + 1) % CODES;
      held = weights;
      phase = code[4:0];
      load = 1'b1;
      tick();
      check(held, $sformatf("code %0d on the load edge", code));
      load = 1'b0;
      phase = ~code[4:0];
      tick();
      check(expected[code], $sformatf("code %0d on the edge after load", code));
      tick();
      check(expected[code], $sformatf("code %0d held without load", code));
      $display("code %2d: outputs %b", code, weights);
    end

    // Reset while running
    phase = 5'd5;
    load = 1'b1;
    tick();
    load = 1'b0;
    tick();
    check(expected[5], "code 5 before reset");
    #3 rst_n = 1'b0;
    #2 check(expected[0], "asynchronous reset");
    #3 rst_n = 1'b1;
    tick();
    tick();
    check(expected[0], "code 0 after reset");

    $display("failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
