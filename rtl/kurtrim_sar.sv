// Power-up offset trim of the transimpedance amplifier by a 6-bit successive
// approximation of the trim DAC code t, MSB first. After en is released, cal
// holds the amplifier in comparator mode, and we wait SETTLE clocks and then
// give every bit DECIDE clocks, keeping it while cmp says the output is still
// below vref. az auto-zeroes the slicer for all but the last two clocks of
// SETTLE and for the first two clocks of every bit window, so it falls two
// clocks before the cmp sample that each decision uses. When bit 0 is
// decided cal falls, the code freezes and done follows two clocks later.

`timescale 1ns / 1ps

module kurtrim_sar #(
  parameter int SETTLE = 16,
  parameter int DECIDE = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] t,
  output logic       cal,
  output logic       az,
  output logic       done
);

  localparam int COUNT_WIDTH = $clog2(SETTLE + DECIDE);
  localparam logic [COUNT_WIDTH-1:0] FIRST_WINDOW = COUNT_WIDTH'(SETTLE + DECIDE - 1);
  localparam logic [COUNT_WIDTH-1:0] BIT_WINDOW = COUNT_WIDTH'(DECIDE - 1);
  localparam logic [5:0] MIDSCALE = 6'b100000;

  // Lowest counts with az high, in the settling part of the first window and
  // in each bit window, as count runs down
  localparam logic [COUNT_WIDTH-1:0] SETTLE_AZ_END = COUNT_WIDTH'(DECIDE + 2);
  localparam logic [COUNT_WIDTH-1:0] BIT_AZ_END = COUNT_WIDTH'(DECIDE - 2);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] cmp_sync;
  logic       cmp_high;

  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             trial;
  logic [5:0]             code;
  logic                   finished;
  logic                   finished_delay;
  logic                   zeroing;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign reset_n = reset_sync[1];

  // Comparator synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_sync <= 2'b00;
    end else begin
      cmp_sync <= {cmp_sync[0], cmp};
    end
  end

  assign cmp_high = cmp_sync[1];

  function automatic logic zeroing_at(logic [COUNT_WIDTH-1:0] window_count);
    return window_count >= SETTLE_AZ_END ||
           (window_count >= BIT_AZ_END && window_count <= BIT_WINDOW);
  endfunction

  // Bit windows and decisions
  // zeroing is registered from the next count, so az changes on clock edges
  // only. It stays low on the last decision, so cal and az never change on the
  // same edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count    <= FIRST_WINDOW;
      trial    <= MIDSCALE;
      code     <= MIDSCALE;
      finished <= 1'b0;
      zeroing  <= 1'b1;
    end else if (!finished) begin
      if (count != '0) begin
        count   <= count - 1'b1;
        zeroing <= zeroing_at(count - 1'b1);
      end else begin
        count   <= BIT_WINDOW;
        trial   <= trial >> 1;
        code    <= (cmp_high ? (code & ~trial) : code) | (trial >> 1);
        zeroing <= !trial[0];
        if (trial[0]) begin
          finished <= 1'b1;
        end
      end
    end
  end

  // Done follows cal
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      finished_delay <= 1'b0;
      done           <= 1'b0;
    end else begin
      finished_delay <= finished;
      done           <= finished_delay;
    end
  end

  // cal is gated from two flops that never change on the same edge, so it
  // cannot glitch. Taking it straight from the reset release saves a clock and
  // puts the end of the search 53 clocks after en. az is cal gated once more,
  // so it rises with cal and is never high without it.
  assign cal = reset_n & ~finished;
  assign az  = cal & zeroing;
  assign t   = code;

endmodule
