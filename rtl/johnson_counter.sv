// Self-correcting 16-state Johnson counter giving sixteen phases 22.5 degrees apart, with its settle timer and band decoder.
module johnson_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  band,
  output logic [15:0] phase,
  output logic        settle,
  output logic        settle_boost,
  output logic        rin_fast,
  output logic        rin_slow,
  output logic [4:0]  rf_sel,
  output logic [2:0]  bias_seg,
  output logic [2:0]  fast_c,
  output logic [4:0]  slow_c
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

  // BAND DECODER
  logic       fast_path;
  logic       boost;
  logic [1:0] window_wraps;

  band_decoder decoder (
    .band, .fast_path, .boost, .window_wraps, .rf_sel, .bias_seg, .fast_c, .slow_c
  );

  // SETTLE TIMER
  // The amplifiers' settle window closes when the ring has returned to its reset state
  // window_wraps times, 16 clocks each. Of the legal states only 8'h80, the last before
  // the return, has q[7] set and q[6] clear. settle comes straight from one flop, so
  // it cannot glitch as the count steps.
  logic       wrap;
  logic [1:0] wraps;
  logic       settled;

  assign wrap = q[7] & ~q[6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wraps   <= '0;
      settled <= 1'b0;
    end else if (wrap && !settled) begin
      wraps   <= wraps + 2'd1;
      settled <= wraps + 2'd1 == window_wraps;
    end
  end

  assign settle = ~settled;

  // The band is static, so these gate a flop output with constants and cannot glitch.
  // The input resistors stay open through the window, which mutes the amplifiers at
  // their DC level.
  assign settle_boost = ~settled & boost;
  assign rin_fast     = settled & fast_path;
  assign rin_slow     = settled & ~fast_path;

endmodule
