// Self-checking Icarus testbench of kurtrim_sar around a comparator model of the amplifier

`timescale 1ns / 1ps

module kurtrim_sar_tb;

  localparam real PERIOD = 10000.0;
  localparam logic [5:0] MIDSCALE = 6'b100000;

  // Search timing in clocks that the parameters do not set
  localparam int CAL_RISE = 2;
  localparam int DONE_DELAY = 2;
  localparam int BITS = 6;
  localparam int SYNC_STAGES = 2;
  localparam int FLOAT = 4;
  localparam int HOLD_CLOCKS = 20;
  localparam int HISTORY = 64;

  // Sleep cases
  localparam int LONG_SLEEP = 25;
  localparam int AFTER_SEARCH = 8;

  // Bench limits
  localparam int WATCHDOG_CLOCKS = 2000000;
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
  logic       sleep = 1'b0;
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

  // Timing taken from the design's own parameters
  int settle_clocks = dut.SETTLE;
  int decide_clocks = dut.DECIDE;
  int wake_clocks = dut.WAKE;
  int cal_clocks = settle_clocks + BITS * decide_clocks;
  int search_end = CAL_RISE + cal_clocks;
  int first_decision = CAL_RISE + settle_clocks + decide_clocks;
  int timeout_clocks = search_end + DONE_DELAY + 2 * LONG_SLEEP + 2 * wake_clocks + HOLD_CLOCKS + 20;

  real offset = 0.0;

  bit hold_high = 1'b0;
  bit hold_low = 1'b0;

  int         edges = 0;
  int         depth = 0;
  int         since_release = 0;
  bit         reset_seen = 1'b0;
  logic [5:0] code_after [0:HISTORY-1];
  logic       cal_after [0:HISTORY-1];
  logic       az_after [0:HISTORY-1];
  logic       sleep_before [0:HISTORY-1];

  // Expected state after the search
  int         ended_at = 0;
  logic [5:0] kept_code;
  bit         expect_on;
  bit         waking;
  int         done_due;

  // Clocks after the release of en at which the next search toggles sleep.
  // Fixed arrays, because queues in automatic tasks crash Icarus 13.
  localparam int MOST_TOGGLES = 4;
  int         toggle_at [0:MOST_TOGGLES-1];
  int         toggles = 0;

  int failures = 0;
  int searches = 0;
  int planned_searches = 0;
  int decisions = 0;
  int drops = 0;
  int drops_in_az = 0;
  int drops_in_compare = 0;
  int drops_in_standby = 0;
  int stops = 0;
  int sleeps = 0;
  int standbys = 0;
  int wakes = 0;
  real longest_calibration = 0.0;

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
  // The amplifier answers for the code it had DECIDE - 2 clocks less 0.1 us
  // ago, so a sample taken any sooner after a code change sees the old code.
  // The answer is also inverted while az is high and until just before the
  // second clock edge after az falls, so a decision on an earlier sample goes
  // wrong.
  function automatic logic out_above_vref(real input_offset, logic [5:0] code, logic calibrating);
    real out;
    out = VREF + GAIN * STEP * (input_offset + real'(code) - 32.0 - (calibrating === 1'b1 ? 0.5 : 0.0));
    if (out > VDD) out = VDD;
    if (out < 0.0) out = 0.0;
    return out > VREF;
  endfunction

  logic [5:0] seen_code = MIDSCALE;
  int         code_changes = 0;

  task automatic follow_code(int change, logic [5:0] code);
    #(real'(decide_clocks - SYNC_STAGES) * PERIOD - 100.0);
    if (change == code_changes) seen_code = code;
  endtask

  always @(t) begin
    code_changes++;
    fork
      follow_code(code_changes, t);
    join_none
  end

  `include "slicer_settle.svh"

  assign cmp = out_above_vref(offset, seen_code, cal) ^ !settled;

  // az only with cal
  always @(az or cal) begin
    #0.001;
    if (az === 1'b1 && cal !== 1'b1) report_failure("az high while cal is low");
  end

  always @(negedge rst_n) reset_seen = 1'b1;

  function automatic int slot(int edge_number);
    return edge_number % HISTORY;
  endfunction

  // Decisions
  // A decision edge sets the next trial bit, or ends cal on the last bit. Its
  // cmp went through the two-flop synchroniser, so it was sampled two edges
  // earlier. az must fall exactly FLOAT clocks before the decision edge, and
  // the code must not move from DECIDE clocks before it.
  task automatic check_decision;
    int sample;
    decisions++;
    sample = edges - SYNC_STAGES;
    if (depth <= decide_clocks) begin
      report_failure($sformatf("decision %0d clocks after en fell", depth));
      return;
    end
    for (int back = 1; back <= FLOAT; back++) begin
      if (az_after[slot(edges - back)] !== 1'b0 || cal_after[slot(edges - back)] !== 1'b1) begin
        report_failure($sformatf("az not low with cal high for %0d clocks before a decision", FLOAT));
      end
    end
    if (az_after[slot(edges - FLOAT - 1)] !== 1'b1) begin
      report_failure($sformatf("the slicer floats more than %0d clocks before a decision", FLOAT));
    end
    for (int back = 2; back <= decide_clocks; back++) begin
      if (code_after[slot(edges - back)] !== code_after[slot(edges - 1)]) begin
        report_failure($sformatf("code changed %0d clocks before a decision, %0d before its sample",
                                 back, back - SYNC_STAGES));
      end
    end
  endtask

  // After the search
  // sleep reaches the logic through two flops, so each edge acts on the level
  // that sleep had two edges earlier. A high level drops on and done, a low
  // one in standby raises on, and done rises WAKE clocks after on, or
  // DONE_DELAY clocks after cal fell.
  task automatic check_after_search;
    logic asleep;
    logic expect_done;
    asleep = sleep_before[slot(edges - SYNC_STAGES)];
    if (edges == ended_at) begin
      expect_on = 1'b1;
      waking = 1'b0;
      done_due = edges + DONE_DELAY;
    end else if (asleep === 1'b1) begin
      if (expect_on) standbys++;
      expect_on = 1'b0;
      waking = 1'b0;
      done_due = 0;
    end else if (!expect_on) begin
      expect_on = 1'b1;
      waking = 1'b1;
      done_due = edges + wake_clocks;
    end
    expect_done = expect_on && done_due != 0 && edges >= done_due;
    if (waking && expect_done) begin
      wakes++;
      waking = 1'b0;
    end

    if (on !== expect_on || done !== expect_done) begin
      report_failure($sformatf("on=%b done=%b, expected %b and %b, %0d clocks after cal fell",
                               on, done, expect_on, expect_done, edges - ended_at));
    end
    if (t !== kept_code || cal !== 1'b0 || az !== 1'b0) begin
      report_failure($sformatf("t=%b cal=%b az=%b after cal, code %b at its fall", t, cal, az, kept_code));
    end
  endtask

  always @(posedge clk) begin
    logic sleep_level;
    sleep_level = sleep;
    edges++;
    #0.5;
    code_after[slot(edges)] = t;
    cal_after[slot(edges)] = cal;
    az_after[slot(edges)] = az;
    sleep_before[slot(edges)] = sleep_level;
    if (reset_seen) begin
      depth = 0;
      since_release = 0;
      ended_at = 0;
    end
    reset_seen = 1'b0;
    if (depth < HISTORY) depth++;
    if (rst_n === 1'b1) since_release++;

    if (rst_n !== 1'b1) begin
      if (t !== MIDSCALE || on !== 1'b0 || cal !== 1'b0 || az !== 1'b0 || done !== 1'b0) begin
        report_failure($sformatf("t=%b on=%b cal=%b az=%b done=%b with en low", t, on, cal, az, done));
      end
    end else begin
      if (depth > 1 && cal_after[slot(edges - 1)] === 1'b1 &&
          (cal !== 1'b1 || t !== code_after[slot(edges - 1)])) begin
        check_decision();
        if (cal !== 1'b1) begin
          ended_at = edges;
          kept_code = t;
        end
      end
      if (ended_at != 0) begin
        check_after_search();
      end else if (on !== cal || done !== 1'b0) begin
        report_failure($sformatf("on=%b cal=%b done=%b during the search", on, cal, done));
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
    if (t !== MIDSCALE || on !== 1'b0 || cal !== 1'b0 || az !== 1'b0 || done !== 1'b0) begin
      report_failure($sformatf("%s: t=%b on=%b cal=%b az=%b done=%b with en low", where, t, on, cal, az, done));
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
  // clock stop after clock stop_at. sleep toggles a third of a period after
  // each clock in sleep_toggles.
  task automatic finish_search(int stop_at, bit stop_high, real stop_length);
    string      name;
    logic [5:0] expected;
    logic [5:0] final_code;
    real        release_time;
    int         clocks;
    int         rise;
    int         fall;
    int         done_since;
    int         quiet_from;
    int         first;
    int         next_toggle;
    bit         first_done;

    name = $sformatf("offset %0.4f", offset);
    expected = ideal_code(offset);
    first = decisions;
    release_time = $realtime;
    rise = 0;
    fall = 0;
    done_since = 0;
    first_done = 1'b0;
    final_code = 'x;
    next_toggle = 0;
    quiet_from = SYNC_STAGES + 1;
    if (toggles > 0) begin
      quiet_from += toggle_at[toggles - 1];
      sleeps++;
    end

    for (clocks = 1; clocks <= timeout_clocks &&
                     (clocks < quiet_from || done_since == 0 || clocks <= done_since + HOLD_CLOCKS); clocks++) begin
      @(posedge clk);
      #1;
      if (rise == 0 && cal === 1'b1) rise = clocks;
      if (rise != 0 && fall == 0 && cal !== 1'b1) begin
        fall = clocks;
        final_code = t;
      end
      if (done !== 1'b1) done_since = 0;
      else if (done_since == 0) done_since = clocks;
      if (done === 1'b1 && !first_done) begin
        first_done = 1'b1;
        if (toggles == 0 && stop_at == 0 && $realtime - release_time > longest_calibration) begin
          longest_calibration = $realtime - release_time;
        end
      end

      if (rise == 0 && (t !== MIDSCALE || az !== 1'b0 || done !== 1'b0)) begin
        report_failure($sformatf("%s: t=%b az=%b done=%b before cal", name, t, az, done));
      end

      if (clocks == stop_at) stop_clock(stop_high, stop_length);
      if (next_toggle < toggles && clocks == toggle_at[next_toggle]) begin
        next_toggle++;
        #(PERIOD / 3.0);
        sleep = !sleep;
      end
    end

    toggles = 0;
    searches++;
    if (fall == 0 || done !== 1'b1) begin
      report_failure($sformatf("%s: no end of the search or no done after %0d clocks", name, clocks));
    end else begin
      if (final_code !== expected) begin
        report_failure($sformatf("%s: code %0d, expected %0d", name, final_code, expected));
      end
      if (rise != CAL_RISE || fall - rise != cal_clocks) begin
        report_failure($sformatf("%s: cal high from clock %0d to %0d", name, rise, fall));
      end
      if (decisions - first != BITS) begin
        report_failure($sformatf("%s: %0d decisions", name, decisions - first));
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

  task automatic run_sleep(real search_offset, int sleep_from, int sleep_clocks);
    toggle_at[0] = sleep_from;
    toggle_at[1] = sleep_from + sleep_clocks;
    toggles = 2;
    start_search(search_offset, 0.0);
    finish_search(0, 1'b0, 0.0);
  endtask

  // en dropped a little after clock drop_at of a search
  task automatic drop_en(int drop_at, real phase);
    string where;
    repeat (drop_at) @(posedge clk);
    #(phase);
    where = $sformatf("en dropped after clock %0d", drop_at);
    if (az === 1'b1) drops_in_az++;
    if (cal === 1'b1 && az === 1'b0) drops_in_compare++;
    if (rst_n === 1'b1 && on === 1'b0 && since_release > CAL_RISE) drops_in_standby++;
    rst_n = 1'b0;
    #1;
    check_reset(where);
    drops++;
  endtask

  // Clock stops, counted from the release of en
  task automatic run_stops;
    int  stop_at [14];
    bit  stop_high [14];
    real stop_periods [14];
    stop_at = '{CAL_RISE + 6, first_decision - 7, first_decision - 6, first_decision - 5,
                first_decision - 4, first_decision - 3, first_decision - 2, first_decision - 1,
                first_decision, first_decision + 2 * decide_clocks - 3, first_decision + 4 * decide_clocks - 1,
                search_end - 1, search_end, search_end + 1};
    stop_high = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};
    stop_periods = '{30.0, 7.5, 3.0, 25.0, 2.2, 40.0, 12.0, 1.5, 30.0, 9.0, 20.0, 30.0, 5.0, 30.0};
    for (int index = 0; index < 14; index++) begin
      run_stopped(-29.3 + 4.3 * real'(index), stop_at[index], stop_high[index], stop_periods[index]);
    end
  endtask

  initial begin
    int  code;
    int  moment;
    int  gap;
    int  last_clock;
    real transition;

    if (decide_clocks + FLOAT + 2 >= HISTORY) begin
      $fatal(1, "the bench's history of %0d clocks is too short for DECIDE %0d", HISTORY, decide_clocks);
    end
    last_clock = search_end + DONE_DELAY + AFTER_SEARCH;

    // en starts unknown, so its first low is a falling edge
    #(PERIOD / 4.0);

    // Every code at the middle of its step
    planned_searches += 64;
    for (code = 0; code < 64; code++) begin
      run_search(32.0 - real'(code));
    end

    // Every transition, exactly and either side
    planned_searches += 3 * 64;
    for (code = 0; code < 64; code++) begin
      transition = 32.5 - real'(code);
      run_search(transition - NUDGE);
      run_search(transition);
      run_search(transition + NUDGE);
    end

    // Saturation beyond both ends
    planned_searches += 9;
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
    planned_searches += last_clock;
    for (moment = 1; moment <= last_clock; moment++) begin
      start_search(31.0 - real'((moment * 23) % 63), 0.0);
      drop_en(moment, (moment % 2 == 1) ? PERIOD / 3.0 : 0.75 * PERIOD);
      start_search(30.7 - real'((moment * 37) % 62), (moment % 3 == 0) ? 1000.0 : 0.0);
      finish_search(0, 1'b0, 0.0);
    end

    planned_searches += 14;
    run_stops();

    // sleep raised at every clock of a search and after it, for one clock
    // and for LONG_SLEEP clocks
    planned_searches += 2 * last_clock;
    for (moment = 1; moment <= last_clock; moment++) begin
      run_sleep(29.9 - real'((moment * 29) % 64), moment, 1);
      run_sleep(-30.2 + real'((moment * 41) % 63), moment, LONG_SLEEP);
    end

    // sleep high from before the release of en, dropped at every clock
    planned_searches += last_clock + LONG_SLEEP;
    for (moment = 1; moment <= last_clock + LONG_SLEEP; moment++) begin
      sleep = 1'b1;
      toggle_at[0] = moment;
      toggles = 1;
      start_search(12.4 - real'((moment * 19) % 45), 0.0);
      finish_search(0, 1'b0, 0.0);
    end

    // A second sleep in the wake, after gap clocks awake
    planned_searches += wake_clocks + SYNC_STAGES + 2;
    for (gap = 1; gap <= wake_clocks + SYNC_STAGES + 2; gap++) begin
      moment = search_end + DONE_DELAY + 3;
      toggle_at = '{moment, moment + 5, moment + 5 + gap, moment + 11 + gap};
      toggles = 4;
      start_search(-3.3 + real'(gap), 0.0);
      finish_search(0, 1'b0, 0.0);
    end

    // en dropped in standby, in the wake and after it
    planned_searches += wake_clocks + SYNC_STAGES + 3;
    for (moment = 1; moment <= wake_clocks + SYNC_STAGES + 3; moment++) begin
      start_search(8.8 - real'(moment), 0.0);
      repeat (search_end + DONE_DELAY + 3) @(posedge clk);
      #(PERIOD / 3.0);
      sleep = 1'b1;
      repeat (6) @(posedge clk);
      #(PERIOD / 3.0);
      sleep = 1'b0;
      drop_en(moment, PERIOD / 2.0);
      start_search(-8.8 + real'(moment), 0.0);
      finish_search(0, 1'b0, 0.0);
    end

    if (drops_in_az == 0) report_failure("no en drop fell in auto-zero");
    if (drops_in_compare == 0) report_failure("no en drop fell in a compare phase");
    if (drops_in_standby == 0) report_failure("no en drop fell in standby");
    if (stops != 14) report_failure($sformatf("%0d clock stops", stops));
    if (searches != planned_searches) report_failure($sformatf("%0d searches of %0d", searches, planned_searches));
    if (standbys == 0 || wakes == 0) report_failure($sformatf("%0d standbys and %0d wakes", standbys, wakes));

    $display("parameters settle_clocks=%0d decide_clocks=%0d wake_clocks=%0d", settle_clocks, decide_clocks, wake_clocks);
    $display("summary searches=%0d planned_searches=%0d decisions=%0d en_drops=%0d drops_in_az=%0d drops_in_standby=%0d clock_stops=%0d sleeps=%0d standbys=%0d wakes=%0d calibration_ns=%0d failures=%0d",
             searches, planned_searches, decisions, drops, drops_in_az, drops_in_standby, stops, sleeps,
             standbys, wakes, int'(longest_calibration), failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_CLOCKS * PERIOD);
    $fatal(1, "the bench ran past %0d clock periods", WATCHDOG_CLOCKS);
  end

endmodule
