// Power-up offset trim of the transimpedance amplifier by a 6-bit successive
// approximation of the trim DAC code t, MSB first. After en is released, cal
// holds the amplifier in comparator mode, and we wait SETTLE clocks and then
// give every bit DECIDE clocks, keeping it while cmp says the output is still
// below vref, with az auto-zeroing the slicer in all but the last four clocks
// of each window. When bit 0 is decided cal falls and done follows two clocks
// later. While done is high, sleep puts the part in standby with the code
// kept (on and done low), and done comes back WAKE clocks after on rises.

`timescale 1ns / 1ps

module kurtrim_sar #(
  parameter int SETTLE = 16,
  parameter int DECIDE = 9,
  parameter int WAKE = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       sleep,
  output logic [5:0] t,
  output logic       cal,
  output logic       az,
  output logic       on,
  output logic       done
);

  // Clocks of float before each decision edge, and from cal falling to done
  localparam int FLOAT = 4;
  localparam int DONE_DELAY = 2;

  localparam int COUNT_WIDTH = $clog2(SETTLE + DECIDE);
  localparam logic [COUNT_WIDTH-1:0] FIRST_WINDOW = COUNT_WIDTH'(SETTLE + DECIDE - 1);
  localparam logic [COUNT_WIDTH-1:0] BIT_WINDOW = COUNT_WIDTH'(DECIDE - 1);
  localparam logic [COUNT_WIDTH-1:0] AZ_END = COUNT_WIDTH'(FLOAT);
  localparam logic [5:0] MIDSCALE = 6'b100000;

  localparam int LONGER_WAIT = WAKE > DONE_DELAY ? WAKE : DONE_DELAY;
  localparam int WAIT_WIDTH = $clog2(LONGER_WAIT + 1);

  // Parameter limits
  // A bit window needs az high at its start, and done must come after on.
  if (DECIDE < FLOAT + 2) begin : short_window
    $error("DECIDE must leave az high for at least two clocks of each window");
  end
  if (WAKE < 1) begin : no_wake
    $error("WAKE must be at least 1");
  end

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] cmp_sync;
  logic       cmp_high;
  logic [1:0] sleep_sync;
  logic       sleep_high;

  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             trial;
  logic [5:0]             code;
  logic                   finished;
  logic                   zeroing;

  logic                   standby;
  logic [WAIT_WIDTH-1:0]  remaining;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign reset_n = reset_sync[1];

  // Comparator and sleep synchronisers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_sync   <= 2'b00;
      sleep_sync <= 2'b00;
    end else begin
      cmp_sync   <= {cmp_sync[0], cmp};
      sleep_sync <= {sleep_sync[0], sleep};
    end
  end

  assign cmp_high = cmp_sync[1];
  assign sleep_high = sleep_sync[1];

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
        zeroing <= (count - 1'b1) >= AZ_END;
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

  // Done, standby and wake
  // sleep is read only once the search has finished, so a sleep that comes
  // during a search takes effect at its end. remaining counts the clocks still
  // to go before done, from the end of the search or from the wake.
  // sleep_high is assigned rather than tested in an if, so that an unknown
  // sleep shows up as an unknown on and done in simulation.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      standby   <= 1'b0;
      remaining <= WAIT_WIDTH'(DONE_DELAY);
      done      <= 1'b0;
    end else if (finished) begin
      standby   <= sleep_high;
      done      <= !sleep_high && !standby && (remaining <= 1);
      remaining <= standby ? WAIT_WIDTH'(WAKE) : remaining - (remaining != 0);
    end
  end

  // cal and on are gated from flops that never change on the same edge, so
  // they cannot glitch. Taking them straight from the reset release saves a
  // clock. az is cal gated once more, so it rises with cal and is never high
  // without it.
  assign cal = reset_n & ~finished;
  assign az  = cal & zeroing;
  assign on  = reset_n & ~standby;
  assign t   = code;

endmodule
