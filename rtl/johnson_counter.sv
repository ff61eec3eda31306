// Self-correcting 16-state Johnson counter giving sixteen phases 22.5 degrees apart.
module johnson_counter (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] phase,
  output logic        settle
);

  logic [7:0] q;
  logic [7:0] q_next;

  // Stages 0 and 4 take a majority vote with one more bit of the ring. Every legal
  // state shifts as usual, and any illegal state reaches the 16-state cycle within
  // 7 clocks.
  assign q_next[0]   = (~q[7] & q[0]) | (~q[7] & ~q[5]) | (q[0] & ~q[5]);
  assign q_next[3:1] = q[2:0];
  assign q_next[4]   = (q[3] & q[4]) | (q[3] & ~q[7]) | (q[4] & ~q[7]);
  assign q_next[7:5] = q[6:4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= '0;
    else        q <= q_next;
  end

  assign phase = {~q, q};

  // SETTLE TIMER
  // The amplifiers' settle window closes when the ring first returns to its reset
  // state, 16 clocks after release. Of the legal states only 8'h80, the last before
  // the return, has q[7] set and q[6] clear.
  logic wrap;
  logic settled;

  assign wrap = q[7] & ~q[6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) settled <= 1'b0;
    else        settled <= settled | wrap;
  end

  assign settle = ~settled;

endmodule
