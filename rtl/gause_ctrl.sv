// Code select, loopback test sequencer and step decoder of the GAUSE attenuator.
module gause_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RDY,
  input  logic        TEST_EN,
  input  logic        TEST_STEP,
  input  logic [3:0]  ATT,
  output logic [15:1] STEP
);

  logic       gated_clock;
  logic       sequencer_clear_n;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] step_sync;
  logic       step_delayed;
  logic       step_rise;
  logic [3:0] count;
  logic [3:0] code;

  // CLOCK GATE
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clock),
    .CLK  (CLK),
    .GATE (TEST_EN)
  );

  // RESET SYNCHRONISER
  // TEST_EN takes part in the asynchronous clear because the gated clock
  // stops as soon as TEST_EN falls, so a synchronised TEST_EN would never
  // see the low and loopback would resume at its old code.
  assign sequencer_clear_n = RST_N & RDY & TEST_EN;

  always_ff @(posedge gated_clock or negedge sequencer_clear_n)
    if (!sequencer_clear_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST_STEP SYNCHRONISER AND EDGE DETECTOR
  // These flops come out of reset high, so a TEST_STEP that is already high
  // at release is not taken for a rising edge.
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      step_sync    <= 2'b11;
      step_delayed <= 1'b1;
    end else begin
      step_sync    <= {step_sync[0], TEST_STEP};
      step_delayed <= step_sync[1];
    end

  assign step_rise = step_sync[1] & ~step_delayed;

  // TEST COUNTER
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n)
      count <= 4'd0;
    else if (step_rise)
      count <= count + 4'd1;

  // CODE SELECT AND DECODE
  assign code = TEST_EN ? count : ATT;

  always_comb
    for (int n = 1; n <= 15; n++)
      STEP[n] = (code >= 4'(n));

endmodule
