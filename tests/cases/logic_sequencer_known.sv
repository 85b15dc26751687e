// Sequencer stand-in that follows rst_n and enable only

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
  assign en = (rst_n === 1'b1) && (enable === 1'b1);
  assign drive = en;
  assign settle = !en;
  assign ready = en;
endmodule
