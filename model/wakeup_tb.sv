// Model wake-up bench

`timescale 1ns / 1ps
module wakeup_tb;

  real vdd = 1.8;
  real offset = 0.3;
  real elp, eln, vmid, out, idd;
  real iref = 2e-6;
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
  logic en, settle, ready, out_driven;
  string waveform;
  int file;

  sequencer sequencer (.clk, .rst_n, .enable, .en, .settle, .ready);
  channel_model channel (.elp, .eln, .vdd, .iref, .en, .settle, .vmid, .out, .out_driven, .idd);

  // Bench clock, reset and enable as in benches/fixture.spice and benches/wakeup.sp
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
    $fdisplay(file, "time out vmid en settle ready out_driven idd");
    for (int sample = 0; sample <= 20600; sample++) begin
      $fdisplay(file, "%.9e %.9e %.9e %0d %0d %0d %0d %.6e", $realtime * 1e-9, out, vmid, en === 1'b1,
                settle === 1'b1, ready === 1'b1, out_driven === 1'b1, idd);
      #10;
    end
    $fclose(file);
    $finish;
  end

endmodule
