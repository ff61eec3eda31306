// Real-number model of the denharm quadrature sine source and its pin loads.
`timescale 1ps / 1fs

module denharm_model #(parameter logic [3:0] band = 4'd6);

  localparam integer TAPS = 14;
  localparam integer MODES = 4;
  localparam integer SAMPLES = 1024;        // per period of the output
  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1.0e-6;          // s, 16 clocks
  localparam real SECOND = 1.0e12;          // time units per second

  // CORNER AND TIME BASE
  real vref = 0.8;                          // V, corner parameter
  real clock_period = 62.5e-9;              // s, 16 MHz clock
  real clock_start = 20.5e-9;               // s, first rising edge at the clk pin, top bench
  real reset_release = 75e-9;               // s, rst_n release, top bench
  real stop_time = 2.575e-6;                // s, end of the record, tran line of the top bench
  integer periods = 1;                      // analysed periods, post line of the top bench

  // TAPS
  // Taps 0 to 6 are tap_i0 to tap_i6 (phases 13, 14, 15, 0, 1, 2, 3) and taps 7 to 13
  // are tap_q0 to tap_q6 (phases 1 to 7), weighted w3, w2, w1, w0, w1, w2, w3.
  real tap_weight [0:TAPS-1];               // share of its output's string conductance, weights AC at 10 kHz
  real tap_string_delay [0:TAPS-1];         // s, its strings against the earliest tap, weights AC at 1 MHz
  real tap_rise_delay [0:TAPS-1];           // s, clock edge to the rising tap at vref/2, drivers transient
  real tap_fall_delay [0:TAPS-1];           // s, clock edge to the falling tap at vref/2, drivers transient

  // LADDERS, AMPLIFIERS AND PINS (0 FOR I, 1 FOR Q)
  real ladder_gain [0:1];                   // V/V, from the taps into the amplifier, network AC fit
  real ladder_pole1 [0:1];                  // Hz, network AC fit
  real ladder_pole2 [0:1];                  // Hz, network AC fit
  real ladder_pole3 [0:1];                  // Hz, network AC fit
  real amp_gain [0:1];                      // V/V, closed-loop gain at 10 kHz, network AC
  real amp_loop_gain [0:1];                 // loop gain at 2 MHz, network AC (Tian)
  real amp_delay [0:1];                     // s, closed-loop phase at 1 MHz beyond the single pole, network AC
  real amp_level [0:1];                     // V, output fundamental of the amplifier transient
  real amp_hd2_dbc [0:1];                   // dBc, closed-loop HD2 at the amplifier output, amplifier transient
  real amp_hd2_deg [0:1];                   // deg, H2 against the fundamental squared, amplifier transient
  real amp_hd3_dbc [0:1];                   // dBc, closed-loop HD3 at the amplifier output, amplifier transient
  real amp_hd3_deg [0:1];                   // deg, H3 against the fundamental cubed, amplifier transient
  real pin_resistance [0:1];                // Ohm, network AC (pin over amplifier output)

  // PIN LOAD
  real pin_capacitance = 20e-12;            // F
  real block_capacitance = 100e-9;          // F, off chip
  real series_resistance = 11e3;            // Ohm, 10 kOhm cable and 1 kOhm electrode
  real tissue_resistance = 2e3;             // Ohm
  real tissue_capacitance = 4.7e-9;         // F

  // DERIVED
  real mode_rate [0:2*MODES-1];             // 1/s, ladder poles and the closed-loop pole
  real mode_gain [0:2*MODES-1];             // V/V, DC share of each mode
  real mode_state [0:2*MODES-1];            // V
  real square_gain [0:1];                   // 1/V
  real square_delay [0:1];                  // s
  real cube_gain [0:1];                     // 1/V^2
  real cube_delay [0:1];                    // s
  real tap_level [0:TAPS-1];                // V
  real advanced_to;                         // s
  real history [0:2*SAMPLES-1];             // V, amplifier output without distortion
  real pin_state [0:5];                     // V, pin, block and tissue nodes of each output
  bit configured = 0;

  // LOGIC
  logic clk = 0;
  logic rst_n = 1;
  logic [15:0] phase;
  logic settle;
  logic settle_boost;
  logic rin_fast;
  logic rin_slow;
  logic [4:0] rf_sel;
  logic [2:0] bias_seg;
  logic [2:0] fast_c;
  logic [4:0] slow_c;
  logic [TAPS-1:0] retimed;

  johnson_counter counter (.clk(clk), .rst_n(rst_n), .band(band), .phase(phase), .settle(settle),
                           .settle_boost(settle_boost), .rin_fast(rin_fast), .rin_slow(rin_slow),
                           .rf_sel(rf_sel), .bias_seg(bias_seg), .fast_c(fast_c), .slow_c(slow_c));

  wire [TAPS-1:0] tap_phase = {phase[7:1], phase[3:0], phase[15:13]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) retimed <= '0;
    else        retimed <= tap_phase;

  // DEFAULTS
  // Design values, so that the model runs without a parameter file.
  task automatic set_defaults;
    real share [0:3];
    share[0] = 1.0; share[1] = 0.9231; share[2] = 0.7051; share[3] = 0.3846;
    for (int k = 0; k < TAPS; k++) begin
      tap_weight[k] = share[(k % 7) < 3 ? 3 - (k % 7) : (k % 7) - 3] / 5.0256;
      tap_string_delay[k] = 0.0;
      tap_rise_delay[k] = 0.2e-9;
      tap_fall_delay[k] = 0.2e-9;
    end
    for (int o = 0; o < 2; o++) begin
      ladder_gain[o] = 0.6;
      ladder_pole1[o] = 2.6e6;
      ladder_pole2[o] = 4.4e6;
      ladder_pole3[o] = 9.0e6;
      amp_gain[o] = 1.0;
      amp_loop_gain[o] = 7.0;
      amp_delay[o] = 0.0;
      amp_level[o] = 0.22;
      amp_hd2_dbc[o] = -68.0;
      amp_hd2_deg[o] = 0.0;
      amp_hd3_dbc[o] = -80.0;
      amp_hd3_deg[o] = 0.0;
      pin_resistance[o] = 1e3;
    end
  endtask

  // PARAMETER FILE
  // One 'name index value' line each; '#' starts a comment.
  task automatic read_parameters(input string path);
    integer file;
    integer index;
    integer count;
    real value;
    reg [8*512-1:0] line;
    reg [8*64-1:0] name;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %0s", path);
      $finish;
    end
    while (!$feof(file)) begin
      line = 0;
      count = $fgets(line, file);
      if (count > 0) begin
        count = $sscanf(line, "%s %d %f", name, index, value);
        if (count == 3) set_parameter(name, index, value);
      end
    end
    $fclose(file);
  endtask

  task automatic set_parameter(input reg [8*64-1:0] name, input integer index, input real value);
    if      (name == "vref") vref = value;
    else if (name == "clock_start") clock_start = value;
    else if (name == "reset_release") reset_release = value;
    else if (name == "stop_time") stop_time = value;
    else if (name == "periods") periods = $rtoi(value + 0.5);
    else if (name == "tap_weight") tap_weight[index] = value;
    else if (name == "tap_string_delay") tap_string_delay[index] = value;
    else if (name == "tap_rise_delay") tap_rise_delay[index] = value;
    else if (name == "tap_fall_delay") tap_fall_delay[index] = value;
    else if (name == "ladder_gain") ladder_gain[index] = value;
    else if (name == "ladder_pole1") ladder_pole1[index] = value;
    else if (name == "ladder_pole2") ladder_pole2[index] = value;
    else if (name == "ladder_pole3") ladder_pole3[index] = value;
    else if (name == "amp_gain") amp_gain[index] = value;
    else if (name == "amp_loop_gain") amp_loop_gain[index] = value;
    else if (name == "amp_delay") amp_delay[index] = value;
    else if (name == "amp_level") amp_level[index] = value;
    else if (name == "amp_hd2_dbc") amp_hd2_dbc[index] = value;
    else if (name == "amp_hd2_deg") amp_hd2_deg[index] = value;
    else if (name == "amp_hd3_dbc") amp_hd3_dbc[index] = value;
    else if (name == "amp_hd3_deg") amp_hd3_deg[index] = value;
    else if (name == "pin_resistance") pin_resistance[index] = value;
    else begin
      $display("error: unknown parameter %0s", name);
      $finish;
    end
  endtask

  // LINEAR PATH
  // Taps into the ladder and the amplifier's closed loop form one low-pass,
  //   H(s) = -ladder_gain * amp_gain * prod(p_m / (s + p_m)),
  // with the three ladder poles and the closed-loop pole p_4 = 2 pi 2 MHz * loop gain.
  // It is split into first-order modes, which the constant taps advance exactly between edges.
  task automatic derive;
    real rate [0:MODES-1];
    real residue;
    for (int o = 0; o < 2; o++) begin
      rate[0] = 2 * PI * ladder_pole1[o];
      rate[1] = 2 * PI * ladder_pole2[o];
      rate[2] = 2 * PI * ladder_pole3[o];
      rate[3] = 2 * PI * 2.0e6 * amp_loop_gain[o];
      for (int m = 0; m < MODES; m++) begin
        residue = -ladder_gain[o] * amp_gain[o];
        for (int j = 0; j < MODES; j++)
          if (j != m) residue = residue * rate[j] / (rate[j] - rate[m]);
        mode_rate[o * MODES + m] = rate[m];
        mode_gain[o * MODES + m] = residue;
      end

      // y = x + a2 x(t - d2)^2 + a3 x(t - d3)^3 gives the measured H2 and H3 phasors
      square_gain[o] = 2.0 * 10.0 ** (amp_hd2_dbc[o] / 20.0) / amp_level[o];
      square_delay[o] = wrap(-amp_hd2_deg[o] * PI / 180.0) / (2 * 2 * PI / PERIOD);
      cube_gain[o] = 4.0 * 10.0 ** (amp_hd3_dbc[o] / 20.0) / (amp_level[o] ** 2);
      cube_delay[o] = wrap(-amp_hd3_deg[o] * PI / 180.0) / (3 * 2 * PI / PERIOD);
    end
  endtask

  function automatic real wrap(input real angle);
    real result;
    result = angle;
    while (result < 0) result += 2 * PI;
    while (result >= 2 * PI) result -= 2 * PI;
    return result;
  endfunction

  function automatic real summed_taps(input integer o);
    real sum;
    sum = 0;
    for (int k = 7 * o; k < 7 * o + 7; k++) sum += tap_weight[k] * (tap_level[k] - vref / 2);
    return sum;
  endfunction

  task automatic advance(input real now);
    real step;
    real decay;
    real drive;
    step = now - advanced_to;
    if (step > 0) begin
      for (int o = 0; o < 2; o++) begin
        drive = summed_taps(o);
        for (int m = o * MODES; m < (o + 1) * MODES; m++) begin
          decay = $exp(-mode_rate[m] * step);
          mode_state[m] = mode_state[m] * decay + mode_gain[m] * drive * (1 - decay);
        end
      end
      advanced_to = now;
    end
  endtask

  function automatic real linear_output(input integer o);
    real sum;
    sum = 0;
    for (int m = o * MODES; m < (o + 1) * MODES; m++) sum += mode_state[m];
    return sum;
  endfunction

  // TAP EDGES
  // The amplifier's excess delay is applied here, since it commutes with the linear path.
  task automatic tap_edge(input integer k, input logic level);
    #(((level ? tap_rise_delay[k] : tap_fall_delay[k]) + tap_string_delay[k] + amp_delay[k / 7]) * SECOND);
    advance($realtime / SECOND);
    tap_level[k] = level ? vref : 0.0;
  endtask

  for (genvar k = 0; k < TAPS; k++) begin : taps
    always @(retimed[k])
      if (configured)
        fork
          tap_edge(k, retimed[k]);
        join_none
  end

  // AMPLIFIER DISTORTION
  function automatic real delayed(input integer o, input integer sample, input real delay);
    real position;
    integer below;
    real early;
    real late;
    position = sample - delay / (PERIOD / SAMPLES);
    below = $rtoi($floor(position));
    early = history[o * SAMPLES + ((below % SAMPLES) + SAMPLES) % SAMPLES];
    late = history[o * SAMPLES + (((below + 1) % SAMPLES) + SAMPLES) % SAMPLES];
    position = position - below;
    return early + position * (late - early);
  endfunction

  // PIN NETWORK
  // 1 kOhm pin resistor into 20 pF, and 100 nF, 11 kOhm and the tissue's 2 kOhm with 4.7 nF.
  // slope of the pin (n = 0), block (1) or tissue (2) node
  function automatic real load_slope(input integer o, input integer n, input real drive,
                                     input real pin, input real block, input real tissue);
    real current_in;
    real current_out;
    current_in = (drive - pin) / pin_resistance[o];
    current_out = (pin - block - tissue) / series_resistance;
    if (n == 0) return (current_in - current_out) / pin_capacitance;
    if (n == 1) return current_out / block_capacitance;
    return (current_out - tissue / tissue_resistance) / tissue_capacitance;
  endfunction

  // one Runge-Kutta step, with the drive interpolated across it
  task automatic load_step(input integer o, input real drive_start, input real drive_end, input real step);
    real slope [0:11];
    real state [0:2];
    real trial [0:2];
    real drive;
    real weight;
    for (int n = 0; n < 3; n++) state[n] = pin_state[3 * o + n];
    for (int stage = 0; stage < 4; stage++) begin
      weight = (stage == 0) ? 0.0 : (stage == 3 ? 1.0 : 0.5);
      for (int n = 0; n < 3; n++)
        trial[n] = (stage == 0) ? state[n] : state[n] + weight * step * slope[3 * (stage - 1) + n];
      drive = drive_start + weight * (drive_end - drive_start);
      for (int n = 0; n < 3; n++)
        slope[3 * stage + n] = load_slope(o, n, drive, trial[0], trial[1], trial[2]);
    end
    for (int n = 0; n < 3; n++)
      pin_state[3 * o + n] = state[n] + step / 6 * (slope[n] + 2 * slope[3 + n] + 2 * slope[6 + n] + slope[9 + n]);
  endtask

  // RUN
  initial begin : run
    string path;
    integer wave;
    integer sample;
    real step;
    real time_now;
    real window_start;
    real linear;
    real drive [0:1];
    real drive_before [0:1];

    set_defaults();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    derive();
    if (!$value$plusargs("wave=%s", path)) path = "model_wave.txt";
    wave = $fopen(path, "w");
    if (wave == 0) begin
      $display("error: cannot write %0s", path);
      $finish;
    end
    $fdisplay(wave, "time v(out_i) v(out_q)");

    // taps held in reset, with the linear path settled on them
    for (int k = 0; k < TAPS; k++) tap_level[k] = 0.0;
    for (int o = 0; o < 2; o++)
      for (int m = o * MODES; m < (o + 1) * MODES; m++) mode_state[m] = mode_gain[m] * summed_taps(o);
    for (int n = 0; n < 6; n++) pin_state[n] = 0.0;
    for (int n = 0; n < 2 * SAMPLES; n++) history[n] = 0.0;
    drive_before[0] = 0.0;
    drive_before[1] = 0.0;
    advanced_to = 0.0;
    configured = 1;

    // samples fall on a grid that ends exactly at the end of the record
    step = PERIOD / SAMPLES;
    window_start = stop_time - periods * PERIOD;
    sample = 0;
    time_now = stop_time - $floor(stop_time / step) * step;
    while (time_now <= stop_time + step / 2) begin
      if (time_now * SECOND > $realtime) #(time_now * SECOND - $realtime);
      advance(time_now);
      for (int o = 0; o < 2; o++) begin
        linear = linear_output(o);
        history[o * SAMPLES + sample % SAMPLES] = linear;
        if (settle)
          drive[o] = 0.0;  // amplifier muted at vcm through the settle window
        else
          drive[o] = linear + square_gain[o] * delayed(o, sample, square_delay[o]) ** 2
                            + cube_gain[o] * delayed(o, sample, cube_delay[o]) ** 3;
        if (sample > 0) load_step(o, drive_before[o], drive[o], step);
        drive_before[o] = drive[o];
      end
      if (time_now >= window_start - 4 * step)
        $fdisplay(wave, "%.12e %.12e %.12e", time_now, vref / 2 + pin_state[0], vref / 2 + pin_state[3]);
      sample++;
      time_now += step;
    end
    $fclose(wave);
    $finish;
  end

  // CLOCK AND RESET
  initial begin : clock
    wait (configured);
    #1 rst_n = 0;
    fork
      begin
        #(reset_release * SECOND - $realtime);
        rst_n = 1;
      end
      begin
        #(clock_start * SECOND - $realtime);
        forever begin
          clk = 1;
          #(clock_period / 2 * SECOND);
          clk = 0;
          #(clock_period / 2 * SECOND);
        end
      end
    join
  end

endmodule
