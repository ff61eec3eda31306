// Self-checking testbench for the counter, its settle window and the band decoder.
`timescale 1ns / 1ps
module johnson_counter_tb;

  localparam int JOIN_LIMIT = 8;   // clocks allowed to reach the legal cycle
  localparam int FOLLOW = 32;      // clocks checked on the cycle afterwards
  localparam int PAST_WINDOW = 16; // clocks checked after the settle window

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;       // asserted by the first band check
  logic [3:0]  band = 4'd6;
  logic [15:0] phase;
  logic        settle;
  logic        settle_boost;
  logic        rin_fast;
  logic        rin_slow;
  logic [4:0]  rf_sel;
  logic [2:0]  bias_seg;
  logic [2:0]  fast_c;
  logic [4:0]  slow_c;
  int          failures = 0;
  int          worst_join = 0;

  johnson_counter dut (.*);

  always #3.125 clk = ~clk;

  // EXPECTED CONTROLS
  int         window;
  logic       boost;
  logic       fast_ladder;
  logic [4:0] rf_sel_expected;
  logic [2:0] bias_seg_expected;
  logic [2:0] fast_c_expected;
  logic [4:0] slow_c_expected;

  task automatic row(input int clocks, input logic boosted, input logic fast,
                     input logic [4:0] rf, input logic [2:0] bias,
                     input logic [2:0] fast_banks, input logic [4:0] slow_banks);
    window = clocks;
    boost = boosted;
    fast_ladder = fast;
    rf_sel_expected = rf;
    bias_seg_expected = bias;
    fast_c_expected = fast_banks;
    slow_c_expected = slow_banks;
  endtask

  // POINT TABLE
  // Buses are written msb first, so slow_c 5'b00011 has slow_c0 and slow_c1 high.
  task automatic look_up(input logic [3:0] code);
    case (code > 4'd9 ? 4'd6 : code)
      //         window boost fast  rf_sel    bias_seg fast_c  slow_c
      4'd0: row(16,    0,    0,    5'b00001, 3'b000,  3'b000, 5'b11111);
      4'd1: row(16,    0,    0,    5'b00001, 3'b000,  3'b000, 5'b01111);
      4'd2: row(16,    0,    0,    5'b00001, 3'b000,  3'b000, 5'b00111);
      4'd3: row(16,    0,    0,    5'b00001, 3'b000,  3'b000, 5'b00011);
      4'd4: row(16,    0,    0,    5'b00001, 3'b000,  3'b000, 5'b00001);
      4'd5: row(16,    0,    0,    5'b00001, 3'b000,  3'b000, 5'b00000);
      4'd6: row(16,    0,    1,    5'b00010, 3'b000,  3'b111, 5'b00000);
      4'd7: row(32,    0,    1,    5'b00100, 3'b001,  3'b011, 5'b00000);
      4'd8: row(48,    1,    1,    5'b01000, 3'b011,  3'b001, 5'b00000);
      4'd9: row(48,    1,    1,    5'b10000, 3'b111,  3'b000, 5'b00000);
    endcase
  endtask

  // CHECKS
  function automatic bit is_legal(input logic [7:0] state);
    logic [7:0] s;
    s = 8'h00;
    for (int k = 0; k < 16; k++) begin
      if (state === s) return 1'b1;
      s = {s[6:0], ~s[7]};
    end
    return 1'b0;
  endfunction

  function automatic logic [7:0] successor(input logic [7:0] state);
    return {state[6:0], ~state[7]};
  endfunction

  task automatic check_phases();
    for (int k = 0; k < 8; k++) begin
      if (phase[k] !== dut.q[k] || phase[k + 8] !== ~dut.q[k]) begin
        failures++;
        $display("FAIL phase %0d does not match the state %b", k, dut.q);
      end
    end
  endtask

  task automatic expect_output(input string name, input logic [15:0] value, input logic [15:0] expected,
                               input string when);
    if (value !== expected) begin
      failures++;
      $display("FAIL %s %0b, expected %0b (band %0d, %s)", name, value, expected, band, when);
    end
  endtask

  task automatic check_controls(input logic settling, input string when);
    expect_output("settle", settle, settling, when);
    expect_output("settle_boost", settle_boost, settling && boost, when);
    expect_output("rin_fast", rin_fast, !settling && fast_ladder, when);
    expect_output("rin_slow", rin_slow, !settling && !fast_ladder, when);
    expect_output("rf_sel", rf_sel, rf_sel_expected, when);
    expect_output("bias_seg", bias_seg, bias_seg_expected, when);
    expect_output("fast_c", fast_c, fast_c_expected, when);
    expect_output("slow_c", slow_c, slow_c_expected, when);
  endtask

  // Asserts rst_n between edges, changes band while it is low, releases it between
  // edges and follows the ring and every control to PAST_WINDOW clocks beyond the window.
  task automatic check_band(input logic [3:0] code);
    logic [7:0] state;
    string when;

    @(negedge clk);
    #1 rst_n = 1'b0;
    #1;
    expect_output("settle", settle, 1'b1, "as reset is asserted");
    expect_output("rin_fast", rin_fast, 1'b0, "as reset is asserted");
    expect_output("rin_slow", rin_slow, 1'b0, "as reset is asserted");

    band = code;
    look_up(code);
    repeat (3) begin
      @(negedge clk);
      check_controls(1'b1, "in reset");
      expect_output("phase", phase, 16'hff00, "in reset");
    end

    rst_n = 1'b1;
    state = 8'h00;
    for (int clocks = 1; clocks <= window + PAST_WINDOW; clocks++) begin
      @(negedge clk);
      when = $sformatf("%0d clocks after release", clocks);
      state = successor(state);
      check_controls(clocks < window, when);
      if (phase !== {~state, state}) begin
        failures++;
        $display("FAIL phases %h, expected %h (band %0d, %s)", phase, {~state, state}, band, when);
      end
    end
  endtask

  // settle may only rise while reset is asserted
  always @(posedge settle) begin
    if (rst_n !== 1'b0) begin
      failures++;
      $display("FAIL settle rose at %0t with rst_n %b", $time, rst_n);
    end
  end

  initial begin
    // EVERY BAND CODE
    for (int code = 0; code < 16; code++) check_band(code[3:0]);

    // STATE SWEEP
    for (int start = 0; start < 256; start++) begin
      int joined;
      logic [7:0] expected;

      joined = -1;

      @(negedge clk);
      dut.q = start[7:0];
      #1;

      for (int n = 0; n <= JOIN_LIMIT && joined < 0; n++) begin
        if (n > 0) begin
          @(negedge clk);
          #1;
        end
        if (is_legal(dut.q)) joined = n;
      end

      if (joined < 0) begin
        failures++;
        $display("FAIL start %b is not legal after %0d clocks", start[7:0], JOIN_LIMIT);
        continue;
      end
      if (joined > worst_join) worst_join = joined;

      expected = dut.q;
      for (int n = 0; n < FOLLOW; n++) begin
        check_phases();
        @(negedge clk);
        #1;
        expected = successor(expected);
        if (dut.q !== expected) begin
          failures++;
          $display("FAIL start %b left the cycle at %b, expected %b", start[7:0], dut.q, expected);
          break;
        end
      end
    end

    check_controls(1'b0, "at the end of the state sweep");

    $display("worst_join_clocks = %0d", worst_join);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
