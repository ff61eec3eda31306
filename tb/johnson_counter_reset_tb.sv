// Reset test: no output may stay unknown once rst_n has been asserted.
`timescale 1ns / 1ps
module johnson_counter_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [15:0] phase;
  logic        settle;
  int          unknown = 0;

  johnson_counter dut (.clk(clk), .rst_n(rst_n), .phase(phase), .settle(settle));

  always #31.25 clk = ~clk;

  task automatic count_unknown(input string when);
    for (int k = 0; k < 16; k++) begin
      if ($isunknown(phase[k])) begin
        unknown++;
        $display("UNKNOWN phase[%0d] %s", k, when);
      end
    end
    if ($isunknown(settle)) begin
      unknown++;
      $display("UNKNOWN settle %s", when);
    end
  endtask

  task automatic check_reset_state(input string when);
    count_unknown(when);
    if (phase !== 16'hff00 || settle !== 1'b1) begin
      unknown++;
      $display("FAIL %s: state %h and settle %b, expected ff00 and 1", when, phase, settle);
    end
  endtask

  initial begin
    // power-up with no defined state
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b0;
    #1 check_reset_state("during reset");

    // release between clock edges and run
    @(negedge clk) rst_n = 1'b1;
    for (int n = 0; n < 40; n++) begin
      @(negedge clk);
      count_unknown($sformatf("at clock %0d after release", n));
    end

    // assert asynchronously mid-period
    #7 rst_n = 1'b0;
    #1 check_reset_state("after a second reset");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
