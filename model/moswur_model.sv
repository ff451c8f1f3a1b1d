// Real-number model of the MOSWUR receiver. The carrier's incident amplitude takes the
// LNA gain at the run's temperature, the detector turns it into about k A^2 behind its output
// pole, and two baseband stages with their 30 kHz couplings and stage 2's limiting curve
// bring it to the latch, which decides on each clk rise against its offset and noise.
// Every coefficient comes from a parameter file that the model bench writes from block
// simulations at the same corner, and the real test controller sits behind the latch.
`timescale 1ns / 1ps

module moswur_model #(
  parameter real STEP_NS = 1.0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic rf_on,
  input  logic rest,
  input  real  pin_dbm,
  input  logic tst_clk,
  input  logic tst_din,
  output logic data,
  output logic sel_bias,
  output logic sel_bb,
  output logic tst_dout,
  output real  bb1_diff,
  output real  lat_diff,
  output real  test_pad,
  output logic test_pad_driven
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PORT_OHMS = 50.0;
  localparam int GAIN_POINTS = 7;
  localparam int LIMIT_POINTS = 6;
  localparam int DET_POINTS = 5;

  // Parameters
  real temp_c;
  real gain_temp_c [GAIN_POINTS];
  real gain_db [GAIN_POINTS];
  real det_amp [DET_POINTS];
  real det_out [DET_POINTS];
  real det_pole_hz;
  real bb1_gain;
  real bb1_low_hz;
  real bb1_pole_hz;
  real bb2_pole_hz;
  real lat_low_hz;
  real limit_in [LIMIT_POINTS];
  real limit_out [LIMIT_POINTS];
  real latch_offset;
  real latch_cap;
  real noise_bb1_rms;
  real noise_bb1_corner_hz;
  real vbias_f;
  real bb_p_dc;
  int noise_on;
  int seed;

  // Parameter file: one "name value" pair a line, tables as name_0 to name_N, and lines
  // starting with # as comments
  localparam real UNSET = -1.0e300;
  logic [63:0] random_state;

  // A number is a sign, digits with at most one point, and an optional signed exponent.
  function automatic bit is_number(input string text);
    int i, digits;
    bit point;
    i = 0;
    digits = 0;
    point = 1'b0;
    if (i < text.len() && (text[i] == "-" || text[i] == "+")) i++;
    for (; i < text.len(); i++)
      if (text[i] >= "0" && text[i] <= "9") digits++;
      else if (text[i] == "." && !point) point = 1'b1;
      else break;
    if (digits == 0) return 1'b0;
    if (i == text.len()) return 1'b1;
    if (text[i] != "e" && text[i] != "E") return 1'b0;
    i++;
    if (i < text.len() && (text[i] == "-" || text[i] == "+")) i++;
    if (i == text.len()) return 1'b0;
    for (; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  // Whitespace-separated words of one line
  task automatic split(input string line, output int count, output string first,
                       output string second);
    int start;
    string word;
    count = 0;
    start = -1;
    first = "";
    second = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len() && line[i] != " " && line[i] != 8'd9 && line[i] != 8'd10
          && line[i] != 8'd13) begin
        if (start < 0) start = i;
      end else if (start >= 0) begin
        word = line.substr(start, i - 1);
        if (count == 0) first = word;
        if (count == 1) second = word;
        count++;
        start = -1;
      end
    end
  endtask

  task automatic take(input string name, input real value);
    bit known;
    known = 1'b1;
    if (name == "temp_c") temp_c = value;
    else if (name == "det_pole_hz") det_pole_hz = value;
    else if (name == "bb1_gain") bb1_gain = value;
    else if (name == "bb1_low_hz") bb1_low_hz = value;
    else if (name == "bb1_pole_hz") bb1_pole_hz = value;
    else if (name == "bb2_pole_hz") bb2_pole_hz = value;
    else if (name == "lat_low_hz") lat_low_hz = value;
    else if (name == "latch_offset") latch_offset = value;
    else if (name == "latch_cap") latch_cap = value;
    else if (name == "noise_bb1_rms") noise_bb1_rms = value;
    else if (name == "noise_bb1_corner_hz") noise_bb1_corner_hz = value;
    else if (name == "vbias_f") vbias_f = value;
    else if (name == "bb_p_dc") bb_p_dc = value;
    else begin
      known = 1'b0;
      for (int i = 0; i < GAIN_POINTS; i++) begin
        if (name == $sformatf("gain_temp_c_%0d", i)) begin gain_temp_c[i] = value; known = 1'b1; end
        if (name == $sformatf("gain_db_%0d", i)) begin gain_db[i] = value; known = 1'b1; end
      end
      for (int i = 0; i < DET_POINTS; i++) begin
        if (name == $sformatf("det_amp_%0d", i)) begin det_amp[i] = value; known = 1'b1; end
        if (name == $sformatf("det_out_%0d", i)) begin det_out[i] = value; known = 1'b1; end
      end
      for (int i = 0; i < LIMIT_POINTS; i++) begin
        if (name == $sformatf("limit_in_%0d", i)) begin limit_in[i] = value; known = 1'b1; end
        if (name == $sformatf("limit_out_%0d", i)) begin limit_out[i] = value; known = 1'b1; end
      end
    end
    if (!known) $fatal(1, "model: unknown parameter %0s", name);
  endtask

  task automatic require(input real value, input string name);
    if (value == UNSET) $fatal(1, "model: parameter %s missing", name);
  endtask

  task automatic read_params(input string path);
    int fd, line, words;
    string text, name, number;
    temp_c = UNSET; det_pole_hz = UNSET; bb1_gain = UNSET;
    bb1_low_hz = UNSET; bb1_pole_hz = UNSET; bb2_pole_hz = UNSET; lat_low_hz = UNSET;
    latch_offset = UNSET; latch_cap = UNSET; noise_bb1_rms = UNSET;
    noise_bb1_corner_hz = UNSET; vbias_f = UNSET; bb_p_dc = UNSET;
    for (int i = 0; i < GAIN_POINTS; i++) begin gain_temp_c[i] = UNSET; gain_db[i] = UNSET; end
    for (int i = 0; i < LIMIT_POINTS; i++) begin limit_in[i] = UNSET; limit_out[i] = UNSET; end
    for (int i = 0; i < DET_POINTS; i++) begin det_amp[i] = UNSET; det_out[i] = UNSET; end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    line = 0;
    while ($fgets(text, fd)) begin
      line++;
      split(text, words, name, number);
      if (words == 0 || name[0] == "#") continue;
      if (words != 2 || !is_number(number))
        $fatal(1, "model: %s line %0d is not a name and a number (%0d words, %s)", path, line,
               words, number);
      take(name, number.atoreal());
    end
    $fclose(fd);

    for (int i = 0; i < GAIN_POINTS; i++) begin
      require(gain_temp_c[i], $sformatf("gain_temp_c_%0d", i));
      require(gain_db[i], $sformatf("gain_db_%0d", i));
    end
    for (int i = 0; i < LIMIT_POINTS; i++) begin
      require(limit_in[i], $sformatf("limit_in_%0d", i));
      require(limit_out[i], $sformatf("limit_out_%0d", i));
    end
    require(temp_c, "temp_c");
    for (int i = 0; i < DET_POINTS; i++) begin
      require(det_amp[i], $sformatf("det_amp_%0d", i));
      require(det_out[i], $sformatf("det_out_%0d", i));
    end
    require(det_pole_hz, "det_pole_hz");
    require(bb1_gain, "bb1_gain");
    require(bb1_low_hz, "bb1_low_hz");
    require(bb1_pole_hz, "bb1_pole_hz");
    require(bb2_pole_hz, "bb2_pole_hz");
    require(lat_low_hz, "lat_low_hz");
    require(latch_offset, "latch_offset");
    require(latch_cap, "latch_cap");
    require(noise_bb1_rms, "noise_bb1_rms");
    require(noise_bb1_corner_hz, "noise_bb1_corner_hz");
    require(vbias_f, "vbias_f");
    require(bb_p_dc, "bb_p_dc");

    for (int i = 0; i < DET_POINTS; i++)
      if (!(det_amp[i] > 0.0) || !(det_out[i] > 0.0) || (i > 0 && !(det_amp[i] > det_amp[i-1])))
        $fatal(1, "model: the detector table must be positive and rise");
    if (limit_in[0] <= 0.0) $fatal(1, "model: limit_in_0 must be above zero");
    for (int i = 1; i < LIMIT_POINTS; i++)
      if (!(limit_in[i] > limit_in[i-1])) $fatal(1, "model: limit_in must rise");
    for (int i = 1; i < GAIN_POINTS; i++)
      if (!(gain_temp_c[i] > gain_temp_c[i-1])) $fatal(1, "model: gain_temp_c must rise");
  endtask

  initial begin
    string path;
    real part_offset_mv;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    read_params(path);
    // A part's random latch offset, which no block simulation at a nominal corner holds
    if ($value$plusargs("offset_mv=%f", part_offset_mv)) begin
      latch_offset += part_offset_mv / 1000.0;
      $display("model: latch threshold %.4f mV with the part's offset", 1000.0 * latch_offset);
    end
    noise_on = $test$plusargs("noise") ? 1 : 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = {32'h9e3779b9, seed[31:0]};
    if (seed == 0) random_state = 64'h1;
  end

  // Seeded Gaussian source
  // Our own xorshift and Box-Muller, so a run with the same +seed repeats exactly. Both
  // simulators draw the same sequence, but may hand it out in another order at a clk rise.
  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Equations
  function automatic real incident_amplitude(input real dbm);
    return $sqrt(2.0 * PORT_OHMS * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real lna_gain(input real celsius);
    real weight;
    if (celsius <= gain_temp_c[0]) return 10.0 ** (gain_db[0] / 20.0);
    for (int i = 1; i < GAIN_POINTS; i++)
      if (celsius <= gain_temp_c[i]) begin
        weight = (celsius - gain_temp_c[i-1]) / (gain_temp_c[i] - gain_temp_c[i-1]);
        return 10.0 ** ((gain_db[i-1] + weight * (gain_db[i] - gain_db[i-1])) / 20.0);
      end
    return 10.0 ** (gain_db[GAIN_POINTS-1] / 20.0);
  endfunction

  // Detector law: k A^2 below the first measured level, and a power law between the
  // measured levels, so the mild expansion of weak inversion at large A is kept.
  function automatic real detector_law(input real amplitude);
    real slope;
    int i;
    if (amplitude <= 0.0) return 0.0;
    if (amplitude <= det_amp[0]) return det_out[0] * (amplitude / det_amp[0]) ** 2;
    for (i = 1; i < DET_POINTS - 1; i++)
      if (amplitude <= det_amp[i]) break;
    slope = $ln(det_out[i] / det_out[i-1]) / $ln(det_amp[i] / det_amp[i-1]);
    return det_out[i-1] * (amplitude / det_amp[i-1]) ** slope;
  endfunction

  // Stage 2 limiting, odd about zero and flat past the last point
  function automatic real limiting(input real x);
    real magnitude, y, weight;
    magnitude = x < 0.0 ? -x : x;
    y = limit_out[LIMIT_POINTS-1];
    if (magnitude < limit_in[0])
      y = magnitude * limit_out[0] / limit_in[0];
    else
      for (int i = 1; i < LIMIT_POINTS; i++)
        if (magnitude < limit_in[i]) begin
          weight = (magnitude - limit_in[i-1]) / (limit_in[i] - limit_in[i-1]);
          y = limit_out[i-1] + weight * (limit_out[i] - limit_out[i-1]);
          break;
        end
    return x < 0.0 ? -y : y;
  endfunction

  // One first-order step toward a target, exact for a held input
  function automatic real pole_step(input real state, input real target, input real hz);
    return state + (target - state) * (1.0 - $exp(-2.0 * PI * hz * STEP_NS * 1.0e-9));
  endfunction

  // Input-referred noise of the latch, kT/C on each integrating side
  function automatic real latch_noise_rms();
    return $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / latch_cap);
  endfunction

  // Signal chain
  real det_diff;
  real bb1_coupled;
  real bb1_clean;
  real bb1_noise;
  real bb_diff;
  real lat_coupled;
  real noise_step;

  task automatic to_rest();
    det_diff = 0.0;
    bb1_coupled = 0.0;
    bb1_clean = 0.0;
    bb1_noise = 0.0;
    bb_diff = 0.0;
    lat_coupled = 0.0;
  endtask

  initial to_rest();

  // rest returns every filter to its idle state at once, as a long pause would, so a
  // bench can start each burst of a sweep from rest.
  always #(STEP_NS) begin
    real gate_amplitude, coupled_in;

    if (rest) to_rest();

    gate_amplitude = rf_on ? incident_amplitude(pin_dbm) * lna_gain(temp_c) : 0.0;
    det_diff = pole_step(det_diff, detector_law(gate_amplitude), det_pole_hz);

    // 30 kHz input coupling, then stage 1 and its pole
    bb1_coupled = pole_step(bb1_coupled, det_diff, bb1_low_hz);
    coupled_in = det_diff - bb1_coupled;
    bb1_clean = pole_step(bb1_clean, bb1_gain * coupled_in, bb1_pole_hz);

    // Noise at bb1 as a first-order process of the .noise rms and corner
    if (noise_on) begin
      noise_step = $exp(-2.0 * PI * noise_bb1_corner_hz * STEP_NS * 1.0e-9);
      bb1_noise = noise_step * bb1_noise
                + $sqrt(1.0 - noise_step * noise_step) * noise_bb1_rms * gaussian();
    end
    bb1_diff = bb1_clean + bb1_noise;

    // stage 2 and the 30 kHz latch coupling
    bb_diff = pole_step(bb_diff, limiting(bb1_diff), bb2_pole_hz);
    lat_coupled = pole_step(lat_coupled, bb_diff, lat_low_hz);
    lat_diff = bb_diff - lat_coupled;
  end

  // Latch, decided on each clk rise
  always @(posedge clk) begin : latch_decision
    real decision;
    decision = lat_diff + latch_offset;
    if (noise_on) decision += latch_noise_rms() * gaussian();
    data <= decision > 0.0;
  end

  initial data = 1'b0;

  // Test pad
  always @* begin
    test_pad_driven = sel_bias || sel_bb;
    if (sel_bias) test_pad = vbias_f;
    else if (sel_bb) test_pad = bb_p_dc + bb_diff / 2.0;
    else test_pad = 0.0;
  end

  test_controller controller (
    .clk(clk),
    .rst_n(rst_n),
    .data(data),
    .tst_clk(tst_clk),
    .tst_din(tst_din),
    .sel_bias(sel_bias),
    .sel_bb(sel_bb),
    .tst_dout(tst_dout)
  );

endmodule
