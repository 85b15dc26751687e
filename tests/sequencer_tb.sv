// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int INSTANCES = 3;
  localparam int SYNC_EDGES = 3;
  localparam time PERIOD = 1000;

  // Counts of each instance: the shipped ones, then short counts with drive
  // rising in the wait and with drive rising as settle falls
  localparam int RESET_CYCLES = 30;
  localparam int READY_CYCLES = 14;
  localparam int DRIVE_CYCLES = 10;
  localparam int SHORT_RESET = 3;
  localparam int SHORT_READY = 5;
  localparam int LATE_DRIVE = 6;
  localparam int EQUAL_DRIVE = 3;

  // Outputs of one instance are {en, drive, settle, ready}
  localparam logic [3:0] POWER_DOWN = 4'b0010;
  localparam logic [3:0] SETTLE = 4'b1010;
  localparam logic [3:0] SETTLE_DRIVEN = 4'b1110;
  localparam logic [3:0] WAIT = 4'b1100;
  localparam logic [3:0] READY = 4'b1101;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b1;
  logic [3:0] state[INSTANCES];
  wire [4*INSTANCES-1:0] every_output = {state[2], state[1], state[0]};

  int passed = 0;
  int failed = 0;
  int unknown_events = 0;
  bit armed = 1'b0;

  sequencer #(
      .RESET_CYCLES(RESET_CYCLES),
      .READY_CYCLES(READY_CYCLES),
      .DRIVE_CYCLES(DRIVE_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .en(state[0][3]),
      .drive(state[0][2]),
      .settle(state[0][1]),
      .ready(state[0][0])
  );

  sequencer #(
      .RESET_CYCLES(SHORT_RESET),
      .READY_CYCLES(SHORT_READY),
      .DRIVE_CYCLES(LATE_DRIVE)
  ) dut_late (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .en(state[1][3]),
      .drive(state[1][2]),
      .settle(state[1][1]),
      .ready(state[1][0])
  );

  sequencer #(
      .RESET_CYCLES(SHORT_RESET),
      .READY_CYCLES(SHORT_READY),
      .DRIVE_CYCLES(EQUAL_DRIVE)
  ) dut_equal (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .en(state[2][3]),
      .drive(state[2][2]),
      .settle(state[2][1]),
      .ready(state[2][0])
  );

  // Rising edges at 500 ns, 1500 ns and so on
  always #(PERIOD / 2) clk = ~clk;

  // Detect X or Z with a reduction, because Icarus returns 1 from
  // $isunknown of a concatenation even when every bit is known.
  function automatic bit has_unknown(input logic [4*INSTANCES-1:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic int reset_count(input int index);
    return index == 0 ? RESET_CYCLES : SHORT_RESET;
  endfunction

  function automatic int ready_count(input int index);
    return index == 0 ? READY_CYCLES : SHORT_READY;
  endfunction

  function automatic int drive_count(input int index);
    return index == 0 ? DRIVE_CYCLES : index == 1 ? LATE_DRIVE : EQUAL_DRIVE;
  endfunction

  function automatic string outputs();
    string text = "en drive settle ready";
    for (int index = 0; index < INSTANCES; index++)
      text = {text, $sformatf(" %b", state[index])};
    return text;
  endfunction

  // Flag any unknown output once reset has been applied
  always @(every_output) begin
    if (armed && has_unknown(every_output)) begin
      unknown_events++;
      $display("unknown output at %0t ns: %s", $time, outputs());
    end
  end

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s (%s)", name, detail);
    end else begin
      failed++;
      $display("FAIL %s (%s)", name, detail);
    end
  endtask

  function automatic bit every_state(input logic [3:0] expected);
    for (int index = 0; index < INSTANCES; index++)
      if (state[index] !== expected) return 1'b0;
    return 1'b1;
  endfunction

  // Check a whole wake-up whose enable edge is already past or comes before
  // the next clock edge; done counts the synchronizer edges already taken
  task automatic check_wakeup(input string name, input int done = 0);
    int en_at[INSTANCES], drive_at[INSTANCES], settle_at[INSTANCES], ready_at[INSTANCES];
    int limit = SYNC_EDGES + RESET_CYCLES + READY_CYCLES + 5 - done;

    for (int index = 0; index < INSTANCES; index++) begin
      en_at[index] = -1;
      drive_at[index] = -1;
      settle_at[index] = -1;
      ready_at[index] = -1;
    end

    // Note the edge at which each output first changes
    for (int edge_count = 1; edge_count <= limit; edge_count++) begin
      @(posedge clk);
      #1;
      for (int index = 0; index < INSTANCES; index++) begin
        if (en_at[index] < 0 && state[index][3] === 1'b1) en_at[index] = edge_count;
        if (drive_at[index] < 0 && state[index][2] === 1'b1) drive_at[index] = edge_count;
        if (settle_at[index] < 0 && state[index][1] === 1'b0) settle_at[index] = edge_count;
        if (ready_at[index] < 0 && state[index][0] === 1'b1) ready_at[index] = edge_count;
      end
    end

    // Compare with the counts of each instance
    for (int index = 0; index < INSTANCES; index++) begin
      int en_expected = SYNC_EDGES - done;
      int drive_expected = en_expected + drive_count(index);
      int settle_expected = en_expected + reset_count(index);
      int ready_expected = settle_expected + ready_count(index);
      string counts = $sformatf("%0d/%0d/%0d", reset_count(index), ready_count(index),
                                drive_count(index));
      check({name, ": en rises, ", counts}, en_at[index] == en_expected,
            $sformatf("edge %0d, expected %0d", en_at[index], en_expected));
      check({name, ": drive rises, ", counts}, drive_at[index] == drive_expected,
            $sformatf("edge %0d, expected %0d", drive_at[index], drive_expected));
      check({name, ": settle falls, ", counts}, settle_at[index] == settle_expected,
            $sformatf("edge %0d, expected %0d", settle_at[index], settle_expected));
      check({name, ": ready rises, ", counts}, ready_at[index] == ready_expected,
            $sformatf("edge %0d, expected %0d", ready_at[index], ready_expected));
    end
    check({name, ": outputs hold"}, every_state(READY), outputs());
  endtask

  // Place stimulus a given time after a rising clock edge
  task automatic after_edge(input time delay);
    @(posedge clk);
    #(delay);
  endtask

  // Clear the synchronizer of every instance for less than a clock, with
  // enable high, as a runt low pulse that misses the state flops does
  task automatic runt(input string name, input logic [3:0] expected);
    check({name, ": state before"}, state[0] === expected, outputs());
    force dut.request_meta = 1'b0;
    force dut.request = 1'b0;
    force dut_late.request_meta = 1'b0;
    force dut_late.request = 1'b0;
    force dut_equal.request_meta = 1'b0;
    force dut_equal.request = 1'b0;
    #300;
    release dut.request_meta;
    release dut.request;
    release dut_late.request_meta;
    release dut_late.request;
    release dut_equal.request_meta;
    release dut_equal.request;
    #1;
    check({name, ": state flops untouched"}, state[0] === expected && enable === 1'b1, outputs());
    @(posedge clk);
    #1;
    check({name, ": power-down at the next clock"}, every_state(POWER_DOWN), outputs());
    check_wakeup({name, ": restart"}, 1);
  endtask

  initial begin
    $display("sequencer testbench, RESET_CYCLES %0d, READY_CYCLES %0d, DRIVE_CYCLES %0d",
             RESET_CYCLES, READY_CYCLES, DRIVE_CYCLES);

    // Apply reset before any clock edge
    #100;
    rst_n = 1'b0;
    armed = 1'b1;
    #1;
    check("reset: outputs known", !has_unknown(every_output), outputs());
    check("reset: power-down", every_state(POWER_DOWN), outputs());

    // Hold power-down with enable low
    enable = 1'b0;
    after_edge(200);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check("idle: power-down held", every_state(POWER_DOWN), outputs());

    // Wake up normally
    after_edge(300);
    enable = 1'b1;
    check_wakeup("wake-up");

    // Drop enable briefly while ready, across one clock edge
    after_edge(100);
    enable = 1'b0;
    #1;
    check("short disable: power-down at once", every_state(POWER_DOWN), outputs());
    #(1399);
    check("short disable: power-down across the edge", every_state(POWER_DOWN), outputs());
    enable = 1'b1;
    check_wakeup("short disable: restart");

    // Drop enable while settle is asserted and drive is high
    after_edge(100);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + RESET_CYCLES / 2) @(posedge clk);
    #400;
    check("drop in settle: en, drive and settle before", state[0] === SETTLE_DRIVEN, outputs());
    enable = 1'b0;
    #1;
    check("drop in settle: power-down at once", every_state(POWER_DOWN), outputs());

    // Drop enable while waiting for ready
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + RESET_CYCLES + READY_CYCLES / 2) @(posedge clk);
    #400;
    check("drop in wait: settle released before", state[0] === WAIT, outputs());
    enable = 1'b0;
    #1;
    check("drop in wait: power-down at once", every_state(POWER_DOWN), outputs());
    after_edge(300);
    enable = 1'b1;
    check_wakeup("drop in wait: restart");

    // Reset in the middle of a wake-up
    after_edge(100);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + RESET_CYCLES + READY_CYCLES / 2) @(posedge clk);
    #400;
    rst_n = 1'b0;
    #1;
    check("reset in wait: power-down at once", every_state(POWER_DOWN), outputs());
    repeat (3) @(posedge clk);
    #1;
    check("reset in wait: power-down held with enable high", every_state(POWER_DOWN), outputs());
    #600;
    rst_n = 1'b1;
    check_wakeup("reset in wait: restart");

    // Clear only the synchronizer in ready, in settle before drive and in wait
    after_edge(400);
    runt("runt in ready", READY);
    after_edge(100);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + DRIVE_CYCLES / 2) @(posedge clk);
    #400;
    runt("runt in settle before drive", SETTLE);
    after_edge(100);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + RESET_CYCLES + READY_CYCLES / 2) @(posedge clk);
    #400;
    runt("runt in wait", WAIT);

    check("no unknown output after reset", unknown_events == 0,
          $sformatf("%0d unknown events", unknown_events));

    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
