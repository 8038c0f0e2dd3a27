// Icarus test of kurtrim_sar for unknown outputs from the first assertion of en onwards

`timescale 1ns / 1ps

module kurtrim_sar_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam real OFFSET = 7.3;
  localparam int CAL_RISE = 2;
  localparam int DONE_DELAY = 2;
  localparam int BITS = 6;
  localparam int SYNC_STAGES = 2;
  localparam int STANDBY_CLOCKS = 10;
  localparam int MESSAGE_LIMIT = 20;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       sleep;
  logic [5:0] t;
  logic       cal;
  logic       az;
  logic       on;
  logic       done;

  kurtrim_sar dut (
    .clk  (clk),
    .rst_n(rst_n),
    .cmp  (cmp),
    .sleep(sleep),
    .t    (t),
    .cal  (cal),
    .az   (az),
    .on   (on),
    .done (done)
  );

  // Clock edges from the release of en to the end of the search, from the
  // design's own parameters
  int search_end = CAL_RISE + dut.SETTLE + BITS * dut.DECIDE;

  bit   counting = 1'b0;
  int   samples = 0;
  int   planned_samples = 0;
  int   unknowns = 0;
  int   completed = 0;
  int   planned_completed = 0;

  // Clock, unknown until it starts at 1 us
  initial begin
    #1000.0;
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // Slicer
  // cmp is unknown whenever the search must not use it: with en low, in
  // amplify mode, during auto-zero, until the slicer has settled and from
  // 0.1 us after the one edge that samples it, two clocks after az fell.
  `include "slicer_settle.svh"

  logic sampling = 1'b0;

  always @(settled) sampling = settled;

  always @(posedge clk) begin
    if (sampling) begin
      #100.0;
      sampling = 1'b0;
    end
  end

  assign cmp = (cal === 1'b1 && az === 1'b0 && sampling) ? ((OFFSET + real'(t) - 32.5) > 0.0) : 1'bx;

  // Unknown output bits
  // Each signal is tested on its own because Icarus 13 misreads
  // $isunknown on a concatenation.
  task automatic count_unknowns;
    int found;
    found = 0;
    for (int index = 0; index < 6; index++) begin
      if (t[index] !== 1'b0 && t[index] !== 1'b1) found++;
    end
    if (cal !== 1'b0 && cal !== 1'b1) found++;
    if (az !== 1'b0 && az !== 1'b1) found++;
    if (on !== 1'b0 && on !== 1'b1) found++;
    if (done !== 1'b0 && done !== 1'b1) found++;

    samples++;
    unknowns += found;
    if (found != 0 && unknowns <= MESSAGE_LIMIT) begin
      $display("unknown output at %0d ns: t=%b cal=%b az=%b on=%b done=%b", $time, t, cal, az, on, done);
    end
  endtask

  always @(clk) begin
    if (counting) begin
      #1;
      count_unknowns();
    end
  end

  always @(t or cal or az or on or done) begin
    if (counting) begin
      #0.001;
      count_unknowns();
    end
  end

  // Clocks waited while counting, two samples each at the least
  task automatic wait_clocks(int clocks);
    planned_samples += 2 * clocks;
    repeat (clocks) @(posedge clk);
  endtask

  // en is asynchronous to clk, so it rises between edges. sleep is unknown
  // through the search except its last two clocks, whose level the
  // synchroniser carries to the end of the search.
  task automatic release_and_search(logic sleep_at_end);
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    sleep = 1'bx;
    wait_clocks(search_end - SYNC_STAGES);
    #(PERIOD / 4.0);
    sleep = sleep_at_end;
    wait_clocks(SYNC_STAGES + DONE_DELAY + 1);
  endtask

  // A search that must end with done, at once or after a standby
  task automatic finish_with_done(logic sleep_at_end);
    planned_completed++;
    release_and_search(sleep_at_end);
    if (sleep_at_end === 1'b1) begin
      wait_clocks(STANDBY_CLOCKS);
      #(PERIOD / 4.0);
      sleep = 1'b0;
      wait_clocks(SYNC_STAGES + 1 + dut.WAKE + 1);
    end
    if (done === 1'b1) completed++;
  endtask

  task automatic drop_en;
    rst_n = 1'b0;
    sleep = 1'bx;
    #0.001;
    count_unknowns();
  endtask

  initial begin
    // en and sleep unknown while the clock runs
    #(2.3 * PERIOD);

    rst_n = 1'b0;
    counting = 1'b1;
    #0.001;
    count_unknowns();
    wait_clocks(4);
    finish_with_done(1'b0);

    // Standby and wake after done
    #(PERIOD / 3.0);
    sleep = 1'b1;
    wait_clocks(STANDBY_CLOCKS);
    #(PERIOD / 3.0);
    sleep = 1'b0;
    planned_completed++;
    wait_clocks(SYNC_STAGES + 1 + dut.WAKE + 1);
    if (done === 1'b1) completed++;

    // en dropped in the middle of a search, and released again with sleep
    // high at the end of the search
    drop_en();
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    wait_clocks(30);
    #(PERIOD / 3.0);
    drop_en();
    wait_clocks(3);
    finish_with_done(1'b1);

    // en dropped in standby
    #(PERIOD / 3.0);
    sleep = 1'b1;
    wait_clocks(SYNC_STAGES + 3);
    #(PERIOD / 3.0);
    drop_en();
    wait_clocks(3);
    finish_with_done(1'b0);

    $display("summary samples=%0d planned_samples=%0d completed=%0d planned_completed=%0d unknowns=%0d",
             samples, planned_samples, completed, planned_completed, unknowns);
    $finish;
  end

endmodule
