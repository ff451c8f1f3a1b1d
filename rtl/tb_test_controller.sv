// Self-checking testbench for test_controller (Icarus, -g2012)
`timescale 1ns / 1ps

module tb_test_controller;

  localparam int CLK_HALF = 125;
  localparam int CLK_PERIOD = 2 * CLK_HALF;
  localparam int POLL_LIMIT = 400;

  logic clk = 1'b0;
  logic rst_n;
  logic data = 1'b1;
  logic tester_clock = 1'b1;
  logic tester_clock_late = 1'b1;
  logic tst_clk;
  logic tst_din = 1'b1;
  logic sel_bias, sel_bb, tst_dout;

  test_controller dut (.*);

  bit clk_on = 1'b1;
  always #CLK_HALF if (clk_on || clk) clk = ~clk;

  // With late_capture set, the controller sees the tester clock one clk late, as
  // when its first synchroniser flop goes metastable and resolves late.
  bit late_capture = 1'b0;
  always @(tester_clock) tester_clock_late <= #CLK_PERIOD tester_clock;
  assign tst_clk = late_capture ? tester_clock_late : tester_clock;

  int errors = 0;
  int checks = 0;
  int edges = 0;
  bit released = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Latch data
  // Ones before the window, window_ones spread over the window, zeros after it.
  int forced_data = -1;
  bit arm_request = 1'b0;
  bit arm_on_rise = 1'b0;
  bit armed = 1'b0;
  int window_first = 0;
  int window_length = 32;
  int window_ones = 16;

  function automatic bit pattern(input int n);
    int r;
    if (forced_data >= 0) return forced_data[0];
    if (!armed) return 1'b1;
    r = n - window_first;
    if (r < 0) return 1'b1;
    if (r >= window_length) return 1'b0;
    return (r * 37) % window_length < window_ones;
  endfunction

  function automatic int window_sum(input int shift);
    int sum = 0;
    for (int r = 0; r < window_length; r++) sum += pattern(window_first + shift + r);
    return sum;
  endfunction

  always @(posedge clk) edges++;
  always @(negedge clk) data = pattern(edges + 1);

  // Window start
  // The first counted clk rise is the fifth after the one that first samples the
  // last opcode rise at the controller pin.
  int ready_edge = -1;
  realtime ready_time = 0;
  realtime tester_rise_time = 0;
  realtime rise_before_ready = 0;
  int tester_rises = 0;

  always @(posedge tst_clk)
    if (arm_on_rise) begin
      window_first = edges + 6;
      ready_edge = -1;
      armed = 1'b1;
      arm_on_rise = 1'b0;
    end

  always @(posedge tester_clock) begin
    tester_rise_time = $realtime;
    tester_rises++;
  end

  always @(posedge tst_dout)
    if (armed && ready_edge < 0) begin
      ready_edge = edges;
      ready_time = $realtime;
      rise_before_ready = tester_rise_time;
    end

  // Read-out latency from the tester pin
  bit latency_watch = 1'b0;
  realtime longest_latency = 0;

  always @(tst_dout)
    if (latency_watch && $realtime - tester_rise_time > longest_latency)
      longest_latency = $realtime - tester_rise_time;

  // Tester pins away from clk rises
  bit pin_rules = 1'b1;
  realtime last_clk_rise = 0;

  always @(posedge clk) last_clk_rise = $realtime;

  always @(tester_clock or tst_din)
    if (released && pin_rules)
      check($realtime - last_clk_rise >= 10 && $realtime - last_clk_rise <= CLK_PERIOD - 10,
            "tester pin changes within 10 ns of a clk rise");

  // Output watch
  always @(negedge clk) begin
    // Icarus mis-evaluates $isunknown on a concatenation, so the x test is a reduction.
    if (released) check((^{sel_bias, sel_bb, tst_dout}) !== 1'bx, "output x or z after reset");
    if (rst_n === 1'b0) check({sel_bias, sel_bb, tst_dout} === 3'b000, "output not 0 in reset");
  end

  // Clock-aligned tester
  int tester_phase = 100;

  task automatic wait_clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic tester_wait(input int clocks);
    wait_clocks(clocks);
    #(tester_phase);
  endtask

  task automatic send_bits(input int length, input logic [7:0] bits, input int high = 4,
                           input int low = 4);
    for (int i = length - 1; i >= 0; i--) begin
      tst_din <= bits[i];
      tester_wait(low);
      if (i == 0) arm_on_rise = arm_request;
      tester_clock <= 1'b1;
      tester_wait(high);
      tester_clock <= 1'b0;
    end
    tst_din <= 1'b0;
    arm_request = 1'b0;
  endtask

  task automatic prepare_window(input logic [2:0] opcode);
    arm_request = opcode == 3'b100 || opcode == 3'b101;
    window_length = opcode[0] ? 256 : 32;
  endtask

  task automatic send_command(input logic [2:0] opcode, input int high = 4, input int low = 4);
    prepare_window(opcode);
    tester_wait(1);
    send_bits(4, {4'b0001, opcode}, high, low);
  endtask

  // Free-running tester
  // It breaks the pin rule, so the checks above are off while it runs.
  task automatic send_command_timed(input logic [2:0] opcode, input realtime first_rise,
                                    input realtime period, input realtime high);
    logic [3:0] bits;
    bits = {1'b1, opcode};
    prepare_window(opcode);
    #(first_rise - (period - high) - $realtime);
    for (int i = 3; i >= 0; i--) begin
      tst_din <= bits[i];
      #(period - high);
      if (i == 0) arm_on_rise = arm_request;
      tester_clock <= 1'b1;
      #(high);
      tester_clock <= 1'b0;
    end
    tst_din <= 1'b0;
    arm_request = 1'b0;
  endtask

  // Read-out frame
  // Samples taken before each rise, MSB first: ready, count bits 8 to 0, stop bit,
  // then the level after the eleventh rise.
  function automatic int frame_count(input logic [11:0] frame);
    return int'(frame[10:2]);
  endfunction

  function automatic bit frame_good(input logic [11:0] frame);
    return frame[11] === 1'b1 && frame[1] === 1'b1 && frame[0] === 1'b0 &&
           frame_count(frame) <= 256 && !$isunknown(frame);
  endfunction

  // With poll set, the tester keeps clocking with tst_din low until it samples a 1,
  // which it takes as ready.
  task automatic read_frame(output logic [11:0] frame, input int rises = 11,
                            input int high = 2, input int low = 3, input bit poll = 1'b0);
    int step = 0;
    int polls = 0;
    logic level;
    frame = 12'd0;
    forever begin
      wait_clocks(low);
      #(tester_phase - 50);
      level = tst_dout;
      if (poll && step == 0 && level !== 1'b1 && polls < POLL_LIMIT) begin
        polls++;
      end else begin
        frame[11 - step] = level;
        if (step == rises) break;
        step++;
        latency_watch = 1'b1;
      end
      #50 tester_clock <= 1'b1;
      tester_wait(high);
      tester_clock <= 1'b0;
    end
    latency_watch = 1'b0;
  endtask

  task automatic read_frame_timed(output logic [11:0] frame, input realtime first_rise,
                                  input realtime period, input realtime high,
                                  input realtime lead, input int short_rise = -1,
                                  input realtime short_high = 0);
    realtime rise;
    frame = 12'd0;
    for (int step = 0; step <= 11; step++) begin
      rise = first_rise + step * period;
      #(rise - lead - $realtime);
      frame[11 - step] = tst_dout;
      if (step == 11) break;
      #(lead);
      tester_clock <= 1'b1;
      latency_watch = 1'b1;
      #(step == short_rise ? short_high : high);
      tester_clock <= 1'b0;
    end
    latency_watch = 1'b0;
  endtask

  // Count checks
  function automatic int expected_count();
    if (forced_data >= 0) return forced_data * window_length;
    return window_sum(0);
  endfunction

  task automatic check_window(input string what);
    int expected;
    expected = expected_count();
    if (forced_data < 0 && window_ones > 0 && window_ones < window_length &&
        (window_sum(-1) == expected || window_sum(1) == expected))
      $fatal(1, "%s: window pattern cannot tell a misaligned window", what);
    check(ready_edge == window_first + window_length - 1,
          $sformatf("%s: ready after counted edge %0d, want %0d", what,
                    ready_edge - window_first, window_length - 1));
  endtask

  task automatic wait_ready(input string what);
    while (ready_edge < 0 && edges < window_first + window_length + 10) begin
      @(negedge clk);
      check(sel_bias === 1'b0 && sel_bb === 1'b0, {what, ": select high while counting"});
      if (ready_edge < 0)
        check(tst_dout === 1'b0, {what, ": tst_dout high before the window closes"});
    end
    check(ready_edge >= 0, {what, ": no ready on tst_dout"});
    check_window(what);
  endtask

  task automatic expect_frame(input logic [11:0] frame, input string what);
    int expected;
    expected = expected_count();
    check(frame_good(frame), $sformatf("%s: bad frame %b", what, frame));
    check(frame_count(frame) == expected,
          $sformatf("%s: count %0d, want %0d", what, frame_count(frame), expected));
    $display("%s: count_ones = %0d", what, frame_count(frame));
    armed = 1'b0;
  endtask

  task automatic count_and_read(input logic [2:0] opcode, input string what);
    logic [11:0] frame;
    send_command(opcode);
    wait_ready(what);
    tester_wait(1);
    read_frame(frame);
    expect_frame(frame, what);
  endtask

  // A count of 16 read by a polling tester whose clock is high for high clk and low for 3,
  // and whose last rise before ready comes lead ns before the close.
  task automatic poll_through_close(input int high, input int lead, input string what);
    logic [11:0] frame;
    set_window(16);
    send_command(3'b100, high, 3);
    read_frame(frame, 11, high, 3, 1'b1);
    check_window(what);
    check(ready_time - rise_before_ready == lead,
          $sformatf("%s: rise %.0f ns before the close, want %0d", what,
                    ready_time - rise_before_ready, lead));
    expect_frame(frame, $sformatf("%s: count 16 with a rise %0d ns before the close", what, lead));
  endtask

  task automatic set_window(input int ones);
    forced_data = -1;
    window_ones = ones;
  endtask

  task automatic expect_mode(input bit bias, input bit baseband, input string what);
    wait_clocks(4);
    @(negedge clk);
    check(sel_bias === bias && sel_bb === baseband && tst_dout === 1'b0,
          $sformatf("%s: sel_bias %b sel_bb %b tst_dout %b, want %b %b 0",
                    what, sel_bias, sel_bb, tst_dout, bias, baseband));
  endtask

  task automatic expect_quiet(input int clocks, input string what);
    repeat (clocks) begin
      @(negedge clk);
      check(tst_dout === 1'b0, {what, ": tst_dout active"});
    end
  endtask

  task automatic abort_command;
    tester_wait(1);
    send_bits(3, 8'b110);
    wait_clocks(70);
  endtask

  // Next clk rise plus an offset, for the free-running tester
  function automatic realtime clk_rise_after(input realtime delay, input realtime offset);
    realtime target;
    target = $realtime + delay;
    return last_clk_rise + $ceil((target - last_clk_rise) / CLK_PERIOD) * CLK_PERIOD + offset;
  endfunction

  initial begin
    logic [11:0] frame;
    realtime start;
    int rises;

    $timeformat(-9, 0, " ns", 0);

    // Reset release with the tester lines high, then a count
    #1 rst_n = 1'b0;
    #1 check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 at power-up reset");
    wait_clocks(5);
    @(negedge clk);
    #30 rst_n = 1'b1;
    released = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 just after reset");
    tester_wait(1);
    tester_clock <= 1'b0;
    set_window(16);
    count_and_read(3'b100, "release with tester lines high, then count 16 over 32");
    $display("ready %0d clk after the first clk rise that samples the last opcode bit",
             ready_edge - (window_first - 5));

    // Each opcode
    send_command(3'b001);
    expect_mode(1, 0, "bias");
    send_command(3'b010);
    expect_mode(0, 1, "baseband");
    send_command(3'b000);
    expect_mode(0, 0, "normal");
    send_command(3'b001);
    expect_mode(1, 0, "bias again");
    send_command(3'b011);
    expect_mode(0, 0, "undefined opcode 011");
    expect_quiet(300, "undefined opcode 011");
    send_command(3'b001);
    send_command(3'b110);
    expect_mode(0, 0, "undefined opcode 110");
    expect_quiet(300, "undefined opcode 110");
    send_command(3'b001);
    send_command(3'b111);
    expect_mode(0, 0, "undefined opcode 111");
    expect_quiet(300, "undefined opcode 111");
    send_command(3'b001, 10, 10);
    expect_mode(1, 0, "bias at 200 kHz");

    // Counts and read-out
    longest_latency = 0;
    set_window(16);
    count_and_read(3'b100, "count 16 over 32");
    check(longest_latency <= 4 * CLK_PERIOD,
          $sformatf("read-out latency %.0f ns", longest_latency));
    $display("read-out latency %.0f ns with rises %0d ns after a clk rise", longest_latency,
             tester_phase);
    set_window(181);
    count_and_read(3'b101, "count 181 over 256");
    forced_data = 1;
    count_and_read(3'b100, "latch at 1, count over 32");
    count_and_read(3'b101, "latch at 1, count over 256");
    forced_data = 0;
    count_and_read(3'b100, "latch at 0, count over 32");
    count_and_read(3'b101, "latch at 0, count over 256");
    set_window(16);
    send_command(3'b100);
    wait_ready("ready holds");
    repeat (200) begin
      @(negedge clk);
      check(tst_dout === 1'b1, "ready does not hold while the tester waits");
    end
    tester_wait(1);
    read_frame(frame);
    expect_frame(frame, "count 16 read 50 us after ready");
    expect_quiet(20, "after the read-out");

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
    set_window(16);
    count_and_read(3'b100, "abort then count 16 over 32");
    abort_command();
    set_window(181);
    count_and_read(3'b101, "abort then count 181 over 256");

    // Command time-out at 64 clk per bit
    send_command(3'b000);
    send_command(3'b001, 32, 32);
    expect_mode(1, 0, "bits 64 clk apart are taken");
    send_command(3'b010, 32, 33);
    expect_mode(1, 0, "bits 65 clk apart are dropped");
    send_command(3'b000);
    expect_mode(0, 0, "normal after a dropped command");

    // Slowest tester, 8.002 us per bit, first rise 1 ns before a clk rise. The
    // second bit then comes 33 clk after the first.
    pin_rules = 1'b0;
    set_window(16);
    send_command_timed(3'b100, clk_rise_after(5000, -1), 8002, 4001);
    wait_ready("command at 125 kHz");
    pin_rules = 1'b1;
    tester_wait(1);
    read_frame(frame);
    expect_frame(frame, "command at 125 kHz, count 16 over 32");

    // Extra tester clock inside a command: the parser takes the first four
    // bits, and a trailing 1 is a start bit that the time-out drops.
    tester_wait(1);
    send_bits(5, 8'b10010);
    expect_mode(1, 0, "1 0 (extra 0) 1 0 reads as bias");
    wait_clocks(70);
    send_command(3'b010);
    expect_mode(0, 1, "extra clock then baseband");
    tester_wait(1);
    send_bits(5, 8'b10001);
    expect_mode(0, 0, "1 0 (extra 0) 0 1 reads as normal");
    wait_clocks(70);
    send_command(3'b001);
    expect_mode(1, 0, "extra clock then bias");
    tester_wait(1);
    send_bits(5, 8'b11100);
    expect_mode(0, 0, "1 1 (extra 1) 0 0 reads as undefined 110");
    wait_clocks(70);
    set_window(16);
    count_and_read(3'b100, "extra clock then count 16 over 32");

    // A start bit aborts a count or a read-out and begins the next command
    send_command(3'b101);
    wait_clocks(60);
    send_command(3'b010);
    expect_mode(0, 1, "count over 256 aborted by baseband");
    expect_quiet(300, "aborted count");
    armed = 1'b0;
    set_window(16);
    send_command(3'b100);
    wait_ready("count before an aborted read-out");
    tester_wait(1);
    read_frame(frame, 4);
    check(frame[11:7] === 5'b10000, $sformatf("first read-out bits %b", frame[11:7]));
    armed = 1'b0;
    send_command(3'b001, 2, 3);
    expect_mode(1, 0, "read-out aborted by bias");
    expect_quiet(20, "aborted read-out");

    // Nine read-out rises, then 1 1 0 1 from a polling tester
    set_window(16);
    send_command(3'b100);
    wait_ready("count before nine rises");
    tester_wait(1);
    read_frame(frame, 9);
    check(frame_count(frame) == 16, $sformatf("nine rises: count %0d", frame_count(frame)));
    armed = 1'b0;
    set_window(181);
    send_command(3'b101, 2, 3);
    fork
      read_frame(frame, 11, 2, 3, 1'b1);
      while (!(armed && ready_edge >= 0)) begin
        @(negedge clk);
        check(sel_bias === 1'b0 && sel_bb === 1'b0, "nine rises: select high while counting");
      end
    join
    check_window("nine rises, then count 181 over 256 with a polling tester");
    expect_frame(frame, "nine rises, then count 181 over 256 with a polling tester");

    // Polling tester, one rise 300 ns before the close, then at 667 kHz one 50 ns before it
    tester_phase = 200;
    poll_through_close(2, 300, "polling through the close");
    poll_through_close(3, 50, "polling at 667 kHz through the close");
    tester_phase = 100;

    // Read-out with rises 1 ns after clk, first flop late
    set_window(16);
    send_command(3'b100);
    wait_ready("late first flop");
    pin_rules = 1'b0;
    late_capture = 1'b1;
    longest_latency = 0;
    read_frame_timed(frame, clk_rise_after(500, 1), 1250, 500, 100);
    expect_frame(frame, "late first flop, rises 1 ns after clk, count 16");
    check(longest_latency <= 4 * CLK_PERIOD,
          $sformatf("late first flop: read-out latency %.0f ns", longest_latency));
    $display("read-out latency %.0f ns with the first flop late", longest_latency);

    // 1 1 0 1 at 1 MHz, 450 ns high, first flop late
    set_window(181);
    send_command_timed(3'b101, clk_rise_after(2000, 1), 1000, 450);
    #2000;
    late_capture = 1'b0;
    pin_rules = 1'b1;
    wait_ready("opcode 101 with short high time");
    tester_wait(1);
    read_frame(frame);
    expect_frame(frame, "opcode 101 at 1 MHz, 450 ns high, late first flop");

    // Read-out pulses of 500 ns starting 10 ns after a clk rise
    set_window(16);
    send_command(3'b100);
    wait_ready("pulses 10 ns after clk");
    pin_rules = 1'b0;
    read_frame_timed(frame, clk_rise_after(500, 10), 1250, 500, 50);
    expect_frame(frame, "500 ns pulses 10 ns after a clk rise, count 16");

    // A 200 ns fifth pulse that no clk rise samples: the stop bit rejects the frame
    pin_rules = 1'b1;
    send_command(3'b100);
    wait_ready("short fifth pulse");
    pin_rules = 1'b0;
    read_frame_timed(frame, clk_rise_after(500, 10), 1250, 500, 50, 4, 200);
    check(!frame_good(frame) && frame[1] === 1'b0,
          $sformatf("short fifth pulse: frame %b accepted", frame));
    $display("short fifth pulse: frame rejected, it would read %0d", frame_count(frame));
    armed = 1'b0;
    pin_rules = 1'b1;
    send_command(3'b000);
    expect_mode(0, 0, "normal after the short pulse");

    // A 5 ns glitch across a clk rise after the fifth read-out rise
    set_window(16);
    send_command(3'b100);
    wait_ready("glitch");
    pin_rules = 1'b0;
    start = clk_rise_after(500, 10);
    fork
      read_frame_timed(frame, start, 1250, 500, 50);
      begin
        #(start + 4 * 1250 + 4 * CLK_PERIOD - 10 - 2 - $realtime);
        tester_clock <= 1'b1;
        #5 tester_clock <= 1'b0;
      end
    join
    check(!frame_good(frame) && frame[1] === 1'b0,
          $sformatf("glitch: frame %b accepted", frame));
    $display("glitch: frame rejected, it would read %0d", frame_count(frame));
    armed = 1'b0;
    pin_rules = 1'b1;

    // Reset during the read-out of 22, just after the tester has sampled bit 4
    set_window(22);
    send_command(3'b100);
    wait_ready("reset during read-out");
    tester_wait(1);
    rises = tester_rises;
    fork
      read_frame(frame);
      begin
        wait (tester_rises == rises + 5);
        #(1250 - 30);
        rst_n = 1'b0;
        #(2 * CLK_PERIOD) rst_n = 1'b1;
      end
    join
    check(!frame_good(frame) && frame[1] === 1'b0 && frame_count(frame) == 16,
          $sformatf("reset during read-out: frame %b", frame));
    $display("reset during read-out: frame rejected, it would read %0d", frame_count(frame));
    armed = 1'b0;
    expect_mode(0, 0, "normal after reset in read-out");

    // Reset between ready and the first read-out rise
    send_command(3'b100);
    wait_ready("reset before the first rise");
    tester_wait(1);
    rises = tester_rises;
    fork
      read_frame(frame);
      begin
        #(3 * CLK_PERIOD - 30);
        rst_n = 1'b0;
        #(2 * CLK_PERIOD) rst_n = 1'b1;
      end
    join
    check(!frame_good(frame) && frame[11] === 1'b1 && frame[1] === 1'b0,
          $sformatf("reset before the first rise: frame %b", frame));
    armed = 1'b0;

    // Asynchronous reset between clk edges with the tester lines high
    send_command(3'b001);
    expect_mode(1, 0, "bias before reset");
    @(posedge clk);
    #60 rst_n = 1'b0;
    #1 check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 right after reset assertion");
    tester_wait(1);
    tester_clock <= 1'b1;
    tst_din <= 1'b1;
    wait_clocks(4);
    @(negedge clk);
    #20 rst_n = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 after second reset");
    tester_wait(1);
    tester_clock <= 1'b0;
    send_command(3'b010);
    expect_mode(0, 1, "second release with tester lines high, then baseband");

    // Release with clk stopped in reset while the tester lines rose
    send_command(3'b000);
    expect_mode(0, 0, "normal before stopped-clock reset");
    pin_rules = 1'b0;
    @(negedge clk);
    clk_on = 1'b0;
    #100 rst_n = 1'b0;
    #500 tester_clock = 1'b1;
    tst_din = 1'b1;
    #500 rst_n = 1'b1;
    #300 clk_on = 1'b1;
    wait_clocks(3);
    @(negedge clk);
    check({sel_bias, sel_bb, tst_dout} === 3'b000, "outputs not 0 after stopped-clock reset");
    pin_rules = 1'b1;
    tester_wait(1);
    tester_clock <= 1'b0;
    send_command(3'b001);
    expect_mode(1, 0, "stopped-clock release with tester lines high, then bias");

    $display("controller tests: %0d checks, %0d failures", checks, errors);
    if (errors != 0) $fatal(1, "controller tests failed");
    $finish;
  end

  initial begin
    #50ms;
    $fatal(1, "controller tests timed out");
  end

endmodule
