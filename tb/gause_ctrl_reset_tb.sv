`timescale 1ns / 1ps

module gause_ctrl_reset_tb;

  localparam real PERIOD = 1000.0;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        RDY = 1'b0;
  logic        TEST_EN = 1'b1;
  logic        TEST_STEP = 1'b0;
  logic [3:0]  ATT = 4'd5;
  wire  [15:1] STEP;

  // The netlist splits the buses into single-bit ports, so they are connected by position
  gause_ctrl dut (CLK, RST_N, RDY, TEST_EN, TEST_STEP, ATT[0], ATT[1], ATT[2], ATT[3],
                  STEP[1], STEP[2], STEP[3], STEP[4], STEP[5], STEP[6], STEP[7], STEP[8],
                  STEP[9], STEP[10], STEP[11], STEP[12], STEP[13], STEP[14], STEP[15]);

  always #(PERIOD / 2) CLK = ~CLK;

  // UNKNOWN OUTPUTS
  logic [15:1] unknown = '0;
  logic        watching = 1'b0;

  always @(negedge CLK)
    if (watching)
      for (int n = 1; n <= 15; n++)
        if (STEP[n] !== 1'b0 && STEP[n] !== 1'b1)
          unknown[n] = 1'b1;

  task automatic periods(input real count);
    #(count * PERIOD);
  endtask

  task automatic pulse();
    TEST_STEP = 1'b1;
    periods(3);
    TEST_STEP = 1'b0;
    periods(3);
  endtask

  task automatic watch_loopback(input string phase);
    RDY = 1'b1;
    periods(5.3);
    watching = 1'b1;
    repeat (3) pulse();
    periods(2);
    if (STEP !== 15'b000_0000_0000_0111)
      $display("reset: %s: STEP %b after three pulses", phase, STEP);
    TEST_EN = 1'b0;
    periods(3);
    if (STEP !== 15'b000_0000_0001_1111)
      $display("reset: %s: STEP %b in normal mode at ATT 5", phase, STEP);
    TEST_EN = 1'b1;
    periods(5);
    watching = 1'b0;
  endtask

  initial begin
    // Power-up: every flop and the clock-gate latch start unknown, with RDY low
    periods(4.3);
    watch_loopback("power-up");

    // Power-down in loopback: every flop output is forced unknown while RDY is low
    repeat (4) pulse();
    RDY = 1'b0;
    periods(2);
    `include "force_flops.svh"
    periods(3);
    `include "release_flops.svh"
    periods(3);
    watch_loopback("power-down");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
