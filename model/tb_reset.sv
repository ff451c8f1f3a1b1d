// Reset test of the test controller inside the receiver model (Icarus, -g2012)
`timescale 1ns / 1ps

module tb_reset;

  localparam int UNITS = 8;
  localparam int OUTPUTS = 5;
  localparam int HELD_SAMPLES = 5;
  localparam int RELEASED_SAMPLES = 40;
  localparam int RESETS = 2;
  localparam real CLK_HALF = 125.0;

  typedef enum int {HELD, RELEASED, UNFORCED} phase_t;
  localparam int PHASES = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real pin_dbm = -45.0;
  bit release_data = 1'b0;

  always #(CLK_HALF) clk = ~clk;

  logic [UNITS-1:0] data, sel_bias, sel_bb, tst_dout, test_pad_driven;

  // Unit u holds tst_clk at bit 0 of u, tst_din at bit 1 and the latch output at bit 2.
  // The latch output follows the analog chain, so we force it to its level rather than
  // rely on the parameter file. The force reaches the controller's data input too.
  genvar u;
  for (u = 0; u < UNITS; u++) begin : units
    real bb1_diff, lat_diff, test_pad;

    moswur_model receiver (
      .clk(clk),
      .rst_n(rst_n),
      .rf_on(1'b0),
      .rest(1'b0),
      .pin_dbm(pin_dbm),
      .tst_clk((u & 1) != 0),
      .tst_din((u & 2) != 0),
      .data(data[u]),
      .sel_bias(sel_bias[u]),
      .sel_bb(sel_bb[u]),
      .tst_dout(tst_dout[u]),
      .bb1_diff(bb1_diff),
      .lat_diff(lat_diff),
      .test_pad(test_pad),
      .test_pad_driven(test_pad_driven[u])
    );

    initial begin
      force receiver.data = (u & 4) != 0;
      wait (release_data);
      release receiver.data;
    end
  end

  // Unknown outputs, each counted once for its unit, phase and reset
  bit unknown [RESETS][PHASES][UNITS][OUTPUTS];
  int samples = 0;

  function automatic void sample(input int reset, input phase_t phase);
    logic [OUTPUTS-1:0] level;
    for (int u = 0; u < UNITS; u++) begin
      level = {sel_bias[u], sel_bb[u], tst_dout[u], test_pad_driven[u], data[u]};
      for (int o = 0; o < OUTPUTS; o++) begin
        // data is not the controller's, so reset does not reach it.
        if (phase == HELD && o == 0) continue;
        if (phase == UNFORCED && o != 0) continue;
        samples++;
        if (level[o] !== 1'b0 && level[o] !== 1'b1 && !unknown[reset][phase][u][o]) begin
          unknown[reset][phase][u][o] = 1'b1;
          $display("unknown: reset %0d, %s, unit %0d (tst_clk %0d tst_din %0d data %0d), %s = %b",
                   reset, phase.name(), u, u & 1, (u >> 1) & 1, (u >> 2) & 1,
                   output_name(o), level[o]);
        end
      end
    end
  endfunction

  function automatic string output_name(input int o);
    case (o)
      0: return "data";
      1: return "test_pad_driven";
      2: return "tst_dout";
      3: return "sel_bb";
      default: return "sel_bias";
    endcase
  endfunction

  // Reset asserted and released between clk rises. The outputs that reset clears
  // asynchronously are sampled from 1 ns after the assertion, and every output once the
  // second clk rise after the release has let the synchroniser go.
  task automatic reset_and_sample(input int reset);
    @(negedge clk);
    #(40.0) rst_n = 1'b0;
    #(1.0) sample(reset, HELD);
    repeat (HELD_SAMPLES - 1) begin
      @(negedge clk);
      sample(reset, HELD);
    end
    #(30.0) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    repeat (RELEASED_SAMPLES) begin
      @(negedge clk);
      sample(reset, RELEASED);
    end
  endtask

  initial begin
    int unknowns, expected_samples;

    // From power-up, with every flop unknown, then once more from a running state
    repeat (4) @(posedge clk);
    reset_and_sample(0);
    repeat (20) @(posedge clk);
    reset_and_sample(1);

    // The latch's own output, once the force is lifted
    release_data = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    sample(0, UNFORCED);

    expected_samples = UNITS * (RESETS * (HELD_SAMPLES * (OUTPUTS - 1)
                                          + RELEASED_SAMPLES * OUTPUTS) + 1);
    if (samples != expected_samples)
      $fatal(1, "reset test took %0d samples, want %0d", samples, expected_samples);

    unknowns = 0;
    for (int r = 0; r < RESETS; r++)
      for (int p = 0; p < PHASES; p++)
        for (int u = 0; u < UNITS; u++)
          for (int o = 0; o < OUTPUTS; o++) unknowns += unknown[r][p][u][o];
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
