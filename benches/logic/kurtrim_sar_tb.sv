// Self-checking Icarus testbench of kurtrim_sar around a comparator model of the amplifier

`timescale 1ns / 1ps

module kurtrim_sar_tb;

  localparam real PERIOD = 10000.0;
  localparam logic [5:0] MIDSCALE = 6'b100000;

  // Search timing in clocks
  localparam int CAL_RISE = 2;
  localparam int CAL_CLOCKS = 16 + 6 * 6;
  localparam int DONE_DELAY = 2;
  localparam int BITS = 6;
  localparam int SYNC_STAGES = 2;
  localparam int AZ_LEAD = 2;
  localparam int LONGEST_FLOAT = 4;
  localparam int HOLD_CLOCKS = 20;
  localparam int TIMEOUT_CLOCKS = 100;
  localparam int HISTORY = 8;

  // Bench limits
  localparam int WATCHDOG_CLOCKS = 200000;
  localparam int MESSAGE_LIMIT = 100;

  // Amplifier in comparator mode, offset in trim steps
  localparam real VDD = 1.8;
  localparam real VREF = 0.5;
  localparam real GAIN = 500.0;
  localparam real STEP = 0.8e-3;

  // Exact in binary, so the offsets either side of a transition stay exact
  localparam real NUDGE = 1.0 / 64.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [5:0] t;
  logic       cal;
  logic       az;
  logic       done;

  real  offset = 0.0;

  bit hold_high = 1'b0;
  bit hold_low = 1'b0;

  int         edges = 0;
  int         depth = 0;
  bit         reset_seen = 1'b0;
  logic [5:0] code_after [0:HISTORY-1];
  logic       cal_after [0:HISTORY-1];
  logic       az_after [0:HISTORY-1];

  int failures = 0;
  int searches = 0;
  int decisions = 0;
  int drops = 0;
  int drops_in_az = 0;
  int drops_in_compare = 0;
  int stops = 0;

  kurtrim_sar dut (
    .clk  (clk),
    .rst_n(rst_n),
    .cmp  (cmp),
    .t    (t),
    .cal  (cal),
    .az   (az),
    .done (done)
  );

  // Clock, which a hold request stops at its present level
  initial begin
    forever begin
      #(PERIOD / 2.0);
      if (clk ? !hold_high : !hold_low) clk = ~clk;
    end
  end

  task automatic report_failure(string message);
    failures++;
    if (failures <= MESSAGE_LIMIT) $display("FAIL clock %0d: %s", edges, message);
    if (failures == MESSAGE_LIMIT) $display("further failures are counted only");
  endtask

  // Comparator model
  // The answer is inverted while az is high and until just before the second
  // clock edge after az falls, so a decision on an earlier sample goes wrong.
  function automatic logic out_above_vref(real input_offset, logic [5:0] code, logic calibrating);
    real out;
    out = VREF + GAIN * STEP * (input_offset + real'(code) - 32.0 - (calibrating === 1'b1 ? 0.5 : 0.0));
    if (out > VDD) out = VDD;
    if (out < 0.0) out = 0.0;
    return out > VREF;
  endfunction

  `include "slicer_settle.svh"

  assign cmp = out_above_vref(offset, t, cal) ^ !settled;

  // az only with cal
  always @(az or cal) begin
    #0.001;
    if (az === 1'b1 && cal !== 1'b1) report_failure("az high while cal is low");
  end

  always @(negedge rst_n) reset_seen = 1'b1;

  // Decisions and the auto-zero before them
  // A decision edge sets the next trial bit, or ends cal on the last bit. Its
  // cmp went through the two-flop synchroniser, so it was sampled two edges
  // earlier, and az must have fallen two clocks before that sample. The slicer
  // is characterised for a float of at most four clocks (40 us), so az must
  // also have been high just before that.
  always @(posedge clk) begin
    int now;
    int sample;

    edges++;
    #1;
    now = edges % HISTORY;
    code_after[now] = t;
    cal_after[now] = cal;
    az_after[now] = az;
    if (reset_seen) depth = 0;
    reset_seen = 1'b0;
    if (depth < HISTORY) depth++;

    if (depth > 1 && cal_after[(edges - 1) % HISTORY] === 1'b1 &&
        (cal !== 1'b1 || t !== code_after[(edges - 1) % HISTORY])) begin
      decisions++;
      sample = edges - SYNC_STAGES;
      if (depth <= SYNC_STAGES + AZ_LEAD + 1) begin
        report_failure($sformatf("decision %0d clocks after en fell", depth));
      end else begin
        for (int back = 1; back <= AZ_LEAD; back++) begin
          if (az_after[(sample - back) % HISTORY] !== 1'b0 || cal_after[(sample - back) % HISTORY] !== 1'b1) begin
            report_failure("az not low with cal high for two clocks before the sample of a decision");
          end
        end
        if (az_after[(sample - AZ_LEAD - 1) % HISTORY] !== 1'b1) begin
          report_failure($sformatf("the slicer floats more than %0d clocks before a decision", LONGEST_FLOAT));
        end
      end
    end
  end

  function automatic logic [5:0] ideal_code(real input_offset);
    real code;
    code = $floor(32.5 - input_offset);
    if (code < 0.0) return 6'd0;
    if (code > 63.0) return 6'd63;
    return 6'(int'(code));
  endfunction

  task automatic check_reset(string where);
    if (t !== MIDSCALE || cal !== 1'b0 || az !== 1'b0 || done !== 1'b0) begin
      report_failure($sformatf("%s: t=%b cal=%b az=%b done=%b with en low", where, t, cal, az, done));
    end
  endtask

  // Clock stop
  task automatic stop_clock(bit high, real length);
    int edges_before;
    edges_before = edges;
    if (high) hold_high = 1'b1;
    else hold_low = 1'b1;
    #(length);
    if (edges != edges_before || clk !== high) report_failure("the clock did not stop");
    hold_high = 1'b0;
    hold_low = 1'b0;
    stops++;
  endtask

  // en low, either for three clocks or for a pulse shorter than one, then
  // released between clock edges because en is asynchronous to clk
  task automatic start_search(real search_offset, real low_time);
    offset = search_offset;
    rst_n = 1'b0;
    if (low_time > 0.0) begin
      #(low_time);
    end else begin
      repeat (3) @(posedge clk);
      #(PERIOD / 4.0);
    end
    check_reset($sformatf("offset %0.4f", search_offset));
    rst_n = 1'b1;
  endtask

  // A search from the release of en to well after done, with an optional
  // clock stop after clock stop_at
  task automatic finish_search(int stop_at, bit stop_high, real stop_length);
    string      name;
    logic [5:0] expected;
    logic [5:0] final_code;
    int         clocks;
    int         rise;
    int         fall;
    int         done_at;
    int         first_decision;

    name = $sformatf("offset %0.4f", offset);
    expected = ideal_code(offset);
    first_decision = decisions;
    rise = 0;
    fall = 0;
    done_at = 0;
    final_code = 'x;

    for (clocks = 1; clocks <= TIMEOUT_CLOCKS && (done_at == 0 || clocks <= done_at + HOLD_CLOCKS); clocks++) begin
      @(posedge clk);
      #1;
      if (rise == 0 && cal === 1'b1) rise = clocks;
      if (rise != 0 && fall == 0 && cal !== 1'b1) begin
        fall = clocks;
        final_code = t;
      end
      if (done_at == 0 && done === 1'b1) done_at = clocks;

      if (rise == 0 && (t !== MIDSCALE || az !== 1'b0 || done !== 1'b0)) begin
        report_failure($sformatf("%s: t=%b az=%b done=%b before cal", name, t, az, done));
      end
      if (fall == 0 && done !== 1'b0) report_failure($sformatf("%s: done during cal", name));
      if (fall != 0 && (t !== final_code || cal !== 1'b0 || az !== 1'b0)) begin
        report_failure($sformatf("%s: t=%b cal=%b az=%b after cal, code %b at its fall",
                                 name, t, cal, az, final_code));
      end
      if (done_at != 0 && done !== 1'b1) report_failure($sformatf("%s: done fell", name));

      if (clocks == stop_at) stop_clock(stop_high, stop_length);
    end

    searches++;
    if (done_at == 0) begin
      report_failure($sformatf("%s: done never rose", name));
    end else begin
      if (final_code !== expected) begin
        report_failure($sformatf("%s: code %0d, expected %0d", name, final_code, expected));
      end
      if (rise != CAL_RISE || fall - rise != CAL_CLOCKS) begin
        report_failure($sformatf("%s: cal high from clock %0d to %0d", name, rise, fall));
      end
      if (done_at - fall != DONE_DELAY) begin
        report_failure($sformatf("%s: done %0d clocks after cal fell", name, done_at - fall));
      end
      if (decisions - first_decision != BITS) begin
        report_failure($sformatf("%s: %0d decisions", name, decisions - first_decision));
      end
    end
  endtask

  task automatic run_search(real search_offset);
    start_search(search_offset, 0.0);
    finish_search(0, 1'b0, 0.0);
  endtask

  task automatic run_stopped(real search_offset, int stop_at, bit stop_high, real stop_periods);
    start_search(search_offset, 0.0);
    finish_search(stop_at, stop_high, stop_periods * PERIOD);
  endtask

  // en dropped a little after clock drop_at of a search
  task automatic drop_en(int drop_at, real phase);
    string where;
    repeat (drop_at) @(posedge clk);
    #(phase);
    where = $sformatf("en dropped after clock %0d", drop_at);
    if (az === 1'b1) drops_in_az++;
    if (cal === 1'b1 && az === 1'b0) drops_in_compare++;
    rst_n = 1'b0;
    #1;
    check_reset(where);
    drops++;
  endtask

  initial begin
    int  code;
    int  drop_at;
    real transition;

    // en starts unknown, so its first low is a falling edge
    #(PERIOD / 4.0);

    // Every code at the middle of its step
    for (code = 0; code < 64; code++) begin
      run_search(32.0 - real'(code));
    end

    // Every transition, exactly and either side
    for (code = 0; code < 64; code++) begin
      transition = 32.5 - real'(code);
      run_search(transition - NUDGE);
      run_search(transition);
      run_search(transition + NUDGE);
    end

    // Saturation beyond both ends
    run_search(33.0);
    run_search(40.0);
    run_search(100.0);
    run_search(1000.0);
    run_search(-31.5);
    run_search(-32.0);
    run_search(-40.0);
    run_search(-100.0);
    run_search(-1000.0);

    // en dropped at every clock of a search and after it, for three clocks or
    // for less than one, then a whole search from a new release
    for (drop_at = 1; drop_at <= 60; drop_at++) begin
      start_search(31.0 - real'((drop_at * 23) % 63), 0.0);
      drop_en(drop_at, (drop_at % 2 == 1) ? PERIOD / 3.0 : 0.75 * PERIOD);
      start_search(30.7 - real'((drop_at * 37) % 62), (drop_at % 3 == 0) ? 1000.0 : 0.0);
      finish_search(0, 1'b0, 0.0);
    end

    // Clock stopped in auto-zero, around the fall of az, at the sample, at a
    // decision, and at the end of cal
    run_stopped(-29.3, 8, 1'b0, 30.0);
    run_stopped(-25.0, 15, 1'b1, 7.5);
    run_stopped(-20.7, 16, 1'b0, 3.0);
    run_stopped(-16.4, 17, 1'b1, 25.0);
    run_stopped(-12.1, 20, 1'b0, 2.2);
    run_stopped(-7.8, 21, 1'b1, 40.0);
    run_stopped(-3.5, 22, 1'b0, 12.0);
    run_stopped(0.8, 23, 1'b1, 1.5);
    run_stopped(5.1, 24, 1'b0, 30.0);
    run_stopped(9.4, 35, 1'b1, 9.0);
    run_stopped(13.7, 47, 1'b0, 20.0);
    run_stopped(18.0, 53, 1'b1, 30.0);
    run_stopped(22.3, 54, 1'b0, 5.0);
    run_stopped(26.6, 55, 1'b1, 30.0);

    if (drops_in_az == 0) report_failure("no en drop fell in auto-zero");
    if (drops_in_compare == 0) report_failure("no en drop fell in a compare phase");
    if (stops != 14) report_failure($sformatf("%0d clock stops", stops));

    $display("summary searches=%0d decisions=%0d en_drops=%0d drops_in_az=%0d clock_stops=%0d failures=%0d",
             searches, decisions, drops, drops_in_az, stops, failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_CLOCKS * PERIOD);
    $fatal(1, "the bench ran past %0d clock periods", WATCHDOG_CLOCKS);
  end

endmodule
