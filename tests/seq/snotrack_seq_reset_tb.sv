// Sequencer reset test

`timescale 1ns/1ps

module snotrack_seq_reset_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real READ_STEP_NS = 1.0;
  localparam int START_CYCLES = 60;
  localparam int CYCLE_LIMIT = 1000;

  logic clk = 1'b0;
  // Hold rst_n low from time zero by its declaration, so that no edge marks
  // the start of the reset.
  logic rst_n = 1'b0;
  logic enable;
  logic en;
  logic valid;
  logic frame;

  bit clock_running = 1'b1;
  int unknown_outputs = 0;
  int high_in_reset = 0;
  int readings = 0;
  int cycle_count = 0;
  int valid_cycles = 0;
  int frames = 0;

  snotrack_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .en(en),
    .valid(valid),
    .frame(frame)
  );

  // A second sequencer on the same clock is held in reset from time zero and released
  // with enable already high, 15 ns before the first rising clk edge.
  logic rst_n_early = 1'b0;
  logic enable_early = 1'b1;
  logic en_early;
  logic valid_early;
  logic frame_early;
  int early_valid_cycles = 0;

  snotrack_seq dut_early (
    .clk(clk),
    .rst_n(rst_n_early),
    .enable(enable_early),
    .en(en_early),
    .valid(valid_early),
    .frame(frame_early)
  );

  initial #10 rst_n_early = 1'b1;

  always @(posedge clk) begin
    if (valid_early === 1'b1) early_valid_cycles++;
  end

  // run the clock, which holds its level while stopped
  always begin
    #(PERIOD_NS / 2.0);
    if (clock_running) clk = ~clk;
  end

  // stop a run that hangs
  always @(posedge clk) begin
    cycle_count++;
    if (cycle_count > CYCLE_LIMIT) $fatal(1, "no end after %0d clock cycles", CYCLE_LIMIT);
  end

  always @(posedge clk) begin
    if (valid === 1'b1) valid_cycles++;
    if (frame === 1'b1) frames++;
  end

  task automatic read_outputs(input string when);
    logic [2:0] outputs;

    outputs = {en, valid, frame};
    readings++;
    if ($isunknown(outputs)) begin
      unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
      $display("UNKNOWN at %0.3f ns, %s: en %b, valid %b, frame %b", $realtime, when, en, valid, frame);
    end
    if (rst_n === 1'b0 && outputs != 3'b000) begin
      high_in_reset++;
      $display("HIGH IN RESET at %0.3f ns, %s: en %b, valid %b, frame %b", $realtime, when, en, valid, frame);
    end
  endtask

  task automatic read_early_outputs();
    logic [2:0] outputs;

    outputs = {en_early, valid_early, frame_early};
    if ($isunknown(outputs)) begin
      unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
      $display("UNKNOWN at %0.3f ns, release before the first clk edge: en %b, valid %b, frame %b",
               $realtime, en_early, valid_early, frame_early);
    end
    if (rst_n_early === 1'b0 && outputs != 3'b000) begin
      high_in_reset++;
      $display("HIGH IN RESET at %0.3f ns, release before the first clk edge: en %b, valid %b, frame %b",
               $realtime, en_early, valid_early, frame_early);
    end
  endtask

  // Read every output each nanosecond, half a step away from the stimulus,
  // and 1 ps after every change of rst_n.
  initial begin
    #(READ_STEP_NS / 2.0);
    forever begin
      read_outputs("periodic read");
      read_early_outputs();
      #(READ_STEP_NS);
    end
  end

  always @(negedge rst_n) begin
    #0.001 read_outputs("1 ps after rst_n fell");
  end

  always @(posedge rst_n) begin
    #0.001 read_outputs("1 ps after rst_n rose");
  end

  task automatic wait_for_valid(input string label);
    int cycles;

    cycles = 0;
    while (valid !== 1'b1 && cycles < START_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (valid === 1'b1) $display("%s: valid after %0d cycles", label, cycles);
    else $display("%s: valid not high after %0d cycles", label, cycles);
  endtask

  initial begin
    $display("snotrack_seq reset test, outputs read every %0.0f ns", READ_STEP_NS);

    // reset from time zero at power-up, enable undriven, clock running
    #0.001 read_outputs("1 ps after time zero");
    #20 enable = 1'b0;
    $display("reset from time zero, enable undriven then low, clock running");
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // start after reset
    #10 enable = 1'b1;
    $display("enable high after reset");
    wait_for_valid("start after reset");
    repeat (40) @(posedge clk);

    // reset with enable high and valid up, clock running
    #10 rst_n = 1'b0;
    $display("reset with enable high and valid up, clock running");
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    wait_for_valid("release with enable high");

    // reset with enable low, clock running
    @(posedge clk);
    #10 enable = 1'b0;
    #10 rst_n = 1'b0;
    $display("reset with enable low, clock running");
    repeat (2) @(posedge clk);
    #10 enable = 1'b1;
    $display("enable rises during reset, clock running");
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;
    wait_for_valid("release with enable high after a low");

    // reset and release with the clock stopped
    @(negedge clk);
    #1 clock_running = 1'b0;
    #20 rst_n = 1'b0;
    $display("reset with enable high, clock stopped");
    #(2 * PERIOD_NS) rst_n = 1'b1;
    $display("release with the clock stopped");
    #(2 * PERIOD_NS) clock_running = 1'b1;
    wait_for_valid("clock restarted after reset");

    // pulse rst_n for 1 ns with valid up
    @(posedge clk);
    #10 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    $display("1 ns reset pulse with valid up");
    wait_for_valid("after the reset pulse");
    repeat (5) @(posedge clk);

    #(PERIOD_NS / 2.0);
    $display("readings %0d, valid cycles %0d, frames %0d, outputs high in reset %0d",
             readings, valid_cycles, frames, high_in_reset);
    if (valid_cycles == 0 || frames == 0)
      $fatal(1, "the sequencer never reached valid and frame, so the reads after reset cover too little");
    $display("release before the first clk edge: valid cycles %0d", early_valid_cycles);
    if (early_valid_cycles == 0)
      $fatal(1, "the sequencer released before the first clk edge never reached valid");
    if (high_in_reset > 0) $fatal(1, "outputs high during reset");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
