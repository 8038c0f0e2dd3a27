// Icarus testbench for kurtrim_sar with an ideal comparator

`timescale 1ns / 1ps

module kurtrim_sar_tb;

  localparam real PERIOD = 10000.0;
  localparam int TIMEOUT_CLOCKS = 100;
  localparam int SEARCH_CLOCKS = 16 + 6 * 6;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [5:0] t;
  logic       cal;
  logic       az;
  logic       done;
  logic       settled = 1'b0;

  real offset_steps = 0.0;
  int  errors = 0;
  bit  watching = 1'b0;

  kurtrim_sar dut (
    .clk  (clk),
    .rst_n(rst_n),
    .cmp  (cmp),
    .t    (t),
    .cal  (cal),
    .az   (az),
    .done (done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Ideal comparator with the half-step shift
  // Its answer is inverted while az is high and until just before the second
  // clock edge after az falls, so a decision on an earlier sample is wrong.
  always @(az) begin
    settled = 1'b0;
    if (!az) begin
      #(2.0 * PERIOD - 100.0);
      if (!az) settled = 1'b1;
    end
  end

  assign cmp = ((offset_steps + real'(t) - 32.0 - 0.5) > 0.0) ^ !settled;

  // az only with cal
  always @(az or cal) begin
    #0;
    if (watching && az === 1'b1 && cal !== 1'b1) begin
      $display("az without cal at %0d ns", $time);
      errors++;
    end
  end

  // Unknown values
  // Each signal is tested on its own because Icarus 13 misreads
  // $isunknown on a concatenation.
  always @(t or cal or done or posedge clk) begin
    if (watching && ($isunknown(t) || $isunknown(cal) || $isunknown(az) || $isunknown(done))) begin
      $display("unknown output at %0d ns: t=%b cal=%b az=%b done=%b", $time, t, cal, az, done);
      errors++;
    end
  end

  function automatic int ideal_code(real offset);
    real code;
    code = $floor(32.5 - offset);
    if (code < 0.0) return 0;
    if (code > 63.0) return 63;
    return int'(code);
  endfunction

  task automatic check_reset(string where);
    if (t !== 6'b100000 || cal !== 1'b0 || az !== 1'b0 || done !== 1'b0) begin
      $display("%s: t=%b cal=%b az=%b done=%b in reset", where, t, cal, az, done);
      errors++;
    end
  endtask

  task automatic run_search(real offset);
    int clocks;
    int rise_clocks;
    int cal_clocks;
    int done_clocks;

    offset_steps = offset;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    check_reset($sformatf("offset %0.1f", offset));

    // Release between clock edges, since en is asynchronous to clk
    rst_n = 1'b1;
    rise_clocks = 0;
    cal_clocks = 0;
    done_clocks = 0;
    for (clocks = 1; clocks <= TIMEOUT_CLOCKS && done_clocks == 0; clocks++) begin
      @(posedge clk);
      #1;
      if (rise_clocks == 0 && cal === 1'b1) rise_clocks = clocks;
      if (rise_clocks != 0 && cal_clocks == 0 && cal !== 1'b1) cal_clocks = clocks;
      if (done === 1'b1) done_clocks = clocks;
    end

    if (done_clocks == 0) begin
      $display("offset %0.1f: done never rose", offset);
      errors++;
    end else begin
      if (t !== 6'(ideal_code(offset))) begin
        $display("offset %0.1f: code %0d, expected %0d", offset, t, ideal_code(offset));
        errors++;
      end
      if (rise_clocks != 2 || cal_clocks - rise_clocks != SEARCH_CLOCKS) begin
        $display("offset %0.1f: cal high from clock %0d to %0d", offset, rise_clocks, cal_clocks);
        errors++;
      end
      if (done_clocks - cal_clocks != 2) begin
        $display("offset %0.1f: done %0d clocks after cal", offset, done_clocks - cal_clocks);
        errors++;
      end
      $display("offset %0.1f: code %0d, cal fell at clock %0d, done at clock %0d",
               offset, t, cal_clocks, done_clocks);
    end

    // Code and flags hold until reset
    repeat (5) @(posedge clk);
    #1;
    if (t !== 6'(ideal_code(offset)) || cal !== 1'b0 || done !== 1'b1) begin
      $display("offset %0.1f: t=%b cal=%b done=%b after the search", offset, t, cal, done);
      errors++;
    end
  endtask

  // en starts unknown so that driving it low is a falling edge at time 0
  initial begin
    rst_n = 1'b0;
    #1;
    watching = 1'b1;

    run_search(0.3);
    run_search(-7.7);
    run_search(20.6);
    run_search(45.0);
    run_search(-45.0);

    // Reset in the middle of a search takes effect at once
    offset_steps = 3.2;
    rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #(PERIOD / 3.0);
    rst_n = 1'b0;
    #1;
    check_reset("mid-search reset");
    run_search(3.2);

    if (errors == 0) $display("PASS");
    else $display("FAIL %0d errors", errors);
    $finish;
  end

endmodule
