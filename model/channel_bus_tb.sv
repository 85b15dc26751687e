// Bus resolution cases

`timescale 1ns / 1ps
module channel_bus_tb;

  logic armed = 1'b0;
  logic driven_a = 1'b0, driven_b = 1'b0;
  real out_a = 0.5, out_b = 1.2;
  real leak_a = 100e-12, leak_b = 100e-12;
  real bus, held;
  int conflicts;

  channel_bus channel_bus (.armed, .driven_a, .out_a, .leak_a, .driven_b, .out_b, .leak_b, .bus,
                           .conflicts);

  // Unknown before arming, then each driver alone, the held charge and the conflicts
  initial begin
    driven_a = 1'bx;
    #10 driven_a = 1'b0;
    armed = 1'b1;
    #10 driven_a = 1'b1;
    #10 $display("bus_a = %.6f", bus);
    out_a = 0.7;
    #10 $display("bus_a_moved = %.6f", bus);
    driven_a = 1'b0;
    held = bus;

    // 200 pA for 100 us on 200 pF moves the bus 0.1 mV
    #100000 $display("held_change_mv = %.6f", (bus - held) * 1e3);
    driven_b = 1'b1;
    #10 $display("bus_b = %.6f", bus);
    driven_a = 1'b1;
    #10 driven_a = 1'b0;
    #10 driven_b = 1'bz;
    #10 driven_b = 1'b0;
    #10 $display("conflicts = %0d", conflicts);
    $finish;
  end

endmodule
