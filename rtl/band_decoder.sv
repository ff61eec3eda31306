// Decodes the static band code into the filter, feedback-pair and bias controls of its point.
module band_decoder (
  input  logic [3:0] band,
  output logic       fast_path,       // 1 MHz ladder and its pairs, points 6 to 9
  output logic       boost,           // low-resistance settle path, points 8 and 9
  output logic [1:0] window_wraps,    // settle window in returns of the ring, 16 clocks each
  output logic [4:0] rf_sel,          // scaled, 1, 2, 5 and 10 MHz feedback resistor
  output logic [2:0] bias_seg,        // thermometer of the amplifier's segment groups
  output logic [2:0] fast_c,          // 1 MHz ladder banks added at 5, 2 and 1 MHz
  output logic [4:0] slow_c           // scaled ladder banks added at 200, 100, 50, 20 and 10 kHz
);

  logic [3:0] point;                  // 0 to 9, codes 10 to 15 run as the 1 MHz point

  assign point = (band > 4'd9) ? 4'd6 : band;

  assign fast_path = point >= 4'd6;
  assign boost     = point >= 4'd8;

  // POINT TABLE
  always_comb begin
    case (point)
      4'd7:        window_wraps = 2'd2;
      4'd8, 4'd9:  window_wraps = 2'd3;
      default:     window_wraps = 2'd1;
    endcase

    rf_sel = '0;
    if (fast_path) rf_sel[point - 4'd5] = 1'b1;
    else           rf_sel[0] = 1'b1;

    bias_seg[0] = point >= 4'd7;
    bias_seg[1] = point >= 4'd8;
    bias_seg[2] = point == 4'd9;

    fast_c[0] = fast_path && point <= 4'd8;
    fast_c[1] = fast_path && point <= 4'd7;
    fast_c[2] = point == 4'd6;

    slow_c[0] = point <= 4'd4;
    slow_c[1] = point <= 4'd3;
    slow_c[2] = point <= 4'd2;
    slow_c[3] = point <= 4'd1;
    slow_c[4] = point == 4'd0;
  end

endmodule
