// Sequencer testbench with the track-and-hold model

`timescale 1ns/1ps

module snotrack_seq_tb;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD_NS = 50.0;
  localparam int MAX_VALID_CYCLES = 16;
  localparam int FRAME_CYCLES = 32;

  // Worst start-up ready time of the track-and-hold so far (slow corner)
  localparam real READY_NS = 497.0;

  localparam real FULL_SCALE_V = 0.8;
  localparam real COMMON_MODE_V = 0.6;
  localparam real COMMON_MODE_BOUND_V = 0.1;
  localparam real CONVERTER_DELAY_NS = 22.0;
  localparam real INPUT_STEP_NS = 0.1;

  // Three periods in 32 samples. The tone is slow enough that an aperture
  // delay of 1 ns moves a sample by under 0.6 %FS.
  localparam real TONE_HZ = 1.875e6;

  // held-sample error bound, percent of full scale
  parameter real ERROR_BOUND_PCT = 2.0;

  // bound every wait by clock count
  localparam int START_LIMIT = 40;
  localparam int CYCLE_LIMIT = 2000;
  localparam int MIN_SAMPLES = 200;
  localparam int MIN_FRAME_PERIODS = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic en;
  logic valid;
  logic frame;
  real inp;
  real inn;
  real outp;
  real outn;

  bit clock_running = 1'b1;
  int failures = 0;
  int expected_cycles;
  int cycle_count = 0;
  int clock_edges = 0;
  real en_rise_ns;
  real valid_rise_ns;

  int samples_checked = 0;
  real worst_error_pct = 0.0;
  int valid_cycle = 0;
  int frames_seen = 0;
  int frame_periods = 0;
  real last_frame_ns = -1.0;

  snotrack_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .en(en),
    .valid(valid),
    .frame(frame)
  );

  snotrack_th track_hold (
    .inp(inp),
    .inn(inn),
    .outp(outp),
    .outn(outn),
    .clk(clk),
    .en(en)
  );

  function automatic real input_diff(real time_ns);
    return FULL_SCALE_V / 2.0 * $sin(2.0 * PI * TONE_HZ * time_ns * 1.0e-9);
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // run the clock, which holds its level while stopped
  always begin
    #(PERIOD_NS / 2.0);
    if (clock_running) begin
      clk = ~clk;
      clock_edges++;
    end
  end

  // drive the differential input around the common mode
  always begin
    inp = COMMON_MODE_V + input_diff($realtime) / 2.0;
    inn = COMMON_MODE_V - input_diff($realtime) / 2.0;
    #(INPUT_STEP_NS);
  end

  always @(posedge en) en_rise_ns = $realtime;
  always @(posedge valid) valid_rise_ns = $realtime;

  // stop a run that hangs
  always @(posedge clk) begin
    cycle_count++;
    if (cycle_count > CYCLE_LIMIT) $fatal(1, "no end after %0d clock cycles", CYCLE_LIMIT);
  end

  // Read the held sample as the converter does, and compare it with the
  // input at the falling edge.
  always @(negedge clk) begin
    real expected;
    real held;
    real common_mode;
    real error_pct;

    expected = input_diff($realtime);
    #(CONVERTER_DELAY_NS);
    if (valid === 1'b1) begin
      held = outp - outn;
      common_mode = (outp + outn) / 2.0;
      error_pct = 100.0 * magnitude(held - expected) / FULL_SCALE_V;
      samples_checked++;
      if (error_pct > worst_error_pct) worst_error_pct = error_pct;
      if (error_pct > ERROR_BOUND_PCT)
        fail($sformatf("held %0.4f V against %0.4f V at the sampling edge (%0.2f %%FS)",
                       held, expected, error_pct));
      if (magnitude(common_mode - COMMON_MODE_V) > COMMON_MODE_BOUND_V)
        fail($sformatf("output common mode %0.3f V while valid", common_mode));
    end
  end

  // Check frame on every cycle: high in the 32nd valid cycle of each record,
  // low everywhere else.
  always @(posedge clk) begin
    #1;
    if (valid === 1'b1) valid_cycle++;
    else valid_cycle = 0;

    if (frame === 1'b1) begin
      frames_seen++;
      if (valid_cycle == 0 || valid_cycle % FRAME_CYCLES != 0)
        fail($sformatf("frame high in valid cycle %0d", valid_cycle));
      if (last_frame_ns >= 0.0) begin
        frame_periods++;
        if (magnitude($realtime - last_frame_ns - FRAME_CYCLES * PERIOD_NS) > 1.0)
          fail($sformatf("frame period %0.1f ns", $realtime - last_frame_ns));
      end
      last_frame_ns = $realtime;
    end else begin
      if (frame !== 1'b0) fail("frame unknown");
      if (valid_cycle > 0 && valid_cycle % FRAME_CYCLES == 0)
        fail($sformatf("no frame in valid cycle %0d", valid_cycle));
    end

    if (valid !== 1'b1) last_frame_ns = -1.0;
  end

  // Check a start from enable high. The next rising clock edge is the one
  // that sees enable.
  task automatic check_start(input string label);
    int edges;
    real delay_ns;

    @(posedge clk);
    #1;
    if (en !== 1'b0 || valid !== 1'b0) fail($sformatf("%s: en or valid high on the edge that saw enable", label));

    edges = 0;
    while (en !== 1'b1 && edges < START_LIMIT) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (en !== 1'b1) begin
      fail($sformatf("%s: en not high %0d cycles after enable", label, START_LIMIT));
      return;
    end
    if (edges != 1) fail($sformatf("%s: en rose %0d cycles after enable was seen", label, edges));

    edges = 0;
    while (valid !== 1'b1 && edges < START_LIMIT) begin
      if (en !== 1'b1) fail($sformatf("%s: en fell during the start", label));
      @(posedge clk);
      #1;
      edges++;
    end
    if (valid !== 1'b1) begin
      fail($sformatf("%s: valid not high %0d cycles after en", label, START_LIMIT));
      return;
    end

    delay_ns = valid_rise_ns - en_rise_ns;
    $display("%s: en one cycle after enable was seen, valid %0d cycles (%0.0f ns) after en",
             label, edges, delay_ns);
    if (edges != expected_cycles)
      fail($sformatf("%s: valid %0d cycles after en, VALID_CYCLES is %0d", label, edges, expected_cycles));
    if (delay_ns < READY_NS)
      fail($sformatf("%s: valid %0.0f ns after en, before the %0.0f ns ready time", label, delay_ns, READY_NS));
  endtask

  // Keep enable high for a number of cycles and check that en and valid stay up.
  task automatic run_valid(input string label, input int cycles);
    $display("%s: %0d cycles with valid", label, cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (en !== 1'b1 || valid !== 1'b1) fail($sformatf("%s: en %b, valid %b", label, en, valid));
    end
  endtask

  // Drop enable and check that en and valid fall before any clock edge.
  task automatic check_drop(input string label);
    int edges_before;

    if (valid !== 1'b1) fail($sformatf("%s: valid low before enable fell", label));
    edges_before = clock_edges;
    enable = 1'b0;
    #1;
    if (clock_edges != edges_before) fail($sformatf("%s: a clock edge came within 1 ns", label));
    if (en !== 1'b0 || valid !== 1'b0)
      fail($sformatf("%s: 1 ns after enable fell en %b, valid %b", label, en, valid));
    else
      $display("%s: en and valid fell within 1 ns of enable, no clock edge", label);
  endtask

  // Check that en and valid stay low for a time.
  task automatic check_low(input string label, input real time_ns);
    repeat (10) begin
      #(time_ns / 10.0);
      if (en !== 1'b0 || valid !== 1'b0) fail($sformatf("%s: en %b, valid %b", label, en, valid));
    end
  endtask

  initial begin
    expected_cycles = dut.VALID_CYCLES;
    $display("snotrack_seq bench: VALID_CYCLES %0d, clock %0.0f ns, error bound %0.1f %%FS",
             expected_cycles, PERIOD_NS, ERROR_BOUND_PCT);
    if (expected_cycles > MAX_VALID_CYCLES)
      fail($sformatf("VALID_CYCLES %0d over %0d", expected_cycles, MAX_VALID_CYCLES));
    if (expected_cycles * PERIOD_NS < READY_NS)
      fail($sformatf("VALID_CYCLES %0d is under the %0.0f ns ready time", expected_cycles, READY_NS));

    // reset with the clock running
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    check_low("after reset", 3 * PERIOD_NS);

    // start with the clock running
    @(posedge clk);
    #10 enable = 1'b1;
    check_start("first start");
    run_valid("first start", 100);

    // drop and restart with the clock running
    @(posedge clk);
    #10 check_drop("enable falls, clock running");
    check_low("enable low, clock running", 5 * PERIOD_NS);
    @(posedge clk);
    #10 enable = 1'b1;
    check_start("restart");
    run_valid("restart", 40);

    // drop and restart with the clock stopped low
    @(negedge clk);
    #1 clock_running = 1'b0;
    #(3 * PERIOD_NS);
    check_drop("enable falls, clock stopped low");
    check_low("enable low, clock stopped low", 2 * PERIOD_NS);
    enable = 1'b1;
    check_low("enable high, clock stopped low", 4 * PERIOD_NS);
    clock_running = 1'b1;
    check_start("restart after the clock stopped low");
    run_valid("restart after the clock stopped low", 70);

    // drop enable briefly with the clock stopped high
    @(posedge clk);
    #1 clock_running = 1'b0;
    #(3 * PERIOD_NS);
    check_drop("enable falls, clock stopped high");
    #4 enable = 1'b1;
    check_low("enable high, clock stopped high", 4 * PERIOD_NS);
    clock_running = 1'b1;
    check_start("restart after the clock stopped high");
    run_valid("restart after the clock stopped high", 40);

    // check the totals
    @(posedge clk);
    #(PERIOD_NS / 2.0);
    $display("samples checked %0d, worst error %0.3f %%FS", samples_checked, worst_error_pct);
    $display("frames %0d, frame periods measured %0d", frames_seen, frame_periods);
    if (samples_checked < MIN_SAMPLES)
      fail($sformatf("only %0d samples checked, %0d expected", samples_checked, MIN_SAMPLES));
    if (frame_periods < MIN_FRAME_PERIODS)
      fail($sformatf("only %0d frame periods measured, %0d expected", frame_periods, MIN_FRAME_PERIODS));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
