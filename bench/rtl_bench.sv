`timescale 1ns/1ps

module tb_lodtrim_cal;

  localparam real PERIOD_NS      = 50.0;
  localparam int  CLOCK_LIMIT    = 25;
  localparam int  RANGE_LIMIT    = 26;    // low_gain takes two clocks more than cal_en to load
  localparam int  RANGE_LATENCY  = 5;     // clocks from a low_gain change to range_low
  localparam int  WAIT_LIMIT     = 100;
  localparam int  CLOCK_BUDGET   = 100000;
  localparam int  SEARCH_CLOCKS  = 18;
  localparam int  NONE_UNKNOWN   = -1;
  localparam int  ALL_UNKNOWN    = 64;
  localparam real LIGHT_NS       = 10.0;  // a strong return, longer than the 5 ns pulses
  localparam real LIGHT_UA       = 10.0;
  localparam real SAMPLE_RISE_NS = PERIOD_NS;        // cmp samples after a trial's code edge
  localparam real SAMPLE_FALL_NS = 1.5 * PERIOD_NS;
  localparam real SWEEP_STEP_NS  = 5.0;   // half the pulse, so every sampling edge is hit

  // DUT
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       cal_en = 1'b0;
  logic       sleep  = 1'b0;
  logic       low_gain = 1'b0;
  logic [4:0] thr    = 5'd8;
  logic       cmp;
  logic       trim_sign;
  logic [4:0] trim_mag;
  logic       search;
  logic       awake;
  logic       range_low;
  logic       det_en;
  logic       cal_done;

  always #(PERIOD_NS / 2) clk = ~clk;

  lodtrim_cal dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cal_en    (cal_en),
    .sleep     (sleep),
    .low_gain  (low_gain),
    .thr       (thr),
    .cmp       (cmp),
    .trim_sign (trim_sign),
    .trim_mag  (trim_mag),
    .search    (search),
    .awake     (awake),
    .range_low (range_low),
    .det_en    (det_en),
    .cal_done  (cal_done)
  );

  // CHANNEL MODEL
  // The model runs with its typical parameters. The cases set its mismatch offset,
  // shine light on it, or hide its decision from the logic behind an unknown cmp.
  real  offset_ua    = 0.0;           // input-referred offset, same sign as light
  real  light_ua     = 0.0;
  int   unknown_code = NONE_UNKNOWN;  // cmp is X while this code is tried
  logic cmp_channel;
  logic det;
  real  in_v;
  real  out_v;
  real  ref_v;

  lodtrim_model channel (
    .light_ua    (light_ua),
    .mismatch_ua (offset_ua),
    .trim_sign   (trim_sign),
    .trim_mag    (trim_mag),
    .search      (search),
    .awake       (awake),
    .low_gain    (range_low),
    .det_en      (det_en),
    .in_v        (in_v),
    .out_v       (out_v),
    .ref_v       (ref_v),
    .cmp         (cmp_channel),
    .det         (det)
  );

  function automatic int code_of(input logic sign, input logic [4:0] magnitude);
    return sign ? 32 + magnitude : 31 - magnitude;
  endfunction

  function automatic int applied_code();
    return code_of(trim_sign, trim_mag);
  endfunction

  assign cmp = (search && (unknown_code == ALL_UNKNOWN || code_of(trim_sign, trim_mag) == unknown_code))
             ? 1'bx : cmp_channel;

  // EXPECTED VALUES
  // The search must land where the model's own DC law puts it: the largest code at which
  // the dark channel, with the search cell on, reads cmp = 1.
  function automatic bit channel_low(input int code, input bit search_on, input real offset,
                                     input bit low_range);
    return channel.trip_light_ua(code, search_on, offset, low_range) < 0.0;
  endfunction

  // The offset that puts the search at code b, half a step from each neighbour.
  function automatic real offset_for(input int b, input bit low_range = 1'b0);
    real low;
    real high;
    low  = channel.trip_light_ua(b, 1'b1, 0.0, low_range);
    high = (b < 63) ? channel.trip_light_ua(b + 1, 1'b1, 0.0, low_range)
                    : low + channel.mean_lsb_ua(low_range);
    return 0.5 * (low + high);
  endfunction

  function automatic int expected_b_cal(input real offset, input int unknown, input bit low_range = 1'b0);
    int code;
    int trial;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      if (unknown != ALL_UNKNOWN && trial != unknown && channel_low(trial, 1'b1, offset, low_range))
        code = trial;
    end
    return code;
  endfunction

  // An offset half a coarse step from the low range's decisions at code b, moved to the
  // middle of the high range's step, so that both ranges' searches decide clearly.
  function automatic real offset_for_both(input int b_low);
    real offset;
    int  b_high;
    offset = offset_for(b_low, 1'b1);
    b_high = expected_b_cal(offset, NONE_UNKNOWN);
    if (b_high > 0 && b_high < 63) offset = offset_for(b_high);
    return offset;
  endfunction

  function automatic int expected_code(input int b_cal, input int thr_value);
    int sum;
    sum = b_cal + ((thr_value > 24) ? 24 : thr_value);
    return (sum > 63) ? 63 : sum;
  endfunction

  // REPORTING
  int failures        = 0;
  int unknown_outputs = 0;
  int cal_clocks_max  = 0;
  real cal_ns_max     = 0.0;
  bit reset_applied   = 1'b0;

  task automatic report(input string name, input bit passed, input string reason);
    if (passed) begin
      $display("ok %s", name);
    end else begin
      $display("not ok %s: %s", name, reason);
      failures++;
    end
  endtask

  always @(negedge rst_n) reset_applied = 1'b1;

  // Reduction XOR rather than $isunknown, which misreads concatenations in this Icarus.
  function automatic bit outputs_unknown();
    return (^{trim_sign, trim_mag, search, awake, range_low, det_en, cal_done}) === 1'bx;
  endfunction

  always @(clk) begin
    #2;
    if (reset_applied && outputs_unknown())
      unknown_outputs++;
  end

  function automatic bit at_reset_values();
    return trim_sign === 1'b1 && trim_mag === 5'd0 && search === 1'b0 && awake === 1'b1
        && range_low === 1'b0 && det_en === 1'b0 && cal_done === 1'b0;
  endfunction

  function automatic string output_text();
    return $sformatf("trim_sign %b trim_mag %b search %b awake %b range_low %b det_en %b cal_done %b",
                     trim_sign, trim_mag, search, awake, range_low, det_en, cal_done);
  endfunction

  // CALIBRATION RUN
  // Each figure counts clock edges from the cal_en edge; edge n is sampled 1 ns after it.
  int  run_clocks;
  real run_ns;
  int  run_b_cal;
  int  run_first_trial;
  int  run_add_code;
  int  run_search_rises;
  int  run_search_clocks;
  bit  run_awake_low;
  bit  run_done_with_det;
  bit  run_timed_out;

  task automatic calibrate(input realtime enable_time, input bit timed = 1'b1);
    bit search_previous;
    bit done_cleared;
    int code_history [0:WAIT_LIMIT];

    search_previous   = search;
    done_cleared      = !cal_done;
    run_clocks        = 0;
    run_b_cal         = -1;
    run_first_trial   = -1;
    run_add_code      = -1;
    run_search_rises  = 0;
    run_search_clocks = 0;
    run_awake_low     = 1'b0;
    run_done_with_det = 1'b0;
    run_timed_out     = 1'b1;
    code_history[0]   = applied_code();

    for (int n = 1; n <= WAIT_LIMIT && run_timed_out; n++) begin
      @(posedge clk);
      #1;
      code_history[n] = applied_code();
      if (search && !search_previous) begin
        run_search_rises++;
        run_first_trial = code_history[n];
      end
      if (!search && search_previous) run_b_cal = code_history[n];
      if (search) run_search_clocks++;
      if (!awake && (search || search_previous)) run_awake_low = 1'b1;
      search_previous = search;

      if (!cal_done) done_cleared = 1'b1;
      if (cal_done && done_cleared) begin
        run_clocks        = n;
        run_ns            = $realtime - enable_time;
        run_add_code      = code_history[n - 1];
        run_done_with_det = det_en;
        run_timed_out     = 1'b0;
      end
    end

    if (timed && !run_timed_out && run_clocks > cal_clocks_max) cal_clocks_max = run_clocks;
    if (timed && !run_timed_out && run_ns > cal_ns_max) cal_ns_max = run_ns;
  endtask

  // Checks one finished run against the stand-in's answer; returns an empty string on a pass.
  function automatic string run_problem(input int b_expected, input int thr_value, input bit det_expected,
                                        input int clock_limit = CLOCK_LIMIT);
    if (run_timed_out)
      return $sformatf("cal_done not seen within %0d clocks", WAIT_LIMIT);
    if (run_b_cal != b_expected)
      return $sformatf("b_cal %0d, expected %0d", run_b_cal, b_expected);
    if (applied_code() != expected_code(b_expected, thr_value))
      return $sformatf("code %0d after the add, expected %0d", applied_code(),
                       expected_code(b_expected, thr_value));
    if (run_add_code != applied_code())
      return $sformatf("code %0d one clock before cal_done, expected the added code %0d",
                       run_add_code, applied_code());
    if (run_search_rises != 1 || run_search_clocks != SEARCH_CLOCKS)
      return $sformatf("search high for %0d clocks in %0d pulses, expected %0d in one",
                       run_search_clocks, run_search_rises, SEARCH_CLOCKS);
    if (run_first_trial != 32)
      return $sformatf("first trial code %0d, expected 32", run_first_trial);
    if (run_awake_low)
      return "awake low during the search";
    if (run_done_with_det != det_expected)
      return $sformatf("det_en %b when cal_done rose, expected %b", run_done_with_det, det_expected);
    if (run_clocks > clock_limit || run_ns > clock_limit * PERIOD_NS)
      return $sformatf("calibration took %0d clocks (%.1f ns)", run_clocks, run_ns);
    return "";
  endfunction

  // Raises cal_en 1 ns after a rising clock edge.
  task automatic raise_enable(output realtime enable_time);
    @(posedge clk);
    #1;
    cal_en      = 1'b1;
    enable_time = $realtime;
  endtask

  task automatic start_and_calibrate();
    realtime enable_time;
    raise_enable(enable_time);
    calibrate(enable_time);
  endtask

  task automatic drop_enable();
    cal_en = 1'b0;
    repeat (4) @(posedge clk);
    #1;
  endtask

  // The range must already be selected. The residual stays within half an LSB of the
  // range's DAC wherever the offset is within its reach.
  task automatic search_case(input real offset, input bit low_range = 1'b0);
    string name;
    string problem;
    real   residual;
    real   half_lsb;

    name      = $sformatf("search_%+.2fua", offset);
    if (low_range) name = {"low_", name};
    half_lsb  = channel.mean_lsb_ua(low_range) / 2.0;
    offset_ua = offset;
    thr       = 5'd8;
    start_and_calibrate();
    problem   = run_problem(expected_b_cal(offset, NONE_UNKNOWN, low_range), 8, 1'b1);
    residual  = channel.trip_light_ua(run_b_cal, 1'b0, offset, low_range);

    if (problem == "" && range_low !== low_range)
      problem = $sformatf("range_low %b during the search", range_low);
    if (problem == "" && offset > channel.trip_light_ua(0, 1'b1, 0.0, low_range) + 2.0 * half_lsb
                      && offset < channel.trip_light_ua(63, 1'b1, 0.0, low_range)
                      && (residual < -half_lsb || residual >= half_lsb))
      problem = $sformatf("residual %.3f uA outside [%.3f, %.3f)", residual, -half_lsb, half_lsb);
    report(name, problem == "", problem);
    drop_enable();
  endtask

  // CAL_EN PHASE
  // Raises cal_en phase_ns after a rising clock edge and checks the run.
  task automatic enable_phase_run(input real phase_ns, output string problem);
    realtime enable_time;
    offset_ua = offset_for(36);
    thr       = 5'd8;
    @(posedge clk);
    #(phase_ns);
    cal_en      = 1'b1;
    enable_time = $realtime;
    calibrate(enable_time);
    problem = run_problem(36, 8, 1'b1);
    if (problem != "")
      problem = $sformatf("cal_en %.1f ns after an edge: %s", phase_ns, problem);
    drop_enable();
  endtask

  task automatic enable_phase_sweep();
    string problem;
    string first_problem;
    int    runs_failed;
    real   phase_ns;

    first_problem = "";
    runs_failed   = 0;
    for (int step = 0; step <= 50; step++) begin
      phase_ns = (step == 0) ? 0.1 : (step == 50) ? PERIOD_NS - 0.1 : step;
      enable_phase_run(phase_ns, problem);
      if (problem != "") begin
        runs_failed++;
        if (first_problem == "") first_problem = problem;
      end
    end
    if (first_problem != "")
      first_problem = $sformatf("%0d of 51 phases failed, first %s", runs_failed, first_problem);
    report("cal_en_phase_sweep", first_problem == "", first_problem);
  endtask

  // LIGHT DURING THE SEARCH
  // Light sets cmp for LIGHT_NS. A run passes when b_cal is within one LSB of the
  // dark search and the search keeps its fixed length.
  bit light_fired;

  task automatic light_pulse(input real start_ns);
    #(start_ns);
    light_ua    = LIGHT_UA;
    light_fired = 1'b1;
    #(LIGHT_NS);
    light_ua = 0.0;
  endtask

  // Finds the clock edge that applies the code of trial trial_index, then
  // centres a pulse on the sample sample_ns after it.
  task automatic light_on_sample(input int trial_index, input real sample_ns);
    int trials_seen;
    int code_previous;
    bit search_previous;

    trials_seen     = -1;
    code_previous   = applied_code();
    search_previous = search;
    for (int n = 1; n <= WAIT_LIMIT && trials_seen < trial_index; n++) begin
      @(posedge clk);
      #1;
      if (search && (!search_previous || applied_code() != code_previous)) trials_seen++;
      code_previous   = applied_code();
      search_previous = search;
    end
    if (trials_seen == trial_index)
      light_pulse(sample_ns - 1.0 - LIGHT_NS / 2);
  endtask

  function automatic string light_problem(input int b_clean);
    if (!run_timed_out && run_b_cal < 0)
      return "no end of search seen";
    if (!run_timed_out && (run_b_cal < b_clean - 1 || run_b_cal > b_clean + 1))
      return $sformatf("b_cal %0d, dark search %0d", run_b_cal, b_clean);
    return run_problem(run_b_cal, 8, 1'b1);
  endfunction

  task automatic light_sample_case(input real offset, input int trial_index, input bit falling);
    string   name;
    string   problem;
    int      b_clean;
    realtime enable_time;

    name      = $sformatf("light_trial%0d_%s_sample", trial_index, falling ? "fall" : "rise");
    offset_ua = offset;
    thr       = 5'd8;
    b_clean   = expected_b_cal(offset, NONE_UNKNOWN);
    light_fired = 1'b0;

    raise_enable(enable_time);
    fork
      calibrate(enable_time);
      light_on_sample(trial_index, falling ? SAMPLE_FALL_NS : SAMPLE_RISE_NS);
    join

    if (b_clean[5 - trial_index])
      problem = $sformatf("offset %.2f uA decides trial %0d as 1, not 0", offset, trial_index);
    else if (!light_fired)
      problem = $sformatf("start of trial %0d not found, no pulse", trial_index);
    else
      problem = light_problem(b_clean);
    report(name, problem == "", problem);
    drop_enable();
  endtask

  // Steps one pulse across the whole calibration, one run a position.
  task automatic light_sweep_case(input real offset);
    string   name;
    string   problem;
    string   first_problem;
    int      b_clean;
    int      runs;
    int      runs_failed;
    realtime enable_time;

    b_clean       = expected_b_cal(offset, NONE_UNKNOWN);
    name          = $sformatf("light_sweep_b%0d", b_clean);
    first_problem = "";
    runs          = 0;
    runs_failed   = 0;
    offset_ua     = offset;
    thr           = 5'd8;

    for (real start_ns = 0.0; start_ns < CLOCK_LIMIT * PERIOD_NS; start_ns += SWEEP_STEP_NS) begin
      light_fired = 1'b0;
      raise_enable(enable_time);
      fork
        calibrate(enable_time);
        light_pulse(start_ns);
      join
      problem = light_problem(b_clean);
      runs++;
      if (problem != "") begin
        runs_failed++;
        if (first_problem == "")
          first_problem = $sformatf("pulse %.1f ns after cal_en: %s", start_ns, problem);
      end
      drop_enable();
    end
    if (first_problem != "")
      first_problem = $sformatf("%0d of %0d positions failed, first %s", runs_failed, runs, first_problem);
    report(name, first_problem == "", first_problem);
  endtask

  // THRESHOLD CLAMP
  // Calibrates at code b with thr set, and checks the code after the add.
  task automatic clamp_case(input int b, input logic [4:0] thr_value, input int code_expected);
    string problem;
    offset_ua = offset_for(b);
    thr       = thr_value;
    repeat (6) @(posedge clk);
    start_and_calibrate();
    problem = run_problem(b, thr_value, 1'b1);
    if (problem == "" && applied_code() != code_expected)
      problem = $sformatf("code %0d, expected %0d", applied_code(), code_expected);
    report($sformatf("thr_clamp_%0d_plus_%0d", b, thr_value), problem == "", problem);
    drop_enable();
  endtask

  // THRESHOLD CHANGE
  // Moves thr from one value to another through an intermediate value held for gap_ns.
  task automatic thr_split_case(input string name, input int b_cal, input logic [4:0] from_value,
                                input logic [4:0] middle, input logic [4:0] to_value,
                                input real lead_ns, input real gap_ns);
    int    code_from;
    int    code_to;
    int    forbidden;
    string problem;

    code_from = expected_code(b_cal, from_value);
    code_to   = expected_code(b_cal, to_value);
    forbidden = -1;
    problem   = "";

    thr = from_value;
    repeat (8) @(posedge clk);
    #1;
    if (applied_code() != code_from)
      problem = $sformatf("code %0d before the change, expected %0d", applied_code(), code_from);

    @(posedge clk);
    #(lead_ns);
    thr = middle;
    #(gap_ns);
    thr = to_value;

    for (int n = 0; n < 12; n++) begin
      @(posedge clk);
      #1;
      if (applied_code() != code_from && applied_code() != code_to && forbidden < 0)
        forbidden = applied_code();
      if (search) problem = "search started on a thr change";
    end

    if (problem == "" && forbidden >= 0)
      problem = $sformatf("code passed through %0d, allowed %0d and %0d", forbidden, code_from, code_to);
    if (problem == "" && applied_code() != code_to)
      problem = $sformatf("code %0d after the change, expected %0d", applied_code(), code_to);
    report(name, problem == "", problem);
  endtask

  task automatic thr_live_case(input int b_cal, input logic [4:0] value);
    string name;
    string problem;
    name    = $sformatf("thr_update_%0d_to_%0d", thr, value);
    problem = "";
    thr     = value;
    for (int n = 0; n < 8; n++) begin
      @(posedge clk);
      #1;
      if (search) problem = "search started on a thr change";
    end
    if (problem == "" && applied_code() != expected_code(b_cal, value))
      problem = $sformatf("code %0d, expected %0d", applied_code(), expected_code(b_cal, value));
    if (problem == "" && !cal_done)
      problem = "cal_done dropped";
    report(name, problem == "", problem);
  endtask

  // SLEEP AND WAKE
  // Steps count clocks and returns the first clock at which awake and det_en changed.
  int  watch_awake_change;
  int  watch_det_change;
  bit  watch_searched;
  bit  watch_code_moved;
  bit  watch_done_dropped;

  task automatic watch(input int clocks, input int code_expected);
    logic awake_start;
    logic det_start;
    awake_start        = awake;
    det_start          = det_en;
    watch_awake_change = -1;
    watch_det_change   = -1;
    watch_searched     = 1'b0;
    watch_code_moved   = 1'b0;
    watch_done_dropped = 1'b0;
    for (int n = 1; n <= clocks; n++) begin
      @(posedge clk);
      #1;
      if (awake !== awake_start && watch_awake_change < 0) watch_awake_change = n;
      if (det_en !== det_start && watch_det_change < 0) watch_det_change = n;
      if (search) watch_searched = 1'b1;
      if (applied_code() != code_expected) watch_code_moved = 1'b1;
      if (!cal_done) watch_done_dropped = 1'b1;
    end
  endtask

  // DETECTION
  // Shines a 5 ns pulse 10 ns after a clock edge and watches det for 60 ns.
  task automatic shine(input real current_ua, output bit seen);
    seen = 1'b0;
    @(posedge clk);
    #10;
    light_ua = current_ua;
    fork
      begin
        #5;
        light_ua = 0.0;
      end
      repeat (600) begin
        #0.1;
        if (det === 1'b1) seen = 1'b1;
      end
    join
  endtask

  // RANGE CHANGES
  // Records the outputs at each clock after a pin change. Index 0 holds the values just
  // after the change, before the next rising edge.
  localparam int RECORD_LIMIT = 120;

  int   record_clocks;
  logic record_range  [0:RECORD_LIMIT];
  logic record_det    [0:RECORD_LIMIT];
  logic record_search [0:RECORD_LIMIT];
  logic record_done   [0:RECORD_LIMIT];
  logic record_awake  [0:RECORD_LIMIT];
  int   record_code   [0:RECORD_LIMIT];

  task automatic record_sample(input int n);
    record_range[n]  = range_low;
    record_det[n]    = det_en;
    record_search[n] = search;
    record_done[n]   = cal_done;
    record_awake[n]  = awake;
    record_code[n]   = applied_code();
  endtask

  task automatic record(input int clocks);
    record_clocks = clocks;
    record_sample(0);
    for (int n = 1; n <= clocks; n++) begin
      @(posedge clk);
      #1;
      record_sample(n);
    end
  endtask

  // Moves low_gain, and thr with it, 20 ns after a rising edge.
  task automatic set_range(input logic value, input logic [4:0] thr_value);
    @(posedge clk);
    #20;
    low_gain = value;
    thr      = thr_value;
  endtask

  function automatic int range_change_clock();
    for (int n = 1; n <= record_clocks; n++)
      if (record_range[n] !== record_range[0]) return n;
    return -1;
  endfunction

  function automatic int range_toggles();
    int count;
    count = 0;
    for (int n = 1; n <= record_clocks; n++)
      if (record_range[n] !== record_range[n - 1]) count++;
    return count;
  endfunction

  function automatic int search_rises();
    int count;
    count = 0;
    for (int n = 1; n <= record_clocks; n++)
      if (record_search[n] === 1'b1 && record_search[n - 1] !== 1'b1) count++;
    return count;
  endfunction

  // Clock at which the given search, counted from 1, ended; -1 if it did not.
  function automatic int search_end(input int which);
    int count;
    count = 0;
    for (int n = 1; n <= record_clocks; n++)
      if (record_search[n] !== 1'b1 && record_search[n - 1] === 1'b1) begin
        count++;
        if (count == which) return n;
      end
    return -1;
  endfunction

  function automatic int done_rises();
    int count;
    count = 0;
    for (int n = 1; n <= record_clocks; n++)
      if (record_done[n] === 1'b1 && record_done[n - 1] !== 1'b1) count++;
    return count;
  endfunction

  function automatic bit det_seen(input int from, input int to);
    for (int n = from; n <= to && n <= record_clocks; n++)
      if (record_det[n] !== 1'b0) return 1'b1;
    return 1'b0;
  endfunction

  // A change to a range already searched: det_en falls as the pin value loads, range_low
  // moves on the next clock, det_en returns two clocks after that, and the code goes
  // straight from the old code to the new one with no search and cal_done kept.
  function automatic string switch_problem(input int code_before, input int code_after,
                                           input bit detecting);
    int change;
    change = range_change_clock();
    if (change != RANGE_LATENCY)
      return $sformatf("range_low moved at clock %0d, expected %0d", change, RANGE_LATENCY);
    if (range_toggles() != 1)
      return $sformatf("range_low moved %0d times", range_toggles());
    if (search_rises() != 0)
      return "a search followed the change";
    for (int n = 0; n <= record_clocks; n++) begin
      if (record_done[n] !== record_done[0])
        return $sformatf("cal_done moved at clock %0d", n);
      if (record_code[n] != ((n < change) ? code_before : code_after))
        return $sformatf("code %0d at clock %0d, expected %0d before clock %0d and %0d after",
                         record_code[n], n, code_before, change, code_after);
    end
    if (!detecting) begin
      if (det_seen(0, record_clocks)) return "det_en rose";
    end else begin
      if (record_det[change - 2] !== 1'b1 || record_det[change - 1] !== 1'b0)
        return $sformatf("det_en %b, %b at clocks %0d and %0d, expected 1 then 0",
                         record_det[change - 2], record_det[change - 1], change - 2, change - 1);
      if (det_seen(change, change + 1))
        return "det_en high within two clocks of the change";
      if (record_det[change + 2] !== 1'b1)
        return $sformatf("det_en still low at clock %0d", change + 2);
    end
    return "";
  endfunction

  // A change to a range not yet searched, with the channel detecting: det_en falls as the
  // pin value loads, range_low moves on the next clock with cal_done, and the search of
  // the new range runs with det_en low until cal_done returns.
  function automatic string range_search_problem(input int b_expected);
    string problem;
    int    change;
    change  = range_change_clock();
    problem = run_problem(b_expected, 8, 1'b1, RANGE_LIMIT);
    if (problem != "")
      return problem;
    if (change != RANGE_LATENCY)
      return $sformatf("range_low moved at clock %0d, expected %0d", change, RANGE_LATENCY);
    if (range_toggles() != 1)
      return $sformatf("range_low moved %0d times", range_toggles());
    if (record_det[change - 2] !== 1'b1 || record_det[change - 1] !== 1'b0)
      return "det_en did not fall as the change loaded";
    if (record_done[change] !== 1'b0)
      return "cal_done still high after the change";
    if (det_seen(change, run_clocks - 1))
      return "det_en rose before cal_done";
    return "";
  endfunction

  // The code the channel must hold in a calibrated range.
  function automatic int range_code(input real offset, input bit low_range, input int thr_value);
    return expected_code(expected_b_cal(offset, NONE_UNKNOWN, low_range), thr_value);
  endfunction

  // Resets the logic with low_gain set, and leaves it 10 clocks after the release.
  task automatic reset_logic(input logic low_gain_value);
    @(posedge clk);
    #13;
    rst_n    = 1'b0;
    cal_en   = 1'b0;
    sleep    = 1'b0;
    low_gain = low_gain_value;
    repeat (3) @(posedge clk);
    #12;
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1;
  endtask

  // CLOCK BUDGET
  // The whole sequence takes about 25,000 clocks. A bench that runs past the budget
  // is stopped and counted as a failure, so a hung case can never pass.
  int clocks_run = 0;

  always @(posedge clk) begin
    clocks_run++;
    if (clocks_run == CLOCK_BUDGET) begin
      $display("not ok clock_budget: still running after %0d clocks", CLOCK_BUDGET);
      $display("failures = %0d", failures + 1);
      $display("unknown_outputs = %0d", unknown_outputs);
      $finish(0);
    end
  end

  // SEQUENCE
  initial begin : sequence_block
    int  held_code;
    bit  held_search;
    bit  sleep_problem;
    bit  awake_fell_late;
    int  awake_low_clock;
    realtime enable_time;

    // reset, asserted before the first clock edge
    #5;
    rst_n = 1'b0;
    #1;
    report("reset_async_assert", at_reset_values(), output_text());

    repeat (5) @(posedge clk);
    #10;
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    report("reset_values", at_reset_values(), output_text());

    // search over both signs and the range ends, b_cal from the DAC law
    search_case(-9.0);
    search_case(offset_for(1));
    search_case(offset_for(10));
    search_case(offset_for(18));
    search_case(offset_for(29));
    search_case(offset_for(31));
    search_case(offset_for(32));
    search_case(offset_for(36));
    search_case(offset_for(42));
    search_case(offset_for(45));
    search_case(offset_for(52));
    search_case(offset_for(62));
    search_case(9.0);

    report("cal_time", cal_clocks_max > 0 && cal_clocks_max <= CLOCK_LIMIT,
           $sformatf("%0d clocks from cal_en to cal_done, limit %0d", cal_clocks_max, CLOCK_LIMIT));

    // threshold add and clamp
    clamp_case(37, 5'd31, 61);

    thr_live_case(37, 5'd8);
    thr_live_case(37, 5'd24);
    thr_live_case(37, 5'd25);
    thr_live_case(37, 5'd0);
    thr_live_case(37, 5'd8);

    // thr bits split across clock edges, in both orders and both directions
    thr_split_case("thr_split_8_to_7_bit3_first", 37, 5'd8, 5'd0, 5'd7, 20.0, PERIOD_NS);
    thr_split_case("thr_split_7_to_8_bit3_first", 37, 5'd7, 5'd15, 5'd8, 20.0, PERIOD_NS);
    thr_split_case("thr_split_8_to_7_low_first", 37, 5'd8, 5'd15, 5'd7, 20.0, PERIOD_NS);
    thr_split_case("thr_split_7_to_8_low_first", 37, 5'd7, 5'd0, 5'd8, 20.0, PERIOD_NS);
    thr_split_case("thr_split_8_to_7_at_edge", 37, 5'd8, 5'd0, 5'd7, PERIOD_NS - 1.0, 2.0);
    thr_split_case("thr_split_7_to_8_at_edge", 37, 5'd7, 5'd0, 5'd8, PERIOD_NS - 1.0, 2.0);

    clamp_case(60, 5'd8, 63);

    // unknown cmp during the search
    offset_ua    = offset_for(36);
    unknown_code = 32;
    start_and_calibrate();
    begin
      string problem;
      problem = run_problem(expected_b_cal(offset_ua, 32), 8, 1'b1);
      if (problem == "" && run_b_cal != 31)
        problem = $sformatf("b_cal %0d, expected 31 with the MSB decision unknown", run_b_cal);
      report("cmp_unknown_msb", problem == "", problem);
    end
    drop_enable();

    unknown_code = ALL_UNKNOWN;
    start_and_calibrate();
    begin
      string problem;
      problem = run_problem(expected_b_cal(offset_ua, ALL_UNKNOWN), 8, 1'b1);
      if (problem == "" && run_b_cal != 0)
        problem = $sformatf("b_cal %0d, expected 0 with every decision unknown", run_b_cal);
      report("cmp_unknown_all", problem == "", problem);
    end
    unknown_code = NONE_UNKNOWN;
    drop_enable();

    // sleep requested during the search
    offset_ua = offset_for(42);
    raise_enable(enable_time);
    fork
      calibrate(enable_time);
      begin
        repeat (8) @(posedge clk);
        #7;
        sleep = 1'b1;
      end
    join
    begin
      string problem;
      problem = run_problem(42, 8, 1'b0);
      awake_low_clock = -1;
      for (int n = 0; n < 3 && problem == ""; n++) begin
        if (!awake && awake_low_clock < 0) awake_low_clock = n;
        if (det_en) problem = "det_en rose while sleep was requested";
        @(posedge clk);
        #1;
      end
      if (problem == "" && awake_low_clock < 0)
        problem = "awake still high two clocks after cal_done";
      report("sleep_during_search_held", problem == "", problem);
    end

    held_code = applied_code();
    sleep     = 1'b0;
    watch(8, held_code);
    report("wake_after_held_sleep_order",
           watch_awake_change > 0 && watch_det_change == watch_awake_change + 1,
           $sformatf("awake rose at clock %0d, det_en at clock %0d", watch_awake_change, watch_det_change));
    drop_enable();

    // sleep and wake from a calibrated, detecting channel
    held_code     = applied_code();
    sleep_problem = 1'b0;
    report("detecting_before_sleep", awake && det_en && cal_done, output_text());

    @(posedge clk);
    #13;
    sleep = 1'b1;
    watch(8, held_code);
    report("sleep_order", watch_det_change > 0 && watch_awake_change == watch_det_change + 1,
           $sformatf("det_en fell at clock %0d, awake at clock %0d", watch_det_change, watch_awake_change));
    held_search   = watch_searched;
    sleep_problem = watch_code_moved;

    watch(40, held_code);
    held_search   = held_search | watch_searched;
    sleep_problem = sleep_problem | watch_code_moved;
    report("asleep_state", !awake && !det_en && cal_done && !watch_done_dropped, output_text());

    @(posedge clk);
    #29;
    sleep = 1'b0;
    watch(8, held_code);
    report("wake_order", watch_awake_change > 0 && watch_det_change == watch_awake_change + 1,
           $sformatf("awake rose at clock %0d, det_en at clock %0d", watch_awake_change, watch_det_change));
    held_search   = held_search | watch_searched;
    sleep_problem = sleep_problem | watch_code_moved;

    watch(40, held_code);
    held_search   = held_search | watch_searched;
    sleep_problem = sleep_problem | watch_code_moved;
    report("no_search_after_wake", !held_search && !watch_done_dropped,
           "search or cal_done moved across sleep and wake");
    report("code_through_sleep", !sleep_problem && applied_code() == held_code,
           $sformatf("code %0d after wake, %0d before sleep", applied_code(), held_code));

    // a new cal_en edge after cal_done, then cal_en held high
    offset_ua = offset_for(22);
    start_and_calibrate();
    begin
      string problem;
      problem = run_problem(22, 8, 1'b1);
      report("cal_en_new_edge_restarts", problem == "", problem);
    end

    held_code = applied_code();
    watch(60, held_code);
    report("cal_en_held_no_restart", !watch_searched && !watch_done_dropped && !watch_code_moved,
           $sformatf("search %b, cal_done dropped %b, code moved %b while cal_en stayed high",
                     watch_searched, watch_done_dropped, watch_code_moved));

    // reset in the middle of a search, released together with cal_en
    drop_enable();
    offset_ua = offset_for(45);
    @(posedge clk);
    #1;
    cal_en = 1'b1;
    repeat (10) @(posedge clk);
    #13;
    rst_n  = 1'b0;
    cal_en = 1'b0;
    #1;
    report("reset_async_assert_in_search", at_reset_values(), output_text());

    repeat (3) @(posedge clk);
    #12;
    rst_n       = 1'b1;
    cal_en      = 1'b1;
    enable_time = $realtime;
    calibrate(enable_time);
    begin
      string problem;
      problem = run_problem(45, 8, 1'b1);
      report("reset_release_start", problem == "", problem);
    end
    drop_enable();

    // cal_en phase against the clock
    begin
      string problem;
      enable_phase_run(0.1, problem);
      report("cal_en_just_after_edge", problem == "", problem);
    end
    enable_phase_sweep();

    // a light pulse on each sample of each trial, with the dark answer 0 there
    // Offsets are chosen so that a bit kept by light would move b_cal by two or
    // more, except at the last trial, where it can only move it by one.
    light_sample_case(offset_for(18), 0, 1'b0);
    light_sample_case(offset_for(18), 0, 1'b1);
    light_sample_case(offset_for(32), 1, 1'b0);
    light_sample_case(offset_for(32), 1, 1'b1);
    light_sample_case(offset_for(36), 2, 1'b0);
    light_sample_case(offset_for(36), 2, 1'b1);
    light_sample_case(offset_for(42), 3, 1'b0);
    light_sample_case(offset_for(42), 3, 1'b1);
    light_sample_case(offset_for(52), 4, 1'b0);
    light_sample_case(offset_for(52), 4, 1'b1);
    light_sample_case(offset_for(42), 5, 1'b0);
    light_sample_case(offset_for(42), 5, 1'b1);

    // one pulse at every position of the calibration
    light_sweep_case(offset_for(18));
    light_sweep_case(offset_for(36));
    light_sweep_case(offset_for(52));

    // cal_en dropped and raised again in the middle of a search
    offset_ua = offset_for(42);
    thr       = 5'd8;
    raise_enable(enable_time);
    fork
      calibrate(enable_time);
      begin
        repeat (9) @(posedge clk);
        #11;
        cal_en = 1'b0;
        repeat (3) @(posedge clk);
        #4;
        cal_en = 1'b1;
      end
    join
    begin
      string problem;
      problem = run_problem(42, 8, 1'b1);
      held_code = applied_code();
      watch(30, held_code);
      if (problem == "" && (watch_searched || watch_done_dropped))
        problem = "a second search followed the enable edge taken during the search";
      report("cal_en_again_in_search", problem == "", problem);
    end
    drop_enable();

    // light after calibration: 5 uA detected, 1 uA and the dark not, at thr = 8
    begin
      string problem;
      int    dark_hits;
      bit    strong_seen;
      bit    weak_seen;
      offset_ua = offset_for(26);
      thr       = 5'd8;
      start_and_calibrate();
      problem   = run_problem(26, 8, 1'b1);
      dark_hits = 0;
      repeat (10) begin
        @(posedge clk);
        if (det !== 1'b0) dark_hits++;
      end
      shine(5.0, strong_seen);
      shine(1.0, weak_seen);
      if (problem == "" && dark_hits != 0)
        problem = $sformatf("det not low in the dark at %0d of 10 clocks", dark_hits);
      if (problem == "" && !strong_seen)
        problem = "a 5 uA, 5 ns pulse was missed";
      if (problem == "" && weak_seen)
        problem = "a 1 uA, 5 ns pulse was detected";
      report("light_after_calibration", problem == "", problem);
    end
    drop_enable();

    // GAIN RANGES
    // Each group starts from reset, so a range counts as not searched until the group
    // searches it. Offsets are placed so that both ranges' searches decide clearly.
    begin : gain_ranges
      string problem;
      int    code_high;
      int    code_low;
      int    b_high;
      int    b_low;
      int    first_end;
      int    change;
      bit    woke;

      // before any cal_en a change only switches the range
      offset_ua = offset_for_both(33);
      thr       = 5'd8;
      reset_logic(1'b0);
      report("range_reset_values", at_reset_values(), output_text());

      set_range(1'b1, 5'd8);
      record(12);
      problem = switch_problem(32, 32, 1'b0);
      if (problem == "" && record_done[0] !== 1'b0)
        problem = "cal_done high before any cal_en";
      report("range_to_low_before_calibration", problem == "", problem);

      set_range(1'b0, 5'd8);
      record(12);
      problem = switch_problem(32, 32, 1'b0);
      report("range_to_high_before_calibration", problem == "", problem);

      // high range searched, then a first change to the low range searches it
      b_high    = expected_b_cal(offset_ua, NONE_UNKNOWN);
      b_low     = expected_b_cal(offset_ua, NONE_UNKNOWN, 1'b1);
      code_high = expected_code(b_high, 8);
      code_low  = expected_code(b_low, 8);
      start_and_calibrate();
      problem = run_problem(b_high, 8, 1'b1);
      report("range_high_calibrated", problem == "", problem);
      drop_enable();

      set_range(1'b1, 5'd8);
      enable_time = $realtime;
      fork
        record(40);
        calibrate(enable_time, 1'b0);
      join
      problem = range_search_problem(b_low);
      report("range_to_unsearched_low_searches", problem == "", problem);

      // back and forth between searched ranges
      set_range(1'b0, 5'd8);
      record(12);
      problem = switch_problem(code_low, code_high, 1'b1);
      report("range_back_to_high_no_search", problem == "", problem);

      set_range(1'b1, 5'd8);
      record(12);
      problem = switch_problem(code_high, code_low, 1'b1);
      report("range_back_to_low_no_search", problem == "", problem);

      // an unknown low_gain is never loaded
      @(posedge clk);
      #20;
      low_gain = 1'bx;
      fork
        record(14);
        begin
          repeat (6) @(posedge clk);
          #20;
          low_gain = 1'b1;
        end
      join
      problem = "";
      for (int n = 0; n <= record_clocks && problem == ""; n++)
        if (record_range[n] !== 1'b1 || record_det[n] !== 1'b1 || record_code[n] != code_low)
          problem = $sformatf("range_low %b, det_en %b and code %0d at clock %0d",
                              record_range[n], record_det[n], record_code[n], n);
      report("low_gain_unknown_ignored", problem == "", problem);

      // searches in the low range over both signs and past the coarse DAC's reach
      search_case(-70.0, 1'b1);
      search_case(offset_for(1, 1'b1), 1'b1);
      search_case(offset_for(20, 1'b1), 1'b1);
      search_case(offset_for(31, 1'b1), 1'b1);
      search_case(offset_for(33, 1'b1), 1'b1);
      search_case(offset_for(45, 1'b1), 1'b1);
      search_case(offset_for(62, 1'b1), 1'b1);
      search_case(70.0, 1'b1);

      // light in the low range at thr = 8, a 16 uA threshold
      begin
        int dark_hits;
        bit strong_seen;
        bit weak_seen;
        offset_ua = offset_for(26, 1'b1);
        start_and_calibrate();
        problem   = run_problem(26, 8, 1'b1);
        dark_hits = 0;
        repeat (10) begin
          @(posedge clk);
          if (det !== 1'b0) dark_hits++;
        end
        shine(30.0, strong_seen);
        shine(10.0, weak_seen);
        if (problem == "" && range_low !== 1'b1)
          problem = "range_low low";
        if (problem == "" && dark_hits != 0)
          problem = $sformatf("det not low in the dark at %0d of 10 clocks", dark_hits);
        if (problem == "" && !strong_seen)
          problem = "a 30 uA, 5 ns pulse was missed";
        if (problem == "" && weak_seen)
          problem = "a 10 uA, 5 ns pulse was detected";
        report("low_range_light", problem == "", problem);
        drop_enable();
      end

      // the low range's searches left the high range's code alone
      set_range(1'b0, 5'd8);
      record(12);
      problem = switch_problem(expected_code(26, 8), code_high, 1'b1);
      report("range_high_code_kept", problem == "", problem);

      set_range(1'b1, 5'd8);
      record(12);
      problem = switch_problem(code_high, expected_code(26, 8), 1'b1);
      report("range_low_code_kept", problem == "", problem);

      // reset in the low range
      offset_ua = offset_for_both(35);
      b_high    = expected_b_cal(offset_ua, NONE_UNKNOWN);
      b_low     = expected_b_cal(offset_ua, NONE_UNKNOWN, 1'b1);
      code_high = expected_code(b_high, 8);
      code_low  = expected_code(b_low, 8);
      problem   = (range_low === 1'b1) ? "" : "range_low not high before the reset";
      @(posedge clk);
      #13;
      rst_n    = 1'b0;
      low_gain = 1'b0;
      #1;
      if (problem == "" && !at_reset_values())
        problem = output_text();
      report("reset_async_assert_low_range", problem == "", problem);
      repeat (3) @(posedge clk);
      #12;
      rst_n = 1'b1;
      repeat (10) @(posedge clk);

      // a change and its return, both loaded within a search, leave the range alone
      raise_enable(enable_time);
      fork
        record(40);
        begin
          repeat (6) @(posedge clk);
          #20;
          low_gain = 1'b1;
          repeat (6) @(posedge clk);
          low_gain = 1'b0;
        end
      join
      problem = "";
      if (range_toggles() != 0)
        problem = "range_low moved";
      else if (search_rises() != 1 || done_rises() != 1)
        problem = $sformatf("%0d searches and %0d cal_done rises, expected one each", search_rises(), done_rises());
      else if (record_code[search_end(1)] != b_high)
        problem = $sformatf("b_cal %0d, expected %0d", record_code[search_end(1)], b_high);
      else if (record_code[record_clocks] != code_high || record_det[record_clocks] !== 1'b1)
        problem = $sformatf("code %0d and det_en %b at the end, expected %0d and 1",
                            record_code[record_clocks], record_det[record_clocks], code_high);
      report("range_change_back_in_search", problem == "", problem);
      drop_enable();

      // a change during a search waits for its end, then searches the new range
      raise_enable(enable_time);
      fork
        record(70);
        begin
          repeat (8) @(posedge clk);
          #20;
          low_gain = 1'b1;
        end
      join
      problem   = "";
      first_end = search_end(1);
      change    = range_change_clock();
      if (search_rises() != 2 || first_end < 0 || search_end(2) < 0)
        problem = $sformatf("%0d searches, expected the high range's and then the low range's", search_rises());
      else if (change <= first_end || change > first_end + 2)
        problem = $sformatf("range_low moved at clock %0d, the first search ended at clock %0d", change, first_end);
      else if (record_code[first_end] != b_high || record_code[search_end(2)] != b_low)
        problem = $sformatf("b_cal %0d then %0d, expected %0d then %0d",
                            record_code[first_end], record_code[search_end(2)], b_high, b_low);
      else if (done_rises() != 1 || record_done[search_end(2)] !== 1'b0 || record_done[record_clocks] !== 1'b1)
        problem = "cal_done did not stay low until the low range's search ended";
      else if (det_seen(first_end, search_end(2)))
        problem = "det_en rose between the searches";
      else if (record_code[record_clocks] != code_low || record_det[record_clocks] !== 1'b1)
        problem = $sformatf("code %0d and det_en %b at the end, expected %0d and 1",
                            record_code[record_clocks], record_det[record_clocks], code_low);
      report("range_change_in_search_waits", problem == "", problem);
      drop_enable();

      // low_gain held high through reset selects the low range before cal_en
      offset_ua = offset_for_both(29);
      b_high    = expected_b_cal(offset_ua, NONE_UNKNOWN);
      b_low     = expected_b_cal(offset_ua, NONE_UNKNOWN, 1'b1);
      code_high = expected_code(b_high, 8);
      code_low  = expected_code(b_low, 8);
      reset_logic(1'b1);
      report("range_low_after_reset_release",
             range_low === 1'b1 && applied_code() == 32 && !search && !cal_done && !det_en, output_text());
      start_and_calibrate();
      problem = run_problem(b_low, 8, 1'b1);
      report("range_low_calibrated", problem == "", problem);
      drop_enable();

      set_range(1'b0, 5'd8);
      enable_time = $realtime;
      fork
        record(40);
        calibrate(enable_time, 1'b0);
      join
      problem = range_search_problem(b_high);
      report("range_to_unsearched_high_searches", problem == "", problem);

      // sleep in the low range, and a change to the high range while asleep
      set_range(1'b1, 5'd8);
      record(12);
      problem = switch_problem(code_high, code_low, 1'b1);
      report("range_to_searched_low", problem == "", problem);

      @(posedge clk);
      #13;
      sleep = 1'b1;
      watch(8, code_low);
      report("low_range_sleep_order", watch_det_change > 0 && watch_awake_change == watch_det_change + 1,
             $sformatf("det_en fell at clock %0d, awake at clock %0d", watch_det_change, watch_awake_change));

      set_range(1'b0, 5'd8);
      record(12);
      problem = switch_problem(code_low, code_high, 1'b0);
      for (int n = 0; n <= record_clocks && problem == ""; n++)
        if (record_awake[n] !== 1'b0) problem = $sformatf("awake high at clock %0d", n);
      report("range_change_asleep", problem == "", problem);

      sleep = 1'b0;
      watch(8, code_high);
      report("wake_after_range_change_order", watch_awake_change > 0 && watch_det_change == watch_awake_change + 1,
             $sformatf("awake rose at clock %0d, det_en at clock %0d", watch_awake_change, watch_det_change));

      // a change while asleep to a range not yet searched searches it, then sleeps again
      offset_ua = offset_for_both(30);
      b_high    = expected_b_cal(offset_ua, NONE_UNKNOWN);
      b_low     = expected_b_cal(offset_ua, NONE_UNKNOWN, 1'b1);
      code_high = expected_code(b_high, 8);
      code_low  = expected_code(b_low, 8);
      reset_logic(1'b0);
      start_and_calibrate();
      problem = run_problem(b_high, 8, 1'b1);
      report("range_high_calibrated_again", problem == "", problem);
      drop_enable();

      @(posedge clk);
      #13;
      sleep = 1'b1;
      repeat (4) @(posedge clk);
      set_range(1'b1, 5'd8);
      record(45);
      problem = "";
      woke    = 1'b0;
      for (int n = 0; n <= record_clocks; n++)
        if (record_awake[n] === 1'b1) woke = 1'b1;
      if (range_change_clock() != RANGE_LATENCY || range_toggles() != 1)
        problem = $sformatf("range_low moved at clock %0d, %0d times", range_change_clock(), range_toggles());
      else if (det_seen(0, record_clocks))
        problem = "det_en rose while sleep was requested";
      else if (search_rises() != 1 || record_code[search_end(1)] != b_low)
        problem = $sformatf("%0d searches, b_cal %0d, expected one search to %0d",
                            search_rises(), (search_end(1) < 0) ? -1 : record_code[search_end(1)], b_low);
      else if (record_awake[0] !== 1'b0 || !woke || record_awake[record_clocks] !== 1'b0)
        problem = "awake not raised for the search and dropped after it";
      else if (record_code[record_clocks] != code_low || record_done[record_clocks] !== 1'b1)
        problem = $sformatf("code %0d and cal_done %b at the end, expected %0d and 1",
                            record_code[record_clocks], record_done[record_clocks], code_low);
      report("range_change_asleep_searches", problem == "", problem);

      sleep = 1'b0;
      watch(8, code_low);
      report("wake_after_asleep_search_order", watch_awake_change > 0 && watch_det_change == watch_awake_change + 1,
             $sformatf("awake rose at clock %0d, det_en at clock %0d", watch_awake_change, watch_det_change));

      // thr and low_gain on the same clock: the code moves once, between the two pairs
      begin
        int low_8;
        int high_3;
        int low_3;
        int high_8;
        low_8  = expected_code(b_low, 8);
        high_3 = expected_code(b_high, 3);
        low_3  = expected_code(b_low, 3);
        high_8 = expected_code(b_high, 8);

        set_range(1'b0, 5'd3);
        record(12);
        problem = switch_problem(low_8, high_3, 1'b1);
        if (problem == "" && (low_3 == low_8 || low_3 == high_3 || high_8 == low_8 || high_8 == high_3))
          problem = $sformatf("codes %0d and %0d of the mixed pairs can't be told apart", low_3, high_8);
        report("range_and_thr_together_to_high", problem == "", problem);

        set_range(1'b1, 5'd8);
        record(12);
        problem = switch_problem(high_3, low_8, 1'b1);
        report("range_and_thr_together_to_low", problem == "", problem);
      end
    end

    report("no_unknown_outputs", unknown_outputs == 0,
           $sformatf("%0d unknown output samples after reset", unknown_outputs));

    $display("clocks_run = %0d", clocks_run);
    $display("model_steps = %0d", channel.step_count);
    $display("cal_clocks = %0d", cal_clocks_max);
    $display("cal_ns = %.1f", cal_ns_max);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
