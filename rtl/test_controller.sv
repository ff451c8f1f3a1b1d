// MOSWUR test controller. A tester writes 4-bit commands (start bit 1, then a
// 3-bit opcode MSB first) on tst_clk/tst_din, which we synchronise into clk, and
// the opcode either routes an analog node to the test pad or counts latch ones
// over 32 or 256 clk. A bit is taken at the second clk edge after the first one
// that samples its tst_clk rise high, and data is first counted at the third
// edge after the last opcode bit is taken. At the edge that counts the last
// sample, tst_dout starts a start bit of 1, followed by the 9-bit count MSB first.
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

  typedef enum logic [2:0] {IDLE, COMMAND, ARM, COUNT, SEND} state_t;

  localparam logic [2:0] OP_BIAS = 3'b001;
  localparam logic [2:0] OP_BASEBAND = 3'b010;
  localparam logic [2:0] OP_COUNT_SHORT = 3'b100;
  localparam logic [2:0] OP_COUNT_LONG = 3'b101;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Tester synchronisers
  logic tst_clk_meta, tst_clk_sync, tst_clk_last;
  logic tst_din_meta, tst_din_sync;
  logic running;
  logic tester_edge;

  always_ff @(posedge clk) begin
    tst_clk_meta <= tst_clk;
    tst_clk_sync <= tst_clk_meta;
    tst_din_meta <= tst_din;
    tst_din_sync <= tst_din_meta;
  end

  always_ff @(posedge clk)
    tst_clk_last <= tst_clk_sync;

  // The synchronisers keep running in reset, and edges are ignored until one
  // clk after release, so the detector starts from the synchronised level even
  // when clk was stopped in reset. A tester clock idling high gives no edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) running <= 1'b0;
    else running <= 1'b1;

  assign tester_edge = running && tst_clk_sync && !tst_clk_last;

  // Command parser, counter and count shifter
  state_t state;
  logic [1:0] opcode_bits;
  logic [1:0] opcode_head;
  logic [2:0] opcode;
  logic long_window;
  logic [7:0] ticks;
  logic [7:0] last_tick;
  logic [8:0] count;
  logic [8:0] count_next;

  assign opcode = {opcode_head, tst_din_sync};
  assign last_tick = long_window ? 8'd255 : 8'd31;
  assign count_next = count + {8'd0, data};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      opcode_bits <= 2'd0;
      opcode_head <= 2'b00;
      long_window <= 1'b0;
      ticks <= 8'd0;
      count <= 9'd0;
      sel_bias <= 1'b0;
      sel_bb <= 1'b0;
      tst_dout <= 1'b0;
    end else if (tester_edge && tst_din_sync && state != COMMAND) begin
      // A start bit aborts any count or readout.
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
          end else if (ticks == 8'd31) begin
            // Incomplete for 32 clk: drop it and keep the current mode.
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
            state <= SEND;
            ticks <= 8'd0;
            tst_dout <= 1'b1;
          end
        end

        SEND: begin
          tst_dout <= count[8];
          count <= {count[7:0], 1'b0};
          ticks <= ticks + 8'd1;
          if (ticks == 8'd9) begin
            state <= IDLE;
            tst_dout <= 1'b0;
          end
        end

        default: ;
      endcase
    end

endmodule
