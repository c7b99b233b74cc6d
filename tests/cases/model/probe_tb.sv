// Holds the model's inputs from plusargs and prints its outputs and figures.
`timescale 1ns/1ps

module probe_tb;

  real        light_ua = 0.0;
  real        mismatch_ua = 0.0;
  int         code_value = 32;
  int         search_value = 0;
  int         awake_value = 1;
  int         low_gain_value = 0;
  int         switch_value = -1;   // range taken at switch_ns, none if negative
  real        switch_ns = 0.0;
  int         det_en_value = 1;
  real        wait_ns = 500.0;
  logic [5:0] code;
  logic       low_gain;
  real        in_v, out_v, ref_v;
  logic       cmp, det;

  lodtrim_model dut (
    .light_ua(light_ua), .mismatch_ua(mismatch_ua),
    .trim_sign(code[5]), .trim_mag(code[5] ? code[4:0] : ~code[4:0]),
    .search(search_value != 0), .awake(awake_value != 0), .low_gain(low_gain),
    .det_en(det_en_value != 0),
    .in_v(in_v), .out_v(out_v), .ref_v(ref_v), .cmp(cmp), .det(det));

  initial begin
    void'($value$plusargs("light_ua=%f", light_ua));
    void'($value$plusargs("mismatch_ua=%f", mismatch_ua));
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("search=%d", search_value));
    void'($value$plusargs("awake=%d", awake_value));
    void'($value$plusargs("det_en=%d", det_en_value));
    void'($value$plusargs("wait_ns=%f", wait_ns));
    void'($value$plusargs("low_gain=%d", low_gain_value));
    void'($value$plusargs("switch=%d", switch_value));
    void'($value$plusargs("switch_ns=%f", switch_ns));
    code     = code_value;
    low_gain = low_gain_value != 0;
    if (switch_value >= 0) begin
      #(switch_ns);
      low_gain = switch_value != 0;
    end
    #(wait_ns);
    $display("in_v = %.7f", in_v);
    $display("out_v = %.7f", out_v);
    $display("ref_v = %.7f", ref_v);
    $display("cmp = %0d", cmp);
    $display("det = %0d", det);
    $display("tz_dbohm = %.5f", dut.transimpedance_dbohm());
    $display("bw_mhz = %.4f", dut.bandwidth_hz() / 1.0e6);
    $display("lsb_ua = %.6f", dut.mean_lsb_ua());
    $display("trip_ua = %.6f", dut.trip_light_ua(code_value, search_value != 0, mismatch_ua));
    $display("low_tz_dbohm = %.5f", dut.transimpedance_dbohm(1'b1));
    $display("low_bw_mhz = %.4f", dut.bandwidth_hz(1'b1) / 1.0e6);
    $display("low_lsb_ua = %.6f", dut.mean_lsb_ua(1'b1));
    $display("low_trip_ua = %.6f", dut.trip_light_ua(code_value, search_value != 0, mismatch_ua, 1'b1));
    $finish;
  end

endmodule
