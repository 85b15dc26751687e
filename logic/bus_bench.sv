// Two channels on one bus

`timescale 1ns / 1ps

module bus_bench;

  localparam time PERIOD = 1000;
  localparam int BURSTS = 3;
  localparam real SUPPLY = 1.8;
  localparam real REFERENCE_CURRENT = 2e-6;
  localparam real BODY = 0.9;
  localparam real OFFSET = 0.3;
  localparam real STEP = 1e-3;
  localparam real LIMIT = 2e-3;
  localparam real HELD_LIMIT = 0.1e-3;
  localparam real APART = 0.1;
  localparam real RELEASE_LIMIT_NS = 100.0;
  localparam time STEP_AFTER_READY = 2000;
  localparam time READ_AFTER_STEP = 30000;
  localparam time WATCHDOG = 2000000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable_a = 1'b0;
  logic enable_b = 1'b0;
  logic armed = 1'b0;
  logic en_a, drive_a, settle_a, ready_a;
  logic en_b, drive_b, settle_b, ready_b;

  real vdd = SUPPLY;
  real iref = REFERENCE_CURRENT;
  real body = BODY;
  real elp_a = BODY + OFFSET;
  real elp_b = BODY - OFFSET;

  real out_a, leak_a, vmid_a, idd_a, out_b, leak_b, vmid_b, idd_b, bus;
  real twin_out_a, twin_leak_a, twin_vmid_a, twin_idd_a, twin_bus_a;
  real twin_out_b, twin_leak_b, twin_vmid_b, twin_idd_b, twin_bus_b;
  logic driven_a, driven_b, twin_driven_a, twin_driven_b;
  int conflicts, twin_conflicts_a, twin_conflicts_b;
  int checks_a, failures_a, checks_b, failures_b;

  int checks = 0;
  int failures = 0;
  real held_level = 0.0;

  // Channel A and channel B, each with its own sequencer and electrode
  sequencer sequencer_a (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_a),
      .en(en_a),
      .drive(drive_a),
      .settle(settle_a),
      .ready(ready_a)
  );

  sequencer sequencer_b (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable_b),
      .en(en_b),
      .drive(drive_b),
      .settle(settle_b),
      .ready(ready_b)
  );

  channel_model channel_a (
      .elp(elp_a),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(en_a),
      .drive(drive_a),
      .settle(settle_a),
      .bus(bus),
      .vmid(vmid_a),
      .out(out_a),
      .out_driven(driven_a),
      .leak(leak_a),
      .idd(idd_a)
  );

  channel_model channel_b (
      .elp(elp_b),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(en_b),
      .drive(drive_b),
      .settle(settle_b),
      .bus(bus),
      .vmid(vmid_b),
      .out(out_b),
      .out_driven(driven_b),
      .leak(leak_b),
      .idd(idd_b)
  );

  channel_bus shared_bus (
      .armed(armed),
      .driven_a(driven_a),
      .out_a(out_a),
      .leak_a(leak_a),
      .driven_b(driven_b),
      .out_b(out_b),
      .leak_b(leak_b),
      .bus(bus),
      .conflicts(conflicts)
  );

  // Twins of both channels on buses of their own, the level each burst must read
  channel_model twin_a (
      .elp(elp_a),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(en_a),
      .drive(drive_a),
      .settle(settle_a),
      .bus(twin_bus_a),
      .vmid(twin_vmid_a),
      .out(twin_out_a),
      .out_driven(twin_driven_a),
      .leak(twin_leak_a),
      .idd(twin_idd_a)
  );

  channel_bus twin_bus_a_node (
      .armed(armed),
      .driven_a(twin_driven_a),
      .out_a(twin_out_a),
      .leak_a(twin_leak_a),
      .driven_b(1'b0),
      .out_b(0.0),
      .leak_b(0.0),
      .bus(twin_bus_a),
      .conflicts(twin_conflicts_a)
  );

  channel_model twin_b (
      .elp(elp_b),
      .eln(body),
      .vdd(vdd),
      .iref(iref),
      .en(en_b),
      .drive(drive_b),
      .settle(settle_b),
      .bus(twin_bus_b),
      .vmid(twin_vmid_b),
      .out(twin_out_b),
      .out_driven(twin_driven_b),
      .leak(twin_leak_b),
      .idd(twin_idd_b)
  );

  channel_bus twin_bus_b_node (
      .armed(armed),
      .driven_a(twin_driven_b),
      .out_a(twin_out_b),
      .leak_a(twin_leak_b),
      .driven_b(1'b0),
      .out_b(0.0),
      .leak_b(0.0),
      .bus(twin_bus_b),
      .conflicts(twin_conflicts_b)
  );

  // The shared bus while each channel is ready, against its twin
  output_check #(
      .NAME("channel A on the shared bus")
  ) check_a (
      .active(armed),
      .ready(ready_a),
      .out_driven(driven_a),
      .out(bus),
      .out_reference(twin_bus_a),
      .checks(checks_a),
      .failures(failures_a)
  );

  output_check #(
      .NAME("channel B on the shared bus")
  ) check_b (
      .active(armed),
      .ready(ready_b),
      .out_driven(driven_b),
      .out(bus),
      .out_reference(twin_bus_b),
      .checks(checks_b),
      .failures(failures_b)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s (%s)", name, detail);
    end else begin
      failures++;
      $display("FAIL %s (%s)", name, detail);
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Settled level of a channel with its electrode stepped after ready
  function automatic real expected_level(input bit is_a, input real step);
    if (is_a) return channel_a.vmid_ratio * vdd + channel_a.out_offset_v + channel_a.gain_midband * step;
    return channel_b.vmid_ratio * vdd + channel_b.out_offset_v + channel_b.gain_midband * step;
  endfunction

  task automatic set_enable(input bit is_a, input logic value);
    if (is_a) enable_a = value;
    else enable_b = value;
  endtask

  function automatic logic driven_of(input bit is_a);
    return is_a ? driven_a : driven_b;
  endfunction

  function automatic real out_of(input bit is_a);
    return is_a ? out_a : out_b;
  endfunction

  // One burst of one channel, from its wake-up to its release
  // Channel A steps its electrode up by STEP after ready, channel B down, so
  // their levels on the bus lie 2 gain_midband STEP apart.
  task automatic burst(input bit is_a, input int number);
    string name;
    real step, own, other, level, previous, jump, largest_jump, slew_step, released_at;

    name = $sformatf("burst %0d of channel %s", number, is_a ? "A" : "B");
    step = is_a ? STEP : -STEP;

    // Wake and check the level found when drive rises
    // wait takes plain signals, because Icarus does not wake on a function's result.
    @(posedge clk);
    #300;
    set_enable(is_a, 1'b1);
    if (is_a) wait (drive_a === 1'b1);
    else wait (drive_b === 1'b1);
    #1;
    check({name, ": bus holds the level left before drive"}, magnitude(bus - held_level) <= HELD_LIMIT,
          $sformatf("bus %0.4f V, left at %0.4f V", bus, held_level));
    check({name, ": output follows the bus before it drives"},
          driven_of(is_a) === 1'b0 && magnitude(out_of(is_a) - bus) <= 1e-9,
          $sformatf("out %0.4f V, bus %0.4f V, out_driven %b", out_of(is_a), bus, driven_of(is_a)));

    // Driver starts from the bus level, with no step beyond its slew
    if (is_a) wait (driven_a === 1'b1);
    else wait (driven_b === 1'b1);
    previous = held_level;
    largest_jump = 0.0;
    repeat (100) begin
      jump = magnitude(bus - previous);
      if (jump > largest_jump) largest_jump = jump;
      previous = bus;
      #10;
    end
    slew_step = (is_a ? channel_a.driver_slew_v_per_s : channel_b.driver_slew_v_per_s) * 10e-9;
    check({name, ": driver starts from the bus level"}, largest_jump <= 1.01 * slew_step,
          $sformatf("largest change in 10 ns %0.2f mV, slew step %0.2f mV", largest_jump * 1e3,
                    slew_step * 1e3));

    // Step the electrode after ready and read the bus
    if (is_a) wait (ready_a === 1'b1);
    else wait (ready_b === 1'b1);
    #(STEP_AFTER_READY);
    if (is_a) elp_a = BODY + OFFSET + step;
    else elp_b = BODY - OFFSET + step;
    #(READ_AFTER_STEP);
    level = bus;
    own = expected_level(is_a, step);
    other = expected_level(!is_a, -step);
    check({name, ": bus reads its own channel"}, magnitude(level - own) <= LIMIT,
          $sformatf("bus %0.4f V, expected %0.4f V", level, own));
    check({name, ": the other channel's level is apart"}, magnitude(level - other) >= APART,
          $sformatf("%0.1f mV from %0.4f V", magnitude(level - other) * 1e3, other));

    // Release and check the level left on the bus
    released_at = $realtime;
    set_enable(is_a, 1'b0);
    held_level = bus;
    #(RELEASE_LIMIT_NS);
    check({name, ": lets go of the bus within 100 ns"}, driven_a === 1'b0 && driven_b === 1'b0,
          $sformatf("out_driven %b and %b at %0.3f us", driven_a, driven_b, $realtime / 1000.0));
    check({name, ": release leaves its level on the bus"}, magnitude(bus - held_level) <= HELD_LIMIT,
          $sformatf("bus %0.4f V, left at %0.4f V, %0.0f ns after the release", bus, held_level,
                    $realtime - released_at));

    // Move the electrode back while off, which the next settle removes
    if (is_a) elp_a = BODY + OFFSET;
    else elp_b = BODY - OFFSET;
    #5000;
  endtask

  // Print the figures and end
  task automatic finish_run();
    int all_conflicts;
    check_a.close();
    check_b.close();
    checks += checks_a + checks_b;
    failures += failures_a + failures_b;
    all_conflicts = conflicts + twin_conflicts_a + twin_conflicts_b;
    check("no bus conflict", all_conflicts == 0, $sformatf("%0d conflicts", all_conflicts));
    $display("bus_checks = %0d", checks);
    $display("bus_failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #(WATCHDOG);
    failures++;
    $display("FAIL bench watchdog (still running at %0.3f us)", $realtime / 1000.0);
    finish_run();
  end

  initial begin
    $display("bus bench, two channels alternating on one bus, %0d bursts each", BURSTS);
    #1 armed = 1'b1;
    #499 rst_n = 1'b1;
    for (int number = 1; number <= BURSTS; number++) begin
      burst(1'b1, number);
      burst(1'b0, number);
    end
    finish_run();
  end

endmodule
