// Self-checking testbench: the settle window after reset, and every one of the 256 states joining the legal cycle.
`timescale 1ns / 1ps
module johnson_counter_tb;

  localparam int JOIN_LIMIT = 8;   // clocks allowed to reach the legal cycle
  localparam int FOLLOW = 32;      // clocks checked on the cycle afterwards
  localparam int SETTLE_CLOCKS = 16;  // rising edges of the settle window after release

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;  // asserted by the first settle check
  logic [15:0] phase;
  logic        settle;
  int          failures = 0;
  int          worst_join = 0;

  johnson_counter dut (.clk(clk), .rst_n(rst_n), .phase(phase), .settle(settle));

  always #31.25 clk = ~clk;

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

  // Asserts rst_n mid-period for three clocks, releases it between edges, then
  // follows settle for as many clocks again past the end of the window.
  task automatic check_settle(input string when);
    logic expected;

    #7 rst_n = 1'b0;
    #1;
    if (settle !== 1'b1) begin
      failures++;
      $display("FAIL settle %b as reset is asserted (%s)", settle, when);
    end
    repeat (3) begin
      @(negedge clk);
      if (settle !== 1'b1) begin
        failures++;
        $display("FAIL settle %b during reset (%s)", settle, when);
      end
    end

    rst_n = 1'b1;
    for (int clocks = 1; clocks <= 2 * SETTLE_CLOCKS; clocks++) begin
      @(negedge clk);
      expected = clocks < SETTLE_CLOCKS;
      if (settle !== expected) begin
        failures++;
        $display("FAIL settle %b after %0d clocks, expected %b (%s)", settle, clocks, expected, when);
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
    // SETTLE WINDOW
    check_settle("first reset");
    check_settle("second reset");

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

    if (settle !== 1'b0) begin
      failures++;
      $display("FAIL settle %b at the end of the state sweep", settle);
    end

    $display("worst_join_clocks = %0d", worst_join);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
