// Sequencer reset from unknown state

`timescale 1ns / 1ps

module reset_test;

  localparam int INSTANCES = 5;
  localparam time PERIOD = 1000;
  localparam time CLOCK_START = 300;
  localparam int WAKE_EDGES = 50;

  logic clk;
  logic rst_n;
  logic enable;
  logic released = 1'b0;
  logic armed = 1'b0;

  int samples = 0;
  int unknown_outputs = 0;
  int instance_unknowns[INSTANCES];

  // Enables before the release of rst_n: low from time 0, unknown and high
  // The first is a variable that starts at 0, as a bench or a register with an
  // initial value gives it, so the sequencer's clear is low from time 0.
  logic enable_tied = 1'b0;
  logic enable_unknown, enable_high;
  always @(released, enable) if (released) enable_tied = enable;
  assign enable_unknown = released ? enable : 1'bx;
  assign enable_high = released ? enable : 1'b1;

  // Outputs of one instance are {en, drive, settle, ready}
  wire [3:0] tied, unknown, high, short_counts, single_counts;
  wire [4*INSTANCES-1:0] every_output = {single_counts, short_counts, high, unknown, tied};
  string names[INSTANCES] = '{
      "enable low from time 0",
      "enable unknown",
      "enable high",
      "RESET_CYCLES 3, READY_CYCLES 5, DRIVE_CYCLES 6",
      "RESET_CYCLES 1, READY_CYCLES 1, DRIVE_CYCLES 1"
  };

  sequencer dut_tied (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_tied),
      .en(tied[3]),
      .drive(tied[2]),
      .settle(tied[1]),
      .ready(tied[0])
  );

  sequencer dut_unknown (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_unknown),
      .en(unknown[3]),
      .drive(unknown[2]),
      .settle(unknown[1]),
      .ready(unknown[0])
  );

  sequencer dut_high (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_high),
      .en(high[3]),
      .drive(high[2]),
      .settle(high[1]),
      .ready(high[0])
  );

  sequencer #(
      .RESET_CYCLES(3),
      .READY_CYCLES(5),
      .DRIVE_CYCLES(6)
  ) dut_short (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_unknown),
      .en(short_counts[3]),
      .drive(short_counts[2]),
      .settle(short_counts[1]),
      .ready(short_counts[0])
  );

  sequencer #(
      .RESET_CYCLES(1),
      .READY_CYCLES(1),
      .DRIVE_CYCLES(1)
  ) dut_single (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_unknown),
      .en(single_counts[3]),
      .drive(single_counts[2]),
      .settle(single_counts[1]),
      .ready(single_counts[0])
  );

  // Start the clock from unknown, rising edges at 800 ns, 1800 ns and so on
  initial begin
    #(CLOCK_START);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Detect X or Z with a reduction, because Icarus returns 1 from
  // $isunknown of a concatenation even when every bit is known.
  function automatic bit has_unknown(input logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  // Count every instance whose outputs hold an unknown bit
  task automatic sample(input string moment);
    if (!armed) return;
    for (int index = 0; index < INSTANCES; index++) begin
      samples++;
      if (has_unknown(every_output[4*index+:4])) begin
        unknown_outputs++;
        instance_unknowns[index]++;
        $display("unknown output at %0.3f us (%s), %s: en drive settle ready %b",
                 $realtime / 1000.0, moment, names[index], every_output[4*index+:4]);
      end
    end
  endtask

  always @(every_output) begin
    #0.001;
    sample("output change");
  end

  always @(posedge clk) begin
    #1;
    sample("clock edge");
  end

  // Place stimulus a given time after a rising clock edge
  task automatic after_edge(input time delay);
    @(posedge clk);
    #(delay);
  endtask

  // Assert rst_n for a while with enable high, then release it
  task automatic pulse_reset(input string name, input time width);
    $display("%s at %0.3f us", name, $realtime / 1000.0);
    rst_n = 1'b0;
    #1;
    sample(name);
    #(width - 1);
    rst_n = 1'b1;
  endtask

  initial begin
    $display("reset test, %0d sequencers started from unknown state", INSTANCES);

    // Apply rst_n before the clock runs
    #100;
    $display("rst_n asserted at %0.3f us", $realtime / 1000.0);
    rst_n = 1'b0;
    armed = 1'b1;
    #1;
    sample("reset asserted");

    // Release into power-down with enable low
    enable = 1'b0;
    after_edge(200);
    released = 1'b1;
    after_edge(200);
    $display("rst_n released at %0.3f us", $realtime / 1000.0);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Wake up, drop briefly and wake up again
    after_edge(300);
    $display("wake-up at %0.3f us", $realtime / 1000.0);
    enable = 1'b1;
    repeat (WAKE_EDGES) @(posedge clk);
    after_edge(100);
    $display("short disable at %0.3f us", $realtime / 1000.0);
    enable = 1'b0;
    #300;
    enable = 1'b1;
    repeat (WAKE_EDGES) @(posedge clk);

    // Drop enable in settle and in wait
    after_edge(400);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (12) @(posedge clk);
    #400;
    $display("drop in settle at %0.3f us", $realtime / 1000.0);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (33) @(posedge clk);
    #400;
    $display("drop in wait at %0.3f us", $realtime / 1000.0);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (WAKE_EDGES) @(posedge clk);

    // Assert rst_n in ready, settle and wait, and as a 2 ns pulse
    after_edge(400);
    pulse_reset("reset in ready", 2500);
    repeat (12) @(posedge clk);
    #400;
    pulse_reset("reset in settle", 700);
    repeat (33) @(posedge clk);
    #400;
    pulse_reset("reset in wait", 1300);
    repeat (WAKE_EDGES) @(posedge clk);
    after_edge(600);
    pulse_reset("reset pulse of 2 ns", 2);
    repeat (WAKE_EDGES) @(posedge clk);

    // End powered down
    after_edge(400);
    enable = 1'b0;
    repeat (3) @(posedge clk);
    #2;

    for (int index = 0; index < INSTANCES; index++)
      $display("%s: %0d unknown samples", names[index], instance_unknowns[index]);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
