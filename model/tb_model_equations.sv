// Known answers for each equation of the model, on tests/cases/model_params_known.txt
`timescale 1ns / 1ps

module tb_model_equations;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rf_on = 1'b0;
  logic rest = 1'b0;
  logic tst_clk = 1'b0;
  logic tst_din = 1'b0;
  real pin_dbm = -45.0;
  logic data, sel_bias, sel_bb, tst_dout, test_pad_driven;
  real bb1_diff, lat_diff, test_pad;

  moswur_model receiver (.*);

  int checks = 0;
  int failures = 0;

  task automatic expect_near(input string what, input real got, input real want,
                             input real tolerance);
    real error;
    checks++;
    error = want == 0.0 ? got : (got - want) / want;
    if (error < 0.0) error = -error;
    if (!(error <= tolerance)) begin
      failures++;
      $display("FAIL %s: got %g, want %g", what, got, want);
    end
  endtask

  task automatic expect_bit(input string what, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %b, want %b", what, got, want);
    end
  endtask

  initial begin
    real peak, sum, square, sample, rms;
    int count;

    #1;
    // incident amplitude, sqrt(2 x 50 ohm x P)
    expect_near("incident amplitude at -45 dBm", receiver.incident_amplitude(-45.0), 1.778279e-3,
                1e-4);
    expect_near("incident amplitude at -60 dBm", receiver.incident_amplitude(-60.0), 3.162278e-4,
                1e-4);

    // LNA gain, interpolated in dB against temperature
    expect_near("gain at 27 C", receiver.lna_gain(27.0), 10.0 ** ((22.0 + 12.0 / 27.5) / 20.0),
                1e-6);
    expect_near("gain below the table", receiver.lna_gain(-55.0), 10.0, 1e-6);
    expect_near("gain at 125 C", receiver.lna_gain(125.0), 10.0 ** (26.0 / 20.0), 1e-6);

    // detector law: square below the table, power law between its points
    expect_near("detector at 5 mV", receiver.detector_law(0.005), 0.25e-3, 1e-6);
    expect_near("detector at 30 mV", receiver.detector_law(0.03), 9.0e-3, 1e-6);
    expect_near("detector at 120 mV", receiver.detector_law(0.12),
                0.064 * 1.5 ** ($ln(0.2 / 0.064) / $ln(2.0)), 1e-6);
    expect_near("detector off", receiver.detector_law(0.0), 0.0, 0.0);

    // stage 2 limiting, odd and flat past the table
    expect_near("limiting at 5 mV", receiver.limiting(0.005), 0.03, 1e-6);
    expect_near("limiting at -75 mV", receiver.limiting(-0.075), -0.325, 1e-6);
    expect_near("limiting at 2 V", receiver.limiting(2.0), 0.62, 1e-6);

    // kT/C of the latch, 10 fF a side at 27 C
    expect_near("latch noise", receiver.latch_noise_rms(), 0.9104e-3, 1e-3);

    // detector pole: 63.2% of the step one time constant (100 ns) after the carrier starts
    pin_dbm = -45.0;
    rst_n = 1'b1;
    #1000;
    rf_on = 1'b1;
    #100;
    expect_near("detector pole", receiver.det_diff,
                0.632121 * receiver.detector_law(receiver.incident_amplitude(-45.0) *
                                                 receiver.lna_gain(27.0)), 0.01);

    // stage 1 gain 1 us after the step, 0.1 of the input coupling's time constant in, and
    // its fall to 1/e over the next 10 us
    #900;
    peak = receiver.bb1_clean;
    expect_near("stage 1 gain", peak,
                5.0 * 0.904837 * receiver.detector_law(receiver.incident_amplitude(-45.0) *
                                                       receiver.lna_gain(27.0)), 0.02);
    #10000;
    expect_near("input coupling corner", receiver.bb1_clean / peak, 0.367879, 0.01);
    rf_on = 1'b0;

    // latch threshold: 5 mV of offset turns -3 mV into a 1 and leaves -7 mV a 0
    force receiver.lat_diff = -0.003;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    expect_bit("latch with offset, -3 mV", data, 1'b1);
    force receiver.lat_diff = -0.007;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    expect_bit("latch with offset, -7 mV", data, 1'b0);
    release receiver.lat_diff;

    // seeded bb1 noise: rms of 2 mV over 800 samples, six time constants apart
    rest = 1'b1;
    #10;
    rest = 1'b0;
    receiver.noise_on = 1;
    sum = 0.0;
    square = 0.0;
    count = 800;
    for (int i = 0; i < count; i++) begin
      #200;
      sample = receiver.bb1_noise;
      sum += sample;
      square += sample * sample;
    end
    rms = $sqrt(square / count - (sum / count) ** 2);
    expect_near("bb1 noise rms", rms, 2.0e-3, 0.08);

    $display("model equation checks: %0d checks, %0d failures", checks, failures);
    if (checks != 19) $fatal(1, "model equation checks: %0d ran, 19 expected", checks);
    if (failures != 0) $fatal(1, "model equation checks failed");
    $finish;
  end

endmodule
