// Output validity while ready

`timescale 1ns / 1ps

module output_check #(
    parameter string NAME = "channel",
    parameter real LIMIT = 2e-3
) (
    input logic active,
    input logic ready,
    input logic out_driven,
    input real  out,
    input real  out_reference,
    output int  checks,
    output int  failures
);

  bit open = 1'b0;
  bit bad = 1'b0;
  real worst = 0.0;
  real opened_at = 0.0;

  initial begin
    checks = 0;
    failures = 0;
  end

  // Judge one sample of the output
  // A ready that is not a clean 0 counts as high, and an error that is not a
  // number (NaN) marks the output invalid, because neither comparison below
  // holds for it.
  task automatic sample();
    real error;
    error = out - out_reference;
    if (error < 0.0) error = -error;
    if (active !== 1'b1) return;
    if (ready !== 1'b0) begin
      if (!open) begin
        open = 1'b1;
        bad = 1'b0;
        worst = 0.0;
        opened_at = $realtime;
      end
      if (!(out_driven === 1'b1 && error <= LIMIT)) bad = 1'b1;
      if (error > worst || error != error) worst = error;
    end else if (open) begin
      close();
    end
  endtask

  // Count the ready interval that has just ended
  task automatic close();
    if (!open) return;
    open = 1'b0;
    checks++;
    if (bad) failures++;
    $display("%s %s: output valid while ready, %0.3f us to %0.3f us, worst error %0.4f mV",
             bad ? "FAIL" : "PASS", NAME, opened_at / 1000.0, $realtime / 1000.0,
             worst * 1000.0);
  endtask

  // Sample 1 ps after every change, once the time step has settled
  always @(active, ready, out_driven, out, out_reference) begin
    #0.001;
    sample();
  end

  // Sample every 10 ns too, off the whole nanoseconds of the stimulus
  initial begin
    #0.001;
    forever begin
      sample();
      #10;
    end
  end

endmodule
