// Model burst sequence bench

`timescale 1ns / 1ps
module bursts_tb;

  localparam int BURSTS = 40;
  real vdd = 1.8;
  real elp, eln, vmid, out, leak, idd, bus;
  real iref = 2e-6;
  real offset;
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
  logic en, drive, settle, ready, out_driven;
  logic armed = 1'b0;
  int conflicts;
  integer seed = 20231;
  int on_us, off_us, draw, driven_while_off, file;
  real started, settled_out, error_mv;
  string report;

  sequencer sequencer (.clk, .rst_n, .enable, .en, .drive, .settle, .ready);
  channel_model channel (.elp, .eln, .vdd, .iref, .en, .drive, .settle, .bus, .vmid, .out, .out_driven,
                         .leak, .idd);

  // Bus of 200 pF from 0 V, held by this channel alone
  channel_bus channel_bus (.armed, .driven_a(out_driven), .out_a(out), .leak_a(leak), .driven_b(1'b0),
                           .out_b(0.0), .leak_b(0.0), .bus, .conflicts);

  // Judge the bus once the sequencer is out of its unknown start
  initial #1 armed = 1'b1;

  always #500 clk = ~clk;

  // Count every 10 ns in power-down at which the driver holds the bus
  always #10 if (enable === 1'b0 && en === 1'b0 && out_driven !== 1'b0) driven_while_off++;

  // Bursts of random length, the electrode offset moved while off
  initial begin
    if (!$value$plusargs("report=%s", report)) $fatal(1, "bursts_tb: no +report");
    file = $fopen(report, "w");
    if (file == 0) $fatal(1, "bursts_tb: cannot write %s", report);
    $fdisplay(file, "burst off_us on_us offset_v ready_us error_mv driven_while_off");
    driven_while_off = 0;
    eln = vdd / 2;
    elp = vdd / 2;
    #500 rst_n = 1'b1;
    for (int burst = 1; burst <= BURSTS; burst++) begin
      off_us = 10 + ($unsigned($random(seed)) % 400);
      on_us = 50 + ($unsigned($random(seed)) % 450);
      draw = $unsigned($random(seed)) % 601;
      offset = (draw - 300) * 1e-3;

      // Power-down with the offset step halfway
      driven_while_off = 0;
      #(off_us * 500);
      elp = vdd / 2 + offset;
      #(off_us * 500);

      // Wake up and read the error at ready against the settled output
      enable = 1'b1;
      started = $realtime;
      wait (ready === 1'b1);
      settled_out = channel.vmid_ratio * vdd + channel.out_offset_v;
      error_mv = (bus - settled_out) * 1e3;
      $fdisplay(file, "%0d %0d %0d %.3f %.3f %.6f %0d", burst, off_us, on_us, offset,
                ($realtime - started) * 1e-3, error_mv, driven_while_off);
      #(started + on_us * 1000.0 - $realtime);
      enable = 1'b0;
    end
    $fclose(file);
    if (conflicts != 0) $fatal(1, "bursts_tb: %0d bus conflicts", conflicts);
    $finish;
  end

endmodule
