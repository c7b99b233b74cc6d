// Model figures in both ranges, then a calibration by the logic and the smallest 5 ns pulse that sets cmp.
`timescale 1ns/1ps

module threshold_tb;

  localparam real CLOCK_NS = 50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic [4:0] thr;
  logic       trim_sign, search, awake, range_low, det_en, cal_done;
  logic [4:0] trim_mag;
  real        light_ua = 0.0;
  real        mismatch_ua = 0.0;
  real        in_v, out_v, ref_v;
  logic       cmp, det;

  lodtrim_cal logic_block (
    .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .sleep(1'b0), .low_gain(1'b0), .thr(thr), .cmp(cmp),
    .trim_sign(trim_sign), .trim_mag(trim_mag), .search(search), .awake(awake),
    .range_low(range_low), .det_en(det_en), .cal_done(cal_done));

  lodtrim_model dut (
    .light_ua(light_ua), .mismatch_ua(mismatch_ua),
    .trim_sign(trim_sign), .trim_mag(trim_mag), .search(search), .awake(awake),
    .low_gain(range_low), .det_en(det_en), .in_v(in_v), .out_v(out_v), .ref_v(ref_v), .cmp(cmp), .det(det));

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // ONE TRIAL
  // A pulse of 0.5 ns edges and 5 ns top, as in the transistor pulse deck, and cmp
  // watched until 7.5 ns after it. cmp must be low before the pulse.
  task automatic trial(input real amplitude_ua, output logic detected);
    real local_ns;
    if (cmp !== 1'b0) $fatal(1, "threshold_tb: cmp is not low before a pulse");
    detected = 1'b0;
    local_ns = 0.0;
    while (local_ns < 13.5) begin
      if (local_ns <= 0.5)      light_ua = amplitude_ua * local_ns / 0.5;
      else if (local_ns < 5.5)  light_ua = amplitude_ua;
      else if (local_ns < 6.0)  light_ua = amplitude_ua * (6.0 - local_ns) / 0.5;
      else                      light_ua = 0.0;
      if (cmp === 1'b1) detected = 1'b1;
      #0.01;
      local_ns = local_ns + 0.01;
    end
    light_ua = 0.0;
    #(200.0);
  endtask

  initial begin
    int   threshold;
    int   code;
    real  low, high, middle;
    logic detected;
    if (!$value$plusargs("thr=%d", threshold) || threshold < 1 || threshold > 24)
      $fatal(1, "threshold_tb: +thr=1..24 is missing");
    void'($value$plusargs("mismatch_ua=%f", mismatch_ua));
    thr = threshold;

    // MODEL FIGURES
    #0.001;
    $display("tz_dbohm = %.4f", dut.transimpedance_dbohm());
    $display("bw_mhz = %.3f", dut.bandwidth_hz() / 1.0e6);
    $display("lsb_ua = %.5f", dut.mean_lsb_ua());
    $display("low_tz_dbohm = %.4f", dut.transimpedance_dbohm(1'b1));
    $display("low_bw_mhz = %.3f", dut.bandwidth_hz(1'b1) / 1.0e6);
    $display("low_lsb_ua = %.5f", dut.mean_lsb_ua(1'b1));

    // CALIBRATION
    #5 rst_n = 1'b0;
    #(4 * CLOCK_NS) rst_n = 1'b1;
    #(CLOCK_NS) cal_en = 1'b1;
    fork
      wait (cal_done === 1'b1);
      #(2000.0) $fatal(1, "threshold_tb: no cal_done within 2 us of cal_en");
    join_any
    disable fork;
    code = {trim_sign, trim_sign ? trim_mag : ~trim_mag};
    $display("code_model = %0d", code);
    #(500.0);

    // PULSE SEARCH
    low  = threshold * 0.25 - 0.6;
    high = threshold * 0.25 + 1.0;
    trial(high, detected);
    if (!detected) $fatal(1, "threshold_tb: a %.3f uA pulse does not set cmp", high);
    trial(low, detected);
    if (detected) $fatal(1, "threshold_tb: a %.3f uA pulse sets cmp", low);
    for (int halving = 0; halving < 12; halving++) begin
      middle = (low + high) / 2.0;
      trial(middle, detected);
      if (detected) high = middle;
      else          low = middle;
    end
    $display("pulse_excess_ua = %.5f", high - threshold * 0.25);
    $finish;
  end

endmodule
