// Self-checking testbench for test_controller (Icarus, -g2012)
`timescale 1ns / 1ps

module tb_test_controller;

  localparam int CLK_HALF = 125;
  localparam int TESTER_HALF = 1000;
  localparam logic [31:0] BODY_SHORT = 32'hD2B4_6A58;
  localparam logic [31:0] BODY_LONG = 32'hE7B1_9C3A;

  logic clk = 1'b0;
  logic rst_n;
  logic data = 1'b1;
  logic tst_clk = 1'b1;
  logic tst_din = 1'b1;
  logic sel_bias, sel_bb, tst_dout;

  test_controller dut (.*);

  bit clk_on = 1'b1;
  always #CLK_HALF if (clk_on || clk) clk = ~clk;

  int errors = 0;
  int checks = 0;
  int edges = 0;
  int last_rise_edge = 0;
  bit released = 1'b0;

  // Window pattern: ones before the window, body inside, zeros after
  bit armed = 1'b0;
  bit all_ones = 1'b0;
  int window_first = 0;
  int window_length = 32;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic bit body(input int r);
    if (all_ones) return 1'b1;
    if (window_length == 32) return BODY_SHORT[31 - r];
    return BODY_LONG[31 - (r % 32)];
  endfunction

  function automatic bit pattern(input int n);
    int r;
    if (!armed) return 1'b1;
    r = n - window_first;
    if (r < 0) return 1'b1;
    if (r < window_length) return body(r);
    return 1'b0;
  endfunction

  function automatic int window_sum(input int shift);
    int sum = 0;
    for (int r = 0; r < window_length; r++) sum += pattern(window_first + shift + r);
    return sum;
  endfunction

  // Edge bookkeeping: data for posedge n is set at the negedge before it
  always @(posedge clk) edges++;
  always @(negedge clk) data = pattern(edges + 1);

  // Output watch
  always @(negedge clk) begin
    // Icarus mis-evaluates $isunknown on a concatenation, so the x test is a reduction.
    if (released) check((^{sel_bias, sel_bb, tst_dout}) !== 1'bx, "output x or z after reset");
    if (rst_n === 1'b0) check({sel_bias, sel_bb, tst_dout} === 3'b000, "output not 0 in reset");
  end

  // Tester side
  task automatic send_bits(input int count, input logic [7:0] bits, input int half = TESTER_HALF);
    for (int i = count - 1; i >= 0; i--) begin
      tst_din = bits[i];
      #(half / 2);
      tst_clk = 1'b1;
      last_rise_edge = edges + 1;
      #half;
      tst_clk = 1'b0;
      #(half / 2);
    end
  endtask

  // Tester rises never coincide with a clk edge: they fall 40 + half/2 ns after a negedge.
  task automatic send_command(input logic [2:0] opcode, input int half = TESTER_HALF);
    @(negedge clk);
    #40;
    send_bits(4, {4'b0001, opcode}, half);
  endtask

  task automatic wait_clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic expect_mode(input bit bias, input bit baseband, input string what);
    wait_clocks(4);
    @(negedge clk);
    check(sel_bias === bias && sel_bb === baseband && tst_dout === 1'b0,
          $sformatf("%s: sel_bias %b sel_bb %b tst_dout %b, want %b %b 0",
                    what, sel_bias, sel_bb, tst_dout, bias, baseband));
  endtask

  // Count check: the first counted edge is the fifth clk edge after the first
  // one that samples the last opcode bit's tester rise (two synchroniser
  // stages, the parser, then two edges of arming).
  task automatic expect_count(input int length, input bit ones, input string what);
    int expected, start_edge, value;
    bit seen;
    window_length = length;
    all_ones = ones;
    window_first = last_rise_edge + 5;
    armed = 1'b1;
    expected = window_sum(0);
    if (!ones && (window_sum(-1) == expected || window_sum(1) == expected))
      $fatal(1, "window pattern cannot tell a misaligned window");
    seen = 1'b0;
    start_edge = 0;
    while (!seen && edges < window_first + length + 10) begin
      @(negedge clk);
      check(sel_bias === 1'b0 && sel_bb === 1'b0, {what, ": select high while counting"});
      if (tst_dout === 1'b1) begin
        seen = 1'b1;
        start_edge = edges;
      end
    end
    check(seen, {what, ": no start bit on tst_dout"});
    check(start_edge == window_first + length - 1,
          $sformatf("%s: start bit after edge %0d, want %0d", what, start_edge - window_first,
                    length - 1));
    value = 0;
    for (int i = 0; i < 9; i++) begin
      @(negedge clk);
      value = value * 2 + (tst_dout === 1'b1);
    end
    @(negedge clk);
    check(tst_dout === 1'b0, {what, ": tst_dout not back to 0"});
    check(value == expected, $sformatf("%s: count %0d, want %0d", what, value, expected));
    $display("%s: count_ones = %0d (window from edge %0d)", what, value, window_first);
    armed = 1'b0;
  endtask

  task automatic expect_quiet(input int clocks, input string what);
    repeat (clocks) begin
      @(negedge clk);
      check(tst_dout === 1'b0, {what, ": tst_dout active"});
    end
  endtask

  task automatic abort_command;
    send_bits(3, 8'b110);
    wait_clocks(40);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset release with tst_clk and tst_din high
    #1 rst_n = 1'b0;
    #1 check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 at power-up reset");
    wait_clocks(5);
    @(negedge clk);
    #30 rst_n = 1'b1;
    released = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 just after reset");
    tst_clk = 1'b0;
    send_command(3'b001);
    expect_mode(1, 0, "release with tester lines high, then bias");

    // Each opcode
    send_command(3'b010);
    expect_mode(0, 1, "baseband");
    send_command(3'b000);
    expect_mode(0, 0, "normal");
    send_command(3'b001);
    expect_mode(1, 0, "bias");
    send_command(3'b011);
    expect_mode(0, 0, "undefined opcode 011");
    send_command(3'b001, 2500);
    expect_mode(1, 0, "bias at 200 kHz");
    send_command(3'b100);
    expect_count(32, 0, "count 32");
    expect_quiet(20, "after count 32");
    send_command(3'b101);
    expect_count(256, 0, "count 256");
    send_command(3'b101);
    expect_count(256, 1, "count 256 all ones");
    send_command(3'b100);
    expect_count(32, 1, "count 32 all ones");

    // Aborted command followed by each valid command
    send_command(3'b010);
    expect_mode(0, 1, "baseband before abort");
    abort_command();
    expect_mode(0, 1, "abort keeps baseband");
    send_command(3'b000);
    expect_mode(0, 0, "abort then normal");
    abort_command();
    send_command(3'b001);
    expect_mode(1, 0, "abort then bias");
    abort_command();
    send_command(3'b010);
    expect_mode(0, 1, "abort then baseband");
    abort_command();
    send_command(3'b100);
    expect_count(32, 0, "abort then count 32");
    abort_command();
    send_command(3'b101);
    expect_count(256, 0, "abort then count 256");

    // Extra tester clock inside a command: the parser takes the first four
    // bits, and a trailing 1 is a start bit that the timeout drops.
    @(negedge clk);
    send_bits(5, 8'b10010);
    expect_mode(1, 0, "1 0 (extra 0) 1 0 reads as bias");
    wait_clocks(40);
    send_command(3'b010);
    expect_mode(0, 1, "extra clock then baseband");
    @(negedge clk);
    send_bits(5, 8'b10001);
    expect_mode(0, 0, "1 0 (extra 0) 0 1 reads as normal");
    wait_clocks(40);
    send_command(3'b001);
    expect_mode(1, 0, "extra clock then bias");
    @(negedge clk);
    send_bits(5, 8'b11100);
    expect_mode(0, 0, "1 1 (extra 1) 0 0 reads as undefined 110");
    wait_clocks(40);
    send_command(3'b100);
    expect_count(32, 0, "extra clock then count 32");

    // A start bit aborts a count
    send_command(3'b101);
    wait_clocks(60);
    send_command(3'b010);
    expect_mode(0, 1, "count 256 aborted by baseband");
    expect_quiet(300, "aborted count");

    // Asynchronous reset between clk edges
    @(posedge clk);
    #60 rst_n = 1'b0;
    #1 check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 right after reset assertion");
    tst_clk = 1'b1;
    tst_din = 1'b1;
    wait_clocks(4);
    @(negedge clk);
    #20 rst_n = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 after second reset");
    tst_clk = 1'b0;
    send_command(3'b010);
    expect_mode(0, 1, "second release with tester lines high, then baseband");

    // Release with clk stopped in reset while the tester lines rose
    send_command(3'b000);
    expect_mode(0, 0, "normal before stopped-clock reset");
    @(negedge clk);
    clk_on = 1'b0;
    #100 rst_n = 1'b0;
    #500 tst_clk = 1'b1;
    tst_din = 1'b1;
    #500 rst_n = 1'b1;
    #300 clk_on = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 after stopped-clock reset");
    tst_clk = 1'b0;
    send_command(3'b001);
    expect_mode(1, 0, "stopped-clock release with tester lines high, then bias");

    $display("controller tests: %0d checks, %0d failures", checks, errors);
    if (errors != 0) $fatal(1, "controller tests failed");
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "controller tests timed out");
  end

endmodule
