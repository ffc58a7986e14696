// snotrack track-and-hold, real-number model

`timescale 1ps / 1fs

module snotrack_th (input real inp, input real inn, output real outp, output real outn, input logic clk, input logic en);

  // typical figures, replaced from +params=FILE at time 0
  real vocm = 0.6;
  real input_cm = 0.6;
  real source_ohm = 50.0;
  real sample_farad = 0.62e-12;
  real switch_p0 = 60.0, switch_p1 = 0.0, switch_p2 = 0.0, switch_p3 = 0.0, switch_p4 = 0.0;
  real switch_n0 = 60.0, switch_n1 = 0.0, switch_n2 = 0.0, switch_n3 = 0.0, switch_n4 = 0.0;
  real aperture_s = 50e-12;
  // Charge error a2 u^2 + a3 u^3 of each side, and the move d1 u + d2 u^2 of its sampling instant,
  // fitted at one to three tones in rising order and interpolated in the input frequency
  localparam integer TONES = 3;
  integer sampling_tones = TONES;
  real sampling_tone [0:TONES-1] = '{61.875e6, 101.875e6, 141.875e6};
  real sampling_p_a2 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_p_a3 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_p_d1 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_p_d2 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_n_a2 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_n_a3 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_n_d1 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real sampling_n_d2 [0:TONES-1] = '{0.0, 0.0, 0.0};
  real hold_delay_s = 0.5e-9;
  real loop_gain = 120.0;
  real hold_k2 = 0.0, hold_k3 = 0.0, hold_k4 = 0.0, hold_k5 = 0.0;
  real offset_v = 0.0;
  real feedthrough = 2e-5;
  real hold_tau_s = 1.5e-9;
  real slew_v_per_s = 1.5e8;
  real noise_sampled_v = 140e-6;
  real noise_hold_v = 100e-6;
  real seed_value = 1;

  localparam real PS = 1e-12;
  localparam real HOLD_STEP = 500e-12;

  integer seed;
  integer loaded;
  real track_p, track_n;
  real last_time, last_inp, last_inn;
  real input_time, input_p, input_n, before_time, before_p, before_n;
  real sampled, target, start_level;
  real crossing_time, period_estimate;
  integer crossings = 0;
  real weight [0:TONES-1];
  real hold_start;
  logic tracking = 1'b0;
  logic holding = 1'b0;
  integer cycle = 0;

  // Sampling term by name, sampling_tone_K or sampling_SIDE_TERM_K with K from 1
  function automatic bit assign_sampling(input string name, input real value);
    for (int k = 0; k < TONES; k++) begin
      if (name == $sformatf("sampling_tone_%0d", k + 1)) sampling_tone[k] = value;
      else if (name == $sformatf("sampling_p_a2_%0d", k + 1)) sampling_p_a2[k] = value;
      else if (name == $sformatf("sampling_p_a3_%0d", k + 1)) sampling_p_a3[k] = value;
      else if (name == $sformatf("sampling_p_d1_%0d", k + 1)) sampling_p_d1[k] = value;
      else if (name == $sformatf("sampling_p_d2_%0d", k + 1)) sampling_p_d2[k] = value;
      else if (name == $sformatf("sampling_n_a2_%0d", k + 1)) sampling_n_a2[k] = value;
      else if (name == $sformatf("sampling_n_a3_%0d", k + 1)) sampling_n_a3[k] = value;
      else if (name == $sformatf("sampling_n_d1_%0d", k + 1)) sampling_n_d1[k] = value;
      else if (name == $sformatf("sampling_n_d2_%0d", k + 1)) sampling_n_d2[k] = value;
      else continue;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  // Parameter by name
  function automatic bit assign_parameter(input string name, input real value);
    if (name == "vocm") vocm = value;
    else if (name == "input_cm") input_cm = value;
    else if (name == "source_ohm") source_ohm = value;
    else if (name == "sample_farad") sample_farad = value;
    else if (name == "switch_p0") switch_p0 = value;
    else if (name == "switch_p1") switch_p1 = value;
    else if (name == "switch_p2") switch_p2 = value;
    else if (name == "switch_p3") switch_p3 = value;
    else if (name == "switch_p4") switch_p4 = value;
    else if (name == "switch_n0") switch_n0 = value;
    else if (name == "switch_n1") switch_n1 = value;
    else if (name == "switch_n2") switch_n2 = value;
    else if (name == "switch_n3") switch_n3 = value;
    else if (name == "switch_n4") switch_n4 = value;
    else if (name == "aperture_s") aperture_s = value;
    else if (name == "sampling_tones") sampling_tones = $rtoi(value);
    else if (assign_sampling(name, value)) ;
    else if (name == "hold_delay_s") hold_delay_s = value;
    else if (name == "loop_gain") loop_gain = value;
    else if (name == "hold_k2") hold_k2 = value;
    else if (name == "hold_k3") hold_k3 = value;
    else if (name == "hold_k4") hold_k4 = value;
    else if (name == "hold_k5") hold_k5 = value;
    else if (name == "offset_v") offset_v = value;
    else if (name == "feedthrough") feedthrough = value;
    else if (name == "hold_tau_s") hold_tau_s = value;
    else if (name == "slew_v_per_s") slew_v_per_s = value;
    else if (name == "noise_sampled_v") noise_sampled_v = value;
    else if (name == "noise_hold_v") noise_hold_v = value;
    else if (name == "seed") seed_value = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  // Parameter file
  task automatic load_parameters;
    string path, line, name;
    real value;
    integer handle, fields;
    loaded = 0;
    if (!$value$plusargs("params=%s", path)) return;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "snotrack_th: cannot open parameter file %s", path);
    while ($fgets(line, handle)) begin
      if (line.len() <= 1) continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "snotrack_th: %s: cannot read the line '%s'", path, line);
      if (!assign_parameter(name, value)) $fatal(1, "snotrack_th: %s: unknown parameter %s", path, name);
      loaded = loaded + 1;
    end
    $fclose(handle);
    if (sampling_tones < 1 || sampling_tones > TONES)
      $fatal(1, "snotrack_th: %s: %0d sampling tones, not 1 to %0d", path, sampling_tones, TONES);
    if (!(sampling_tone[0] > 0.0))
      $fatal(1, "snotrack_th: %s: the sampling tones must be positive and rise", path);
    for (int k = 1; k < sampling_tones; k++)
      if (!(sampling_tone[k] > sampling_tone[k - 1]))
        $fatal(1, "snotrack_th: %s: the sampling tones must be positive and rise", path);
    $display("snotrack_th: %0d parameters read from %s", loaded, path);
  endtask

  // Gaussian of unit sigma from the seeded generator
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // Switch resistance against the input level of each side
  // Held at zero or above, because the fitted polynomial can turn negative beyond the levels it was fitted over.
  function automatic real switch_ohm(input real c0, input real c1, input real c2, input real c3, input real c4, input real level);
    real x, ohm;
    x = level - input_cm;
    ohm = c0 + x * (c1 + x * (c2 + x * (c3 + x * c4)));
    return ohm > 0.0 ? ohm : 0.0;
  endfunction

  // One step of tau dv/dt = u - v over h, with u held since the last input event
  // Holding u, rather than ramping it to the new value, gives the same state whichever of an
  // input event and the sampling instant runs first when both fall on one time.
  function automatic real track_step(input real v, input real u, input real h, input real tau);
    return u + (v - u) * $exp(-h / tau);
  endfunction

  // Advance both sampling capacitors to now
  task automatic track_to_now;
    real now, h, tau_p, tau_n;
    now = $realtime * PS;
    h = now - last_time;
    if (h > 0.0) begin
      tau_p = (source_ohm + switch_ohm(switch_p0, switch_p1, switch_p2, switch_p3, switch_p4, last_inp)) * sample_farad;
      tau_n = (source_ohm + switch_ohm(switch_n0, switch_n1, switch_n2, switch_n3, switch_n4, last_inn)) * sample_farad;
      track_p = track_step(track_p, last_inp, h, tau_p);
      track_n = track_step(track_n, last_inn, h, tau_n);
    end
    last_time = now;
    last_inp = inp;
    last_inn = inn;
  endtask

  // Charge that one side freezes beyond its track level, from its level u and slope du/dt at the
  // sampling instant: a2 u^2 + a3 u^3, and the slope times the move of the instant, d1 u + d2 u^2
  function automatic real sampling_error(input real a2, input real a3, input real d1, input real d2,
                                         input real level, input real slope);
    real u;
    u = level - input_cm;
    return u * u * (a2 + a3 * u) + slope * u * (d1 + d2 * u);
  endfunction

  // Rising zero crossings of the differential input, for its frequency
  // The period is smoothed over about eight periods, because each crossing is interpolated
  // between input steps that can be 2 ns apart.
  task automatic note_crossing;
    real before_level, now_level, instant;
    before_level = before_p - before_n;
    now_level = input_p - input_n;
    if (before_level < 0.0 && now_level >= 0.0 && input_time > before_time) begin
      instant = before_time + (input_time - before_time) * before_level / (before_level - now_level);
      if (crossings == 1) period_estimate = instant - crossing_time;
      else if (crossings > 1) period_estimate = period_estimate + (instant - crossing_time - period_estimate) / 8.0;
      crossing_time = instant;
      crossings = crossings + 1;
    end
  endtask

  // Weight of each fitted tone at the input frequency: linear between the two tones around it,
  // the nearest tone outside them, and the highest tone before two crossings are seen
  task automatic tone_weights;
    real frequency, fraction;
    integer last;
    last = sampling_tones - 1;
    for (int k = 0; k < TONES; k++) weight[k] = 0.0;
    frequency = crossings > 1 ? 1.0 / period_estimate : sampling_tone[last];
    if (frequency <= sampling_tone[0]) weight[0] = 1.0;
    else if (frequency >= sampling_tone[last]) weight[last] = 1.0;
    else
      for (int k = 0; k < last; k++)
        if (frequency >= sampling_tone[k] && frequency < sampling_tone[k + 1]) begin
          fraction = (frequency - sampling_tone[k]) / (sampling_tone[k + 1] - sampling_tone[k]);
          weight[k] = 1.0 - fraction;
          weight[k + 1] = fraction;
        end
  endtask

  function automatic real weighted(input real first, input real second, input real third);
    return weight[0] * first + weight[1] * second + weight[2] * third;
  endfunction

  // Slope of an input from its last two distinct instants
  function automatic real input_slope(input real now_value, input real then_value);
    return input_time > before_time ? (now_value - then_value) / (input_time - before_time) : 0.0;
  endfunction

  // Static transfer of the hold stage against the held level
  function automatic real hold_transfer(input real level);
    real held;
    held = level * loop_gain / (1.0 + loop_gain);
    return offset_v + held + hold_k2 * held ** 2 + hold_k3 * held ** 3 + hold_k4 * held ** 4 + hold_k5 * held ** 5;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Slew-limited single-pole settling from start_level towards target
  function automatic real settled_at(input real elapsed);
    real step_size, linear_span, slew_time;
    step_size = target - start_level;
    linear_span = slew_v_per_s * hold_tau_s;
    if (elapsed <= 0.0) return start_level;
    if (magnitude(step_size) <= linear_span) return target - step_size * $exp(-elapsed / hold_tau_s);
    slew_time = (magnitude(step_size) - linear_span) / slew_v_per_s;
    if (elapsed < slew_time) return start_level + (step_size > 0.0 ? 1.0 : -1.0) * slew_v_per_s * elapsed;
    return target - (step_size > 0.0 ? 1.0 : -1.0) * linear_span * $exp(-(elapsed - slew_time) / hold_tau_s);
  endfunction

  task automatic drive_outputs(input real differential);
    outp = vocm + 0.5 * differential;
    outn = vocm - 0.5 * differential;
  endtask

  initial begin
    load_parameters();
    seed = $rtoi(seed_value);
    track_p = input_cm;
    track_n = input_cm;
    last_time = 0.0;
    last_inp = input_cm;
    last_inn = input_cm;
    input_time = 0.0;
    before_time = 0.0;
    input_p = input_cm;
    input_n = input_cm;
    before_p = input_cm;
    before_n = input_cm;
    outp = 0.0;
    outn = 0.0;
    if (en) drive_outputs(0.0);
  end

  // Power-down with the outputs at 0 V, and vocm again once enabled
  always @(en) begin
    tracking = 1'b0;
    holding = 1'b0;
    if (en) drive_outputs(0.0);
    else begin
      outp = 0.0;
      outn = 0.0;
    end
  end

  // Track from the rising clock edge, with the outputs shorted at vocm
  always @(posedge clk) begin
    if (en) begin
      holding = 1'b0;
      track_p = inp;
      track_n = inn;
      last_time = $realtime * PS;
      last_inp = inp;
      last_inn = inn;
      tracking = 1'b1;
      drive_outputs(0.0);
    end
  end

  // Input changes: the last two distinct instants for the slope, and the track while tracking
  // Both inputs can change in one time step, so a second change at the same instant only
  // updates the latest values.
  always @(inp or inn) begin
    if ($realtime * PS > input_time) begin
      note_crossing();
      before_time = input_time;
      before_p = input_p;
      before_n = input_n;
      input_time = $realtime * PS;
    end
    input_p = inp;
    input_n = inn;
    if (tracking) track_to_now();
  end

  // Sample after the aperture delay, then hold
  always @(negedge clk) begin
    if (en && tracking) begin
      #(aperture_s / PS);
      if (tracking) begin
        track_to_now();
        tracking = 1'b0;
        tone_weights();
        sampled = (track_p + sampling_error(
                     weighted(sampling_p_a2[0], sampling_p_a2[1], sampling_p_a2[2]), weighted(sampling_p_a3[0], sampling_p_a3[1], sampling_p_a3[2]),
                     weighted(sampling_p_d1[0], sampling_p_d1[1], sampling_p_d1[2]), weighted(sampling_p_d2[0], sampling_p_d2[1], sampling_p_d2[2]),
                     inp, input_slope(input_p, before_p)))
                - (track_n + sampling_error(
                     weighted(sampling_n_a2[0], sampling_n_a2[1], sampling_n_a2[2]), weighted(sampling_n_a3[0], sampling_n_a3[1], sampling_n_a3[2]),
                     weighted(sampling_n_d1[0], sampling_n_d1[1], sampling_n_d1[2]), weighted(sampling_n_d2[0], sampling_n_d2[1], sampling_n_d2[2]),
                     inn, input_slope(input_n, before_n)))
                + noise_sampled_v * gaussian();
        target = hold_transfer(sampled) + noise_hold_v * gaussian();
        start_level = 0.0;
        cycle = cycle + 1;
        #(hold_delay_s / PS);
        if (en && !tracking) begin
          hold_start = $realtime * PS;
          holding = 1'b1;
        end

        // settling and feedthrough on a coarse grid until the next track
        while (holding && en) begin
          drive_outputs(settled_at($realtime * PS - hold_start) + feedthrough * (inp - inn));
          #(HOLD_STEP / PS);
        end
      end
    end
  end

endmodule
