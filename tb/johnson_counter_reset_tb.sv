// Reset test: no output may stay unknown once rst_n is asserted and band set, at several band codes.
`timescale 1ns / 1ps
module johnson_counter_reset_tb;

  // Codes 0, 5 and 13 have the 16-clock window, 7 the 32-clock one, 8 and 9 the 48-clock one.
  localparam int COUNTERS = 6;
  localparam logic [4*COUNTERS-1:0] CODES = {4'd13, 4'd9, 4'd8, 4'd7, 4'd5, 4'd0};  // counter 0 lowest
  localparam int OUTPUTS = 36;     // in the order of the SPICE subcircuit's ports
  localparam int RUN = 60;         // clocks after release, past the longest window

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [3:0] band [COUNTERS];
  wire  [COUNTERS*OUTPUTS-1:0] outputs;   // counter 0 lowest
  string names [OUTPUTS];
  int unknown = 0;

  always #3.125 clk = ~clk;

  // COUNTERS
  // One counter for each code, so that each starts from unknown flops and an unknown band.
  for (genvar i = 0; i < COUNTERS; i++) begin : counter
    logic [15:0] phase;
    logic        settle;
    logic        settle_boost;
    logic        rin_fast;
    logic        rin_slow;
    logic [4:0]  rf_sel;
    logic [2:0]  bias_seg;
    logic [2:0]  fast_c;
    logic [4:0]  slow_c;

    johnson_counter dut (.clk, .rst_n, .band(band[i]), .phase, .settle, .settle_boost, .rin_fast,
                         .rin_slow, .rf_sel, .bias_seg, .fast_c, .slow_c);

    assign outputs[i*OUTPUTS +: OUTPUTS] = {slow_c, fast_c, bias_seg, rf_sel, rin_slow, rin_fast, settle_boost, settle, phase};
  end

  // CHECKS
  task automatic name_outputs();
    for (int k = 0; k < 16; k++) names[k] = $sformatf("phase%0d", k);
    names[16] = "settle";
    names[17] = "settle_boost";
    names[18] = "rin_fast";
    names[19] = "rin_slow";
    for (int k = 0; k < 5; k++) names[20 + k] = $sformatf("rf_sel%0d", k);
    for (int k = 0; k < 3; k++) names[25 + k] = $sformatf("bias_seg%0d", k);
    for (int k = 0; k < 3; k++) names[28 + k] = $sformatf("fast_c%0d", k);
    for (int k = 0; k < 5; k++) names[31 + k] = $sformatf("slow_c%0d", k);
  endtask

  function automatic logic [OUTPUTS-1:0] outputs_of(input int i);
    return outputs[i*OUTPUTS +: OUTPUTS];
  endfunction

  task automatic count_unknown(input string when);
    logic [OUTPUTS-1:0] word;
    for (int i = 0; i < COUNTERS; i++) begin
      word = outputs_of(i);
      for (int k = 0; k < OUTPUTS; k++) begin
        if ($isunknown(word[k])) begin
          unknown++;
          $display("UNKNOWN %s at band %0d %s", names[k], band[i], when);
        end
      end
    end
  endtask

  // The phases, settle and both input switches have fixed reset values at every code.
  task automatic check_reset_state(input string when);
    logic [OUTPUTS-1:0] word;
    count_unknown(when);
    for (int i = 0; i < COUNTERS; i++) begin
      word = outputs_of(i);
      if (word[15:0] !== 16'hff00 || word[16] !== 1'b1 || word[19:18] !== 2'b00) begin
        unknown++;
        $display("FAIL band %0d %s: phases %h, settle %b, rin_fast %b and rin_slow %b, expected ff00, 1, 0 and 0",
                 band[i], when, word[15:0], word[16], word[18], word[19]);
      end
    end
  endtask

  task automatic run(input string when);
    @(negedge clk) rst_n = 1'b1;
    for (int n = 1; n <= RUN; n++) begin
      @(negedge clk);
      count_unknown($sformatf("%0d clocks after the %s release", n, when));
    end
  endtask

  initial begin
    name_outputs();
    for (int i = 0; i < COUNTERS; i++) band[i] = 4'bx;

    // POWER-UP
    // No state and no band, then reset asserted mid-period and band set while it is low.
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b0;
    #1 for (int i = 0; i < COUNTERS; i++) band[i] = CODES[4*i +: 4];
    #1 check_reset_state("during the first reset");
    run("first");

    // SECOND RESET
    // Asserted asynchronously mid-period, and each counter moves to its neighbour's code.
    #1 rst_n = 1'b0;
    #1 check_reset_state("as reset is asserted again");
    for (int i = 0; i < COUNTERS; i++) band[i] = CODES[4*((i + 1) % COUNTERS) +: 4];
    #1 check_reset_state("during the second reset");
    run("second");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
