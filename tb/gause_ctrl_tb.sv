`timescale 1ns / 1ps

module gause_ctrl_tb;

  localparam real PERIOD = 1000.0;   // CLK at 1 MHz
  localparam int  RULE_START = 5;    // TEST_STEP low for this many CLK periods after a release
  localparam int  RULE_LEVEL = 2;    // shortest TEST_STEP level, CLK periods

  // The clear inputs start unknown and fall at 1 ns, because a clear that is already low at
  // time zero gives the RTL flops no edge
  logic        CLK = 1'b0;
  logic        RST_N;
  logic        RDY;
  logic        TEST_EN;
  logic        TEST_STEP = 1'b0;
  logic [3:0]  ATT = 4'd0;
  logic [15:1] STEP;

  gause_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // REFERENCE MODEL
  // The sequencer leaves its clear two gated CLK edges after RST_N, RDY and TEST_EN are all
  // high, and samples TEST_STEP from the third edge on. Samples before that read high, so a
  // level held through the release is no edge. A low sample followed by a high one advances
  // the code two edges after the high sample.
  logic [3:0] model_count = 4'd0;
  int         edges_since_release = 0;
  logic [2:0] samples = 3'b111;   // TEST_STEP at the last three gated edges, newest in bit 0
  int         advances = 0;

  wire released = RST_N & RDY & TEST_EN;

  always @(negedge released) begin
    model_count = 4'd0;
    edges_since_release = 0;
    samples = 3'b111;
  end

  always @(posedge CLK)
    if (released) begin
      edges_since_release++;
      if (samples[2:1] == 2'b01) begin
        model_count = model_count + 4'd1;
        advances++;
      end
      samples = {samples[1:0], edges_since_release >= 3 ? TEST_STEP : 1'b1};
    end

  function automatic logic [15:1] thermometer(input logic [3:0] code);
    for (int n = 1; n <= 15; n++)
      thermometer[n] = code >= n;
  endfunction

  wire [3:0]  model_code = TEST_EN ? model_count : ATT;
  wire [15:1] expected = thermometer(model_code);

  // CHECKS
  string case_name = "";
  int    case_misses = 0;
  int    failures = 0;
  int    checks = 0;
  string missed_cases[$];

  // STEP is compared twice in every CLK period, a quarter period after each edge
  always @(CLK) begin
    #(PERIOD / 4);
    checks++;
    if (STEP !== expected) begin
      if (case_misses == 0)
        $display("miss: %s: at %0.1f us STEP %b, expected %b (code %0d)",
                 case_name, $realtime / 1000.0, STEP, expected, model_code);
      case_misses++;
    end
  end

  task automatic begin_case(input string name);
    case_name = name;
    case_misses = 0;
  endtask

  task automatic end_case();
    if (case_misses > 0) begin
      failures++;
      missed_cases.push_back(case_name);
    end
    $display("case %s: %s", case_name, case_misses > 0 ? "missed" : "met");
  endtask

  // Code expected from the pulses sent, checked on STEP and on the model alike
  task automatic expect_code(input logic [3:0] code, input string what);
    if (STEP !== thermometer(code)) begin
      $display("miss: %s: %s, STEP %b, expected code %0d", case_name, what, STEP, code);
      case_misses++;
    end
    if (model_code !== code) begin
      $display("miss: %s: %s, reference model gives code %0d, expected %0d",
               case_name, what, model_code, code);
      case_misses++;
    end
  endtask

  // STIMULUS
  // Inputs move at 0.3 of a period after a rising CLK edge, away from both edges
  task automatic periods(input real count);
    #(count * PERIOD);
  endtask

  task automatic to_phase();
    @(posedge CLK);
    #(0.3 * PERIOD);
  endtask

  task automatic pulse(input real high, input real low);
    TEST_STEP = 1'b1;
    periods(high);
    TEST_STEP = 1'b0;
    periods(low);
  endtask

  task automatic enter_loopback();
    TEST_EN = 1'b1;
    periods(RULE_START);
  endtask

  task automatic leave_loopback();
    TEST_EN = 1'b0;
    periods(3);
  endtask

  // The two clear inputs, RST_N and RDY, that the release cases take in turn, and the names
  // of their cases
  string clears[2] = '{"RST_N", "RDY"};
  string clear_cases[2] = '{"rst_n", "rdy"};
  string clear;

  task automatic set_clear(input string pin, input logic level);
    if (pin == "RDY") RDY = level;
    else RST_N = level;
  endtask

  int count_before;
  int latency;
  real offset;

  initial begin
    // RESET
    begin_case("reset");
    #1;
    RST_N = 1'b0;
    RDY = 1'b0;
    TEST_EN = 1'b0;
    periods(3.3);
    RDY = 1'b1;
    periods(2);
    RST_N = 1'b1;
    periods(2);
    end_case();

    // NORMAL MODE, ALL 16 CODES
    begin_case("normal_codes");
    for (int code = 0; code < 16; code++) begin
      ATT = 4'(code);
      periods(1);
      expect_code(4'(code), $sformatf("ATT %0d", code));
    end
    ATT = 4'd9;
    periods(1);
    end_case();

    // LOOPBACK, ALL 16 CODES AND THE WRAP FROM 15 TO 0
    begin_case("loopback_codes_and_wrap");
    to_phase();
    enter_loopback();
    expect_code(4'd0, "entry");
    for (int code = 1; code <= 16; code++) begin
      pulse(3, 3);
      expect_code(4'(code % 16), $sformatf("pulse %0d", code));
    end
    leave_loopback();
    end_case();

    // SYNCHRONISER LATENCY
    // A rise just after a CLK edge is first sampled at the next edge, and the code must change
    // at exactly the third gated edge counted from that one
    begin_case("latency");
    to_phase();
    enter_loopback();
    @(posedge CLK);
    #(0.05 * PERIOD);
    TEST_STEP = 1'b1;
    latency = 0;
    while (STEP[1] !== 1'b1 && latency < 10) begin
      @(posedge CLK);
      latency++;
      #1;
    end
    $display("latency: code changed at gated edge %0d after TEST_STEP rose", latency);
    if (latency != 3) begin
      $display("miss: latency: the code changed at edge %0d, expected edge 3", latency);
      case_misses++;
    end
    periods(3);
    TEST_STEP = 1'b0;
    periods(3);
    expect_code(4'd1, "one pulse");
    leave_loopback();
    end_case();

    // TEST_STEP RISE SWEPT FROM -2 TO +4 CLK PERIODS AROUND TEST_EN RISING (R9)
    for (int quarter = -8; quarter <= 16; quarter++) begin
      offset = quarter / 4.0;
      begin_case($sformatf("sweep_%+0.2f", offset));
      to_phase();
      count_before = advances;
      if (offset < 0) begin
        TEST_STEP = 1'b1;
        periods(-offset);
        TEST_EN = 1'b1;
      end else begin
        TEST_EN = 1'b1;
        periods(offset);
        TEST_STEP = 1'b1;
      end
      periods(3);
      TEST_STEP = 1'b0;
      periods(4);
      $display("sweep: TEST_STEP %+0.2f periods after TEST_EN rose: %s", offset,
               advances > count_before ? "counted" : "lost");
      if (offset <= 0 && STEP !== thermometer(4'd0)) begin
        $display("miss: %s: a level held through the release was counted", case_name);
        case_misses++;
      end
      pulse(3, 3);
      expect_code(4'(advances - count_before), "after the sweep pulse and one more");
      leave_loopback();
      end_case();
    end

    // LOOPBACK LEFT AT CODE 6 AND ENTERED AGAIN WITHOUT A RESET (C1)
    begin_case("reentry_from_code_6");
    to_phase();
    enter_loopback();
    repeat (6) pulse(3, 3);
    expect_code(4'd6, "six pulses");
    ATT = 4'd11;
    TEST_EN = 1'b0;
    periods(4);
    expect_code(4'd11, "normal mode after loopback");
    enter_loopback();
    expect_code(4'd0, "entered again");
    pulse(3, 3);
    expect_code(4'd1, "one pulse after entering again");
    leave_loopback();
    end_case();

    // TEST_STEP HELD HIGH THROUGH EACH RELEASE (C2)
    foreach (clears[index]) begin
      clear = clears[index];
      begin_case({"held_through_", clear_cases[index]});
      to_phase();
      enter_loopback();
      pulse(3, 3);
      TEST_STEP = 1'b1;
      set_clear(clear, 1'b0);
      periods(2);
      expect_code(4'd0, {clear, " low"});
      set_clear(clear, 1'b1);
      periods(8);
      expect_code(4'd0, {"TEST_STEP held high through the release of ", clear});
      TEST_STEP = 1'b0;
      periods(3);
      pulse(3, 3);
      expect_code(4'd1, "next pulse");
      leave_loopback();
      end_case();
    end

    begin_case("held_through_test_en");
    to_phase();
    TEST_STEP = 1'b1;
    periods(2);
    TEST_EN = 1'b1;
    periods(8);
    expect_code(4'd0, "TEST_STEP held high through the rise of TEST_EN");
    TEST_STEP = 1'b0;
    periods(3);
    pulse(3, 3);
    expect_code(4'd1, "next pulse");
    leave_loopback();
    end_case();

    // PIN RULE LIMITS (C2)
    // The first rise exactly RULE_START periods after each release, then levels of exactly
    // RULE_LEVEL periods, at both CLK phases
    begin_case("rule_start_after_test_en");
    to_phase();
    TEST_EN = 1'b1;
    periods(RULE_START);
    pulse(RULE_LEVEL, RULE_LEVEL);
    expect_code(4'd1, "first rise at the limit after TEST_EN");
    leave_loopback();
    end_case();

    foreach (clears[index]) begin
      clear = clears[index];
      begin_case({"rule_start_after_", clear_cases[index]});
      to_phase();
      enter_loopback();
      set_clear(clear, 1'b0);
      periods(2);
      set_clear(clear, 1'b1);
      periods(RULE_START);
      pulse(RULE_LEVEL, RULE_LEVEL);
      expect_code(4'd1, {"first rise at the limit after ", clear});
      leave_loopback();
      end_case();
    end

    for (int phase = 0; phase < 2; phase++) begin
      begin_case($sformatf("rule_shortest_levels_phase_%0d", phase));
      to_phase();
      periods(0.5 * phase);
      enter_loopback();
      repeat (16) pulse(RULE_LEVEL, RULE_LEVEL);
      periods(3);
      expect_code(4'd0, "sixteen shortest pulses wrap to code 0");
      pulse(RULE_LEVEL, RULE_LEVEL);
      periods(3);
      expect_code(4'd1, "one more");
      leave_loopback();
      end_case();
    end

    // RDY FALLING IN LOOPBACK (R5)
    begin_case("rdy_falls_in_loopback");
    to_phase();
    enter_loopback();
    repeat (6) pulse(3, 3);
    expect_code(4'd6, "six pulses");
    RDY = 1'b0;
    periods(0.1);
    expect_code(4'd0, "RDY low");
    periods(20);
    RDY = 1'b1;
    periods(RULE_START);
    expect_code(4'd0, "after RDY rises");
    pulse(3, 3);
    expect_code(4'd1, "one pulse after RDY rises");
    leave_loopback();
    end_case();

    // RESULT
    foreach (missed_cases[index])
      $display("listed miss: %s", missed_cases[index]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
