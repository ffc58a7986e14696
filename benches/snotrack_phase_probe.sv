// Phase logic with its results printed

`timescale 1ns/1ps

module snotrack_phase_probe (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [2:0]  average,
  input  logic [19:0] tap0_3,
  input  logic [19:0] tap0_2,
  input  logic [19:0] tap0_1,
  input  logic [19:0] tap0_0,
  input  logic [19:0] tap1_3,
  input  logic [19:0] tap1_2,
  input  logic [19:0] tap1_1,
  input  logic [19:0] tap1_0,
  output logic        swap,
  output logic        zero,
  output logic        cal,
  output logic [17:0] phase,
  output logic        phase_valid,
  output logic        no_crossing
);

  // The co-simulation passes at most 32 bits of a vector port, so the taps come in quarters.
  logic [79:0] tap0;
  logic [79:0] tap1;

  assign tap0 = {tap0_3, tap0_2, tap0_1, tap0_0};
  assign tap1 = {tap1_3, tap1_2, tap1_1, tap1_0};

  snotrack_phase phase_logic (.*);

  // print each result and every change of the controls
  always @(posedge phase_valid) begin
    $display("phase_result = %0d at %0.3f ns", phase, $realtime);
  end

  always @(swap or zero or cal or no_crossing) begin
    $display("controls at %0.3f ns: swap %b, zero %b, cal %b, no_crossing %b", $realtime, swap, zero, cal, no_crossing);
  end

endmodule
