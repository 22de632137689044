// Bilrot phase control testbench

`timescale 1ns / 1ps

module bilrot_ctrl_tb;

  `include "bilrot_ctrl_bench.svh"

  logic [9:0] held;
  int         code;

  task automatic check(input logic [9:0] want, input string what);
    if ($isunknown(weights)) begin
      unknown_outputs++;
      $display("FAIL %s: outputs %b are unknown", what, weights);
    end else if (weights !== want) begin
      failures++;
      $display("FAIL %s: outputs %b, expected %b", what, weights, want);
    end
  endtask

  initial begin
    read_table("failures");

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
