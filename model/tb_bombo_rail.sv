// bombo-rail model testbench
`timescale 1ns / 1ps

module tb_bombo_rail;
  localparam real STEP_NS = 0.1;            // the model's fixed step, handed to it below
  localparam real EDGE_NS = 1000.0;         // every load and line edge, as in the step bench
  localparam real SETTLE_NS = 40000.0;      // wait after an edge before a settled reading
  localparam real DRIFT_NS = 5000.0;        // end of the wait, over which the drift is printed
  localparam real EARLY_NS = 5.0;           // start of the load edge, read against the charge drawn
  localparam real DECAY_START_NS = 1000.0;  // after EN falls; the gate has reached VIN by then
  localparam real DECAY_NS = 10000.0;       // span over which the disabled output's decay is read

  // specification: start-up within 100 us and at most 1.7 V, output within 2%, load steps within
  // 300 mV
  localparam real STARTUP_LIMIT_NS = 100000.0;
  localparam real STARTUP_PEAK_LIMIT = 1.7;
  localparam real BAND = 0.02;
  localparam real STEP_LIMIT = 0.3;

  // Settled output: at rest the amplifier has moved the gate until FB equals the target, and the
  // pass current equals the load and divider currents, so a reading differs from the formula only
  // by what has not settled. SETTLE_NS leaves less than 1 uV at each corner with the 2/3 floor
  // and 11.6 pF of Cc, where 20 us left up to 165 uV. 5 uV keeps a wide
  // margin over that and stays well below the smallest term that a factor of 2 would move, the
  // line term line_slope * 0.25 V.
  localparam real STATIC_TOLERANCE = 5e-6;
  // difference of two settled readings
  localparam real DELTA_TOLERANCE = 2.0 * STATIC_TOLERANCE;
  // quiescent current, exact at rest too, as a share of the expected value
  localparam real IQ_TOLERANCE = 0.002;
  // output while disabled at the start, as a share of the target: only the leakage of the off
  // pass device charges it
  localparam real DISABLED_SHARE = 0.01;
  // Drop over the load edge's first EARLY_NS, as a share of the charge drawn over the output's
  // capacitance. So early, the amplifier's current is microamperes, the load-edge detector holds
  // a small part of its turn-on charge, and the gate follows the output through Cc by less than
  // a millivolt, which raises the pass current by a few percent of the current drawn. Nothing
  // but the gate's pull on Cc can make the drop larger, and that is nanoamperes.
  localparam real EARLY_SHARE_LOW = 0.9;
  localparam real EARLY_SHARE_HIGH = 1.01;
  // Decay time constant after EN falls, between the divider resistance times the load capacitance
  // and times the load capacitance and Cc, whose gate end the pull-up holds at VIN, with 5% either
  // side
  localparam real DECAY_MARGIN = 0.05;

  localparam int NEEDED = 16;

  // set where declared, so that the model sees VIN when it reads it at time 0
  real vin = 1.8;
  real iload = 0.0;
  logic en = 1'b0;
  real vout;
  real iq;

  bombo_rail #(.STEP_NS(STEP_NS)) dut (.vin(vin), .iload(iload), .en(en), .vout(vout), .iq(iq));

  // parameters that the bench uses, from the model's file
  string path;
  real vref;
  real offset;
  real divider_ratio;
  real divider_resistance;
  real load_slope;
  real line_slope;
  real block_supply;
  real load_capacitance;
  real gate_to_input;
  real gate_to_output;
  real on_resistance;
  real iq_floor;
  real iq_ratio;
  real iq_disabled;
  real draw_floor;
  real draw_ratio;

  // each input moves linearly from where it was to its new value over its edge
  real vin_from;
  real vin_to;
  real vin_start;
  real vin_edge;
  real load_from;
  real load_to;
  real load_start;
  real load_edge;

  // counts, and what the samples track
  int checks;
  int failures;
  int bad_samples;
  real highest;
  real lowest;
  bit watch_band;
  real band_centre;
  real last_outside;
  bit watch_edge;
  real edge_load;
  real drawn;
  real drift;

  // keep one parameter if the bench uses it; the others are the model's alone
  task automatic set_parameter(input string name, input real value, output int index);
    index = -1;
    if (name == "vref") begin vref = value; index = 0; end
    else if (name == "offset") begin offset = value; index = 1; end
    else if (name == "divider_ratio") begin divider_ratio = value; index = 2; end
    else if (name == "divider_resistance") begin divider_resistance = value; index = 3; end
    else if (name == "load_slope") begin load_slope = value; index = 4; end
    else if (name == "line_slope") begin line_slope = value; index = 5; end
    else if (name == "block_supply") begin block_supply = value; index = 6; end
    else if (name == "load_capacitance") begin load_capacitance = value; index = 7; end
    else if (name == "gate_to_input") begin gate_to_input = value; index = 8; end
    else if (name == "gate_to_output") begin gate_to_output = value; index = 9; end
    else if (name == "on_resistance") begin on_resistance = value; index = 10; end
    else if (name == "iq_floor") begin iq_floor = value; index = 11; end
    else if (name == "iq_ratio") begin iq_ratio = value; index = 12; end
    else if (name == "iq_disabled") begin iq_disabled = value; index = 13; end
    else if (name == "draw_floor") begin draw_floor = value; index = 14; end
    else if (name == "draw_ratio") begin draw_ratio = value; index = 15; end
  endtask

  // read the "name value" lines of the file named by +model_params, as the model does
  task automatic read_parameters();
    string line;
    string name;
    real value;
    int file;
    int index;
    bit found[NEEDED];

    for (int k = 0; k < NEEDED; k++) found[k] = 1'b0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "tb_bombo_rail: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_bombo_rail: can't open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() > 1 && line.substr(0, 0) != "#") begin
        if ($sscanf(line, "%s %f", name, value) != 2)
          $fatal(1, "tb_bombo_rail: unreadable line in %s: %s", path, line);
        set_parameter(name, value, index);
        if (index >= 0) found[index] = 1'b1;
      end
    end
    $fclose(file);
    for (int k = 0; k < NEEDED; k++)
      if (!found[k])
        $fatal(1, "tb_bombo_rail: %s lacks parameter %0d of the %0d that the bench uses", path,
               k, NEEDED);
  endtask

  // Settled output. The model's target at FB is
  //   vref + offset + divider_ratio * (load_slope * ipass + line_slope * (vin - block_supply)),
  // FB is divider_ratio * vout, and at rest the pass current feeds the load, the divider and the
  // sense drain: ipass = (iload + vout / divider_resistance + draw_floor) / (1 - draw_ratio).
  function automatic real static_output(input real supply, input real load);
    real share;
    share = 1.0 - draw_ratio;
    return ((vref + offset) / divider_ratio + load_slope * (load + draw_floor) / share
            + line_slope * (supply - block_supply))
           / (1.0 - load_slope / (divider_resistance * share));
  endfunction

  // pass current at rest, from the present output
  function automatic real pass_at_rest(input real load);
    return (load + vout / divider_resistance + draw_floor) / (1.0 - draw_ratio);
  endfunction

  // output capacitance on a fast edge: the load, and Cc in series with Cgs to VIN
  function automatic real edge_capacitance();
    return load_capacitance + gate_to_output * gate_to_input / (gate_to_output + gate_to_input);
  endfunction

  function automatic real ramp(input real from, input real to, input real start, input real span,
                               input real at);
    if (at <= start) return from;
    if (at >= start + span) return to;
    return from + (to - from) * (at - start) / span;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real smaller(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // A real holds no X or Z, so the bad values are NaN and infinity, and both fail x - x == 0.
  function automatic bit finite(input real x);
    return x - x == 0.0;
  endfunction

  function automatic string verdict(input bit good);
    if (good) return "pass";
    return "FAIL";
  endfunction

  // one check of a value against its range, printed as it runs; above_low makes the low end
  // exclusive, and a NaN fails either way
  task automatic check_range(input string what, input real value, input real low, input real high,
                             input bit above_low, input real scale, input string unit);
    bit good;
    string low_end;
    good = (above_low ? value > low : value >= low) && value <= high;
    low_end = above_low ? "above" : "from";
    checks = checks + 1;
    if (!good) failures = failures + 1;
    $display("%8.2f us  %s  %s: %.6g%s, bound %s %.6g to %.6g%s", $realtime / 1000.0,
             verdict(good), what, value * scale, unit, low_end, low * scale, high * scale, unit);
    $fflush();
  endtask

  // one check of a value against its expected value, the difference in a finer unit
  task automatic check_near(input string what, input real value, input real expected,
                            input real tolerance, input real scale, input string unit,
                            input real fine_scale, input string fine_unit);
    bit good;
    good = magnitude(value - expected) <= tolerance;
    checks = checks + 1;
    if (!good) failures = failures + 1;
    $display("%8.2f us  %s  %s: %.9g%s, expected %.9g%s, off %.3g%s within %.3g%s",
             $realtime / 1000.0, verdict(good), what, value * scale, unit, expected * scale, unit,
             (value - expected) * fine_scale, fine_unit, tolerance * fine_scale, fine_unit);
    $fflush();
  endtask

  // settled output against its formula, with its drift over the end of the wait
  task automatic check_static(input string what, input real supply, input real load);
    check_near($sformatf("settled output, %s (moved %.3g uV in the last %.0f us)", what,
                         drift * 1e6, DRIFT_NS / 1000.0),
               vout, static_output(supply, load), STATIC_TOLERANCE, 1.0, " V", 1e6, " uV");
  endtask

  // quiescent current: input less load, at rest the bias, the divider and the sense drain
  task automatic check_iq(input string what, input real load);
    real expected;
    expected = iq_floor + iq_ratio * pass_at_rest(load) + pass_at_rest(load) - load;
    check_near({"iq, ", what}, iq, expected, IQ_TOLERANCE * expected, 1e6, " uA", 1e9, " nA");
  endtask

  // one sample, between two of the model's steps: check and track the outputs, then set the
  // inputs for the model's next step
  task automatic sample();
    real next;
    if (!finite(vout) || !finite(iq)) begin
      if (bad_samples == 0)
        $display("%8.2f us  FAIL  output not finite: vout %g, iq %g", $realtime / 1000.0, vout,
                 iq);
      bad_samples = bad_samples + 1;
    end
    if (vout > highest) highest = vout;
    if (vout < lowest) lowest = vout;
    if (watch_band && magnitude(vout - band_centre) > BAND * band_centre)
      last_outside = $realtime;
    // charge drawn beyond the load before the edge, over the step that the model has just taken
    if (watch_edge) drawn = drawn + (iload - edge_load) * STEP_NS * 1e-9;

    next = $realtime + STEP_NS / 2.0;
    vin = ramp(vin_from, vin_to, vin_start, vin_edge, next);
    iload = ramp(load_from, load_to, load_start, load_edge, next);
  endtask

  task automatic run_for(input real duration);
    int count;
    count = $rtoi(duration / STEP_NS + 0.5);
    repeat (count) begin
      #(STEP_NS);
      sample();
    end
  endtask

  // wait, and keep the output's drift over the last DRIFT_NS
  task automatic settle(input real duration);
    real earlier;
    run_for(duration - DRIFT_NS);
    earlier = vout;
    run_for(DRIFT_NS);
    drift = vout - earlier;
  endtask

  task automatic move_vin(input real to, input real span);
    vin_from = vin;
    vin_to = to;
    vin_start = $realtime;
    vin_edge = span;
  endtask

  task automatic move_load(input real to, input real span);
    load_from = iload;
    load_to = to;
    load_start = $realtime;
    load_edge = span;
  endtask

  task automatic phase(input string what);
    $display("%8.2f us  -- %s", $realtime / 1000.0, what);
    $fflush();
  endtask

  initial begin
    real target;
    real enabled_at;
    real level;
    real light;
    real low_line;
    real early;
    real dropout;
    real decay_from;
    real decay_to;
    real tau;
    real tau_low;
    real tau_high;

    checks = 0;
    failures = 0;
    bad_samples = 0;
    watch_band = 1'b0;
    watch_edge = 1'b0;
    last_outside = 0.0;
    edge_load = 0.0;
    drawn = 0.0;
    drift = 0.0;
    read_parameters();
    move_vin(vin, 0.0);
    move_load(iload, 0.0);
    highest = vout;
    lowest = vout;
    target = static_output(1.8, 0.0);
    band_centre = target;
    $display("tb_bombo_rail: %s, target %.6f V at 1.8 V and no load", path, target);

    // samples fall halfway between the model's steps
    #(STEP_NS / 2.0);

    phase("disabled at 1.8 V");
    run_for(2000.0);
    check_range("output while disabled, below 1% of the target", vout, 0.0,
                DISABLED_SHARE * target, 1'b0, 1e3, " mV");
    check_near("iq while disabled", iq, iq_disabled, 1e-9 * iq_disabled, 1e6, " uA", 1e9, " nA");

    // start-up ends at the last time outside the band, as in the function bench; wait until
    // the output has stayed in the band for SETTLE_NS, or for SETTLE_NS past the limit
    phase("EN raised at 1.8 V, no load");
    en = 1'b1;
    enabled_at = $realtime;
    last_outside = $realtime;
    highest = vout;
    watch_band = 1'b1;
    while ($realtime - last_outside < SETTLE_NS
           && $realtime - enabled_at < STARTUP_LIMIT_NS + SETTLE_NS)
      settle(DRIFT_NS);
    watch_band = 1'b0;
    check_range("start-up, EN to the last time outside 2% of the target",
                last_outside - enabled_at, 0.0, STARTUP_LIMIT_NS, 1'b0, 1e-3, " us");
    check_range("start-up peak", highest, 0.0, STARTUP_PEAK_LIMIT, 1'b0, 1.0, " V");
    check_static("1.8 V, no load", 1.8, 0.0);
    check_iq("1.8 V, no load", 0.0);

    phase("to 1.7 V and 0.1 mA");
    move_vin(1.7, EDGE_NS);
    move_load(0.1e-3, EDGE_NS);
    settle(EDGE_NS + SETTLE_NS);
    check_static("1.7 V, 0.1 mA", 1.7, 0.1e-3);
    light = vout;

    phase("load step, 0.1 to 10 mA in 1 us");
    level = vout;
    lowest = vout;
    edge_load = iload;
    drawn = 0.0;
    watch_edge = 1'b1;
    move_load(10e-3, EDGE_NS);
    run_for(EARLY_NS);
    watch_edge = 1'b0;
    early = (level - vout) / (drawn / edge_capacitance());
    check_range("load edge, drop over its first 5 ns over the charge drawn / C", early,
                EARLY_SHARE_LOW, EARLY_SHARE_HIGH, 1'b0, 1.0, "");
    settle(EDGE_NS + SETTLE_NS - EARLY_NS);
    check_range("undershoot, within the specification", level - lowest, 0.0, STEP_LIMIT, 1'b1,
                1e3, " mV");
    check_static("1.7 V, 10 mA", 1.7, 10e-3);
    check_iq("1.7 V, 10 mA", 10e-3);
    check_near("load regulation, 0.1 to 10 mA", vout - light,
               static_output(1.7, 10e-3) - static_output(1.7, 0.1e-3), DELTA_TOLERANCE, 1e6, " uV",
               1e6, " uV");

    phase("unload step, 10 to 0.1 mA in 1 us");
    level = vout;
    highest = vout;
    move_load(0.1e-3, EDGE_NS);
    settle(EDGE_NS + SETTLE_NS);
    check_range("overshoot, within the specification", highest - level, 0.0, STEP_LIMIT, 1'b1,
                1e3, " mV");
    check_static("1.7 V, 0.1 mA after the step", 1.7, 0.1e-3);

    phase("line step, 1.7 to 1.95 V in 1 us at 0.1 mA");
    low_line = vout;
    move_vin(1.95, EDGE_NS);
    settle(EDGE_NS + SETTLE_NS);
    check_static("1.95 V, 0.1 mA", 1.95, 0.1e-3);
    check_near("line step, 1.7 to 1.95 V", vout - low_line,
               static_output(1.95, 0.1e-3) - static_output(1.7, 0.1e-3), DELTA_TOLERANCE, 1e6,
               " uV", 1e6, " uV");

    phase("dropout, 1.5 V and 10 mA");
    move_vin(1.5, EDGE_NS);
    move_load(10e-3, EDGE_NS);
    settle(EDGE_NS + SETTLE_NS);
    dropout = smaller(static_output(1.5, 10e-3), 1.5 - on_resistance * pass_at_rest(10e-3));
    check_near("output at 1.5 V and 10 mA, the lower of the target and VIN less Ron I", vout,
               dropout, STATIC_TOLERANCE, 1.0, " V", 1e6, " uV");

    phase("back to 1.8 V and no load");
    move_load(0.0, EDGE_NS);
    move_vin(1.8, EDGE_NS);
    run_for(EDGE_NS + SETTLE_NS / 2.0);

    phase("EN low");
    level = vout;
    en = 1'b0;
    run_for(DECAY_START_NS);
    check_near("iq after EN falls", iq, iq_disabled, 1e-9 * iq_disabled, 1e6, " uA", 1e9, " nA");
    decay_from = vout;
    run_for(DECAY_NS);
    decay_to = vout;
    tau = DECAY_NS * 1e-9 / $ln(decay_from / decay_to);
    tau_low = (1.0 - DECAY_MARGIN) * divider_resistance * load_capacitance;
    tau_high = (1.0 + DECAY_MARGIN) * divider_resistance * (load_capacitance + gate_to_output);
    check_range("decay time constant after EN falls", tau, tau_low, tau_high, 1'b0, 1e6, " us");
    check_range("output after EN falls, below its enabled value", decay_to, 0.0, level, 1'b0,
                1.0, " V");

    check_range("samples with an output not finite", $itor(bad_samples), 0.0, 0.0, 1'b0, 1.0, "");

    // the result line, which the make target looks for
    if (failures == 0) begin
      $display("tb_bombo_rail PASS: %0d checks, %s", checks, path);
      $fflush();
      $finish;
    end else begin
      $display("tb_bombo_rail FAIL: %0d of %0d checks failed, %s", failures, checks, path);
      $fflush();
      $fatal(1, "tb_bombo_rail: %0d checks failed", failures);
    end
  end
endmodule
