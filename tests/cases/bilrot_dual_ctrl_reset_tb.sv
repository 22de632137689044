// Bilrot dual phase control reset testbench

`timescale 1ns / 1ps

module bilrot_dual_ctrl_reset_tb;

  `include "bilrot_ctrl_frame.svh"

  logic       load_a = 1'b0, load_b = 1'b0;
  logic [4:0] phase_a = 5'd0, phase_b = 5'd0;
  logic       a_i_sign, a_q_sign, b_i_sign, b_q_sign;
  logic [3:0] a_i_mag, a_q_mag, b_i_mag, b_q_mag;

  bilrot_dual_ctrl dut (
    .clk(clk), .rst_n(rst_n), .load_a(load_a), .phase_a(phase_a), .load_b(load_b), .phase_b(phase_b),
    .a_i_sign(a_i_sign), .a_i_mag(a_i_mag), .a_q_sign(a_q_sign), .a_q_mag(a_q_mag),
    .b_i_sign(b_i_sign), .b_i_mag(b_i_mag), .b_q_sign(b_q_sign), .b_q_mag(b_q_mag)
  );

  wire [9:0] weights_a = {a_i_sign, a_i_mag, a_q_sign, a_q_mag};
  wire [9:0] weights_b = {b_i_sign, b_i_mag, b_q_sign, b_q_mag};

  task automatic check(input int code_a, input int code_b, input string what);
    check_rotator("a ", weights_a, dut.rotator_a.code, code_a, what);
    check_rotator("b ", weights_b, dut.rotator_b.code, code_b, what);
  endtask

  initial begin
    read_table("reset_failures");

    // Every flop of both rotators must start unknown, or the test proves nothing
    #1;
    if ({weights_a, weights_b} !== 20'bx || {dut.rotator_a.code, dut.rotator_b.code} !== 10'bx) begin
      failures++;
      $display("FAIL before reset: outputs %b %b and code registers %b %b are not all unknown",
               weights_a, weights_b, dut.rotator_a.code, dut.rotator_b.code);
    end else begin
      $display("pass before reset: outputs %b %b, code registers %b %b",
               weights_a, weights_b, dut.rotator_a.code, dut.rotator_b.code);
    end

    // Reset both rotators with the clock stopped
    #4 rst_n = 1'b0;
    #5 check(0, 0, "reset without clock");

    // Hold reset over three edges with both loads and two nonzero phases
    phase_a = 5'd21;
    phase_b = 5'd10;
    {load_a, load_b} = 2'b11;
    repeat (3) tick();
    check(0, 0, "reset held over three edges with both loads");

    // Release reset between edges, then clock once without load
    {load_a, load_b} = 2'b00;
    #3 rst_n = 1'b1;
    #5 check(0, 0, "after reset release");
    tick();
    check(0, 0, "edge after reset release");

    // Load each rotator on its own pin
    load_a = 1'b1;
    tick();
    load_a = 1'b0;
    tick();
    check(21, 0, "code 21 loaded into a alone");
    load_b = 1'b1;
    tick();
    load_b = 1'b0;
    tick();
    check(21, 10, "code 10 loaded into b alone");

    // Reset both between edges while clocking
    #3 rst_n = 1'b0;
    #2 check(0, 0, "asynchronous reset between edges");
    tick();
    #3 rst_n = 1'b1;
    tick();
    check(0, 0, "edge after second release");

    $display("reset_failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
