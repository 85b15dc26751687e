// Model wake-up bench

`timescale 1ns / 1ps
module wakeup_tb;

  real vdd = 1.8;
  real offset = 0.3;
  real elp, eln, vmid, out, leak, idd, bus;
  real iref = 2e-6;
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
  logic en, drive, settle, ready, out_driven;
  logic armed = 1'b0;
  int conflicts;
  string waveform;
  int file;

  sequencer sequencer (.clk, .rst_n, .enable, .en, .drive, .settle, .ready);
  channel_model channel (.elp, .eln, .vdd, .iref, .en, .drive, .settle, .bus, .vmid, .out, .out_driven,
                         .leak, .idd);

  // Bus of 200 pF from 0 V, held by this channel alone
  channel_bus channel_bus (.armed, .driven_a(out_driven), .out_a(out), .leak_a(leak), .driven_b(1'b0),
                           .out_b(0.0), .leak_b(0.0), .bus, .conflicts);

  // Judge the bus once the sequencer is out of its unknown start
  initial #1 armed = 1'b1;

  // Start the bus from another level with +bus_start=V, as another driver would leave it
  real bus_start;
  initial begin
    if ($value$plusargs("bus_start=%f", bus_start)) begin
      #0;
      channel_bus.bus = bus_start;
    end
  end

  // Bench clock, reset and enable as in the transistor wake-up bench
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial begin
    #500 rst_n = 1'b1;
    #4500 enable = 1'b1;
  end

  // Electrode offset from the opposite extreme to the tested one while off
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "wakeup_tb: no +vdd");
    if (!$value$plusargs("offset=%f", offset)) $fatal(1, "wakeup_tb: no +offset");
    if (!$value$plusargs("waveform=%s", waveform)) $fatal(1, "wakeup_tb: no +waveform");
    eln = vdd / 2;
    elp = vdd / 2 - offset;
    #2000;
    for (int step = 1; step <= 100; step++) begin
      #10 elp = vdd / 2 - offset + 2 * offset * step / 100.0;
    end
  end

  // Write the waveforms every 10 ns up to 206 us
  initial begin
    file = $fopen(waveform, "w");
    if (file == 0) $fatal(1, "wakeup_tb: cannot write %s", waveform);
    $fdisplay(file, "time bus vmid en drive settle ready out_driven idd");
    for (int sample = 0; sample <= 20600; sample++) begin
      $fdisplay(file, "%.9e %.9e %.9e %0d %0d %0d %0d %0d %.6e", $realtime * 1e-9, bus, vmid, en === 1'b1,
                drive === 1'b1, settle === 1'b1, ready === 1'b1, out_driven === 1'b1, idd);
      #10;
    end
    $fclose(file);
    $display("bus_conflicts = %0d", conflicts);
    if (conflicts != 0) $fatal(1, "wakeup_tb: %0d bus conflicts", conflicts);
    $finish;
  end

endmodule
