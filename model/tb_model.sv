// Model testbench: bursts, counts and tester commands on the real-number receiver
`timescale 1ns / 1ps

module tb_model;

  localparam time CLK_HALF = 125ns;
  localparam time BIT = 1000ns;
  localparam time FIRST_BIT = 2000ns;

  // Modes are held as vectors, which every simulator fills from a plusarg and compares.
  typedef logic [8*16-1:0] word_t;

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

  always #(CLK_HALF) clk = ~clk;

  // Keyed bits
  // A bit k spans FIRST_BIT + k BIT onwards, MSB of each byte first, as in the transistor benches.
  task automatic send_bits(input logic [63:0] bits, input int count);
    for (int i = count - 1; i >= 0; i--) begin
      rf_on = bits[i];
      #(BIT);
    end
    rf_on = 1'b0;
  endtask

  // Tester
  // tst_din changes on the falling edge, and the tester clock runs at 500 kHz.
  localparam time TESTER_HALF = 1000ns;

  task automatic tester_bit(input logic value);
    tst_din = value;
    #(TESTER_HALF);
    tst_clk = 1'b1;
    #(TESTER_HALF);
    tst_clk = 1'b0;
  endtask

  task automatic command(input logic [2:0] opcode);
    tester_bit(1'b1);
    for (int i = 2; i >= 0; i--) tester_bit(opcode[i]);
    tst_din = 1'b0;
  endtask

  // Read the frame after ready: nine count bits MSB first and a stop bit of 1
  task automatic read_count(output int count, output bit good);
    int waited;
    waited = 0;
    while (tst_dout !== 1'b1 && waited < 400000) begin
      #100ns;
      waited++;
    end
    count = 0;
    good = tst_dout === 1'b1;
    for (int i = 0; i < 10; i++) begin
      tst_din = 1'b0;
      #(TESTER_HALF);
      tst_clk = 1'b1;
      #(TESTER_HALF);
      tst_clk = 1'b0;
      #(TESTER_HALF - 100ns);
      if (i < 9) count = 2 * count + (tst_dout === 1'b1);
      else good = good && tst_dout === 1'b1;
      #100ns;
    end
  endtask

  // Burst samples: preamble 10101010 and 0xA5 from 2 us, bb1 and the latch input at mid-bit
  task automatic run_samples();
    logic [15:0] burst;
    burst = 16'hAAA5;
    #(FIRST_BIT);
    fork
      send_bits({48'd0, burst}, 16);
      for (int k = 0; k < 16; k++) begin
        #(BIT / 2);
        $display("sample %0d bit %0d bb1_mv %.6f lat_mv %.6f", k, burst[15-k],
                 1000.0 * bb1_diff, 1000.0 * lat_diff);
        #(BIT / 2);
      end
    join
  endtask

  // Count of ones over the window, with 0xA5 repeated from 2 us
  task automatic run_count(input int window, input string name);
    int count;
    bit good;
    #(FIRST_BIT);
    fork
      forever send_bits(64'hA5, 8);
      begin
        #(8 * BIT);
        command(window == 256 ? 3'b101 : 3'b100);
        read_count(count, good);
        if (!good) $fatal(1, "model bench: no complete count frame");
        if (window == 256) expect_range(name, count, 104, 152);
        else expect_range(name, count, 12, 20);
      end
    join_any
    disable fork;
  endtask

  // Sweep: bursts of a 12-bit preamble and 0xA55A, each from rest, at each input power
  task automatic run_sweep(input real from_dbm, input real to_dbm, input real step_db,
                           input int bursts);
    logic [27:0] burst;
    int errors, bits, worst;
    burst = {12'hAAA, 16'hA55A};
    for (real level = from_dbm; level <= to_dbm + 1e-6; level += step_db) begin
      pin_dbm = level;
      errors = 0;
      bits = 0;
      for (int n = 0; n < bursts; n++) begin
        rest = 1'b1;
        #(4 * CLK_HALF);
        rest = 1'b0;
        #(FIRST_BIT - 4 * CLK_HALF);
        fork
          send_bits({36'd0, burst}, 28);
          for (int k = 0; k < 28; k++) begin
            // data after the clk rise at mid-bit is the decision nearest mid-bit
            #(BIT / 2 + CLK_HALF);
            if (k >= 12) begin
              bits++;
              if (data !== burst[27-k]) errors++;
            end
            #(BIT / 2 - CLK_HALF);
          end
        join
      end
      $display("sweep pin_dbm %.1f bits %0d errors %0d", level, bits, errors);
    end
  endtask

  // Tester modes as make tester runs them, each checked against what the mode must show.
  // The model bench leaves the judgement to its row, so only make tester stops on a miss.
  bit strict = 1'b0;

  task automatic expect_range(input string name, input int count, input int low, input int high);
    int margin;
    margin = count - low < high - count ? count - low : high - count;
    $display("%s = %0d (expected %0d to %0d, margin %0d)", name, count, low, high, margin);
    if (margin < 0 && strict) $fatal(1, "model bench: %s out of range", name);
  endtask

  task automatic run_tester(input word_t mode);
    logic want_bias, want_bb;
    #(FIRST_BIT);
    if (mode == "normal" || mode == "bias" || mode == "baseband") begin
      want_bias = mode == "bias";
      want_bb = mode == "baseband";
      fork
        forever send_bits(64'hA5, 8);
        begin
          command({1'b0, want_bb, want_bias});
          #(4 * BIT);
          $display("mode %0s: sel_bias %b sel_bb %b, test pad driven %b", mode, sel_bias, sel_bb,
                   test_pad_driven);
          if (sel_bias !== want_bias || sel_bb !== want_bb
              || test_pad_driven !== (want_bias || want_bb))
            $fatal(1, "model bench: mode %0s not selected", mode);
          for (int k = 0; k < 8; k++) begin
            if (test_pad_driven) $display("test_pad_v %.4f", test_pad);
            #(BIT);
          end
        end
      join_any
      disable fork;
    end
    else if (mode == "count") run_count(256, "count_ones_256");
    else if (mode == "count32") run_count(32, "count_ones_32");
    else $fatal(1, "model bench: unknown tester mode %0s", mode);
  endtask

  initial begin
    word_t mode, tester_mode;
    real from_dbm, to_dbm, step_db;
    int bursts;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model bench: no +mode");
    if (!$value$plusargs("pin=%f", pin_dbm)) pin_dbm = -45.0;
    #(2 * CLK_HALF);
    rst_n = 1'b1;
    #(2 * CLK_HALF);
    if (mode == "samples") run_samples();
    else if (mode == "count") run_count(256, "count_ones_256");
    else if (mode == "sweep") begin
        if (!$value$plusargs("from=%f", from_dbm)) from_dbm = -60.0;
        if (!$value$plusargs("to=%f", to_dbm)) to_dbm = -40.0;
        if (!$value$plusargs("step=%f", step_db)) step_db = 1.0;
        if (!$value$plusargs("bursts=%d", bursts)) bursts = 100;
        run_sweep(from_dbm, to_dbm, step_db, bursts);
    end
    else if (mode == "tester") begin
      if (!$value$plusargs("tester=%s", tester_mode)) $fatal(1, "model bench: no +tester");
      strict = 1'b1;
      run_tester(tester_mode);
    end
    else $fatal(1, "model bench: unknown mode %0s", mode);
    $display("model run complete");
    $finish;
  end

endmodule
