// Bilrot phase control reset testbench

`timescale 1ns / 1ps

module bilrot_ctrl_reset_tb;

  `include "bilrot_ctrl_bench.svh"

  task automatic check(input int code, input string what);
    check_rotator("", weights, dut.code, code, what);
  endtask

  initial begin
    read_table("reset_failures");

    // Every flop must start unknown, or the test proves nothing
    #1;
    if (weights !== 10'bx || dut.code !== 5'bx) begin
      failures++;
      $display("FAIL before reset: outputs %b and code register %b are not all unknown", weights, dut.code);
    end else begin
      $display("pass before reset: outputs %b, code register %b", weights, dut.code);
    end

    // Assert reset with the clock stopped
    #4 rst_n = 1'b0;
    #5 check(0, "reset without clock");

    // Clock with load and a nonzero phase while reset is held
    phase = 5'd21;
    load = 1'b1;
    tick();
    tick();
    tick();
    check(0, "reset held over three edges with load");

    // Release reset with the clock stopped
    load = 1'b0;
    #3 rst_n = 1'b1;
    #5 check(0, "after reset release");
    tick();
    check(0, "edge after reset release");

    // Load a code, then reset between edges while clocking
    load = 1'b1;
    tick();
    load = 1'b0;
    tick();
    check(21, "code 21 after reset");
    #3 rst_n = 1'b0;
    #2 check(0, "asynchronous reset between edges");
    tick();
    #3 rst_n = 1'b1;
    tick();
    check(0, "edge after second release");

    $display("reset_failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
