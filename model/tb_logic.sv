// Self-checking bench of the test controller inside the receiver model (Icarus, -g2012)
`timescale 1ns / 1ps

module tb_logic;

  localparam real CLK_HALF = 125.0;
  localparam real SETTLE = 1000.0;
  localparam real SAMPLE_LEAD = 50.0;
  localparam real TIMEOUT_GAP = 17000.0;
  localparam real DROP_WAIT = 20000.0;
  localparam real ABORT_DELAY = 10000.0;
  localparam real READY_WAIT = 80000.0;
  localparam real RUN_LIMIT = 30.0e6;
  localparam int PROFILES = 3;
  localparam int CHECKS_PER_PROFILE = 65;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rf_on = 1'b0;
  logic rest = 1'b0;
  real pin_dbm = -45.0;
  logic tst_clk = 1'b0;
  logic tst_din = 1'b0;
  logic data, sel_bias, sel_bb, tst_dout, test_pad_driven;
  real bb1_diff, lat_diff, test_pad;

  moswur_model receiver (.*);

  always #(CLK_HALF) clk = ~clk;

  // Receiver keyed at 1 Mb/s by PRBS7 (x^7 + x^6 + 1)
  // We key with a PRBS rather than 0xA5 repeated, because with a pattern whose period
  // divides 32 clk every window holds the same ones, and a window one clk off reads right.
  initial begin
    logic [6:0] prbs;
    prbs = 7'h5a;
    #(37.0);
    forever begin
      rf_on = prbs[6];
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
      #(1000.0);
    end
  end

  // Failures and checks
  string profile = "reset";
  int failures = 0;
  int checks = 0;
  int profile_checks [PROFILES];
  int profile_index = -1;
  int profiles_done = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL %s at %0t: %s", profile, $time, what);
  endfunction

  function automatic void check(input bit ok, input string what);
    checks++;
    if (profile_index >= 0) profile_checks[profile_index]++;
    if (!ok) fail(what);
  endfunction

  // Scoreboard
  // ones_through[n] holds the data ones that clk rises 1 to n sampled. data changes on
  // a clk rise by a nonblocking assignment, so this block reads the level the controller
  // takes on the same rise.
  int rises = 0;
  int ones_through [$];
  real last_clk_rise = -1.0;
  real last_pin_change = -1.0;

  bit arm_pending = 1'b0;
  bit window_active = 1'b0;
  int window_length = 32;
  int window_first = 0;
  int window_last = 0;
  int ready_rise = -1;
  int dout_rises = 0;
  int windows = 0;
  int windows_shift_visible = 0;
  bit in_reset = 1'b1;
  bit dout_open = 1'b0;
  real dout_grace_until = 0.0;
  real select_grace_until = 0.0;

  initial ones_through.push_back(0);

  // The rise E that first samples the last opcode rise high puts the synchronised edge
  // on E+1, and the parser acts on it at E+2 and arms. ARM waits E+3 and E+4, so the
  // counter adds data on E+5 to E+4+W and shows ready on E+4+W.
  always @(posedge clk) begin
    last_clk_rise = $realtime;
    if ($realtime == last_pin_change) fail("tester pin changed in the step of a clk rise");
    rises++;
    ones_through.push_back(ones_through[rises - 1] + (data === 1'b1 ? 1 : 0));
    if (arm_pending && tst_clk === 1'b1) begin
      arm_pending = 1'b0;
      window_active = 1'b1;
      window_first = rises + 5;
      window_last = rises + 4 + window_length;
      ready_rise = -1;
    end
    if (window_active && rises == window_last) dout_open = 1'b1;
  end

  always @(posedge tst_dout) begin
    dout_rises++;
    if (window_active && ready_rise < 0) ready_rise = rises;
  end

  function automatic int window_ones(input int first, input int last);
    return ones_through[last] - ones_through[first - 1];
  endfunction

  // Output watch
  // tst_dout may be high only from the expected close to the end of the frame, and a
  // select may move only within 1 us of the last rise of a whole command.
  always @(negedge clk) begin
    // A reduction, because Icarus gets $isunknown of a concatenation wrong
    if (!in_reset && (^{data, sel_bias, sel_bb, tst_dout, test_pad_driven}) === 1'bx)
      fail($sformatf("unknown output: data %b sel_bias %b sel_bb %b tst_dout %b driven %b",
                     data, sel_bias, sel_bb, tst_dout, test_pad_driven));
    if (!in_reset && tst_dout !== 1'b0 && !dout_open && $realtime > dout_grace_until)
      fail("tst_dout high outside a frame");
  end

  always @(sel_bias or sel_bb or test_pad_driven)
    if (!in_reset && $realtime > select_grace_until)
      fail($sformatf("select moved to %b %b %b with no command taken",
                     sel_bias, sel_bb, test_pad_driven));

  // Tester pin rules
  real tst_clk_changed = -1.0e9;

  always @(tst_clk or tst_din) begin
    if ($realtime == last_clk_rise) fail("tester pin changed in the step of a clk rise");
    last_pin_change = $realtime;
  end

  always @(tst_clk) begin
    if ($realtime - tst_clk_changed < 500.0) fail("tst_clk high or low under 500 ns");
    tst_clk_changed = $realtime;
  end

  always @(tst_din)
    if (tst_clk === 1'b1) fail("tst_din moved while tst_clk was high");

  // Tester time base
  // Every pin change falls on a tick of the tester's own grid. A locked profile starts
  // the grid 100 ns after a clk rise and uses a multiple of 125 ns as its tick.
  real tick;
  real tester_now;
  real last_rise;
  int command_low, command_high, read_low, read_high;
  bit expected_bias, expected_baseband;

  task automatic advance(input int ticks);
    tester_now += ticks * tick;
    if (tester_now < $realtime) fail("tester behind its own grid");
    #(tester_now - $realtime);
  endtask

  task automatic advance_past(input real moment);
    while (tester_now < moment) tester_now += tick;
    #(tester_now - $realtime);
  endtask

  // n ticks, returning tst_dout as sampled SAMPLE_LEAD before the last of them
  task automatic advance_sampling(input int ticks, output logic level);
    tester_now += ticks * tick;
    #(tester_now - SAMPLE_LEAD - $realtime);
    level = tst_dout;
    #(SAMPLE_LEAD);
  endtask

  task automatic idle(input real duration);
    advance_past($realtime + duration);
  endtask

  // Start bit cancels the window
  task automatic abort_window;
    arm_pending = 1'b0;
    window_active = 1'b0;
    dout_open = 1'b0;
    dout_grace_until = $realtime + SETTLE;
  endtask

  // The first length bits of {1, opcode}. The bit numbered late_bit (1 to 3) comes
  // after TIMEOUT_GAP more low time, and 0 means none.
  task automatic send_bits(input logic [2:0] opcode, input int length, input int late_bit);
    logic [3:0] bits;
    bit whole;
    bits = {1'b1, opcode};
    whole = length == 4 && late_bit == 0;
    for (int i = 0; i < length; i++) begin
      tst_din = bits[3 - i];
      advance(command_low + (i == late_bit ? $rtoi($ceil(TIMEOUT_GAP / tick)) : 0));
      if (i == 0) abort_window();
      if (whole && i == 3) begin
        select_grace_until = $realtime + SETTLE;
        expected_bias = opcode == 3'b001;
        expected_baseband = opcode == 3'b010;
        if (opcode == 3'b100 || opcode == 3'b101) begin
          window_length = opcode[0] ? 256 : 32;
          arm_pending = 1'b1;
        end
      end
      tst_clk = 1'b1;
      last_rise = $realtime;
      advance(command_high);
      tst_clk = 1'b0;
    end
    tst_din = 1'b0;
  endtask

  function automatic bit is_count(input logic [2:0] opcode);
    return opcode == 3'b100 || opcode == 3'b101;
  endfunction

  task automatic expect_mode(input string what);
    advance_past(last_rise + SETTLE);
    check(sel_bias === expected_bias && sel_bb === expected_baseband &&
          test_pad_driven === (expected_bias || expected_baseband),
          $sformatf("%s: sel_bias %b sel_bb %b driven %b, want %b %b %b", what, sel_bias,
                    sel_bb, test_pad_driven, expected_bias, expected_baseband,
                    expected_bias || expected_baseband));
  endtask

  task automatic command(input logic [2:0] opcode, input string what);
    send_bits(opcode, 4, 0);
    expect_mode(what);
  endtask

  // Read-out
  // tst_clk stays low until the tester has sampled ready, then each rise with tst_din
  // low brings the next bit. Samples are taken SAMPLE_LEAD before each rise, so the
  // frame holds ready, count bits 8 to 0, the stop bit and the level after rise 11.
  task automatic read_frame(input int steps, output logic [11:0] frame);
    logic level;
    int polls, poll_limit;
    frame = 'x;
    poll_limit = $rtoi($ceil(READY_WAIT / ((read_low + read_high) * tick)));
    polls = 0;
    do begin
      advance_sampling(read_low + read_high, level);
      polls++;
    end while (level !== 1'b1 && polls < poll_limit);
    frame[11] = level;
    for (int step = 1; step <= steps; step++) begin
      tst_clk = 1'b1;
      last_rise = $realtime;
      if (step == 11) begin
        window_active = 1'b0;
        dout_open = 1'b0;
        dout_grace_until = $realtime + SETTLE;
      end
      advance(read_high);
      tst_clk = 1'b0;
      advance_sampling(read_low, level);
      frame[11 - step] = level;
    end
  endtask

  task automatic expect_ready(input string what);
    check(ready_rise == window_last,
          $sformatf("%s: ready on clk rise %0d after the arming rise, want %0d", what,
                    ready_rise - (window_first - 5), window_last - (window_first - 5)));
  endtask

  task automatic expect_frame(input logic [11:0] frame, input string what);
    int expected;
    expected = window_ones(window_first, window_last);
    windows++;
    if (window_ones(window_first - 1, window_last - 1) != expected &&
        window_ones(window_first + 1, window_last + 1) != expected)
      windows_shift_visible++;
    expect_ready(what);
    check(frame[11] === 1'b1 && frame[1] === 1'b1 && frame[0] === 1'b0 && !$isunknown(frame),
          $sformatf("%s: frame %b, want ready 1, stop 1, then 0", what, frame));
    check(frame[10:2] == expected,
          $sformatf("%s: read %0d ones, scoreboard %0d", what, frame[10:2], expected));
    $display("%s: %s read %0d ones, scoreboard %0d", profile, what, frame[10:2], expected);
  endtask

  task automatic count(input logic [2:0] opcode, input string what);
    logic [11:0] frame;
    command(opcode, what);
    read_frame(11, frame);
    expect_frame(frame, what);
  endtask

  // The first steps of a frame, then the start bit of the next command
  task automatic count_read_part(input int steps, input string what);
    logic [11:0] frame;
    int expected;
    command(3'b100, what);
    read_frame(steps, frame);
    expected = window_ones(window_first, window_last);
    expect_ready(what);
    check(frame[11] === 1'b1 && frame[10:2] >> (9 - steps) == expected >> (9 - steps),
          $sformatf("%s: first %0d bits after ready %b, count %b", what, steps,
                    frame[10:2] >> (9 - steps), expected[8:0]));
  endtask

  task automatic expect_no_frame(input int from_rises, input int dout_rises_before,
                                 input string what);
    wait (rises > from_rises + 8);
    advance_past($realtime);
    check(tst_dout === 1'b0 && dout_rises == dout_rises_before,
          $sformatf("%s: tst_dout rose %0d times", what, dout_rises - dout_rises_before));
  endtask

  // Reset with the tester lines low, released between clk rises
  task automatic reset_receiver;
    in_reset = 1'b1;
    abort_window();
    @(negedge clk);
    #(40.0) rst_n = 1'b0;
    #(1000.0);
    @(negedge clk);
    #(30.0) rst_n = 1'b1;
    #(2000.0);
    expected_bias = 1'b0;
    expected_baseband = 1'b0;
    in_reset = 1'b0;
  endtask

  logic [2:0] valid_opcodes [5] = '{3'b000, 3'b001, 3'b010, 3'b100, 3'b101};

  // Every case at one tester pace
  task automatic run_profile(input string name, input real tester_tick, input bit locked,
                             input int low, input int high, input int readout_low,
                             input int readout_high);
    int rises_seen, aborted_last;
    profile = name;
    profile_index++;
    tick = tester_tick;
    command_low = low;
    command_high = high;
    read_low = readout_low;
    read_high = readout_high;
    reset_receiver();
    if (locked) @(posedge clk);
    tester_now = $realtime + (locked ? 100.0 : 61.3);
    #(tester_now - $realtime);
    last_rise = $realtime;
    expect_mode("after reset");

    // Modes, each undefined opcode from bias
    command(3'b001, "bias");
    command(3'b010, "baseband");
    command(3'b000, "normal");
    command(3'b001, "bias again");
    command(3'b011, "undefined 011 acts as normal");
    command(3'b001, "bias before 110");
    command(3'b110, "undefined 110 acts as normal");
    command(3'b001, "bias before 111");
    command(3'b111, "undefined 111 acts as normal");

    // Both windows, the first from bias
    command(3'b001, "bias before a count");
    count(3'b100, "count over 32");
    count(3'b101, "count over 256");

    // A start bit during a count or a read-out aborts it and begins the next command
    command(3'b101, "count over 256 to abort");
    idle(ABORT_DELAY);
    count(3'b100, "count over 32 after an aborted count");
    command(3'b101, "count over 256 to abort again");
    aborted_last = window_last;
    rises_seen = dout_rises;
    idle(ABORT_DELAY);
    command(3'b001, "bias after an aborted count");
    expect_no_frame(aborted_last, rises_seen, "aborted count");
    count_read_part(4, "count over 32 read in part");
    count(3'b101, "count over 256 after an aborted read-out");
    count_read_part(6, "count over 32 read in part again");
    rises_seen = dout_rises;
    command(3'b010, "baseband after an aborted read-out");
    idle(DROP_WAIT);
    check(tst_dout === 1'b0 && dout_rises == rises_seen, "aborted read-out: tst_dout rose again");

    // Time-out: a bit after more than 64 clk drops the command and keeps the mode.
    // Leftover bits can only start a partial command, which times out in turn.
    for (int late = 1; late <= 3; late++) begin
      rises_seen = dout_rises;
      send_bits(late == 1 ? 3'b001 : late == 2 ? 3'b000 : 3'b100, 4, late);
      expect_mode($sformatf("opcode bit %0d late", late));
      idle(DROP_WAIT);
      expect_mode($sformatf("opcode bit %0d late, after its time-out", late));
      check(dout_rises == rises_seen, $sformatf("opcode bit %0d late: tst_dout rose", late));
    end
    command(3'b001, "bias after dropped commands");

    // A partial command, its time-out, then each valid command
    for (int i = 0; i < 5; i++) begin
      send_bits(3'b100, 3, 0);
      idle(DROP_WAIT);
      expect_mode($sformatf("partial command before %b", valid_opcodes[i]));
      if (is_count(valid_opcodes[i]))
        count(valid_opcodes[i], $sformatf("partial command, then %b", valid_opcodes[i]));
      else
        command(valid_opcodes[i], $sformatf("partial command, then %b", valid_opcodes[i]));
    end

    idle(DROP_WAIT);
    profiles_done++;
  endtask

  task automatic report(input bit finished);
    int total;
    total = failures;
    if (!finished) total++;
    if (profiles_done != PROFILES) begin
      $display("FAIL: %0d of %0d profiles ran to the end", profiles_done, PROFILES);
      total++;
    end
    for (int p = 0; p < PROFILES; p++)
      if (profile_checks[p] != CHECKS_PER_PROFILE) begin
        $display("FAIL: profile %0d made %0d checks, want %0d", p, profile_checks[p],
                 CHECKS_PER_PROFILE);
        total++;
      end
    $display("%0d windows counted, %0d of them would read differently one clk early or late",
             windows, windows_shift_visible);
    $display("checks = %0d", checks);
    $display("failures = %0d", total);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    for (int p = 0; p < PROFILES; p++) profile_checks[p] = 0;

    // Bits 15.75 us apart (63.5 kHz), the slowest the time-out allows
    run_profile("slow", 7875.0, 1'b1, 1, 1, 1, 1);

    // Commands at 1 MHz with 500 ns high and low. The read-out runs at 800 kHz, because
    // a read step may take up to 1 us after its rise.
    run_profile("fast", 250.0, 1'b1, 2, 2, 3, 2);

    // The fast pace on a tick 2.917 ns longer, which slides across the clk phase
    run_profile("unlocked", 252.917, 1'b0, 2, 2, 3, 2);

    report(1'b1);
    $finish;
  end

  initial begin
    #(RUN_LIMIT);
    fail("run limit reached");
    report(1'b0);
    $finish;
  end

endmodule
