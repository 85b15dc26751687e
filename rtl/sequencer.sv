// Wake-up sequencer

`timescale 1ns / 1ps

// The fast-settle switch needs more than 20 us to recharge C1 after a full
// offset swing on a slow pfet at -20 C and 1.62 V, so settle takes 30 cycles
// and the wait 14, which puts ready 46.5 us after enable.
// The OTA output rests at a leakage level near a rail in power-down, so the
// driver takes the bus only DRIVE_CYCLES after en, once the preamplifier
// follows vmid.
module sequencer #(
    parameter int RESET_CYCLES = 30,
    parameter int READY_CYCLES = 14,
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

  localparam int LONGER = (RESET_CYCLES > READY_CYCLES) ? RESET_CYCLES : READY_CYCLES;
  localparam int LONGEST = (LONGER > DRIVE_CYCLES) ? LONGER : DRIVE_CYCLES;
  localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  // Count of the wait state at which a late drive rises, DRIVE_CYCLES after en
  localparam bit DRIVE_IN_WAIT = DRIVE_CYCLES > RESET_CYCLES;
  localparam int DRIVE_WAIT = DRIVE_IN_WAIT ? DRIVE_CYCLES - RESET_CYCLES - 1 : 0;

  // Reject counts that the sequence cannot meet
  // drive must rise at least one clock after en and one clock before ready,
  // because ready means that the driver holds the bus.
  if (RESET_CYCLES < 1 || READY_CYCLES < 1) begin : bad_counts
    $error("RESET_CYCLES and READY_CYCLES must be at least 1");
  end
  if (DRIVE_CYCLES < 1 || DRIVE_CYCLES >= RESET_CYCLES + READY_CYCLES) begin : bad_drive
    $error("DRIVE_CYCLES must lie between 1 and RESET_CYCLES + READY_CYCLES - 1");
  end

  // A low enable clears everything at once, like rst_n. Only the rising
  // edge of enable goes through the synchronizer, so the channel lets go of
  // the bus without waiting for a clock.
  // always_comb runs once at time zero after the flops wait on their clear,
  // so a simulation that starts with enable low still clears them. A
  // continuous assignment can settle first and leave them unknown.
  logic clear_n;
  always_comb clear_n = rst_n & enable;

  // Synchronize the wake request
  logic request_meta, request;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      request_meta <= 1'b0;
      request      <= 1'b0;
    end else begin
      request_meta <= 1'b1;
      request      <= request_meta;
    end
  end

  // Step through power-down, settle, wait and ready
  // The outputs are the state register. While request is low the next state
  // equals the reset state, so releasing clear_n near a clock edge is harmless,
  // and a runt low pulse on enable that clears only the synchronizer still
  // returns every state to power-down at the next clock.
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en     <= 1'b0;
      drive  <= 1'b0;
      settle <= 1'b1;
      ready  <= 1'b0;
      count  <= '0;
    end else if (!request) begin
      en     <= 1'b0;
      drive  <= 1'b0;
      settle <= 1'b1;
      ready  <= 1'b0;
      count  <= '0;
    end else begin
      case ({en, drive, settle, ready})
        4'b0010: begin
          en    <= 1'b1;
          count <= '0;
        end

        4'b1010, 4'b1110: begin
          if (count == COUNT_BITS'(DRIVE_CYCLES - 1)) drive <= 1'b1;
          if (count == COUNT_BITS'(RESET_CYCLES - 1)) begin
            settle <= 1'b0;
            count  <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        // A drive later than settle rises in the wait, before ready
        4'b1000, 4'b1100: begin
          if (DRIVE_IN_WAIT && count == COUNT_BITS'(DRIVE_WAIT)) drive <= 1'b1;
          if (count == COUNT_BITS'(READY_CYCLES - 1)) begin
            ready <= 1'b1;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        4'b1101: count <= '0;

        default: begin
          en     <= 1'b0;
          drive  <= 1'b0;
          settle <= 1'b1;
          ready  <= 1'b0;
          count  <= '0;
        end
      endcase
    end
  end

endmodule
