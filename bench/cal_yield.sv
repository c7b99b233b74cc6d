// Long calibration record: the search on the channel model over seeded offsets.
`timescale 1ns/1ps

module tb_cal_yield;

  localparam real PERIOD_NS   = 50.0;
  localparam int  WAIT_LIMIT  = 100;    // clocks from cal_en to cal_done

  // DUT
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       cal_en = 1'b0;
  logic [4:0] thr    = 5'd0;
  logic       cmp;
  logic       trim_sign;
  logic [4:0] trim_mag;
  logic       search;
  logic       awake;
  logic       range_low;
  logic       det_en;
  logic       cal_done;
  logic       det;
  real        light_ua    = 0.0;
  real        mismatch_ua = 0.0;
  real        in_v;
  real        out_v;
  real        ref_v;

  always #(PERIOD_NS / 2) clk = ~clk;

  lodtrim_cal logic_block (
    .clk       (clk),
    .rst_n     (rst_n),
    .cal_en    (cal_en),
    .sleep     (1'b0),
    .low_gain  (1'b0),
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

  lodtrim_model channel (
    .light_ua    (light_ua),
    .mismatch_ua (mismatch_ua),
    .trim_sign   (trim_sign),
    .trim_mag    (trim_mag),
    .search      (search),
    .awake       (awake),
    .low_gain    (range_low),
    .det_en      (det_en),
    .in_v        (in_v),
    .out_v       (out_v),
    .ref_v       (ref_v),
    .cmp         (cmp),
    .det         (det)
  );

  // TRIP CURRENT
  // The steady photocurrent that sets cmp at the code applied now, from the model's own
  // DC law. The mc bench reads the same trip on the transistors from two slow ramps.
  function automatic real trip_ua();
    return channel.trip_light_ua(applied_code(), 1'b0, mismatch_ua);
  endfunction

  function automatic int applied_code();
    return trim_sign ? 32 + trim_mag : 31 - trim_mag;
  endfunction

  // SEQUENCE
  initial begin : sequence_block
    string path;
    int    file;
    int    seed;
    int    samples;
    real   mean_ua;
    real   sigma_ua;
    real   code_ua;
    real   systematic_ua;
    real   target_ua;
    real   after_ua;
    int    b_cal;
    int    clocks;

    if (!$value$plusargs("records=%s", path)) $fatal(1, "cal_yield: +records=FILE is missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "cal_yield: +seed=N is missing");
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "cal_yield: +samples=N is missing");
    if (!$value$plusargs("mean_ua=%f", mean_ua)) $fatal(1, "cal_yield: +mean_ua=X is missing");
    if (!$value$plusargs("sigma_ua=%f", sigma_ua) || sigma_ua <= 0.0) $fatal(1, "cal_yield: +sigma_ua=X is missing");
    if (!$value$plusargs("code_ua=%f", code_ua)) $fatal(1, "cal_yield: +code_ua=X is missing");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cal_yield: cannot write %s", path);
    $fdisplay(file, "sample,offset_before_ua,mismatch_ua,b_cal,offset_after_ua,clocks");

    // reset code, the model's own offset with no mismatch
    #5;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #10;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    systematic_ua = trip_ua() - code_ua;

    for (int sample = 0; sample < samples; sample++) begin
      // Offsets before calibration follow the spread that mc measures. The model is
      // linear in current, so its mismatch input moves the trip by the same amount
      // in the other sign.
      target_ua   = mean_ua + sigma_ua * $dist_normal(seed, 0, 1000000) / 1.0e6;
      mismatch_ua = systematic_ua - target_ua;

      rst_n  = 1'b0;
      cal_en = 1'b0;
      repeat (2) @(posedge clk);
      #10;
      rst_n = 1'b1;
      repeat (2) @(posedge clk);

      // cal_en at a seeded phase against the clock
      #($dist_uniform(seed, 0, 499) / 10.0);
      cal_en = 1'b1;
      clocks = 0;
      while (cal_done !== 1'b1 && clocks < WAIT_LIMIT) begin
        @(posedge clk);
        clocks++;
      end
      if (cal_done !== 1'b1) begin
        $fdisplay(file, "%0d,%.6f,%.6f,-1,nan,%0d", sample, target_ua, mismatch_ua, clocks);
        continue;
      end

      b_cal    = applied_code();
      after_ua = trip_ua();
      $fdisplay(file, "%0d,%.6f,%.6f,%0d,%.6f,%0d", sample, target_ua, mismatch_ua, b_cal, after_ua, clocks);
    end

    $fclose(file);
    $display("cal_yield: %0d samples written to %s", samples, path);
    $finish(0);
  end

endmodule
