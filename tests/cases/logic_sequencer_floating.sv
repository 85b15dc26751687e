// Sequencer stand-in with floating outputs

`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES = 20,
    parameter int READY_CYCLES = 20,
    parameter int DRIVE_CYCLES = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic en,
    output logic drive,
    output logic settle,
    output logic ready
);
  assign en = 1'b0;
  assign drive = 1'b0;
  assign settle = 1'b1;
  assign ready = 1'bz;
endmodule
