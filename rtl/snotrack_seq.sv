// Track-and-hold sequencer

module snotrack_seq #(
  parameter int VALID_CYCLES = 12  // 600 ns, past the worst startup ready time of 397 ns (497 ns at slow in an earlier design)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic en,
  output logic valid,
  output logic frame
);

  localparam int COUNT_BITS = $clog2(VALID_CYCLES + 1);

  if (VALID_CYCLES < 1 || VALID_CYCLES > 16) begin : valid_cycles_range
    $error("VALID_CYCLES must be 1 to 16");
  end

  logic clear_n;
  logic enable_seen;
  logic en_q;
  logic valid_q;
  logic frame_q;
  logic [COUNT_BITS-1:0] start_count;
  logic [4:0] sample_count;

  // Clear every register while enable is low, so en and valid drop at once,
  // even with the clock stopped, and every start counts from zero.
  // always_comb runs once at time zero after the registers' process has started, so a
  // reset held low from time zero still clears them; a continuous assign can settle first
  // and leave them unknown when rst_n rises before the first clk edge.
  always_comb clear_n = rst_n & enable;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enable_seen <= 1'b0;
      en_q <= 1'b0;
      start_count <= '0;
      valid_q <= 1'b0;
      sample_count <= '0;
      frame_q <= 1'b0;
    end else begin
      // Set enable_seen on the clock alone, so that it synchronises the release of clear_n.
      enable_seen <= 1'b1;
      en_q <= enable_seen;

      // count the start-up
      if (en_q && !valid_q) start_count <= start_count + 1'b1;
      if (en_q && start_count == VALID_CYCLES - 1) valid_q <= 1'b1;

      // mark the 32nd valid sample of each record
      if (valid_q) sample_count <= sample_count + 1'b1;
      frame_q <= valid_q && sample_count == 5'd30;
    end
  end

  // Gate the outputs with clear_n as well. A simulator can miss the clear
  // edge at time zero, and the gate keeps the outputs known from then on.
  assign en = en_q & clear_n;
  assign valid = valid_q & clear_n;
  assign frame = frame_q & clear_n;

endmodule
