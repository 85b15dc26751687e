// Sequencer and channel model bench

`timescale 1ns / 1ps

module channel_bench;

  localparam int RESET_CYCLES = 30;
  localparam int READY_CYCLES = 14;
  localparam int DRIVE_CYCLES = 10;
  localparam int SYNC_STAGES = 2;
  localparam int EN_EDGE = SYNC_STAGES + 1;
  localparam int DRIVE_EDGE = EN_EDGE + DRIVE_CYCLES;
  localparam int SETTLE_EDGE = EN_EDGE + RESET_CYCLES;
  localparam int READY_EDGE = SETTLE_EDGE + READY_CYCLES;
  localparam time PERIOD = 1000;
  localparam real WAKEUP_LIMIT_NS = 50000.0;
  localparam real RELEASE_LIMIT_NS = 100.0;
  localparam time REFERENCE_SETTLED = 150000;
  localparam time WATCHDOG = 5000000;

  // Bench sources
  localparam real SUPPLY = 1.8;
  localparam real REFERENCE_CURRENT = 2e-6;
  localparam real BODY = 0.9;
  localparam real ELECTRODE_OFFSET = 0.3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable;
  logic en, drive, settle, ready;
  logic reference_en = 1'b0;
  logic reference_settle = 1'b1;
  logic armed = 1'b0;

  real vdd = SUPPLY;
  real iref = REFERENCE_CURRENT;
  real body = BODY;
  real high_side = BODY + ELECTRODE_OFFSET;
  real low_side = BODY - ELECTRODE_OFFSET;

  real vmid_high, out_high, idd_high, vmid_low, out_low, idd_low;
  real reference_vmid_high, reference_out_high, reference_idd_high;
  real reference_vmid_low, reference_out_low, reference_idd_low;
  real leak_high, leak_low, reference_leak_high, reference_leak_low;
  real bus_high, bus_low, reference_bus_high, reference_bus_low;
  logic driven_high, driven_low, reference_driven_high, reference_driven_low;
  int conflicts_high, conflicts_low, reference_conflicts_high, reference_conflicts_low;

  int checks = 0;
  int failures = 0;
  int high_checks, high_failures, low_checks, low_failures;

  real enable_rise_at = -1.0;
  real en_fall_at = -1.0;
  real drive_rise_at = -1.0;
  real driven_rise_at = -1.0;
  int driven_without_drive = 0;
  real ready_fall_at = -1.0;
  real ready_rise_at = -1.0;

  sequencer #(
      .RESET_CYCLES(RESET_CYCLES),
      .READY_CYCLES(READY_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .en(en),
      .drive(drive),
      .settle(settle),
      .ready(ready)
  );

  // Channels at both electrode-offset extremes
  channel_model channel_high (
      .elp(high_side),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(en),
      .drive(drive),
      .settle(settle),
      .bus(bus_high),
      .vmid(vmid_high),
      .out(out_high),
      .out_driven(driven_high),
      .leak(leak_high),
      .idd(idd_high)
  );

  channel_bus bus_high_node (
      .armed(armed),
      .driven_a(driven_high),
      .out_a(out_high),
      .leak_a(leak_high),
      .driven_b(1'b0),
      .out_b(0.0),
      .leak_b(0.0),
      .bus(bus_high),
      .conflicts(conflicts_high)
  );

  channel_model channel_low (
      .elp(low_side),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(en),
      .drive(drive),
      .settle(settle),
      .bus(bus_low),
      .vmid(vmid_low),
      .out(out_low),
      .out_driven(driven_low),
      .leak(leak_low),
      .idd(idd_low)
  );

  channel_bus bus_low_node (
      .armed(armed),
      .driven_a(driven_low),
      .out_a(out_low),
      .leak_a(leak_low),
      .driven_b(1'b0),
      .out_b(0.0),
      .leak_b(0.0),
      .bus(bus_low),
      .conflicts(conflicts_low)
  );

  // References, woken at the start and never disabled
  channel_model reference_high (
      .elp(high_side),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(reference_en),
      .drive(reference_en),
      .settle(reference_settle),
      .bus(reference_bus_high),
      .vmid(reference_vmid_high),
      .out(reference_out_high),
      .out_driven(reference_driven_high),
      .leak(reference_leak_high),
      .idd(reference_idd_high)
  );

  channel_bus reference_bus_high_node (
      .armed(armed),
      .driven_a(reference_driven_high),
      .out_a(reference_out_high),
      .leak_a(reference_leak_high),
      .driven_b(1'b0),
      .out_b(0.0),
      .leak_b(0.0),
      .bus(reference_bus_high),
      .conflicts(reference_conflicts_high)
  );

  channel_model reference_low (
      .elp(low_side),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(reference_en),
      .drive(reference_en),
      .settle(reference_settle),
      .bus(reference_bus_low),
      .vmid(reference_vmid_low),
      .out(reference_out_low),
      .out_driven(reference_driven_low),
      .leak(reference_leak_low),
      .idd(reference_idd_low)
  );

  channel_bus reference_bus_low_node (
      .armed(armed),
      .driven_a(reference_driven_low),
      .out_a(reference_out_low),
      .leak_a(reference_leak_low),
      .driven_b(1'b0),
      .out_b(0.0),
      .leak_b(0.0),
      .bus(reference_bus_low),
      .conflicts(reference_conflicts_low)
  );

  output_check #(
      .NAME("offset +0.3 V")
  ) check_high (
      .active(armed),
      .ready(ready),
      .out_driven(driven_high),
      .out(bus_high),
      .out_reference(reference_bus_high),
      .checks(high_checks),
      .failures(high_failures)
  );

  output_check #(
      .NAME("offset -0.3 V")
  ) check_low (
      .active(armed),
      .ready(ready),
      .out_driven(driven_low),
      .out(bus_low),
      .out_reference(reference_bus_low),
      .checks(low_checks),
      .failures(low_failures)
  );

  // Rising edges at 500 ns, 1500 ns and so on
  always #(PERIOD / 2) clk = ~clk;

  // Wake the references
  // en rises at 1 ns rather than at time 0, so that the model sees an edge.
  initial begin
    #1 reference_en = 1'b1;
    #(RESET_CYCLES * PERIOD) reference_settle = 1'b0;
  end

  // Record the edges that the delays are taken from
  always @(posedge enable) enable_rise_at = $realtime;
  always @(negedge en) en_fall_at = $realtime;
  always @(negedge ready) ready_fall_at = $realtime;
  always @(posedge ready) ready_rise_at = $realtime;
  always @(posedge drive) drive_rise_at = $realtime;
  always @(posedge driven_high) driven_rise_at = $realtime;

  // Count every rise of out_driven while drive is not high
  always @(driven_high, driven_low, drive)
    if (armed && drive !== 1'b1 && (driven_high !== 1'b0 || driven_low !== 1'b0)) begin
      driven_without_drive++;
      $display("FAIL out_driven %b and %b with drive %b at %0.3f us", driven_high, driven_low, drive,
               $realtime / 1000.0);
    end

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s (%s)", name, detail);
    end else begin
      failures++;
      $display("FAIL %s (%s)", name, detail);
    end
  endtask

  function automatic string outputs();
    return $sformatf("en %b drive %b settle %b ready %b, out_driven %b and %b at %0.3f us", en,
                     drive, settle, ready, driven_high, driven_low, $realtime / 1000.0);
  endfunction

  function automatic logic [3:0] state();
    return {en, drive, settle, ready};
  endfunction

  function automatic bit powered_down();
    return state() === 4'b0010;
  endfunction

  function automatic bit released();
    return driven_high === 1'b0 && driven_low === 1'b0;
  endfunction

  // State expected after a given edge of a wake-up, as en, drive, settle and ready
  function automatic logic [3:0] expected_state(input int edge_count);
    if (edge_count < EN_EDGE) return 4'b0010;
    if (edge_count < DRIVE_EDGE) return 4'b1010;
    if (edge_count < SETTLE_EDGE) return 4'b1110;
    if (edge_count < READY_EDGE) return 4'b1100;
    return 4'b1101;
  endfunction

  // Place stimulus a given time after a rising clock edge
  task automatic after_edge(input time delay);
    @(posedge clk);
    #(delay);
  endtask

  // Follow a wake-up edge by edge from its request, which comes between edges
  // first_edge is the count of the next edge, 2 where one edge has been taken already.
  task automatic wake(input string name, input real requested_at, input int first_edge = 1);
    int en_at, drive_at, settle_at, ready_at, wrong_at;
    logic [3:0] wrong_state;
    bit settle_held;
    real delay, driver_delay;
    string order;

    en_at = -1;
    drive_at = -1;
    settle_at = -1;
    ready_at = -1;
    wrong_at = -1;
    settle_held = 1'b0;
    ready_rise_at = -1.0;
    drive_rise_at = -1.0;
    driven_rise_at = -1.0;
    for (int edge_count = first_edge; edge_count <= READY_EDGE + 3; edge_count++) begin
      @(posedge clk);
      #1;
      if (en_at < 0 && en === 1'b1) begin
        en_at = edge_count;
        settle_held = settle === 1'b1;
      end
      if (drive_at < 0 && drive === 1'b1) drive_at = edge_count;
      if (settle_at < 0 && settle === 1'b0) settle_at = edge_count;
      if (ready_at < 0 && ready === 1'b1) ready_at = edge_count;
      if (wrong_at < 0 && state() !== expected_state(edge_count)) begin
        wrong_at = edge_count;
        wrong_state = state();
      end
    end

    check({name, ": en rises after the synchronizer"}, en_at == EN_EDGE,
          $sformatf("edge %0d, expected %0d", en_at, EN_EDGE));
    check({name, ": settle held while en rises"}, settle_held,
          $sformatf("settle %b at edge %0d", settle_held, en_at));
    check({name, ": drive after DRIVE_CYCLES"}, en_at > 0 && drive_at - en_at == DRIVE_CYCLES,
          $sformatf("edges %0d to %0d, expected %0d clocks", en_at, drive_at, DRIVE_CYCLES));
    driver_delay = channel_high.driver_delay_s * 1e9;
    check({name, ": out_driven follows drive after the driver delay"},
          drive_rise_at >= 0 && driven_rise_at >= 0
          && driven_rise_at - drive_rise_at >= driver_delay - 0.01
          && driven_rise_at - drive_rise_at <= driver_delay + 0.01
          && driven_high === 1'b1 && driven_low === 1'b1,
          $sformatf("%0.3f ns after drive, expected %0.3f ns", driven_rise_at - drive_rise_at,
                    driver_delay));
    check({name, ": settle held for RESET_CYCLES"}, en_at > 0 && settle_at - en_at == RESET_CYCLES,
          $sformatf("edges %0d to %0d, expected %0d clocks", en_at, settle_at, RESET_CYCLES));
    check({name, ": ready after READY_CYCLES more"},
          settle_at > 0 && ready_at - settle_at == READY_CYCLES,
          $sformatf("edges %0d to %0d, expected %0d clocks", settle_at, ready_at, READY_CYCLES));
    check({name, ": ready on its edge"}, ready_at == READY_EDGE,
          $sformatf("edge %0d, expected %0d", ready_at, READY_EDGE));
    order = "every edge";
    if (wrong_at >= 0)
      order = $sformatf("edge %0d gave en drive settle ready %b, expected %b", wrong_at, wrong_state,
                        expected_state(wrong_at));
    check({name, ": states in order"}, wrong_at < 0, order);
    delay = ready_rise_at - requested_at;
    check({name, ": ready within 50 us"}, ready_rise_at >= requested_at && delay <= WAKEUP_LIMIT_NS,
          $sformatf("%0.3f us after the request", delay / 1000.0));
  endtask

  // Check power-down at once and the release of the bus after enable or rst_n falls
  task automatic power_down_after(input string name, input real fell_at, input bit was_enabled,
                                  input bit was_ready);
    check({name, ": power-down at once"}, powered_down(), outputs());
    #(RELEASE_LIMIT_NS - 1);
    check({name, ": out_driven low"}, released(), outputs());
    if (was_enabled)
      check({name, ": en falls within 100 ns"},
            en_fall_at >= fell_at && en_fall_at - fell_at <= RELEASE_LIMIT_NS,
            $sformatf("%0.3f ns", en_fall_at - fell_at));
    if (was_ready)
      check({name, ": ready falls within 100 ns"},
            ready_fall_at >= fell_at && ready_fall_at - fell_at <= RELEASE_LIMIT_NS,
            $sformatf("%0.3f ns", ready_fall_at - fell_at));
  endtask

  // Drop enable and check that the outputs go to power-down at once
  task automatic drop_enable(input string name, input bit was_enabled, input bit was_ready);
    real dropped_at;
    dropped_at = $realtime;
    enable = 1'b0;
    #1;
    power_down_after(name, dropped_at, was_enabled, was_ready);
  endtask

  // Hold power-down for a few edges
  task automatic stay_down(input string name, input int edges);
    bit ok;
    ok = 1'b1;
    repeat (edges) begin
      @(posedge clk);
      #1;
      if (!powered_down() || !released()) ok = 1'b0;
    end
    check({name, ": power-down held"}, ok, outputs());
  endtask

  // Drop enable for less than a clock, then follow the restart
  task automatic short_disable(input string name, input time width);
    real dropped_at;
    dropped_at = $realtime;
    enable = 1'b0;
    #1;
    check({name, ": power-down at once"}, powered_down(), outputs());
    #(width - 1);
    check({name, ": en falls within 100 ns"},
          en_fall_at >= dropped_at && en_fall_at - dropped_at <= RELEASE_LIMIT_NS,
          $sformatf("%0.3f ns", en_fall_at - dropped_at));
    check({name, ": ready falls within 100 ns"},
          ready_fall_at >= dropped_at && ready_fall_at - dropped_at <= RELEASE_LIMIT_NS,
          $sformatf("%0.3f ns", ready_fall_at - dropped_at));
    if (width >= RELEASE_LIMIT_NS) check({name, ": out_driven low"}, released(), outputs());
    enable = 1'b1;
    wake({name, ": restart"}, $realtime);
  endtask

  // Clear the synchronizer alone for less than a clock while enable stays high
  // This is what a runt low pulse on enable does when it reaches the
  // synchronizer's clear but not the state register's. The forced flops keep
  // their low level after the release until the next clock.
  task automatic runt_clear(input string name, input time width);
    real released_at;
    force dut.request_meta = 1'b0;
    force dut.request = 1'b0;
    #(width);
    release dut.request_meta;
    release dut.request;
    released_at = $realtime;
    check({name, ": enable still high"}, enable === 1'b1, outputs());
    @(posedge clk);
    #1;
    check({name, ": power-down at the next clock"}, powered_down(), outputs());
    check({name, ": out_driven low"}, released(), outputs());
    wake({name, ": restart"}, released_at, 2);
  endtask

  // Go a given number of edges into a wake-up, to the middle of a state
  task automatic go_into(input int edges);
    after_edge(300);
    enable = 1'b1;
    repeat (edges) @(posedge clk);
    #400;
  endtask

  // Go into the middle of a state and check that it was reached
  task automatic reach(input string name, input string state_name, input int edges,
                       input logic [3:0] expected);
    go_into(edges);
    check({name, ": reached ", state_name}, state() === expected, outputs());
  endtask

  // Drop enable in the middle of a state, hold power-down, then follow the restart
  task automatic drop_in(input string name, input string state_name, input int edges,
                         input logic [3:0] expected);
    reach(name, state_name, edges, expected);
    drop_enable(name, 1'b1, 1'b0);
    stay_down(name, 3);
    after_edge(300);
    enable = 1'b1;
    wake({name, ": restart"}, $realtime);
  endtask

  // Assert rst_n with enable high, hold it, then follow the restart
  task automatic reset_in(input string name, input bit was_enabled, input bit was_ready);
    real asserted_at;
    bit held;
    asserted_at = $realtime;
    rst_n = 1'b0;
    #1;
    power_down_after(name, asserted_at, was_enabled, was_ready);
    enable = 1'b1;
    held = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1;
      if (!powered_down() || !released()) held = 1'b0;
    end
    check({name, ": power-down held with enable high"}, held, outputs());
    after_edge(400);
    rst_n = 1'b1;
    wake({name, ": restart"}, $realtime);
  endtask

  // Hold ready while the output checkers watch
  task automatic hold_ready(input string name, input time duration);
    #(duration);
    check({name, ": ready held"}, state() === 4'b1101, outputs());
  endtask

  // Print the figures and end
  task automatic finish_run();
    int conflicts;
    check_high.close();
    check_low.close();
    checks += high_checks + low_checks;
    failures += high_failures + low_failures;
    conflicts = conflicts_high + conflicts_low + reference_conflicts_high + reference_conflicts_low;
    check("no bus conflict", conflicts == 0, $sformatf("%0d conflicts", conflicts));
    check("out_driven only while drive is high", driven_without_drive == 0,
          $sformatf("%0d rises without drive", driven_without_drive));
    $display("channel_checks = %0d", checks);
    $display("channel_failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #(WATCHDOG);
    failures++;
    $display("FAIL bench watchdog (still running at %0.3f us)", $realtime / 1000.0);
    finish_run();
  end

  initial begin
    $display("channel bench, RESET_CYCLES %0d, READY_CYCLES %0d, clock period %0d ns",
             RESET_CYCLES, READY_CYCLES, PERIOD);

    // Reset before the first edge
    // enable starts unknown and falls with rst_n, because a clear that is
    // already low at time 0 gives the registers no edge (the reset test
    // covers that start).
    #100;
    // The bus is judged from 1 ns after the reset, once the models have seen drive fall.
    rst_n = 1'b0;
    enable = 1'b0;
    #1;
    armed = 1'b1;
    check("reset: power-down", powered_down(), outputs());
    after_edge(200);
    rst_n = 1'b1;
    stay_down("idle", 5);

    // Wait for the references to settle
    while ($time < REFERENCE_SETTLED) @(posedge clk);
    check("references: driven", reference_driven_high === 1'b1 && reference_driven_low === 1'b1,
          $sformatf("out_driven %b and %b", reference_driven_high, reference_driven_low));

    // Wake up normally
    after_edge(300);
    enable = 1'b1;
    wake("wake-up", $realtime);
    hold_ready("wake-up", 20000);

    // Short disables between edges, across an edge and as a glitch
    after_edge(100);
    short_disable("short disable between edges", 300);
    hold_ready("short disable between edges", 5000);
    after_edge(700);
    short_disable("short disable across an edge", 600);
    hold_ready("short disable across an edge", 5000);
    after_edge(400);
    short_disable("glitch of 20 ns", 20);
    hold_ready("glitch of 20 ns", 5000);

    // Runt low pulses that clear only the synchronizer, in ready and in settle with drive high
    after_edge(300);
    runt_clear("runt clear in ready", 400);
    hold_ready("runt clear in ready", 5000);
    after_edge(250);
    drop_enable("runt clear in settle: start", 1'b1, 1'b1);
    reach("runt clear in settle", "settle with drive", EN_EDGE + (DRIVE_CYCLES + RESET_CYCLES) / 2,
          4'b1110);
    runt_clear("runt clear in settle", 400);
    hold_ready("runt clear in settle", 5000);

    // Drop enable in ready
    after_edge(250);
    drop_enable("drop in ready", 1'b1, 1'b1);
    stay_down("drop in ready", 3);

    // Drop enable in power-down while the synchronizer fills
    for (int edges = 1; edges <= SYNC_STAGES; edges++) begin
      go_into(edges);
      drop_enable($sformatf("drop in power-down after %0d edges", edges), 1'b0, 1'b0);
      stay_down($sformatf("drop in power-down after %0d edges", edges), 3);
      after_edge(300);
      enable = 1'b1;
      wake($sformatf("drop in power-down after %0d edges: restart", edges), $realtime);
      after_edge(250);
      drop_enable($sformatf("drop in power-down after %0d edges: end", edges), 1'b1, 1'b1);
    end

    // Drop enable in settle
    drop_in("drop in settle before drive", "settle", EN_EDGE + DRIVE_CYCLES / 2, 4'b1010);
    after_edge(250);
    drop_enable("drop in settle before drive: end", 1'b1, 1'b1);
    drop_in("drop in settle", "settle", EN_EDGE + RESET_CYCLES / 2, 4'b1110);

    // Drop enable in wait
    after_edge(250);
    drop_enable("drop in settle: end", 1'b1, 1'b1);
    drop_in("drop in wait", "wait", SETTLE_EDGE + READY_CYCLES / 2, 4'b1100);
    hold_ready("drop in wait: restart", 5000);

    // Reset in ready
    after_edge(600);
    reset_in("reset in ready", 1'b1, 1'b1);

    // Reset in power-down, idle and while the synchronizer fills
    after_edge(250);
    drop_enable("reset in ready: end", 1'b1, 1'b1);
    after_edge(500);
    reset_in("reset in idle power-down", 1'b0, 1'b0);
    for (int edges = 1; edges <= SYNC_STAGES; edges++) begin
      after_edge(250);
      drop_enable($sformatf("reset in power-down after %0d edges: start", edges), 1'b1, 1'b1);
      go_into(edges);
      reset_in($sformatf("reset in power-down after %0d edges", edges), 1'b0, 1'b0);
    end

    // Reset in settle
    after_edge(250);
    drop_enable("reset in settle: start", 1'b1, 1'b1);
    reach("reset in settle", "settle", EN_EDGE + RESET_CYCLES / 2, 4'b1110);
    reset_in("reset in settle", 1'b1, 1'b0);

    // Reset in wait
    after_edge(250);
    drop_enable("reset in wait: start", 1'b1, 1'b1);
    reach("reset in wait", "wait", SETTLE_EDGE + READY_CYCLES / 2, 4'b1100);
    reset_in("reset in wait", 1'b1, 1'b0);
    hold_ready("reset in wait: restart", 5000);

    // Back-to-back bursts at every phase of the clock
    for (int burst = 1; burst <= 5; burst++) begin
      after_edge(50 + 200 * (burst - 1));
      drop_enable($sformatf("burst %0d: end of the one before", burst), 1'b1, 1'b1);
      #(1500 - RELEASE_LIMIT_NS);
      enable = 1'b1;
      wake($sformatf("burst %0d", burst), $realtime);
      hold_ready($sformatf("burst %0d", burst), 10000);
    end

    // End powered down
    after_edge(250);
    drop_enable("end", 1'b1, 1'b1);
    stay_down("end", 3);
    finish_run();
  end

endmodule
