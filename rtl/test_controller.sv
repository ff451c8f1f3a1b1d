// MOSWUR test controller. A tester writes 4-bit commands on tst_clk and tst_din (a
// start bit of 1, then an opcode MSB first), which we synchronise into clk, and the
// opcode routes the filtered bias or the baseband to the test pad, or counts latch
// ones over 32 or 256 clk. When the window closes, tst_dout shows ready (1), and each
// later tester clock rise with tst_din low steps it through the count from bit 8 down
// to bit 0, then a stop bit of 1, then back to 0.
module test_controller (
  input  logic clk,
  input  logic rst_n,
  input  logic data,
  input  logic tst_clk,
  input  logic tst_din,
  output logic sel_bias,
  output logic sel_bb,
  output logic tst_dout
);

  typedef enum logic [2:0] {IDLE, COMMAND, ARM, COUNT, READOUT} state_t;

  localparam logic [2:0] OP_BIAS = 3'b001;
  localparam logic [2:0] OP_BASEBAND = 3'b010;
  localparam logic [2:0] OP_COUNT_SHORT = 3'b100;
  localparam logic [2:0] OP_COUNT_LONG = 3'b101;

  localparam logic [7:0] COMMAND_TIMEOUT = 8'd63;
  localparam logic [7:0] CLOSE_GUARD = 8'd2;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Tester synchronisers
  // tst_din passes one flop more than tst_clk, so the bit taken with an edge is the
  // pin level from about 250 ns before to 250 ns after the tst_clk rise.
  logic tst_clk_meta, tst_clk_sync, tst_clk_last;
  logic tst_din_meta, tst_din_sync, tst_din_late;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tst_clk_meta <= 1'b0;
      tst_clk_sync <= 1'b0;
      tst_clk_last <= 1'b0;
      tst_din_meta <= 1'b0;
      tst_din_sync <= 1'b0;
      tst_din_late <= 1'b0;
    end else begin
      tst_clk_meta <= tst_clk;
      tst_clk_sync <= tst_clk_meta;
      tst_clk_last <= tst_clk_sync;
      tst_din_meta <= tst_din;
      tst_din_sync <= tst_din_meta;
      tst_din_late <= tst_din_sync;
    end

  // Edge detector
  // Edges are ignored for 3 clk after release, until the edge flop holds the pin
  // level, so a tester clock that is high at release gives no edge.
  logic [1:0] settle;
  logic running;
  logic tester_edge;
  logic start_bit;
  logic read_step;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) settle <= 2'd0;
    else if (!running) settle <= settle + 2'd1;

  assign running = settle == 2'd3;
  assign tester_edge = running && tst_clk_sync && !tst_clk_last;
  assign start_bit = tester_edge && tst_din_late;
  assign read_step = tester_edge && !tst_din_late;

  // Command parser, counter and read-out
  state_t state;
  logic [1:0] opcode_bits;
  logic [1:0] opcode_head;
  logic [2:0] opcode;
  logic long_window;
  logic [7:0] ticks;
  logic [7:0] last_tick;
  logic [8:0] count;
  logic [8:0] count_next;
  logic [3:0] frame_step;
  logic closing;

  assign opcode = {opcode_head, tst_din_late};
  assign last_tick = long_window ? 8'd255 : 8'd31;
  assign count_next = count + {8'd0, data};

  // An edge acted on in the first 2 clk after the close had its pin rise before the
  // close, so it is dropped, start bits included.
  assign closing = state == READOUT && ticks < CLOSE_GUARD;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      opcode_bits <= 2'd0;
      opcode_head <= 2'b00;
      long_window <= 1'b0;
      ticks <= 8'd0;
      count <= 9'd0;
      frame_step <= 4'd0;
      sel_bias <= 1'b0;
      sel_bb <= 1'b0;
      tst_dout <= 1'b0;
    end else if (start_bit && state != COMMAND && !closing) begin
      // A start bit aborts a count or a read-out and begins the next command.
      state <= COMMAND;
      opcode_bits <= 2'd0;
      ticks <= 8'd0;
      tst_dout <= 1'b0;
    end else begin
      case (state)
        COMMAND:
          if (tester_edge) begin
            ticks <= 8'd0;
            opcode_head <= opcode[1:0];
            opcode_bits <= opcode_bits + 2'd1;
            if (opcode_bits == 2'd2) begin
              // Undefined opcodes act as normal.
              state <= IDLE;
              sel_bias <= 1'b0;
              sel_bb <= 1'b0;
              case (opcode)
                OP_BIAS: sel_bias <= 1'b1;
                OP_BASEBAND: sel_bb <= 1'b1;
                OP_COUNT_SHORT, OP_COUNT_LONG: begin
                  state <= ARM;
                  long_window <= opcode == OP_COUNT_LONG;
                  count <= 9'd0;
                end
                default: ;
              endcase
            end
          end else if (ticks == COMMAND_TIMEOUT) begin
            // No next bit within 64 clk: drop the command and keep the mode.
            state <= IDLE;
          end else begin
            ticks <= ticks + 8'd1;
          end

        ARM:
          if (ticks == 8'd1) begin
            state <= COUNT;
            ticks <= 8'd0;
          end else begin
            ticks <= ticks + 8'd1;
          end

        COUNT: begin
          count <= count_next;
          ticks <= ticks + 8'd1;
          if (ticks == last_tick) begin
            state <= READOUT;
            ticks <= 8'd0;
            frame_step <= 4'd0;
            tst_dout <= 1'b1;
          end
        end

        // Ones shift in behind the count, so the tenth step shows the stop bit.
        READOUT:
          if (closing) begin
            ticks <= ticks + 8'd1;
          end else if (read_step) begin
            tst_dout <= count[8];
            count <= {count[7:0], 1'b1};
            frame_step <= frame_step + 4'd1;
            if (frame_step == 4'd10) begin
              state <= IDLE;
              tst_dout <= 1'b0;
            end
          end

        default: ;
      endcase
    end

endmodule
