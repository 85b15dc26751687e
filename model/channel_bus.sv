// Shared bus of two channel models

`timescale 1ns / 1ps

// The bus takes the output of the one model that drives it. With no driver it
// holds its charge, moved by the leakage of both models. Two drivers at once,
// or an unknown out_driven, count as a conflict while armed.
module channel_bus #(
    parameter real CAPACITANCE = 200e-12,
    parameter real START = 0.0
) (
    input  logic armed,
    input  logic driven_a,
    input  real  out_a,
    input  real  leak_a,
    input  logic driven_b,
    input  real  out_b,
    input  real  leak_b,
    output real  bus,
    output int   conflicts
);

  localparam real STEP_NS = 1000.0;

  real last_time = 0.0;
  bit in_conflict = 1'b0;

  initial begin
    bus = START;
    conflicts = 0;
  end

  // Take the driving output, or move the held charge by the leakage
  task automatic resolve();
    logic a, b;
    bit conflict;
    real dt;
    a = driven_a;
    b = driven_b;
    dt = ($realtime - last_time) * 1e-9;
    last_time = $realtime;
    conflict = ^{a, b} === 1'bx || (a === 1'b1 && b === 1'b1);
    if (conflict && armed === 1'b1 && !in_conflict) begin
      conflicts++;
      $display("FAIL bus conflict at %0.3f us: out_driven %b and %b", $realtime / 1000.0, a, b);
    end
    in_conflict = conflict && armed === 1'b1;
    if (conflict) return;
    if (a === 1'b1) bus = out_a;
    else if (b === 1'b1) bus = out_b;
    else bus = bus + (leak_a + leak_b) * dt / CAPACITANCE;
  endtask

  always @(driven_a, driven_b, out_a, out_b, armed) resolve();

  initial begin
    forever begin
      #(STEP_NS);
      resolve();
    end
  end

endmodule
