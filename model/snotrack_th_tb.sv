// Tone testbench of the track-and-hold model

`timescale 1ps / 1fs

module snotrack_th_tb;

  localparam real PS = 1e-12;
  localparam real PI = 3.14159265358979323846;

  real period = 50e-9;
  real tone_hz = 141.875e6;
  real amplitude = 0.4;
  real input_cm = 0.6;
  real vdd = 1.2;
  real read_delay = 22e-9;
  real fine_window = 3e-9;
  real fine_step = 40e-12;
  real coarse_step = 2e-9;
  integer skip = 4;
  integer samples = 32;
  string out_path = "model_wave.txt";

  real inp, inn, outp, outn;
  logic clk = 1'b0;
  logic en = 1'b1;
  integer wave;
  integer cycle;
  real held;

  snotrack_th dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .clk(clk), .en(en));

  // Falling edges at 25.05 ns + k periods, as in the transistor SFDR bench
  function automatic real falling_edge(input integer k);
    return 0.5 * period + 50e-12 + k * period;
  endfunction

  initial begin
    if ($value$plusargs("tone_hz=%f", tone_hz)) ;
    if ($value$plusargs("amplitude=%f", amplitude)) ;
    if ($value$plusargs("input_cm=%f", input_cm)) ;
    if ($value$plusargs("vdd=%f", vdd)) ;
    if ($value$plusargs("samples=%d", samples)) ;
    if ($value$plusargs("skip=%d", skip)) ;
    if ($value$plusargs("fine_window=%f", fine_window)) ;
    if ($value$plusargs("fine_step=%f", fine_step)) ;
    if ($value$plusargs("out=%s", out_path)) ;
    wave = $fopen(out_path, "w");
    if (wave == 0) $fatal(1, "snotrack_th_tb: cannot write %s", out_path);
    $fdisplay(wave, "time v(clk) differential");
  end

  // Clock, one record row on each side of every edge
  initial begin
    #1;
    clk = 1'b1;
    for (cycle = 0; cycle < skip + samples; cycle = cycle + 1) begin
      #(falling_edge(cycle) / PS - $realtime - 50);
      $fdisplay(wave, "%.15e %.3f %.12e", $realtime * PS, vdd, outp - outn);
      #50 clk = 1'b0;
      #50 $fdisplay(wave, "%.15e %.3f %.12e", $realtime * PS, 0.0, outp - outn);
      #(read_delay / PS - 50);
      $fdisplay(wave, "%.15e %.3f %.12e", $realtime * PS, 0.0, outp - outn);
      #(falling_edge(cycle) / PS + 0.5 * period / PS - $realtime - 50);
      $fdisplay(wave, "%.15e %.3f %.12e", $realtime * PS, 0.0, outp - outn);
      #50 clk = 1'b1;
      #50 $fdisplay(wave, "%.15e %.3f %.12e", $realtime * PS, vdd, outp - outn);
    end
    $fclose(wave);
    $display("snotrack_th_tb: %0d cycles of a %.6g Hz tone written to %s", skip + samples, tone_hz, out_path);
    $finish;
  end

  // Tone, finely stepped only where the model samples it
  // A coarse step is cut short at the start of the next fine window, so that no window is skipped.
  initial begin
    real now, into_period, step;
    forever begin
      now = $realtime * PS;
      inp = input_cm + 0.5 * amplitude * $sin(2.0 * PI * tone_hz * now);
      inn = input_cm - 0.5 * amplitude * $sin(2.0 * PI * tone_hz * now);
      into_period = now - falling_edge(0) + fine_window;
      into_period = into_period - period * $floor(into_period / period);
      if (into_period < fine_window + 0.3e-9 || period - into_period < 1e-15) step = fine_step;
      else if (period - into_period < coarse_step) step = period - into_period;
      else step = coarse_step;
      #(step / PS);
    end
  end

endmodule
