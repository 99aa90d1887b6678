// bombo-rail regulator model
`timescale 1ns / 1ps

module bombo_rail #(
  parameter real STEP_NS = 0.1
) (
  input  real  vin,
  input  real  iload,
  input  logic en,
  output real  vout,
  output real  iq
);
  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
  localparam int  PARAMETER_COUNT = 37;

  // corner and bench
  real temperature_c;         // corner temperature, from the block runs' header
  real vref;                  // reference applied by the block runs' benches
  real load_capacitance;      // the benches' load on VOUT
  real block_supply;          // supply of the amplifier and detector runs

  // static output: the target at FB
  real offset;                // amplifier run: FB at zero gate current, 0.1 mA, less VREF
  real divider_ratio;         // divider run: FB over VOUT
  real divider_resistance;    // divider run: VOUT over its current
  real load_slope;            // regulator run: VOUT change over 0 to 10 mA at 1.7 V, V/A
  real line_slope;            // regulator run: VOUT change over 1.7 to 1.95 V at no load, V/V

  // pass device, forward less reverse with a velocity-saturation exponent
  real pass_is;               // pass run: fit of the gate sweeps at VSD of 0.1, 0.3 and 0.55 V
  real pass_vt;               // pass run: same fit
  real pass_n;                // pass run: same fit
  real pass_alpha;            // pass run: same fit
  real pass_lambda;           // pass run: same fit, 1/V
  real on_resistance;         // pass run: 0.1 V over the current at the gate floor and 1.5 V

  // pass gate node
  real gate_to_input;         // pass run: gate capacitance to VIN, mean of 0.1 and 10 mA
  real gate_to_output;        // pass run: gate capacitance to VOUT (Cc and Cgd), mean of 0.1 and 10 mA
  real gate_floor;            // regulator run: gate at 1.3 V and 10 mA
  real gate_pullup;           // pass run: disabled gate pull-up, 0.5 V over its current, ohm

  // amplifier output current, floor plus pass current over N
  real sink_floor;            // amplifier run: pull-down current at FB 0.3 V low, from 0.1 and 10 mA
  real sink_ratio;            // amplifier run: same, per ampere of pass current
  real source_floor;          // amplifier run: pull-up current at FB 0.3 V high, from 0.1 and 10 mA
  real source_ratio;          // amplifier run: same, per ampere of pass current
  real gm_floor;              // amplifier run: slope at zero gate current, from 0.1 and 10 mA
  real gm_ratio;              // amplifier run: same, S per ampere of pass current
  real bias_charge;           // bias run: logistic rise of the sink limit after a gate step, A s

  // fast path on load edges, a boost of the amplifier's bias
  real down_gain;             // load-edge run: sink limit added per V/s of falling VOUT
  real down_threshold;        // load-edge run: threshold over the sink current at 0.1 mA
  real down_charge;           // load-edge run: current times its delay to half, A s
  real up_gain;               // unload-edge detector run: gate current per V/s of rising VOUT
  real up_threshold;          // unload-edge detector run: threshold over the source current at 10 mA
  real up_charge;             // unload-edge detector run: current times its delay to half, A s

  // bias currents, from VIN beside the pass device and from VOUT through the sense drain
  real iq_floor;              // regulator run: input less pass current at no load, 1.8 V
  real iq_ratio;              // regulator run: its change over 0 to 10 mA at 1.8 V, per ampere
  real iq_disabled;           // regulator run: input current with EN low, 1.8 V
  real draw_floor;            // regulator run: pass current less load and divider, no load, 1.8 V
  real draw_ratio;            // regulator run: its change over 0 to 10 mA at 1.8 V, per ampere

  // state
  real vg;
  real ipass;
  real sink_limit;
  real down_stored;
  real up_stored;
  real vin_last;
  real slope_out;
  logic ready;
  logic started;

  // read the parameter file named by +model_params
  task automatic set_parameter(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "temperature_c") temperature_c = value;
    else if (name == "vref") vref = value;
    else if (name == "load_capacitance") load_capacitance = value;
    else if (name == "block_supply") block_supply = value;
    else if (name == "offset") offset = value;
    else if (name == "divider_ratio") divider_ratio = value;
    else if (name == "divider_resistance") divider_resistance = value;
    else if (name == "load_slope") load_slope = value;
    else if (name == "line_slope") line_slope = value;
    else if (name == "pass_is") pass_is = value;
    else if (name == "pass_vt") pass_vt = value;
    else if (name == "pass_n") pass_n = value;
    else if (name == "pass_alpha") pass_alpha = value;
    else if (name == "pass_lambda") pass_lambda = value;
    else if (name == "on_resistance") on_resistance = value;
    else if (name == "gate_to_input") gate_to_input = value;
    else if (name == "gate_to_output") gate_to_output = value;
    else if (name == "gate_floor") gate_floor = value;
    else if (name == "gate_pullup") gate_pullup = value;
    else if (name == "sink_floor") sink_floor = value;
    else if (name == "sink_ratio") sink_ratio = value;
    else if (name == "source_floor") source_floor = value;
    else if (name == "source_ratio") source_ratio = value;
    else if (name == "gm_floor") gm_floor = value;
    else if (name == "gm_ratio") gm_ratio = value;
    else if (name == "bias_charge") bias_charge = value;
    else if (name == "down_gain") down_gain = value;
    else if (name == "down_threshold") down_threshold = value;
    else if (name == "down_charge") down_charge = value;
    else if (name == "up_gain") up_gain = value;
    else if (name == "up_threshold") up_threshold = value;
    else if (name == "up_charge") up_charge = value;
    else if (name == "iq_floor") iq_floor = value;
    else if (name == "iq_ratio") iq_ratio = value;
    else if (name == "iq_disabled") iq_disabled = value;
    else if (name == "draw_floor") draw_floor = value;
    else if (name == "draw_ratio") draw_ratio = value;
    else known = 1'b0;
  endtask

  initial begin
    string path;
    string line;
    string name;
    real value;
    int file;
    int count;
    bit known;

    ready = 1'b0;
    count = 0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "bombo_rail: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bombo_rail: can't open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() > 1 && line.substr(0, 0) != "#") begin
        if ($sscanf(line, "%s %f", name, value) != 2)
          $fatal(1, "bombo_rail: unreadable line in %s: %s", path, line);
        set_parameter(name, value, known);
        if (!known)
          $fatal(1, "bombo_rail: unknown parameter %s in %s", name, path);
        count = count + 1;
      end
    end
    $fclose(file);
    if (count != PARAMETER_COUNT)
      $fatal(1, "bombo_rail: %s holds %0d parameters, not %0d", path, count, PARAMETER_COUNT);

    // start disabled and discharged, the gate taken from VIN on the first step
    vout = 0.0;
    vg = 0.0;
    vin_last = 0.0;
    started = 1'b0;
    ipass = 0.0;
    sink_limit = 0.0;
    down_stored = 0.0;
    up_stored = 0.0;
    slope_out = 0.0;
    iq = iq_disabled;
    ready = 1'b1;
  end

  // softplus, ln(1 + e^x), without overflow
  function automatic real softplus(input real x);
    if (x > 30.0) return x;
    return $ln(1.0 + $exp(x));
  endfunction

  // pass current, forward less reverse, capped by the on-resistance
  function automatic real pass_current(input real vsg, input real vsd);
    real thermal;
    real forward;
    real reverse;
    real channel;
    thermal = BOLTZMANN_OVER_Q * (temperature_c + 273.15);
    forward = softplus((vsg - pass_vt) / (2.0 * pass_n * thermal)) ** pass_alpha;
    reverse = softplus((vsg - pass_vt - pass_n * vsd) / (2.0 * pass_n * thermal)) ** pass_alpha;
    channel = pass_is * (forward - reverse) * (1.0 + pass_lambda * vsd);
    if (vsd > 0.0 && channel > vsd / on_resistance) return vsd / on_resistance;
    return channel;
  endfunction

  // amplifier output current into the gate, a tanh between its two limits
  // The bias has caught up with the pass current named here, not with the present one.
  function automatic real amplifier_current(input real error, input real current);
    real gm;
    real limit;
    gm = gm_floor + gm_ratio * current;
    if (error > 0.0) limit = source_floor + source_ratio * current;
    else limit = sink_floor + sink_ratio * current;
    return limit * $tanh(gm * error / limit);
  endfunction

  // one fixed step of the two nodes
  always #(STEP_NS) begin
    real dt;
    real vsg;
    real vsd;
    real target;
    real feedback;
    real gate_current;
    real output_current;
    real fast_down;
    real fast_up;
    real tracked;
    real gate_charge_rate;
    real determinant;
    real dvin;
    real dvg;
    real dvout;

    if (ready && !started) begin
      vg = vin;
      vin_last = vin;
      started = 1'b1;
    end
    if (ready) begin
      dt = STEP_NS * 1e-9;
      dvin = (vin - vin_last) / dt;

      // pass device
      vsg = vin - vg;
      vsd = vin - vout;
      ipass = pass_current(vsg, vsd);

      // target at FB: reference and offset, with the load and line terms
      target = vref + offset + divider_ratio * (load_slope * ipass + line_slope * (vin - block_supply));
      feedback = divider_ratio * vout;

      if (en) begin
        // load-edge boost on the last step's slope, added to the bias once the sensor holds its
        // turn-on charge
        fast_down = down_gain * (-slope_out) - down_threshold * sink_limit;
        if (fast_down <= 0.0) down_stored = 0.0;
        else if (down_stored < down_charge) down_stored = down_stored + fast_down * dt;
        if (down_stored < down_charge) fast_down = 0.0;

        // bias: the summing diode's node follows the sense current and the boost as a logistic
        // IBIAS alone charges it from zero, so the rate never falls below the floor's.
        sink_limit = sink_limit + dt * (sink_limit > sink_floor ? sink_limit : sink_floor)
                     * (sink_floor + sink_ratio * ipass + fast_down - sink_limit) / bias_charge;
        tracked = (sink_limit - sink_floor) / sink_ratio;
        if (tracked < 0.0) tracked = 0.0;

        // amplifier, then the unload-edge pull-up on the last step's slope
        // The pull-up's node charges first and conducts once it holds its turn-on charge.
        gate_current = amplifier_current(feedback - target, tracked);
        fast_up = up_gain * slope_out - up_threshold * (source_floor + source_ratio * tracked);
        if (fast_up <= 0.0) up_stored = 0.0;
        else if (up_stored < up_charge) up_stored = up_stored + fast_up * dt;
        if (up_stored < up_charge) fast_up = 0.0;

        gate_current = gate_current + fast_up;
      end else begin
        sink_limit = 0.0;
        down_stored = 0.0;
        up_stored = 0.0;
        gate_current = (vin - vg) / gate_pullup;
      end

      // output node: pass, load, divider and the sense drain
      output_current = ipass - iload - vout / divider_resistance;
      if (en) output_current = output_current - draw_floor - draw_ratio * ipass;

      // gate and output through Cgs to VIN and Cc to VOUT
      gate_charge_rate = gate_current + gate_to_input * dvin;
      determinant = (gate_to_input + gate_to_output) * (load_capacitance + gate_to_output)
                    - gate_to_output * gate_to_output;
      dvg = ((load_capacitance + gate_to_output) * gate_charge_rate + gate_to_output * output_current)
            / determinant;
      dvout = (gate_to_output * gate_charge_rate + (gate_to_input + gate_to_output) * output_current)
              / determinant;

      vg = vg + dvg * dt;
      vout = vout + dvout * dt;

      // the amplifier can't pull the gate below its floor, nor anything above VIN
      if (en && vg < gate_floor) vg = gate_floor;
      if (vg > vin) vg = vin;
      if (vout < 0.0) vout = 0.0;

      slope_out = dvout;
      vin_last = vin;
      // input current less the load
      iq = en ? iq_floor + iq_ratio * ipass + ipass - iload : iq_disabled;
    end
  end
endmodule
