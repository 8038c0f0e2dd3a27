// Icarus test of kurtrim_sar for unknown outputs from the first assertion of en onwards

`timescale 1ns / 1ps

module kurtrim_sar_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam real OFFSET = 7.3;
  localparam int SEARCH_CLOCKS = 70;
  localparam int MESSAGE_LIMIT = 20;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [5:0] t;
  logic       cal;
  logic       az;
  logic       done;

  bit   counting = 1'b0;
  int   samples = 0;
  int   unknowns = 0;
  int   completed = 0;

  kurtrim_sar dut (
    .clk  (clk),
    .rst_n(rst_n),
    .cmp  (cmp),
    .t    (t),
    .cal  (cal),
    .az   (az),
    .done (done)
  );

  // Clock, unknown until it starts at 1 us
  initial begin
    #1000.0;
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // Slicer
  // cmp is unknown whenever the search must not use it: with en low, in
  // amplify mode, during auto-zero and until the slicer has settled.
  `include "slicer_settle.svh"

  assign cmp = (cal === 1'b1 && az === 1'b0 && settled) ? ((OFFSET + real'(t) - 32.5) > 0.0) : 1'bx;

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
    if (done !== 1'b0 && done !== 1'b1) found++;

    samples++;
    unknowns += found;
    if (found != 0 && unknowns <= MESSAGE_LIMIT) begin
      $display("unknown output at %0d ns: t=%b cal=%b az=%b done=%b", $time, t, cal, az, done);
    end
  endtask

  always @(clk) begin
    if (counting) begin
      #1;
      count_unknowns();
    end
  end

  always @(t or cal or az or done) begin
    if (counting) begin
      #0.001;
      count_unknowns();
    end
  end

  task automatic search_to_end;
    repeat (SEARCH_CLOCKS) @(posedge clk);
    if (done === 1'b1) completed++;
  endtask

  initial begin
    // en unknown while the clock runs
    #(2.3 * PERIOD);

    rst_n = 1'b0;
    counting = 1'b1;
    #0.001;
    count_unknowns();
    repeat (4) @(posedge clk);

    // en is asynchronous to clk, so it rises between edges
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    search_to_end();

    // en dropped in the middle of a search, and released again
    rst_n = 1'b0;
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #(PERIOD / 3.0);
    rst_n = 1'b0;
    #0.001;
    count_unknowns();
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    search_to_end();

    $display("summary samples=%0d completed=%0d unknowns=%0d", samples, completed, unknowns);
    $finish;
  end

endmodule
