// Real-number model of the lodtrim analog channel: TIA in both gain ranges, replica, trim DACs and comparator.
`timescale 1ns/1ps

module lodtrim_model (
  input  real        light_ua,     // photocurrent into in
  input  real        mismatch_ua,  // input-referred offset from mismatch, same sign as light
  input  logic       trim_sign,
  input  logic [4:0] trim_mag,
  input  logic       search,
  input  logic       awake,
  input  logic       low_gain,     // the core's range, 1 the low range
  input  logic       det_en,
  output real        in_v,
  output real        out_v,
  output real        ref_v,
  output logic       cmp,
  output logic       det
);

  localparam real PI = 3.14159265358979;

  // PARAMETERS
  // Typical design values, rounded from the typical-corner fit. +model_params=FILE
  // replaces them with a fit at time 0.
  real feedback_resistance_ohm     = 20.0e3;
  real input_capacitance_f         = 0.757e-12;  // awake, photodiode and wires included
  real sleep_input_capacitance_f   = 0.81e-12;   // bypasses add n1 and n2 to in
  real loop_gain                   = 11.5;       // A0, product of the three stage gains
  real output_stage_gain           = 1.8;        // A3, also the loop gain in sleep
  real pole1_hz                    = 340.0e6;
  real pole2_hz                    = 4.0e9;
  real pole3_hz                    = 100.0e9;    // beyond what the loop bench resolves
  real sleep_pole_hz               = 64.0e6;
  real trip_point_v                = 0.5285;     // in and out with no net current, awake
  real sleep_trip_point_v          = 0.5263;     // the same, A3 alone
  real replica_level_v             = 0.5273;
  real search_current_ua           = 0.125;      // sourced into in while search is high
  real comparator_offset_v         = 0.003;      // out - ref at which cmp switches
  real comparator_lag_s            = 0.66e-9;    // input pair and mirror diodes
  real comparator_slew_s           = 0.75e-9;    // high-swing node, rail to trip at full steering
  real comparator_steer_v          = 0.0046;     // input difference for tanh(1) of the steering
  real wake_time_constant_s        = 1.2e-9;     // gated stages powering up
  real dac_current_ua [0:63];                    // drawn out of in, offset-binary code

  // low range
  real low_feedback_resistance_ohm = 3.11e3;     // Rf parallel Rf2 and its switch
  real low_input_capacitance_f     = 1.06e-12;   // read at 100 MHz, no cancellation capacitor
  real low_loop_gain               = 3.65;       // effective gain of A3, its diode load off
  real low_pole_hz                 = 331.0e6;    // A3's output into its own resistance
  real low_trip_point_v            = 0.528;
  real coarse_search_current_ua    = 1.0;
  real coarse_dac_current_ua [0:63];             // fine DAC at code 32 included

  real step_s = 10.0e-12;
  int  step_count = 0;                           // steps taken, the cost of a run

  initial begin
    for (int index = 0; index < 64; index++) begin
      dac_current_ua[index]        = (index - 31.5) * 0.25;
      coarse_dac_current_ua[index] = (index - 31.5) * 2.0 + 0.125;
    end
  end

  // PARAMETER FILE
  function automatic void set_parameter(string name, real value);
    int code;
    // Icarus 13 cannot take a string as a case expression, hence the chain.
    if      (name == "feedback_resistance_ohm")   feedback_resistance_ohm   = value;
    else if (name == "input_capacitance_f")       input_capacitance_f       = value;
    else if (name == "sleep_input_capacitance_f") sleep_input_capacitance_f = value;
    else if (name == "loop_gain")                 loop_gain                 = value;
    else if (name == "output_stage_gain")         output_stage_gain         = value;
    else if (name == "pole1_hz")                  pole1_hz                  = value;
    else if (name == "pole2_hz")                  pole2_hz                  = value;
    else if (name == "pole3_hz")                  pole3_hz                  = value;
    else if (name == "sleep_pole_hz")             sleep_pole_hz             = value;
    else if (name == "trip_point_v")              trip_point_v              = value;
    else if (name == "sleep_trip_point_v")        sleep_trip_point_v        = value;
    else if (name == "replica_level_v")           replica_level_v           = value;
    else if (name == "search_current_ua")         search_current_ua         = value;
    else if (name == "comparator_offset_v")       comparator_offset_v       = value;
    else if (name == "comparator_lag_s")          comparator_lag_s          = value;
    else if (name == "comparator_slew_s")         comparator_slew_s         = value;
    else if (name == "comparator_steer_v")        comparator_steer_v        = value;
    else if (name == "wake_time_constant_s")      wake_time_constant_s      = value;
    else if (name == "low_feedback_resistance_ohm") low_feedback_resistance_ohm = value;
    else if (name == "low_input_capacitance_f")   low_input_capacitance_f   = value;
    else if (name == "low_loop_gain")             low_loop_gain             = value;
    else if (name == "low_pole_hz")               low_pole_hz               = value;
    else if (name == "low_trip_point_v")          low_trip_point_v          = value;
    else if (name == "coarse_search_current_ua")  coarse_search_current_ua  = value;
    else if ($sscanf(name, "dac_current_ua_%d", code) == 1 && code >= 0 && code < 64
             && name == $sformatf("dac_current_ua_%0d", code))
      dac_current_ua[code] = value;
    else if ($sscanf(name, "coarse_dac_current_ua_%d", code) == 1 && code >= 0 && code < 64
             && name == $sformatf("coarse_dac_current_ua_%0d", code))
      coarse_dac_current_ua[code] = value;
    else
      $fatal(1, "lodtrim_model: unknown parameter %s", name);
  endfunction

  function automatic void load_parameters(string path);
    int    file;
    int    count;
    int    line_number;
    string line;
    string name;
    string rest;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lodtrim_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count == -1 || count == 0 || (count == 1 && name.len() == 0)) continue;
      if (count != 2) $fatal(1, "lodtrim_model: line %0d of %s is not 'name value'", line_number, path);
      set_parameter(name, value);
    end
    $fclose(file);
  endfunction

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic void check_parameters();
    if (feedback_resistance_ohm <= 0 || input_capacitance_f <= 0 || sleep_input_capacitance_f <= 0
        || loop_gain <= 0 || output_stage_gain <= 0 || output_stage_gain >= loop_gain
        || pole1_hz <= 0 || pole2_hz <= 0 || pole3_hz <= 0 || sleep_pole_hz <= 0
        || comparator_lag_s <= 0 || comparator_slew_s <= 0 || comparator_steer_v <= 0
        || wake_time_constant_s <= 0 || step_s <= 0
        || low_feedback_resistance_ohm <= 0 || low_input_capacitance_f <= 0 || low_loop_gain <= 0
        || low_pole_hz <= 0 || coarse_search_current_ua <= 0)
      $fatal(1, "lodtrim_model: a gain, pole, capacitance, time or step is not positive");
    if (low_feedback_resistance_ohm >= feedback_resistance_ohm || low_loop_gain >= loop_gain)
      $fatal(1, "lodtrim_model: the low range's feedback resistance and loop gain must lie below the high range's");
    if (mean_lsb_ua(1'b1) <= mean_lsb_ua())
      $fatal(1, "lodtrim_model: the coarse DAC's LSB must exceed the fine DAC's");
    if (step_s < 0.999e-12 || magnitude(step_s * 1.0e12 - $rtoi(step_s * 1.0e12 + 0.5)) > 1.0e-6)
      $fatal(1, "lodtrim_model: the step must be a whole number of ps, the time precision");
  endfunction

  // CLOSED-LOOP TRANSIMPEDANCE
  // Z = Rf A / (1 + A + s Rf Cin), A = A0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), awake.
  // In the low range Rf, Cin and A are the low range's, with A3's one pole.
  function automatic real transimpedance_ohm(real frequency_hz, bit low_range = 1'b0);
    real a_re, a_im, x, re, im, d_re, d_im, n_re, n_im, resistance, capacitance;
    resistance  = low_range ? low_feedback_resistance_ohm : feedback_resistance_ohm;
    capacitance = low_range ? low_input_capacitance_f : input_capacitance_f;
    a_re = low_range ? low_loop_gain : loop_gain;
    a_im = 0.0;
    for (int k = 0; k < (low_range ? 1 : 3); k++) begin
      x = frequency_hz / (low_range ? low_pole_hz : (k == 0) ? pole1_hz : (k == 1) ? pole2_hz : pole3_hz);
      re = (a_re + a_im * x) / (1.0 + x * x);
      im = (a_im - a_re * x) / (1.0 + x * x);
      a_re = re;
      a_im = im;
    end
    n_re = resistance * a_re;
    n_im = resistance * a_im;
    d_re = 1.0 + a_re;
    d_im = a_im + 2.0 * PI * frequency_hz * resistance * capacitance;
    return $sqrt((n_re * n_re + n_im * n_im) / (d_re * d_re + d_im * d_im));
  endfunction

  function automatic real dc_transimpedance_ohm(bit low_range = 1'b0);
    if (low_range) return low_feedback_resistance_ohm * low_loop_gain / (1.0 + low_loop_gain);
    return feedback_resistance_ohm * loop_gain / (1.0 + loop_gain);
  endfunction

  function automatic real transimpedance_dbohm(bit low_range = 1'b0);
    return 20.0 * $log10(dc_transimpedance_ohm(low_range));
  endfunction

  // Lowest frequency where |Z| falls to the low-frequency level / sqrt(2), 0 if none below 100 GHz.
  function automatic real bandwidth_hz(bit low_range = 1'b0);
    real level, low, high, middle;
    level = dc_transimpedance_ohm(low_range) / $sqrt(2.0);
    low = 1.0e3;
    high = low;
    while (transimpedance_ohm(high, low_range) >= level) begin
      low = high;
      high = high * 1.05;
      if (high > 100.0e9) return 0.0;
    end
    for (int halving = 0; halving < 40; halving++) begin
      middle = $sqrt(low * high);
      if (transimpedance_ohm(middle, low_range) >= level) low = middle;
      else                                                high = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic real mean_lsb_ua(bit low_range = 1'b0);
    if (low_range) return (coarse_dac_current_ua[63] - coarse_dac_current_ua[0]) / 63.0;
    return (dac_current_ua[63] - dac_current_ua[0]) / 63.0;
  endfunction

  // DC TRIP
  // The steady photocurrent at which cmp switches, awake, from the equations below at
  // rest: out = Vt - Rf A0 / (1 + A0) i_net, and cmp is high while out < ref + Vos.
  // The low range has its own DAC, search cell, Rf, gain and trip point.
  function automatic real trip_light_ua(input int code, input bit search_on, input real mismatch,
                                        input bit low_range = 1'b0);
    real i_dac_ua;
    if (low_range) begin
      i_dac_ua = coarse_dac_current_ua[code] - (search_on ? coarse_search_current_ua : 0.0);
      return i_dac_ua - mismatch
           + (low_trip_point_v - replica_level_v - comparator_offset_v) * (1.0 + low_loop_gain)
             / (low_loop_gain * low_feedback_resistance_ohm) * 1.0e6;
    end
    i_dac_ua = dac_current_ua[code] - (search_on ? search_current_ua : 0.0);
    return i_dac_ua - mismatch
         + (trip_point_v - replica_level_v - comparator_offset_v) * (1.0 + loop_gain)
           / (loop_gain * feedback_resistance_ohm) * 1.0e6;
  endfunction

  // STATE
  real n1_dev;           // n1 less the trip point
  real n2_dev;           // n2 less the trip point
  real pair_v;           // comparator input difference after the pair's lag
  real steering;         // high-swing node, -1 at the dark rail, +1 at the far rail
  real stage_enable;     // share of A1 and A2 gain while they power up
  real i_dac_ua;
  real i_net_a;
  real in_target, n1_target, n2_target, out_target;
  real decay_in, decay_in_sleep, decay_1, decay_2, decay_3, decay_sleep, decay_wake, decay_pair;
  real decay_in_low, decay_low;
  real stage_gain;
  real decay_step_s = -1.0;  // step the decays were computed for
  real change_v;             // largest node move in the last step
  bit  held_awake;           // awake as latched for the next step
  bit  held_low = 1'b0;      // low range as latched for the next step
  real net_before;           // latched inputs of the step just taken
  bit  awake_before;
  bit  low_before;
  bit  settled = 1'b0;       // every node at its operating point, no step until an input moves
  int  code = 32;

  assign det = cmp & det_en;

  initial begin
    string path;
    real   step_ps;
    real   wait_s;
    real   last_s;
    real   elapsed_s;
    if ($value$plusargs("model_params=%s", path)) load_parameters(path);
    if ($value$plusargs("model_step_ps=%f", step_ps)) step_s = step_ps * 1.0e-12;
    check_parameters();

    // A1 and A2 share what A3 leaves of A0. The loop gain can't tell them apart.
    stage_gain = $sqrt(loop_gain / output_stage_gain);

    // DARK OPERATING POINT
    in_v         = trip_point_v;
    out_v        = trip_point_v;
    ref_v        = replica_level_v;
    n1_dev       = 0.0;
    n2_dev       = 0.0;
    stage_enable = 1.0;
    pair_v       = out_v - ref_v - comparator_offset_v;
    steering     = (pair_v > 0.0) ? -1.0 : 1.0;
    cmp          = steering > 0.0;

    // TIME STEPS
    // Once every node has settled to within a microvolt the wait doubles, up to 1 ns,
    // and any change of an input ends the wait at once and returns to the base step.
    // A node still settled after a 1 ns wait sits at its operating point, so the model
    // then waits for an input to change and steps over the idle time in one go.
    // A calibration then costs a few hundred base steps for each code it tries.
    wait_s = step_s;
    last_s = 0.0;
    take_inputs();
    forever begin
      // An input that moves within one base step is taken at its end, which spares
      // Icarus a fork on every base step.
      if (settled) begin
        @(light_ua or mismatch_ua or trim_sign or trim_mag or search or awake or low_gain);
      end else if (wait_s == step_s) begin
        #(step_s * 1.0e9);
      end else begin
        fork
          #(wait_s * 1.0e9);
          @(light_ua or mismatch_ua or trim_sign or trim_mag or search or awake or low_gain);
        join_any
        disable fork;
      end
      // Whole picoseconds, so that a base step always finds its decays already computed.
      elapsed_s = $rtoi(($realtime * 1.0e-9 - last_s) * 1.0e12 + 0.5) * 1.0e-12;
      last_s    = last_s + elapsed_s;
      if (elapsed_s > 0.0) advance(elapsed_s);
      net_before   = i_net_a;
      awake_before = held_awake;
      low_before   = held_low;
      take_inputs();
      settled = 1'b0;
      if (i_net_a != net_before || held_awake != awake_before || held_low != low_before) begin
        wait_s = step_s;
      end else if (elapsed_s > 0.999 * wait_s && change_v < 1.0e-6 && (steering == 1.0 || steering == -1.0)) begin
        settled = wait_s >= 1.0e-9;
        wait_s  = (2.0 * wait_s < 1.0e-9) ? 2.0 * wait_s : 1.0e-9;
      end else begin
        wait_s = step_s;
      end
    end
  end

  function void set_decays(real elapsed_s);
    decay_step_s   = elapsed_s;
    decay_in       = $exp(-elapsed_s / (feedback_resistance_ohm * input_capacitance_f));
    decay_in_sleep = $exp(-elapsed_s / (feedback_resistance_ohm * sleep_input_capacitance_f));
    decay_1        = $exp(-elapsed_s * 2.0 * PI * pole1_hz);
    decay_2        = $exp(-elapsed_s * 2.0 * PI * pole2_hz);
    decay_3        = $exp(-elapsed_s * 2.0 * PI * pole3_hz);
    decay_sleep    = $exp(-elapsed_s * 2.0 * PI * sleep_pole_hz);
    decay_wake     = $exp(-elapsed_s / wake_time_constant_s);
    decay_pair     = $exp(-elapsed_s / comparator_lag_s);
    decay_in_low   = $exp(-elapsed_s / (low_feedback_resistance_ohm * low_input_capacitance_f));
    decay_low      = $exp(-elapsed_s * 2.0 * PI * low_pole_hz);
  endfunction

  // INPUTS
  // Inputs are latched after each step, so a step taken up to an input change still
  // sees the values that held over it.
  function void take_inputs();
    // An unknown code or range, as before the logic's reset, keeps the last one. Icarus 13
    // reads $isunknown of a port concatenation as always 1, so the XOR reduction is used.
    if ((^{trim_sign, trim_mag}) !== 1'bx) code = {trim_sign, trim_sign ? trim_mag : ~trim_mag};
    if (low_gain === 1'b0 || low_gain === 1'b1) held_low = low_gain;
    if (held_low) i_dac_ua = coarse_dac_current_ua[code] - ((search === 1'b1) ? coarse_search_current_ua : 0.0);
    else          i_dac_ua = dac_current_ua[code] - ((search === 1'b1) ? search_current_ua : 0.0);
    i_net_a    = (light_ua + mismatch_ua - i_dac_ua) * 1.0e-6;
    held_awake = (awake === 1'b1);
  endfunction

  // ONE STEP
  // Each node moves exactly along its own first-order response with its inputs held
  // over the step. The base step must stay well under the fastest pole's time constant.
  function void advance(real elapsed_s);
    real in_before, out_before, n1_before, n2_before, pair_before;
    step_count++;
    if (elapsed_s != decay_step_s) set_decays(elapsed_s);
    in_before   = in_v;
    out_before  = out_v;
    n1_before   = n1_dev;
    n2_before   = n2_dev;
    pair_before = pair_v;

    // input node
    // Cin dv_in/dt = i_net - (v_in - v_out) / Rf
    in_target = out_v + i_net_a * (held_low ? low_feedback_resistance_ohm : feedback_resistance_ohm);

    if (held_low) begin
      in_v = in_target + (in_v - in_target) * decay_in_low;

      // A3 alone through Rf parallel Rf2, awake or not
      stage_enable = 0.0;
      n1_dev = in_v - trip_point_v;
      n2_dev = n1_dev;
      out_target = low_trip_point_v - low_loop_gain * (in_v - low_trip_point_v);
      out_v      = out_target + (out_v - out_target) * decay_low;
    end else if (held_awake) begin
      in_v = in_target + (in_v - in_target) * decay_in;

      // amplifier, three inverting stages, A1 and A2 ramp up after a wake
      stage_enable = 1.0 - (1.0 - stage_enable) * decay_wake;
      n1_target = -stage_gain * stage_enable * (in_v - trip_point_v);
      n1_dev    = n1_target + (n1_dev - n1_target) * decay_1;
      n2_target = -stage_gain * stage_enable * n1_dev;
      n2_dev    = n2_target + (n2_dev - n2_target) * decay_2;
      out_target = trip_point_v - output_stage_gain * n2_dev;
      out_v      = out_target + (out_v - out_target) * decay_3;
    end else begin
      in_v = in_target + (in_v - in_target) * decay_in_sleep;

      // A3 alone, its input bypassed to in
      stage_enable = 0.0;
      n1_dev = in_v - trip_point_v;
      n2_dev = n1_dev;
      out_target = sleep_trip_point_v - output_stage_gain * (in_v - sleep_trip_point_v);
      out_v      = out_target + (out_v - out_target) * decay_sleep;
    end

    // comparator, cmp high while out is below ref
    pair_v   = (out_v - ref_v - comparator_offset_v) + (pair_v - (out_v - ref_v - comparator_offset_v)) * decay_pair;
    steering = steering - elapsed_s / comparator_slew_s * $tanh(pair_v / comparator_steer_v);
    if (steering > 1.0)  steering = 1.0;
    if (steering < -1.0) steering = -1.0;
    cmp = steering > 0.0;

    change_v = magnitude(in_v - in_before);
    if (magnitude(out_v - out_before) > change_v)   change_v = magnitude(out_v - out_before);
    if (magnitude(n1_dev - n1_before) > change_v)   change_v = magnitude(n1_dev - n1_before);
    if (magnitude(n2_dev - n2_before) > change_v)   change_v = magnitude(n2_dev - n2_before);
    if (magnitude(pair_v - pair_before) > change_v) change_v = magnitude(pair_v - pair_before);
  endfunction

endmodule
