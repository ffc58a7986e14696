// Coarse-fine phase detector logic

`timescale 1ns/1ps

module snotrack_phase #(
  parameter int WINDOW_CYCLES = 4,
  parameter int MAX_PERIOD_CYCLES = 4000,  // 5 kHz IF
  parameter int ZERO_CYCLES = 2,
  parameter int CAL_CYCLES = 4,
  parameter int GUARD_CYCLES = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [2:0]  average,
  input  logic [79:0] tap0,
  input  logic [79:0] tap1,
  output logic        swap,
  output logic        zero,
  output logic        cal,
  output logic [17:0] phase,
  output logic        phase_valid,
  output logic        no_crossing
);

  // The offset store runs inside the calibration. The clock pulses need 3
  // cycles after cal falls to leave the 80 taps of the slowest line.
  localparam int PREP_CYCLES = CAL_CYCLES + 3;
  localparam int SWAP_CYCLES = 2;
  localparam logic [79:0] EVEN_TAPS = {40{2'b01}};

  typedef enum logic [2:0] {
    IDLE,
    PREPARE,
    FIRST,
    SWAPPING,
    SECOND,
    SILENT
  } stage_t;

  logic clear_n;

  // Drive the asynchronous clear from always_comb, which runs at time zero
  // after the registers' processes have started, so a reset held low from
  // time zero still clears them.
  always_comb clear_n = rst_n;

  logic        active;
  logic        started;
  logic        lines_ready;
  logic [15:0] count;
  logic [79:0] word0;
  logic [79:0] word1;
  logic        swap_q;
  logic        zero_q;
  logic        cal_q;
  logic        swap_word;
  logic        epoch;
  logic        epoch_word;
  stage_t      stage;

  // tap latches and coarse counter
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= '0;
      word0 <= '0;
      word1 <= '0;
      swap_word <= 1'b0;
      epoch_word <= 1'b0;
    end else begin
      count <= count + 1'b1;
      word0 <= tap0 ^ EVEN_TAPS;
      word1 <= tap1 ^ EVEN_TAPS;
      swap_word <= swap_q;
      epoch_word <= epoch;
    end
  end

  // operation state
  logic        op_busy;
  logic        op_swap;
  logic [3:0]  op_age;
  logic [3:0]  op_length;
  logic        op_pending;
  logic        op_pending_swap;
  logic        op_at_once;
  logic        op_scheduled;
  logic [15:0] op_at;
  logic [16:0] op_wait;
  logic        start_op;
  logic        blank;
  logic        join_blank;
  logic        calibrate;

  // blanked words
  always @* begin
    blank = !lines_ready || (op_busy && op_age >= 4'd1 && op_age <= op_length);
    join_blank = op_busy && op_age == op_length + 4'd1;
    calibrate = op_busy && !op_swap && op_age == 4'(CAL_CYCLES);
  end

  // delay lines
  logic        opening0, opening1;
  logic        crossing0, crossing1;
  logic        rising0, rising1;
  logic        channel0, channel1;
  logic        crossing_epoch0, crossing_epoch1;
  logic [31:0] time0, time1;

  snotrack_phase_line #(.WINDOW_CYCLES(WINDOW_CYCLES)) line0 (
    .clk(clk),
    .clear_n(clear_n),
    .restart(!active),
    .word(word0),
    .count(count),
    .blank(blank),
    .join_blank(join_blank),
    .calibrate(calibrate),
    .channel(swap_word),
    .epoch(epoch_word),
    .opening(opening0),
    .crossing(crossing0),
    .crossing_rising(rising0),
    .crossing_channel(channel0),
    .crossing_epoch(crossing_epoch0),
    .crossing_time(time0)
  );

  snotrack_phase_line #(.WINDOW_CYCLES(WINDOW_CYCLES)) line1 (
    .clk(clk),
    .clear_n(clear_n),
    .restart(!active),
    .word(word1),
    .count(count),
    .blank(blank),
    .join_blank(join_blank),
    .calibrate(calibrate),
    .channel(!swap_word),
    .epoch(epoch_word),
    .opening(opening1),
    .crossing(crossing1),
    .crossing_rising(rising1),
    .crossing_channel(channel1),
    .crossing_epoch(crossing_epoch1),
    .crossing_time(time1)
  );

  // crossings by channel
  logic        a_valid, b_valid;
  logic        a_rising, b_rising;
  logic        a_fresh, b_fresh;
  logic [31:0] a_time, b_time;

  always @* begin
    a_valid = (crossing0 && !channel0) || (crossing1 && !channel1);
    b_valid = (crossing0 && channel0) || (crossing1 && channel1);
    if (crossing0 && !channel0) begin
      a_rising = rising0;
      a_time = time0;
      a_fresh = crossing_epoch0 == epoch;
    end else begin
      a_rising = rising1;
      a_time = time1;
      a_fresh = crossing_epoch1 == epoch;
    end
    if (crossing0 && channel0) begin
      b_rising = rising0;
      b_time = time0;
      b_fresh = crossing_epoch0 == epoch;
    end else begin
      b_rising = rising1;
      b_time = time1;
      b_fresh = crossing_epoch1 == epoch;
    end
  end

  // period of a and crossing history
  logic [31:0] period;
  logic        period_valid;
  logic        period_full;
  logic [1:0]  tracker_valid;
  logic [31:0] tracker_time [2];
  logic [31:0] last_crossing [2];
  logic [31:0] previous_crossing [2];
  logic [1:0]  history [2];
  logic [31:0] pair;
  logic [31:0] half;
  logic        pair_ok;
  logic        pair_sane;
  logic        half_ok;

  always @* begin
    logic [31:0] pair_error;

    pair = a_time - tracker_time[a_rising];
    half = a_time - tracker_time[!a_rising];
    pair_error = $signed(pair - period) < 0 ? period - pair : pair - period;
    pair_ok = a_valid && a_fresh && tracker_valid[a_rising];
    pair_sane = pair_ok && (!period_full || pair_error < (period >> 2));
    half_ok = a_valid && a_fresh && tracker_valid[!a_rising] && !period_full;
  end

  // next crossing of one channel after a crossing of the other
  function automatic logic [31:0] next_after(input logic [31:0] from, input logic [31:0] last,
                                             input logic [31:0] previous, input logic [31:0] cycle);
    return $signed(last - from) > 0 ? last : previous + cycle;
  endfunction

  logic        history_ready;
  logic        prep_fits;
  logic        swap_fits;

  // check that the longest gap can hold each operation
  always @* begin
    logic [31:0] gap_after_a;
    logic [31:0] gap_after_b;
    logic [31:0] longest_gap;

    history_ready = period_valid && history[0] == 2'd2 && history[1] == 2'd2;
    gap_after_a = next_after(last_crossing[0], last_crossing[1], previous_crossing[1], period) - last_crossing[0];
    gap_after_b = next_after(last_crossing[1], last_crossing[0], previous_crossing[0], period) - last_crossing[1];
    longest_gap = $signed(gap_after_a - gap_after_b) > 0 ? gap_after_a : gap_after_b;
    prep_fits = history_ready && $signed(longest_gap) >= $signed(32'(PREP_CYCLES + GUARD_CYCLES + 2) << 16);
    swap_fits = history_ready && $signed(longest_gap) >= $signed(32'(SWAP_CYCLES + GUARD_CYCLES + 2) << 16);
  end

  // Place an operation after a crossing that opens on a line, if that
  // crossing starts the longer gap and the operation ends a guard before
  // the next crossing of the other channel. The crossing is taken to be
  // as early as it can be, one cycle before its word. The operation waits
  // for the noise window when there is room.
  function automatic logic [16:0] placement(input logic ready, input logic [15:0] word_count,
                                            input logic [3:0] length, input logic [31:0] own_last,
                                            input logic [31:0] other_last, input logic [31:0] other_previous,
                                            input logic [31:0] cycle);
    logic [31:0] predicted;
    logic [31:0] gap_own;
    logic [31:0] gap_other;
    logic [15:0] latest;
    logic [15:0] preferred;

    // The other channel's last crossing can still be in its window and
    // missing from the history, so step one crossing on if the first
    // prediction has passed.
    predicted = other_previous + cycle;
    gap_own = predicted - {word_count - 16'd1, 16'd0};
    if ($signed(gap_own) <= 0) begin
      predicted = other_last + cycle;
      gap_own = predicted - {word_count - 16'd1, 16'd0};
    end
    gap_other = own_last + cycle - predicted;
    latest = 16'((predicted - 32'(GUARD_CYCLES << 16)) >> 16) - 16'(length);
    preferred = word_count + 16'(WINDOW_CYCLES);
    if (!ready || $signed(gap_own) <= 0 || $signed(gap_own - gap_other) < 0 ||
        $signed(latest - word_count - 16'd1) < 0)
      return '0;
    return {1'b1, $signed(latest - preferred) < 0 ? latest : preferred};
  endfunction

  logic        place_later;
  logic [15:0] place_at;

  // start an operation
  always @* begin
    logic [3:0]  length;
    logic [16:0] choice;
    logic        place_now;

    length = op_pending_swap ? 4'(SWAP_CYCLES) : 4'(PREP_CYCLES);
    choice = '0;
    if (opening0)
      choice = placement(history_ready, count, length, last_crossing[swap_word],
                         last_crossing[!swap_word], previous_crossing[!swap_word], period);
    if (!choice[16] && opening1)
      choice = placement(history_ready, count, length, last_crossing[!swap_word],
                         last_crossing[swap_word], previous_crossing[swap_word], period);
    place_now = op_pending && !op_scheduled && choice[16] && choice[15:0] == count + 16'd1;
    place_later = op_pending && !op_scheduled && choice[16] && choice[15:0] != count + 16'd1;
    place_at = choice[15:0];

    start_op = op_pending && !op_busy &&
               (op_at_once || place_now || (op_scheduled && op_at == count + 16'd1) ||
                op_wait > {period[31:16], 1'b0} + 17'd8);
  end

  // measurement state
  logic [6:0]  need;
  logic [2:0]  average_q;
  logic [6:0]  measured [2];
  logic [6:0]  pairs;
  logic [1:0]  pending_valid;
  logic [31:0] pending_time [2];
  logic        reference_valid;
  logic [31:0] reference;
  logic [39:0] delay_sum;
  logic [39:0] period_sum;
  logic signed [9:0] wraps;
  logic        match;
  logic        match_new;
  logic [31:0] delay;
  logic signed [1:0] wrap;
  logic        measuring;
  logic        stage_done;

  always @* begin
    logic [31:0] difference;
    logic        match_old;

    need = 7'd1 << average_q;
    measuring = stage == FIRST || stage == SECOND;

    // pair b with the latest a crossing of its direction before it
    match_new = a_valid && a_fresh && a_rising == b_rising && $signed(b_time - a_time) >= 0;
    match_old = pending_valid[b_rising] && $signed(b_time - pending_time[b_rising]) >= 0;
    delay = b_time - (match_new ? a_time : pending_time[b_rising]);
    match = measuring && b_valid && b_fresh && (match_new || match_old) &&
            measured[b_rising] < need && (!period_full || delay < period + (period >> 2));

    // unwrap against the first delay of the result
    difference = delay - reference;
    wrap = 2'sd0;
    if (reference_valid && period_valid && $signed(difference) > $signed(period >> 1)) wrap = 2'sd1;
    if (reference_valid && period_valid && $signed(difference) < -$signed(period >> 1)) wrap = -2'sd1;

    stage_done = measuring && measured[0] >= need && measured[1] >= need && pairs >= need;
  end

  // missing crossings
  logic [15:0] silent [2];
  logic [1:0]  seen;
  logic        no_crossing_q;
  logic        too_quiet;

  always @* begin
    logic [16:0] limit;

    limit = period_valid ? {period[31:16], 1'b0} : 17'(2 * MAX_PERIOD_CYCLES);
    too_quiet = {1'b0, silent[0]} > limit || {1'b0, silent[1]} > limit;
  end

  // division and result
  logic        divide_start;
  logic        divide_done;
  logic [19:0] quotient;
  logic signed [9:0] wraps_q;
  logic [2:0]  average_divided;
  logic [17:0] phase_q;
  logic        phase_valid_q;
  logic [17:0] result;

  // A result holds twice as many delays as periods, so the quotient
  // delay_sum * 2^18 / period_sum carries 19 fraction bits for the rounding.
  snotrack_phase_divider #(.WIDTH(40), .QUOTIENT_WIDTH(20)) divider (
    .clk(clk),
    .clear_n(clear_n),
    .start(divide_start),
    .remainder_start({2'b00, delay_sum[39:2]}),
    .low({delay_sum[1:0], 18'd0}),
    .divisor(period_sum),
    .done(divide_done),
    .quotient(quotient)
  );

  // round, then take off the whole cycles of the unwrap
  always @* begin
    logic [18:0] rounded;
    logic [17:0] correction;

    rounded = 19'((21'(quotient) + 21'd1) >> 1);
    correction = 18'($signed(wraps_q)) << (5'd16 - 5'(average_divided));
    result = rounded[17:0] - correction;
  end

  // control
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      active <= 1'b0;
      started <= 1'b0;
      lines_ready <= 1'b0;
      stage <= IDLE;
      swap_q <= 1'b0;
      zero_q <= 1'b0;
      cal_q <= 1'b0;
      epoch <= 1'b0;
      op_busy <= 1'b0;
      op_swap <= 1'b0;
      op_age <= '0;
      op_length <= '0;
      op_pending <= 1'b0;
      op_pending_swap <= 1'b0;
      op_at_once <= 1'b0;
      op_scheduled <= 1'b0;
      op_at <= '0;
      op_wait <= '0;
      period <= '0;
      period_valid <= 1'b0;
      period_full <= 1'b0;
      tracker_valid <= '0;
      for (int i = 0; i < 2; i++) begin
        tracker_time[i] <= '0;
        last_crossing[i] <= '0;
        previous_crossing[i] <= '0;
        history[i] <= '0;
        measured[i] <= '0;
        pending_time[i] <= '0;
        silent[i] <= '0;
      end
      average_q <= '0;
      pairs <= '0;
      pending_valid <= '0;
      reference_valid <= 1'b0;
      reference <= '0;
      delay_sum <= '0;
      period_sum <= '0;
      wraps <= '0;
      seen <= '0;
      no_crossing_q <= 1'b0;
      divide_start <= 1'b0;
      wraps_q <= '0;
      average_divided <= '0;
      phase_q <= '0;
      phase_valid_q <= 1'b0;
    end else if (!active) begin
      // wait for enable, holding the last result
      active <= enable;
      started <= 1'b0;
      lines_ready <= 1'b0;
      stage <= IDLE;
      swap_q <= 1'b0;
      zero_q <= 1'b0;
      cal_q <= 1'b0;
      op_busy <= 1'b0;
      op_pending <= 1'b0;
      op_scheduled <= 1'b0;
      period_valid <= 1'b0;
      period_full <= 1'b0;
      tracker_valid <= '0;
      history[0] <= '0;
      history[1] <= '0;
      silent[0] <= '0;
      silent[1] <= '0;
      no_crossing_q <= 1'b0;
      divide_start <= 1'b0;
      phase_valid_q <= 1'b0;
    end else begin
      active <= enable;
      divide_start <= 1'b0;
      phase_valid_q <= 1'b0;

      // store the offset and calibrate at once after enable
      if (!started) begin
        started <= 1'b1;
        stage <= PREPARE;
        op_pending <= 1'b1;
        op_pending_swap <= 1'b0;
        op_at_once <= 1'b1;
        op_wait <= '0;
      end

      // run the operation
      if (start_op) begin
        op_busy <= 1'b1;
        op_swap <= op_pending_swap;
        op_age <= '0;
        op_length <= op_pending_swap ? 4'(SWAP_CYCLES) : 4'(PREP_CYCLES);
        op_pending <= 1'b0;
        op_scheduled <= 1'b0;
        op_at_once <= 1'b0;
        epoch <= !epoch;
        if (op_pending_swap) begin
          swap_q <= !swap_q;
        end else begin
          zero_q <= 1'b1;
          cal_q <= 1'b1;
        end
      end else if (op_busy) begin
        op_age <= op_age + 1'b1;
        zero_q <= !op_swap && op_age + 4'd1 < 4'(ZERO_CYCLES);
        cal_q <= !op_swap && op_age + 4'd1 < 4'(CAL_CYCLES);
        if (op_age == op_length + 4'd1) begin
          op_busy <= 1'b0;
          lines_ready <= 1'b1;
        end
      end

      // wait for a long gap
      if (op_pending && !start_op) begin
        op_wait <= op_wait + 1'b1;
        if (place_later) begin
          op_scheduled <= 1'b1;
          op_at <= place_at;
        end
      end

      // keep the last two crossings of each channel
      if (a_valid) begin
        previous_crossing[0] <= last_crossing[0];
        last_crossing[0] <= a_time;
        if (history[0] != 2'd2) history[0] <= history[0] + 1'b1;
      end
      if (b_valid) begin
        previous_crossing[1] <= last_crossing[1];
        last_crossing[1] <= b_time;
        if (history[1] != 2'd2) history[1] <= history[1] + 1'b1;
      end

      // count the cycles since each channel crossed
      silent[0] <= a_valid ? 16'd0 : (&silent[0] ? silent[0] : silent[0] + 1'b1);
      silent[1] <= b_valid ? 16'd0 : (&silent[1] ? silent[1] : silent[1] + 1'b1);

      // Track the period of a. Before a whole period is seen, twice the
      // last half period will do for the unwrap and the timeouts.
      if (pair_ok) begin
        period <= pair;
        period_valid <= 1'b1;
        period_full <= 1'b1;
      end else if (half_ok) begin
        period <= half << 1;
        period_valid <= 1'b1;
      end
      if (a_valid && a_fresh) begin
        tracker_valid[a_rising] <= 1'b1;
        tracker_time[a_rising] <= a_time;
      end

      // collect periods and delays
      if (measuring && pair_sane && pairs < need) begin
        period_sum <= period_sum + 40'(pair);
        pairs <= pairs + 1'b1;
      end
      if (measuring && a_valid && a_fresh) begin
        pending_valid[a_rising] <= 1'b1;
        pending_time[a_rising] <= a_time;
      end
      if (match) begin
        delay_sum <= delay_sum + 40'(delay);
        wraps <= wraps + 10'(wrap);
        measured[b_rising] <= measured[b_rising] + 1'b1;
        if (!reference_valid) begin
          reference <= delay;
          reference_valid <= 1'b1;
        end
        if (!(a_valid && a_fresh && a_rising == b_rising && !match_new))
          pending_valid[b_rising] <= 1'b0;
      end

      // finish a swap state
      if (stage_done && stage == FIRST) begin
        stage <= SWAPPING;
        op_pending <= 1'b1;
        op_pending_swap <= 1'b1;
        op_at_once <= !swap_fits;
        op_wait <= '0;
      end
      if (stage_done && stage == SECOND) begin
        stage <= PREPARE;
        divide_start <= 1'b1;
        wraps_q <= wraps;
        average_divided <= average_q;
        op_pending <= 1'b1;
        op_pending_swap <= 1'b0;
        op_at_once <= !prep_fits;
        op_wait <= '0;
      end

      // start a swap state
      if (start_op) begin
        tracker_valid <= '0;
        pending_valid <= '0;
        measured[0] <= '0;
        measured[1] <= '0;
        pairs <= '0;
        if (stage == PREPARE) begin
          stage <= FIRST;
          average_q <= average > 3'd6 ? 3'd6 : average;
          reference_valid <= 1'b0;
          delay_sum <= '0;
          period_sum <= '0;
          wraps <= '0;
        end else if (stage == SWAPPING) begin
          stage <= SECOND;
        end
      end

      // stop while a channel is silent
      if (stage != SILENT && started && too_quiet) begin
        stage <= SILENT;
        no_crossing_q <= 1'b1;
        seen <= '0;
        op_pending <= 1'b0;
        op_scheduled <= 1'b0;
        divide_start <= 1'b0;
      end
      if (stage == SILENT) begin
        seen <= seen | {b_valid, a_valid};
        if ((seen | {b_valid, a_valid}) == 2'b11) begin
          stage <= PREPARE;
          no_crossing_q <= 1'b0;
          op_pending <= 1'b1;
          op_pending_swap <= 1'b0;
          op_at_once <= !prep_fits;
          op_wait <= '0;
        end
      end

      // publish the result
      if (divide_done && !no_crossing_q) begin
        phase_q <= result;
        phase_valid_q <= 1'b1;
      end
    end
  end

  // Gate the outputs with clear_n as well, so they are known from the
  // first instant of a reset.
  assign swap = swap_q & clear_n;
  assign zero = zero_q & clear_n;
  assign cal = cal_q & clear_n;
  assign phase = phase_q & {18{clear_n}};
  assign phase_valid = phase_valid_q & clear_n;
  assign no_crossing = no_crossing_q & clear_n;

endmodule


// Delay line transitions and crossings

module snotrack_phase_line #(
  parameter int WINDOW_CYCLES = 4
) (
  input  logic        clk,
  input  logic        clear_n,
  input  logic        restart,
  input  logic [79:0] word,
  input  logic [15:0] count,
  input  logic        blank,
  input  logic        join_blank,
  input  logic        calibrate,
  input  logic        channel,
  input  logic        epoch,
  output logic        opening,
  output logic        crossing,
  output logic        crossing_rising,
  output logic        crossing_channel,
  output logic        crossing_epoch,
  output logic [31:0] crossing_time
);

  localparam int CAL_FIRST_TAP = 4;
  localparam logic [22:0] HALF_TAP = 23'h0_8000;

  logic [79:0] filtered;
  logic [79:0] stream;
  logic [78:0] edges;
  logic        previous_bit;
  logic [6:0]  segment;
  logic        any;
  logic [6:0]  oldest;
  logic [6:0]  newest;
  logic        single;

  // taps per period in 7.16, and its reciprocal in units of 2^-24
  logic [22:0] taps_per_period;
  logic        estimate_valid;
  logic [7:0]  estimate_count;
  logic [23:0] reciprocal;

  // Find the lowest and the highest set bit by halving, which costs the
  // simulator far less than a loop over every tap.
  function automatic logic [6:0] lowest_set(input logic [78:0] bits);
    logic [127:0] rest;
    logic [6:0]   position;

    rest = {49'd0, bits};
    position = '0;
    for (int level = 6; level >= 0; level--) begin
      if ((rest & ((128'd1 << (1 << level)) - 128'd1)) == '0) begin
        position[level] = 1'b1;
        rest = rest >> (1 << level);
      end
    end
    return position;
  endfunction

  function automatic logic [6:0] highest_set(input logic [78:0] bits);
    logic [127:0] rest;
    logic [6:0]   position;

    rest = {49'd0, bits};
    position = '0;
    for (int level = 6; level >= 0; level--) begin
      if ((rest >> (1 << level)) != '0) begin
        position[level] = 1'b1;
        rest = rest >> (1 << level);
      end
    end
    return position;
  endfunction

  // remove single bubbles
  always @* begin
    filtered = ({word[79], word[79:1]} & word) | (word & {word[78:0], word[0]}) |
               ({word[79], word[79:1]} & {word[78:0], word[0]});
  end

  // Keep the taps that no earlier word has seen, then join them to the
  // first tap of the previous word. The taps past the segment show the
  // same transitions one period later.
  always @* begin
    logic [79:0] own;

    segment = taps_per_period[22:16];
    if (segment < 7'd2) segment = 7'd2;
    if (segment > 7'd79) segment = 7'd79;
    own = (80'd1 << segment) - 80'd1;
    stream = (filtered & own) | ({80{previous_bit}} & ~own);
    edges = (stream[78:0] ^ stream[79:1]) & {79{!blank}};
    if (join_blank) edges = edges & ~(79'd1 << (segment - 7'd1));
  end

  // oldest and newest transition
  always @* begin
    any = |edges;
    single = any && (edges & (edges - 79'd1)) == '0;
    oldest = highest_set(edges);
    newest = lowest_set(edges);
  end

  // Give a transition its distance from the latch in half taps. The one
  // at the join lies between the last tap of the segment and the first
  // tap of the previous word, so it sits half a cycle plus half of
  // (segment + 1) taps back.
  function automatic logic [8:0] half_taps(input logic [6:0] position, input logic [6:0] length);
    return position == length - 7'd1 ? 9'(length) + 9'd1 : {1'b0, position, 1'b0} + 9'd3;
  endfunction

  logic        open;
  logic [3:0]  left;
  logic [15:0] first_count;
  logic [8:0]  first_half_taps;
  logic        first_join;
  logic [15:0] last_count;
  logic [8:0]  last_half_taps;
  logic        last_join;
  logic        level_before;
  logic        level_after;
  logic        event_channel;
  logic        event_epoch;
  logic        end_level;
  logic [31:0] midpoint;

  assign opening = any && !open;

  // midpoint of the first and the last transition
  always @* begin
    logic [15:0] end_count;
    logic [8:0]  end_half_taps;
    logic        end_join;
    logic [32:0] product;
    logic [31:0] base;

    end_count = any ? count : last_count;
    end_half_taps = any ? half_taps(newest, segment) : last_half_taps;
    end_join = any ? newest == segment - 7'd1 : last_join;
    end_level = any ? stream[0] : level_after;
    product = 33'(first_half_taps + end_half_taps) * 33'(reciprocal);
    base = {first_count, 16'd0} + {1'b0, 16'(end_count - first_count), 15'd0};
    midpoint = base - {16'd0, 2'(first_join) + 2'(end_join), 14'd0} - 32'((product + 33'd512) >> 10);
  end

  // Refine F from a lone transition that is still on the line one word
  // later. It moves by floor(F) or ceil(F) taps, as often as F's fraction
  // says, so the moves are averaged.
  logic        reference_valid;
  logic [6:0]  reference_position;
  logic        reference_level;
  logic        difference_valid;
  logic [6:0]  difference;

  always @* begin
    logic [79:0] shifted;
    logic [6:0]  passed;

    shifted = filtered >> (reference_position + segment - 7'd3);
    passed = ~(shifted[6:0] ^ {7{reference_level}});
    difference_valid = reference_valid && !blank && passed[0] && !passed[6] && (passed & (passed + 7'd1)) == '0;
    difference = segment - 7'd3 + 7'(passed[0]) + 7'(passed[1]) + 7'(passed[2]) + 7'(passed[3]) +
                 7'(passed[4]) + 7'(passed[5]);
  end

  // The rising clock edge launched one period back is the first place,
  // from tap CAL_FIRST_TAP on, where a high tap is followed by a low one.
  logic       cal_found;
  logic [6:0] cal_taps;

  always @* begin
    logic [78:0] falls;

    falls = filtered[78:0] & ~filtered[79:1] & ~((79'd1 << (CAL_FIRST_TAP - 1)) - 79'd1);
    cal_found = falls != '0;
    cal_taps = lowest_set(falls) + 7'd1;
  end

  // Start from the calibration plus half a tap. The gain falls from 1/8 to
  // 1/256 over the first 128 moves, close to a running mean.
  logic [22:0] anchor;
  logic [22:0] anchor_error;
  logic [22:0] estimate_next;

  always @* begin
    logic [3:0]         gain_shift;
    logic signed [24:0] step;

    anchor = {cal_taps, 16'd0} + HALF_TAP;
    anchor_error = anchor > taps_per_period ? anchor - taps_per_period : taps_per_period - anchor;
    gain_shift = 4'd3 + 4'(estimate_count >= 8'd8) + 4'(estimate_count >= 8'd16) +
                 4'(estimate_count >= 8'd32) + 4'(estimate_count >= 8'd64) + 4'(estimate_count >= 8'd128);
    step = $signed({2'b00, difference, 16'd0}) - $signed({2'b00, taps_per_period});
    step = (step + (25'sd1 <<< (gain_shift - 4'd1))) >>> gain_shift;
    estimate_next = 23'($signed({2'b00, taps_per_period}) + step);
  end

  logic        reciprocal_start;
  logic        reciprocal_done;
  logic [23:0] reciprocal_next;

  // 2^40 / taps_per_period
  snotrack_phase_divider #(.WIDTH(23), .QUOTIENT_WIDTH(24)) divider (
    .clk(clk),
    .clear_n(clear_n),
    .start(reciprocal_start),
    .remainder_start(23'h01_0000),
    .low('0),
    .divisor(taps_per_period),
    .done(reciprocal_done),
    .quotient(reciprocal_next)
  );

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      previous_bit <= 1'b0;
      open <= 1'b0;
      left <= '0;
      first_count <= '0;
      first_half_taps <= '0;
      first_join <= 1'b0;
      last_count <= '0;
      last_half_taps <= '0;
      last_join <= 1'b0;
      level_before <= 1'b0;
      level_after <= 1'b0;
      event_channel <= 1'b0;
      event_epoch <= 1'b0;
      crossing <= 1'b0;
      crossing_rising <= 1'b0;
      crossing_channel <= 1'b0;
      crossing_epoch <= 1'b0;
      crossing_time <= '0;
      reference_valid <= 1'b0;
      reference_position <= '0;
      reference_level <= 1'b0;
      taps_per_period <= '0;
      estimate_valid <= 1'b0;
      estimate_count <= '0;
      reciprocal_start <= 1'b0;
      reciprocal <= '0;
    end else if (restart) begin
      open <= 1'b0;
      crossing <= 1'b0;
      reference_valid <= 1'b0;
      estimate_valid <= 1'b0;
      reciprocal_start <= 1'b0;
    end else begin
      previous_bit <= word[0];
      crossing <= 1'b0;
      reciprocal_start <= 1'b0;

      // open a crossing
      if (!open && any) begin
        open <= 1'b1;
        left <= 4'(WINDOW_CYCLES);
        first_count <= count;
        first_half_taps <= half_taps(oldest, segment);
        first_join <= oldest == segment - 7'd1;
        last_count <= count;
        last_half_taps <= half_taps(newest, segment);
        last_join <= newest == segment - 7'd1;
        level_before <= stream[oldest + 7'd1];
        level_after <= stream[0];
        event_channel <= channel;
        event_epoch <= epoch;
      end

      // extend it through the window, then close it
      if (open) begin
        left <= left - 1'b1;
        if (any) begin
          last_count <= count;
          last_half_taps <= half_taps(newest, segment);
          last_join <= newest == segment - 7'd1;
          level_after <= stream[0];
        end
        if (left == 4'd1) begin
          open <= 1'b0;
          crossing <= end_level != level_before;
          crossing_rising <= end_level;
          crossing_channel <= event_channel;
          crossing_epoch <= event_epoch;
          crossing_time <= midpoint;
        end
      end

      // keep a lone transition for the next word
      reference_valid <= single && newest != segment - 7'd1 && newest + segment + 7'd4 <= 7'd79;
      reference_position <= newest + 7'd1;
      reference_level <= stream[newest];

      // refine the taps per period
      if (difference_valid && estimate_valid) begin
        taps_per_period <= estimate_next;
        if (estimate_count != 8'hff) estimate_count <= estimate_count + 1'b1;
      end

      // Take the calibration. It replaces the estimate only when the two
      // differ by more than 2 taps, since the moves are finer.
      if (calibrate && cal_found) begin
        if (!estimate_valid || anchor_error > 23'h02_0000) begin
          taps_per_period <= anchor;
          estimate_count <= '0;
        end
        estimate_valid <= 1'b1;
        reciprocal_start <= 1'b1;
      end
      if (reciprocal_done) reciprocal <= reciprocal_next;
    end
  end

endmodule


// Restoring divider, four quotient bits a cycle

module snotrack_phase_divider #(
  parameter int WIDTH = 40,
  parameter int QUOTIENT_WIDTH = 20
) (
  input  logic                      clk,
  input  logic                      clear_n,
  input  logic                      start,
  input  logic [WIDTH-1:0]          remainder_start,
  input  logic [QUOTIENT_WIDTH-1:0] low,
  input  logic [WIDTH-1:0]          divisor,
  output logic                      done,
  output logic [QUOTIENT_WIDTH-1:0] quotient
);

  localparam int STEPS = QUOTIENT_WIDTH / 4;

  logic [WIDTH-1:0]           remainder;
  logic [WIDTH-1:0]           held_divisor;
  logic [QUOTIENT_WIDTH-1:0]  bits;
  logic [$clog2(STEPS+1)-1:0] left;
  logic [WIDTH-1:0]           remainder_next;
  logic [QUOTIENT_WIDTH-1:0]  bits_next;
  logic [QUOTIENT_WIDTH-1:0]  quotient_next;

  // four restoring steps
  always @* begin
    logic [WIDTH:0] trial;

    remainder_next = remainder;
    bits_next = bits;
    quotient_next = quotient;
    for (int k = 0; k < 4; k++) begin
      trial = {remainder_next, bits_next[QUOTIENT_WIDTH-1]};
      bits_next = bits_next << 1;
      if (trial >= {1'b0, held_divisor}) begin
        trial = trial - {1'b0, held_divisor};
        quotient_next = {quotient_next[QUOTIENT_WIDTH-2:0], 1'b1};
      end else begin
        quotient_next = {quotient_next[QUOTIENT_WIDTH-2:0], 1'b0};
      end
      remainder_next = trial[WIDTH-1:0];
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      remainder <= '0;
      held_divisor <= '0;
      bits <= '0;
      left <= '0;
      done <= 1'b0;
      quotient <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= remainder_start;
        held_divisor <= divisor;
        bits <= low;
        quotient <= '0;
        left <= STEPS;
      end else if (left != 0) begin
        remainder <= remainder_next;
        bits <= bits_next;
        quotient <= quotient_next;
        left <= left - 1'b1;
        done <= left == 1;
      end
    end
  end

endmodule
