// Model gain flatness bench

`timescale 1ns / 1ps
module flatness_tb;

  real vdd = 1.8;
  real frequency = 20.0;
  real amplitude = 1e-3;
  real seconds = 1.0;
  real elp, eln, vmid, out, leak, idd, bus;
  real iref = 2e-6;
  real phase;
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
  logic en, drive, settle, ready, out_driven;
  logic armed = 1'b0;
  int conflicts;
  string waveform;
  int file;
  longint unsigned start_ns;

  sequencer sequencer (.clk, .rst_n, .enable, .en, .drive, .settle, .ready);
  channel_model channel (.elp, .eln, .vdd, .iref, .en, .drive, .settle, .bus, .vmid, .out, .out_driven,
                         .leak, .idd);

  // Bus of 200 pF from 0 V, held by this channel alone
  channel_bus channel_bus (.armed, .driven_a(out_driven), .out_a(out), .leak_a(leak), .driven_b(1'b0),
                           .out_b(0.0), .leak_b(0.0), .bus, .conflicts);

  // Judge the bus once the sequencer is out of its unknown start
  initial #1 armed = 1'b1;

  // Bench clock, reset and enable
  always #500 clk = ~clk;

  initial begin
    #500 rst_n = 1'b1;
    #4500 enable = 1'b1;
  end

  // Sine on elp after ready, written every 100 us
  initial begin
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "flatness_tb: no +frequency");
    if (!$value$plusargs("seconds=%f", seconds)) $fatal(1, "flatness_tb: no +seconds");
    if (!$value$plusargs("waveform=%s", waveform)) $fatal(1, "flatness_tb: no +waveform");
    eln = vdd / 2;
    elp = vdd / 2;
    wait (ready === 1'b1);
    #10000;
    file = $fopen(waveform, "w");
    if (file == 0) $fatal(1, "flatness_tb: cannot write %s", waveform);
    $fdisplay(file, "time input output");
    start_ns = $time;
    for (longint step = 0; step <= longint'(seconds * 1e5); step++) begin
      phase = 2.0 * 3.14159265358979 * frequency * step * 1e-5;
      elp = vdd / 2 + amplitude * $sin(phase);
      if (step % 10 == 0) $fdisplay(file, "%.9e %.9e %.9e", step * 1e-5, elp - eln, bus - vmid);
      #10000;
    end
    $fclose(file);
    if (conflicts != 0) $fatal(1, "flatness_tb: %0d bus conflicts", conflicts);
    $finish;
  end

endmodule
