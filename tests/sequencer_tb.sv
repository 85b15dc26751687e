// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int RESET_CYCLES = 30;
  localparam int READY_CYCLES = 14;
  localparam int SHORT_RESET = 3;
  localparam int SHORT_READY = 5;
  localparam int SYNC_EDGES = 3;
  localparam time PERIOD = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b1;
  logic en, settle, ready;
  logic short_en, short_settle, short_ready;

  int passed = 0;
  int failed = 0;
  int unknown_events = 0;
  bit armed = 1'b0;

  sequencer #(
      .RESET_CYCLES(RESET_CYCLES),
      .READY_CYCLES(READY_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .en(en),
      .settle(settle),
      .ready(ready)
  );

  sequencer #(
      .RESET_CYCLES(SHORT_RESET),
      .READY_CYCLES(SHORT_READY)
  ) dut_short (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .en(short_en),
      .settle(short_settle),
      .ready(short_ready)
  );

  // Rising edges at 500 ns, 1500 ns and so on
  always #(PERIOD / 2) clk = ~clk;

  // Detect X or Z with a reduction, because Icarus returns 1 from
  // $isunknown of a concatenation even when every bit is known.
  function automatic bit has_unknown(input logic [5:0] value);
    return (^value) === 1'bx;
  endfunction

  // Flag any unknown output once reset has been applied
  always @(en, settle, ready, short_en, short_settle, short_ready) begin
    if (armed && has_unknown({en, settle, ready, short_en, short_settle, short_ready})) begin
      unknown_events++;
      $display("unknown output at %0t ns: en %b settle %b ready %b, short en %b settle %b ready %b",
               $time, en, settle, ready, short_en, short_settle, short_ready);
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

  function automatic bit powered_down();
    return {en, settle, ready, short_en, short_settle, short_ready} === 6'b010_010;
  endfunction

  function automatic string outputs();
    return $sformatf("en %b settle %b ready %b, short en %b settle %b ready %b",
                     en, settle, ready, short_en, short_settle, short_ready);
  endfunction

  // Count edges from now until each output first changes
  task automatic watch(input int limit, output int en_at, output int settle_at,
                       output int ready_at, output int short_settle_at, output int short_ready_at);
    en_at = -1;
    settle_at = -1;
    ready_at = -1;
    short_settle_at = -1;
    short_ready_at = -1;
    for (int edge_count = 1; edge_count <= limit; edge_count++) begin
      @(posedge clk);
      #1;
      if (en_at < 0 && en === 1'b1) en_at = edge_count;
      if (settle_at < 0 && settle === 1'b0) settle_at = edge_count;
      if (ready_at < 0 && ready === 1'b1) ready_at = edge_count;
      if (short_settle_at < 0 && short_settle === 1'b0) short_settle_at = edge_count;
      if (short_ready_at < 0 && short_ready === 1'b1) short_ready_at = edge_count;
    end
  endtask

  // Check a whole wake-up that starts before the next clock edge
  task automatic check_wakeup(input string name);
    int en_at, settle_at, ready_at, short_settle_at, short_ready_at;
    int en_expected, settle_expected, ready_expected;
    int short_settle_expected, short_ready_expected;

    en_expected = SYNC_EDGES;
    settle_expected = SYNC_EDGES + RESET_CYCLES;
    ready_expected = SYNC_EDGES + RESET_CYCLES + READY_CYCLES;
    short_settle_expected = SYNC_EDGES + SHORT_RESET;
    short_ready_expected = SYNC_EDGES + SHORT_RESET + SHORT_READY;

    watch(ready_expected + 5, en_at, settle_at, ready_at, short_settle_at, short_ready_at);
    check({name, ": en rises"}, en_at == en_expected,
          $sformatf("edge %0d, expected %0d", en_at, en_expected));
    check({name, ": settle falls"}, settle_at == settle_expected,
          $sformatf("edge %0d, expected %0d", settle_at, settle_expected));
    check({name, ": ready rises"}, ready_at == ready_expected,
          $sformatf("edge %0d, expected %0d", ready_at, ready_expected));
    check({name, ": short counts"},
          short_settle_at == short_settle_expected && short_ready_at == short_ready_expected,
          $sformatf("settle edge %0d, ready edge %0d, expected %0d and %0d", short_settle_at,
                    short_ready_at, short_settle_expected, short_ready_expected));
    check({name, ": outputs hold"},
          {en, settle, ready, short_en, short_settle, short_ready} === 6'b101_101, outputs());
  endtask

  // Place stimulus a given time after a rising clock edge
  task automatic after_edge(input time delay);
    @(posedge clk);
    #(delay);
  endtask

  initial begin
    $display("sequencer testbench, RESET_CYCLES %0d, READY_CYCLES %0d", RESET_CYCLES,
             READY_CYCLES);

    // Apply reset before any clock edge
    #100;
    rst_n = 1'b0;
    armed = 1'b1;
    #1;
    check("reset: outputs known",
          !has_unknown({en, settle, ready, short_en, short_settle, short_ready}), outputs());
    check("reset: power-down", powered_down(), outputs());

    // Hold power-down with enable low
    enable = 1'b0;
    after_edge(200);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check("idle: power-down held", powered_down(), outputs());

    // Wake up normally
    after_edge(300);
    enable = 1'b1;
    check_wakeup("wake-up");

    // Drop enable briefly while ready, across one clock edge
    after_edge(100);
    enable = 1'b0;
    #1;
    check("short disable: power-down at once", powered_down(), outputs());
    #(1399);
    check("short disable: power-down across the edge", powered_down(), outputs());
    enable = 1'b1;
    check_wakeup("short disable: restart");

    // Drop enable while settle is asserted
    after_edge(100);
    enable = 1'b0;
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + RESET_CYCLES / 2) @(posedge clk);
    #400;
    check("drop in settle: en and settle before", {en, settle, ready} === 3'b110, outputs());
    enable = 1'b0;
    #1;
    check("drop in settle: power-down at once", powered_down(), outputs());

    // Drop enable while waiting for ready
    after_edge(300);
    enable = 1'b1;
    repeat (SYNC_EDGES + RESET_CYCLES + READY_CYCLES / 2) @(posedge clk);
    #400;
    check("drop in wait: settle released before", {en, settle, ready} === 3'b100, outputs());
    enable = 1'b0;
    #1;
    check("drop in wait: power-down at once", powered_down(), outputs());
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
    check("reset in wait: power-down at once", powered_down(), outputs());
    repeat (3) @(posedge clk);
    #1;
    check("reset in wait: power-down held with enable high", powered_down(), outputs());
    #600;
    rst_n = 1'b1;
    check_wakeup("reset in wait: restart");

    check("no unknown output after reset", unknown_events == 0,
          $sformatf("%0d unknown events", unknown_events));

    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
