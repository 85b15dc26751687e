// Channel real-number model

`timescale 1ns / 1ps
module channel_model (
    input  real  elp,
    input  real  eln,
    input  real  vdd,
    input  real  iref,
    input  logic en,
    input  logic settle,
    output real  vmid,
    output real  out,
    output logic out_driven,
    output real  idd
);

  localparam real PI = 3.14159265358979;
  localparam real BUS_CAP = 200e-12;
  localparam real IREF_NOMINAL = 2e-6;

  // Parameters and their defaults
  // The defaults are the parameter file of the tt run of model/model_bench.py
  // recorded in doc/model_records.md, which lists the names and meanings.
  localparam int COUNT = 23;
  string names[COUNT] = '{
      "gain_midband", "fl_hz", "fh_hz", "out_offset_v",
      "vmid_ratio", "vmid_tau_s", "vmid_off_v", "vmid_off_tau_s",
      "preamp_off_v", "preamp_slew_v_per_s", "preamp_low_v", "settle_tau_s",
      "settle_slew_v_per_s", "release_kick_v", "release_tau_s",
      "driver_delay_s", "driver_slew_v_per_s", "driver_tau_s", "driver_low_v",
      "idd_off_a", "idd_settle_a", "idd_amp_a", "out_leak_a"
  };
  real values[COUNT] = '{
      99.1439, 0.0338581, 49877.8, -0.000163515,
      0.499296, 9.90385e-08, 0.335973, 0.151701,
      1.79672, 446524, 0, 1.50713e-06,
      100134, 0.0101365, 3.18947e-06, 6.29092e-07,
      2.51768e+06, 1.14344e-07, 0.0367037, 5.93224e-10,
      0.000177725, 0.000177731, 4.03454e-11
  };

  real gain_midband, fl_hz, fh_hz, out_offset_v;
  real vmid_ratio, vmid_tau_s, vmid_off_v, vmid_off_tau_s;
  real preamp_off_v, preamp_slew_v_per_s, preamp_low_v, settle_tau_s;
  real settle_slew_v_per_s, release_kick_v, release_tau_s;
  real driver_delay_s, driver_slew_v_per_s, driver_tau_s, driver_low_v;
  real idd_off_a, idd_settle_a, idd_amp_a, out_leak_a;

  // Find a parameter by name
  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  // Read name value lines from +model_params=FILE
  // Every parameter must be given once, so a truncated file stops the run.
  task automatic read_parameters();
    string path, line, name, extra;
    int file, index, fields, line_number;
    real value;
    bit seen[COUNT];
    if (!$value$plusargs("model_params=%s", path)) begin
      $display("channel_model: no +model_params, tt defaults");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "channel_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "channel_model: %s line %0d is not 'name value': %s", path, line_number, line);
      index = index_of(name);
      if (index < 0) $fatal(1, "channel_model: %s line %0d has unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "channel_model: %s gives %s twice", path, name);
      if (value != value) $fatal(1, "channel_model: %s gives %s as nan", path, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "channel_model: %s lacks parameter %s", path, names[i]);
    $display("channel_model: parameters from %s", path);
  endtask

  // Copy the table into named parameters
  task automatic unpack_parameters();
    gain_midband = values[0];
    fl_hz = values[1];
    fh_hz = values[2];
    out_offset_v = values[3];
    vmid_ratio = values[4];
    vmid_tau_s = values[5];
    vmid_off_v = values[6];
    vmid_off_tau_s = values[7];
    preamp_off_v = values[8];
    preamp_slew_v_per_s = values[9];
    preamp_low_v = values[10];
    settle_tau_s = values[11];
    settle_slew_v_per_s = values[12];
    release_kick_v = values[13];
    release_tau_s = values[14];
    driver_delay_s = values[15];
    driver_slew_v_per_s = values[16];
    driver_tau_s = values[17];
    driver_low_v = values[18];
    idd_off_a = values[19];
    idd_settle_a = values[20];
    idd_amp_a = values[21];
    out_leak_a = values[22];
    for (int i = 0; i < COUNT; i++)
      if (values[i] <= 0.0 && names[i] != "out_offset_v" && names[i] != "release_kick_v"
          && names[i] != "preamp_low_v" && names[i] != "driver_low_v"
          && names[i] != "out_leak_a")
        $fatal(1, "channel_model: %s must be positive, got %g", names[i], values[i]);
  endtask

  // Fraction of the way to the target in one step
  function automatic real approach(input real dt, input real tau);
    return 1.0 - $exp(-dt / tau);
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  // State
  // stored is the differential voltage held on C1, deviation the preamplifier
  // output less vmid in amplify mode, kick the part of it left by the release.
  real stored, deviation, kick, vpre, last_time, enabled_at;
  logic was_enabled, was_settling;

  // Advance every state by dt seconds
  task automatic advance(input real dt);
    real difference, target, input_node, step, tau_low, tau_high, tau_follow, change;
    logic on, settling;

    // Unknown controls count as power-down and fast-settle, the sequencer's reset state
    on = (en === 1'b1);
    settling = (settle !== 1'b0);
    difference = elp - eln;
    tau_low = 1.0 / (2.0 * PI * fl_hz);
    tau_high = 1.0 / (2.0 * PI * fh_hz);
    tau_follow = tau_high / gain_midband;

    // Mid-rail start-up and collapse
    if (on) vmid = vmid + (vmid_ratio * vdd - vmid) * approach(dt, vmid_tau_s);
    else vmid = vmid + (vmid_off_v - vmid) * approach(dt, vmid_off_tau_s);

    // Input capacitors
    // Power-down leaves C1 floating, so an electrode step while off lands on
    // the input node and the settle interval must remove it.
    if (on && settling) begin
      change = (difference - stored) * approach(dt, settle_tau_s);
      step = settle_slew_v_per_s * dt;
      stored = stored + clamp(change, -step, step);
    end
    else if (on) stored = stored + (difference - stored) * approach(dt, tau_low);

    // Preamplifier output
    input_node = vmid + (difference - stored);
    if (!on) begin
      vpre = vpre + (preamp_off_v - vpre) * approach(dt, vmid_off_tau_s);
      deviation = 0.0;
      kick = 0.0;
    end else if (settling) begin
      // The follower loop opens while its input is under preamp_low_v, because
      // the inverting side's switch stops conducting near ground.
      target = (input_node >= preamp_low_v) ? clamp(input_node, 0.0, vdd) : 0.0;
      change = (target - vpre) * approach(dt, tau_follow);
      step = preamp_slew_v_per_s * dt;
      vpre = vpre + clamp(change, -step, step);
      deviation = vpre - vmid;
      kick = 0.0;
    end else begin
      target = gain_midband * (difference - stored);
      deviation = deviation + (target - deviation) * approach(dt, tau_high);
      kick = kick * (1.0 - approach(dt, release_tau_s));
      vpre = clamp(vmid + deviation + kick, 0.0, vdd);
    end

    // Output driver into the bus
    if (on && ($realtime * 1e-9 - enabled_at) >= driver_delay_s) begin
      target = (vpre >= driver_low_v) ? vpre + out_offset_v : 0.0;
      change = (target - out) * approach(dt, driver_tau_s);
      step = driver_slew_v_per_s * dt;
      out = out + clamp(change, -step, step);
    end else if (!on) begin
      out = out + out_leak_a * dt / BUS_CAP;
    end

    // Supply current
    if (!on) idd = idd_off_a;
    else if (settling) idd = idd_settle_a * iref_scale();
    else idd = idd_amp_a * iref_scale();
  endtask

  // Bias currents scale with the reference, the mid-rail ratio does not
  function automatic real iref_scale();
    return (iref > 0.0) ? iref / IREF_NOMINAL : 1.0;
  endfunction

  // Release kick of the fast-settle switches
  // The kick decays with its own time constant, read from the transistor
  // tail, and the signal path keeps its band edge.
  task automatic kick_at_release();
    deviation = vpre - vmid;
    kick = release_kick_v;
  endtask

  // Start in power-down with the inputs settled
  initial begin
    read_parameters();
    unpack_parameters();
    vmid = vmid_off_v;
    vpre = preamp_off_v;
    out = 0.0;
    out_driven = 1'b0;
    idd = idd_off_a;
    #0;
    stored = elp - eln;
    deviation = 0.0;
    kick = 0.0;
    last_time = 0.0;
    enabled_at = 0.0;
    was_enabled = 1'b0;
    was_settling = 1'b1;
  end

  // Step at 10 ns for 300 us after every change of en or settle, else at 1 us
  // Every step is an exact first-order update, so a long step only delays
  // the response to the electrode inputs.
  localparam real FINE_NS = 10.0;
  localparam real COARSE_NS = 1000.0;
  localparam real BUSY_NS = 300e3;
  real changed_at = 0.0;

  initial begin
    #0;
    #0;
    forever begin
      fork : wait_step
        #(($realtime - changed_at < BUSY_NS) ? FINE_NS : COARSE_NS);
        @(en or settle);
      join_any
      disable wait_step;
      if (en !== was_enabled || settle !== was_settling) changed_at = $realtime;
      if (en === 1'b1 && was_enabled !== 1'b1) enabled_at = $realtime * 1e-9;
      if (en === 1'b1 && was_settling === 1'b1 && settle === 1'b0) kick_at_release();
      advance(($realtime - last_time) * 1e-9);
      last_time = $realtime;
      was_enabled = en;
      was_settling = settle;
      out_driven = (en === 1'b1);
    end
  end

endmodule
