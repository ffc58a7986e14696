// Phase logic testbench with delay-line models

`timescale 1ns/1ps

module snotrack_phase_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int TAPS = 80;
  localparam real PHASE_STEPS = 262144.0;
  localparam real LSB_DEGREES = 360.0 / PHASE_STEPS;

  // Line 1's comparator is slower than line 0's by this many clock cycles,
  // which only the swap averaging cancels (0.58 deg at 80 cycles a period).
  localparam real LINE1_DELAY = 0.13;

  // The crossings move on by 0.382 cycles (near the golden ratio's
  // fraction) every IF period, so they spread evenly over the taps. A
  // fraction such as 0.37 repeats every 100 periods and, at F = 33.4,
  // lands on a third of the tap fractions only.
  localparam real FAST_PERIOD = 80.382;
  localparam real SLOW_PERIOD = 2000.382;

  // give up on a result after this many IF periods per swap state
  localparam int RESULT_PERIODS = 40;

  logic        clk = 1'b0;
  // Hold rst_n low from time zero by its declaration, so that no edge marks
  // the start of the reset.
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [2:0]  average = 3'd0;
  logic [79:0] tap0 = '0;
  logic [79:0] tap1 = '0;
  logic        swap;
  logic        zero;
  logic        cal;
  logic [17:0] phase;
  logic        phase_valid;
  logic        no_crossing;

  snotrack_phase dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .average(average),
    .tap0(tap0),
    .tap1(tap1),
    .swap(swap),
    .zero(zero),
    .cal(cal),
    .phase(phase),
    .phase_valid(phase_valid),
    .no_crossing(no_crossing)
  );

  // channel and line model, times in clock cycles from the first rising edge
  real if_period = 80.0;
  real start_time [2] = '{0.0, 0.0};
  real taps_per_period [2] = '{47.3, 52.8};
  real line_delay [2] = '{0.0, LINE1_DELAY};
  real b_from = 0.0;
  bit  burst = 1'b0;
  bit  bubbles = 1'b0;

  // recent changes of the control outputs: swap, zero, cal
  localparam int HISTORY = 8;
  real control_time [3][HISTORY];
  bit  control_value [3][HISTORY];
  int  control_changes [3] = '{0, 0, 0};
  bit  control_now [3] = '{0, 0, 0};

  int    cycle = 0;
  int    failures = 0;
  string failed_cases [$];

  // monitor counts
  int  results = 0;
  real result_degrees [$];
  int  result_cycle [$];
  int  unknown_outputs = 0;
  int  valid_while_silent = 0;
  int  long_valid = 0;
  int  phase_changes = 0;
  int  swaps_checked = 0;
  int  swaps_on_crossing = 0;
  int  preps_checked = 0;
  int  preps_on_crossing = 0;
  int  ops_to_skip = 0;

  // Copy the outputs into one vector first, because Icarus reports a
  // concatenation inside $isunknown as unknown.
  function automatic bit outputs_unknown();
    logic [22:0] outputs;

    outputs = {swap, zero, cal, phase, phase_valid, no_crossing};
    return $isunknown(outputs);
  endfunction

  function automatic real cycles_now();
    return ($realtime - PERIOD_NS / 2.0) / PERIOD_NS;
  endfunction

  function automatic real fraction(input real x);
    return x - $floor(x);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real circle_degrees(input real value);
    return value - 360.0 * $floor(value / 360.0);
  endfunction

  function automatic real signed_degrees(input real value);
    real wrapped;

    wrapped = circle_degrees(value);
    return wrapped > 180.0 ? wrapped - 360.0 : wrapped;
  endfunction

  // record a control output that changed just after a rising edge
  task automatic record_control(input int which, input bit value, input real when);
    int slot;

    if (value == control_now[which]) return;
    slot = control_changes[which] % HISTORY;
    control_time[which][slot] = when;
    control_value[which][slot] = value;
    control_changes[which]++;
    control_now[which] = value;
  endtask

  function automatic bit control_at(input int which, input real when);
    int slot;

    for (int k = 1; k <= HISTORY && k <= control_changes[which]; k++) begin
      slot = (control_changes[which] - k) % HISTORY;
      if (control_time[which][slot] <= when) return control_value[which][slot];
    end
    if (control_changes[which] <= HISTORY) return 1'b0;
    return !control_value[which][control_changes[which] % HISTORY];
  endfunction

  // zero high and the 2 cycles after it
  function automatic bit zero_garbage(input real when);
    int slot;

    if (control_at(1, when)) return 1'b1;
    for (int k = 1; k <= HISTORY && k <= control_changes[1]; k++) begin
      slot = (control_changes[1] - k) % HISTORY;
      if (control_time[1][slot] <= when && !control_value[1][slot]) return when - control_time[1][slot] < 2.0;
    end
    return 1'b0;
  endfunction

  // comparator output that toggles five times a cycle
  function automatic bit noise_bit(input real when, input int line);
    int unsigned h;

    h = $rtoi($floor(when * 5.0)) * 32'd1103515245 + 32'd12345 + line * 32'd7919;
    h = h ^ (h >> 13);
    return h[9];
  endfunction

  // Comparator output of a channel, high for the half period after each
  // rising crossing. A burst adds four toggles around every crossing, the
  // first and the last a half width either side of it: 1.6 cycles for a,
  // so its last toggle can fall in the final word of the noise window,
  // and 0.5 cycles for b, so the first toggle alone is early by different
  // amounts on the two channels.
  function automatic bit channel_level(input int channel, input real when);
    real nearest;
    real offset;
    real width;
    bit  level;

    if (channel == 1 && when < b_from) return 1'b0;
    level = fraction((when - start_time[channel]) / if_period) < 0.5;
    if (burst) begin
      width = channel == 0 ? 1.6 : 0.5;
      nearest = $floor((when - start_time[channel]) / (if_period / 2.0) + 0.5);
      offset = when - start_time[channel] - nearest * if_period / 2.0;
      if ((offset >= -width && offset < 0.15 - width) || (offset >= 0.45 * width && offset < width)) level = !level;
    end
    return level;
  endfunction

  // Line input: clk during a calibration, otherwise the comparator that
  // the swap connects to the line.
  function automatic bit line_level(input int line, input real when);
    int channel;

    if (control_at(2, when)) return fraction(when) < 0.5;
    if (zero_garbage(when)) return noise_bit(when, line);
    channel = line ^ int'(control_at(0, when));
    return channel_level(channel, when - line_delay[line]);
  endfunction

  // next true crossing of a channel after window_start, within the window
  function automatic bit crossing_between(input int channel, input real window_start, input real window_end);
    real half;
    real next;

    if (channel == 1 && window_end < b_from) return 1'b0;
    half = if_period / 2.0;
    next = start_time[channel] + ($floor((window_start - start_time[channel]) / half) + 1.0) * half;
    return next <= window_end;
  endfunction

  // A line holds one level over the window unless a control changed in it
  // or up to 2 cycles before it, or its channel crosses (with room for a
  // burst).
  function automatic bit line_quiet(input int line, input real window_start, input real window_end);
    int channel;
    real shifted_start;
    real shifted_end;

    for (int which = 0; which < 3; which++)
      if (control_changes[which] > 0 &&
          control_time[which][(control_changes[which] - 1) % HISTORY] > window_start - 2.1)
        return 1'b0;
    if (control_now[1] || control_now[2]) return 1'b0;
    channel = line ^ int'(control_now[0]);
    shifted_start = window_start - line_delay[line] - (burst ? 1.7 : 0.05);
    shifted_end = window_end - line_delay[line] + (burst ? 1.7 : 0.05);
    if (channel == 1 && b_from > shifted_start && b_from <= shifted_end) return 1'b0;
    return !crossing_between(channel, shifted_start, shifted_end);
  endfunction

  // Tap k at edge n shows a transition at time t once floor((n - t) F)
  // exceeds k, so it holds the line input of time n - (k + 1) / F. Even
  // taps are inverted. A bubble flips the tap just past each transition.
  function automatic logic [79:0] line_taps(input int line, input int edge_cycle);
    logic [79:0] levels;
    logic [78:0] marks;
    real newest;
    real oldest;

    newest = real'(edge_cycle) - 1.0 / taps_per_period[line];
    oldest = real'(edge_cycle) - real'(TAPS) / taps_per_period[line];
    if (line_quiet(line, oldest, newest))
      return {80{line_level(line, newest)}} ^ {40{2'b01}};
    for (int k = 0; k < TAPS; k++)
      levels[k] = line_level(line, real'(edge_cycle) - real'(k + 1) / taps_per_period[line]);
    if (bubbles) begin
      marks = levels[78:0] ^ levels[79:1];
      levels = levels ^ {marks[77:0], 2'b00};
    end
    return levels ^ {40{2'b01}};
  endfunction

  // run the clock
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // read the outputs 1 ns after each rising edge
  always @(posedge clk) begin
    int   edge_cycle;
    real  when;
    bit   swapped;
    bit   prepared;
    bit   hit;
    logic [17:0] last_phase;

    last_phase = phase;
    #1;
    edge_cycle = $rtoi($floor(cycles_now() + 0.5));
    cycle = edge_cycle;
    when = real'(edge_cycle) + 0.02;
    if (outputs_unknown()) unknown_outputs++;
    if (phase !== last_phase && phase_valid !== 1'b1 && rst_n === 1'b1) phase_changes++;

    // check where each operation lands
    swapped = swap !== control_now[0];
    prepared = cal === 1'b1 && !control_now[2];
    if (swapped || prepared) begin
      hit = crossing_between(0, when - 0.2, when + (swapped ? 2.2 : 7.2)) ||
            crossing_between(1, when - 0.2, when + (swapped ? 2.2 : 7.2));
      if (ops_to_skip > 0) begin
        ops_to_skip--;
      end else if (swapped) begin
        swaps_checked++;
        if (hit) swaps_on_crossing++;
      end else begin
        preps_checked++;
        if (hit) preps_on_crossing++;
      end
    end

    record_control(0, swap === 1'b1, when);
    record_control(1, zero === 1'b1, when);
    record_control(2, cal === 1'b1, when);

    if (phase_valid === 1'b1) begin
      if (results > 0 && result_cycle[results - 1] == edge_cycle - 1) long_valid++;
      results++;
      result_degrees.push_back(real'(phase) * LSB_DEGREES);
      result_cycle.push_back(edge_cycle);
      if (no_crossing === 1'b1) valid_while_silent++;
      $display("  result %0d at cycle %0d: %0.4f deg", results, edge_cycle, real'(phase) * LSB_DEGREES);
    end
  end

  // set up the taps for the next rising edge
  always @(negedge clk) begin
    int next_edge;

    #15;
    next_edge = $rtoi($floor(cycles_now() + 0.5));
    tap0 = line_taps(0, next_edge);
    tap1 = line_taps(1, next_edge);
  end

  // Tolerance for crossings that land on ever new taps. A timestamp is off
  // by 1.5/sqrt(12) taps rms (the quantisation, widened for the joins and
  // an F not refined yet). Each delay and each period takes two, and the
  // period error counts in full because a delay can be close to a whole
  // period. Five sigma of the mean, plus one LSB.
  function automatic real random_tolerance(input int average_log2);
    real taps_min;
    real stamp;
    real sigma;

    taps_min = taps_per_period[0] < taps_per_period[1] ? taps_per_period[0] : taps_per_period[1];
    stamp = 1.5 / ($sqrt(12.0) * taps_min);
    sigma = $sqrt(2.0 * stamp * stamp / real'(4 << average_log2) +
                  2.0 * stamp * stamp / real'(2 << average_log2));
    return 5.0 * sigma * 360.0 / if_period + LSB_DEGREES;
  endfunction

  // Tolerance for crossings that land on the same taps every period, where
  // averaging does not help. A timestamp is off by up to a tap at a join
  // and up to a tap more from an F that is off by one, and a delay takes
  // two timestamps.
  function automatic real fixed_tolerance();
    real taps_min;

    taps_min = taps_per_period[0] < taps_per_period[1] ? taps_per_period[0] : taps_per_period[1];
    return 4.0 / taps_min * 360.0 / if_period + LSB_DEGREES;
  endfunction

  // count each failed case once, however many of its checks fail
  task automatic fail_case(input string name, input string why);
    if (failed_cases.size() == 0 || failed_cases[failed_cases.size() - 1] != name) begin
      failures++;
      failed_cases.push_back(name);
    end
    $display("  %s: %s", name, why);
  endtask

  task automatic set_channels(input real period_cycles, input real phase_degrees, input real a_start);
    if_period = period_cycles;
    start_time[0] = a_start;
    start_time[1] = a_start + phase_degrees / 360.0 * period_cycles;
    b_from = -1.0e9;
    burst = 1'b0;
    bubbles = 1'b0;
  endtask

  task automatic clear_monitor();
    results = 0;
    result_degrees.delete();
    result_cycle.delete();
    unknown_outputs = 0;
    valid_while_silent = 0;
    long_valid = 0;
    phase_changes = 0;
    swaps_checked = 0;
    swaps_on_crossing = 0;
    preps_checked = 0;
    preps_on_crossing = 0;
  endtask

  // drop enable for a few cycles and raise it again
  task automatic restart(input int average_log2);
    @(posedge clk);
    #2;
    enable = 1'b0;
    repeat (3) @(posedge clk);
    #2;
    average = 3'(average_log2);
    clear_monitor();
    // skip the calibration at enable, which cannot wait for a gap
    ops_to_skip = 1;
    enable = 1'b1;
  endtask

  // the output rules that every case shares
  task automatic check_outputs(input string name, inout bit ok);
    if (unknown_outputs > 0 || long_valid > 0 || phase_changes > 0 || valid_while_silent > 0) begin
      ok = 1'b0;
      fail_case(name, $sformatf("%0d unknown outputs, %0d long phase_valid pulses, %0d phase changes between results, %0d results with no_crossing",
                                unknown_outputs, long_valid, phase_changes, valid_while_silent));
    end
  endtask

  // Wait for a number of results and check each one.
  task automatic run_case(input string name, input real expected_degrees, input int average_log2,
                          input int wanted, input real tolerance, input bit check_calibrations,
                          input real latency_periods);
    int  start_cycle;
    int  limit;
    real worst;
    real error;
    real latency;
    bit  ok;

    $display("%s: IF period %0.3f cycles, F %0.2f and %0.2f, average %0d, %0d results",
             name, if_period, taps_per_period[0], taps_per_period[1], average_log2, wanted);
    restart(average_log2);
    start_cycle = cycle;
    limit = $rtoi(if_period * real'(RESULT_PERIODS * (2 << average_log2) + 8)) * wanted;
    while (results < wanted && cycle - start_cycle < limit) @(posedge clk);
    #2;

    ok = 1'b1;
    worst = 0.0;
    for (int k = 0; k < results; k++) begin
      error = signed_degrees(result_degrees[k] - expected_degrees);
      if (magnitude(error) > magnitude(worst)) worst = error;
    end
    if (results < wanted) begin
      ok = 1'b0;
      fail_case(name, $sformatf("%0d of %0d results within %0d cycles", results, wanted, limit));
    end
    if (magnitude(worst) > tolerance) begin
      ok = 1'b0;
      fail_case(name, $sformatf("error %0.4f deg over %0.4f deg", worst, tolerance));
    end
    if (no_crossing !== 1'b0) begin
      ok = 1'b0;
      fail_case(name, "no_crossing high");
    end
    check_outputs(name, ok);
    if (swaps_on_crossing > 0 || (check_calibrations && preps_on_crossing > 0)) begin
      ok = 1'b0;
      fail_case(name, $sformatf("%0d of %0d swaps and %0d of %0d calibrations on a crossing",
                                swaps_on_crossing, swaps_checked, preps_on_crossing, preps_checked));
    end
    if (latency_periods > 0.0 && results > 0) begin
      latency = real'(result_cycle[0] - start_cycle) / if_period;
      $display("  first result %0.2f IF periods after enable", latency);
      if (latency > latency_periods) begin
        ok = 1'b0;
        fail_case(name, $sformatf("first result after %0.2f IF periods, over %0.1f", latency, latency_periods));
      end
    end
    $display("%s: measured %0.4f deg (worst of %0d), expected %0.4f deg, tolerance %0.4f deg: %s",
             name, results > 0 ? circle_degrees(expected_degrees + worst) : 0.0, results,
             circle_degrees(expected_degrees), tolerance, ok ? "PASS" : "FAIL");
  endtask

  task automatic phase_case(input string name, input real period_cycles, input real degrees,
                            input int average_log2, input int wanted);
    set_channels(period_cycles, degrees, 7.31);
    run_case(name, degrees, average_log2, wanted, random_tolerance(average_log2), 1'b1, 0.0);
  endtask

  // The lines share floor(F), so only the refinement tells them apart.
  task automatic refinement_case();
    string name;
    real   learned [2];
    bit    ok;

    name = "lines at 33.4 and 33.6";
    taps_per_period = '{33.4, 33.6};
    set_channels(FAST_PERIOD, 123.4, 3.77);
    run_case(name, 123.4, 6, 2, random_tolerance(6), 1'b1, 0.0);
    learned[0] = real'(dut.line0.taps_per_period) / 65536.0;
    learned[1] = real'(dut.line1.taps_per_period) / 65536.0;
    ok = magnitude(learned[0] - 33.4) < 0.1 && magnitude(learned[1] - 33.6) < 0.1;
    if (!ok) fail_case(name, "taps per period not told apart");
    $display("%s: taps per period %0.3f and %0.3f, expected 33.4 and 33.6 within 0.1: %s",
             name, learned[0], learned[1], ok ? "PASS" : "FAIL");
    taps_per_period = '{47.3, 52.8};
  endtask

  // a crosses exactly on clock edges, and b where line 1 (0.13 cycles
  // slow) sees it 0.1 cycles after one, on the same taps every period. The
  // lines lie at both ends of the F range, so a timestamp taken with the
  // other line's F is off by up to half a cycle.
  task automatic edge_case();
    taps_per_period = '{34.2, 71.3};
    set_channels(80.0, 43.965, 11.0);
    run_case("crossing on a clock edge", 43.965, 2, 2, fixed_tolerance(), 1'b1, 0.0);
    taps_per_period = '{47.3, 52.8};
  endtask

  // At F near 34 the last toggle of a burst is still on the line one word
  // after the window closes, and must not count again.
  task automatic burst_case();
    taps_per_period = '{34.6, 35.9};
    set_channels(FAST_PERIOD, 200.0, 5.5);
    burst = 1'b1;
    run_case("noise burst at every crossing", 200.0, 2, 2, random_tolerance(2), 1'b1, 0.0);
    taps_per_period = '{47.3, 52.8};
  endtask

  // A bubble moves every transition of a line by the same tap, which the
  // swap cancels, so the tolerance stays that of clean taps.
  task automatic bubble_case();
    set_channels(FAST_PERIOD, 310.0, 9.9);
    bubbles = 1'b1;
    run_case("bubble next to every transition", 310.0, 2, 2, random_tolerance(2), 1'b1, 0.0);
  endtask

  // At 1 MHz both gaps are a quarter period (5 cycles) at 90 deg. Every
  // swap is placed next to a crossing, and the calibration stays at the
  // start of the result because it does not fit.
  task automatic near_crossing_case();
    set_channels(20.0, 90.0, 2.6);
    run_case("swap and calibration near a crossing", 90.0, 0, 3, fixed_tolerance(), 1'b0, 5.5);
    $display("  %0d of %0d swaps and %0d of %0d calibrations on a crossing",
             swaps_on_crossing, swaps_checked, preps_on_crossing, preps_checked);
  endtask

  task automatic latency_case();
    set_channels(80.0, 150.0, 9.4);
    run_case("first result at 250 kHz", 150.0, 0, 1, fixed_tolerance(), 1'b1, 5.5);
  endtask

  // b is silent for the first 1200 cycles
  task automatic missing_case();
    string name;
    int    start_cycle;
    int    rise_cycle;
    int    fall_cycle;
    bit    ok;

    name = "b missing";
    $display("%s: IF period %0.3f cycles, b silent for 1200 cycles", name, FAST_PERIOD);
    set_channels(FAST_PERIOD, 60.0, 4.2);
    b_from = start_time[1] + if_period * ($floor((real'(cycle) + 1200.0 - start_time[1]) / if_period) + 0.5) + 1.0;
    restart(1);
    start_cycle = cycle;
    rise_cycle = -1;
    fall_cycle = -1;
    while (cycle - start_cycle < 1200 + 200 * 81 && results < 1) begin
      @(posedge clk);
      #2;
      if (no_crossing === 1'b1 && rise_cycle < 0) rise_cycle = cycle;
      if (no_crossing === 1'b0 && rise_cycle >= 0 && fall_cycle < 0) fall_cycle = cycle;
    end

    ok = 1'b1;
    if (rise_cycle < 0 || rise_cycle - start_cycle > 3 * 81) begin
      ok = 1'b0;
      fail_case(name, $sformatf("no_crossing rose %0d cycles after enable, over 3 periods", rise_cycle - start_cycle));
    end
    if (result_cycle.size() > 0 && result_cycle[0] < $rtoi(b_from)) begin
      ok = 1'b0;
      fail_case(name, "phase_valid while b was silent");
    end
    if (fall_cycle < $rtoi(b_from) || fall_cycle > $rtoi(b_from) + 81) begin
      ok = 1'b0;
      fail_case(name, $sformatf("no_crossing fell at cycle %0d, b started at %0d", fall_cycle, $rtoi(b_from)));
    end
    if (results < 1 || magnitude(signed_degrees(result_degrees[0] - 60.0)) > random_tolerance(1)) begin
      ok = 1'b0;
      fail_case(name, "no right result after b started");
    end
    check_outputs(name, ok);
    $display("%s: no_crossing %0d cycles after enable, fell %0d cycles after b started; measured %0.4f deg, expected 60.0000 deg, tolerance %0.4f deg: %s",
             name, rise_cycle - start_cycle, fall_cycle - $rtoi(b_from), results > 0 ? result_degrees[0] : 0.0,
             random_tolerance(1), ok ? "PASS" : "FAIL");
  endtask

  // reset 300 cycles into the first result, then two results
  task automatic reset_case();
    string name;
    int    start_cycle;
    int    bad_reads;
    bit    ok;

    name = "reset in a result";
    $display("%s: IF period %0.3f cycles, rst_n low 300 cycles after enable", name, FAST_PERIOD);
    set_channels(FAST_PERIOD, 300.0, 6.1);
    restart(2);
    repeat (300) @(posedge clk);
    #13;
    rst_n = 1'b0;
    #0.001;
    bad_reads = 0;
    if (outputs_unknown() || {swap, zero, cal, phase_valid, no_crossing} !== 5'b0 || phase !== '0) bad_reads++;
    repeat (3) @(posedge clk);
    #7;
    if ({swap, zero, cal, phase_valid, no_crossing} !== 5'b0 || phase !== '0) bad_reads++;
    rst_n = 1'b1;
    clear_monitor();
    start_cycle = cycle;
    while (results < 2 && cycle - start_cycle < 80 * 200) @(posedge clk);
    #2;

    ok = bad_reads == 0 && results == 2;
    for (int k = 0; k < results; k++)
      if (magnitude(signed_degrees(result_degrees[k] - 300.0)) > random_tolerance(2)) ok = 1'b0;
    if (!ok) fail_case(name, $sformatf("%0d bad reads in the reset, %0d results", bad_reads, results));
    check_outputs(name, ok);
    $display("%s: outputs low 1 ps into the reset; measured %0.4f deg after it, expected 300.0000 deg, tolerance %0.4f deg: %s",
             name, results > 0 ? result_degrees[results - 1] : 0.0, random_tolerance(2), ok ? "PASS" : "FAIL");
  endtask

  initial begin
    bit time_zero_ok;

    $display("snotrack_phase bench: clock %0.0f ns, line 1 slower by %0.2f cycles", PERIOD_NS, LINE1_DELAY);

    // outputs known with rst_n low from time zero
    #0.001;
    time_zero_ok = !outputs_unknown() && {swap, zero, cal, phase_valid, no_crossing} === 5'b0;
    #(5.0 * PERIOD_NS);
    rst_n = 1'b1;
    $display("outputs at time zero with rst_n low: %s", time_zero_ok ? "PASS" : "FAIL");
    if (!time_zero_ok) begin
      failures++;
      failed_cases.push_back("outputs at time zero");
    end

    phase_case("phase 0", FAST_PERIOD, 0.0, 3, 2);
    phase_case("phase 90", FAST_PERIOD, 90.0, 3, 2);
    phase_case("phase 180", FAST_PERIOD, 180.0, 3, 2);
    phase_case("phase 270", FAST_PERIOD, 270.0, 3, 2);
    phase_case("phase +0.01", SLOW_PERIOD, 0.01, 2, 1);
    phase_case("phase -0.01", SLOW_PERIOD, 359.99, 2, 1);
    refinement_case();
    edge_case();
    burst_case();
    bubble_case();
    missing_case();
    near_crossing_case();
    latency_case();
    reset_case();

    if (failures == 0) $display("failed cases: none");
    else $display("failed cases:");
    foreach (failed_cases[k]) $display("  %s", failed_cases[k]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
