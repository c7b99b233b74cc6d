// Model response to one 5 ns light pulse at a fixed trim code and range.
`timescale 1ns/1ps

module pulse_tb;

  real        light_ua;
  logic [5:0] code;
  logic       awake;
  logic       low_gain;
  real        in_v, out_v, ref_v;
  logic       cmp, det;

  lodtrim_model dut (
    .light_ua(light_ua), .mismatch_ua(0.0),
    .trim_sign(code[5]), .trim_mag(code[5] ? code[4:0] : ~code[4:0]),
    .search(1'b0), .awake(awake), .low_gain(low_gain), .det_en(1'b1),
    .in_v(in_v), .out_v(out_v), .ref_v(ref_v), .cmp(cmp), .det(det));

  // PULSE SHAPE
  // Rises from start for 0.5 ns, flat for 5 ns, falls for 0.5 ns, as in the transistor deck.
  real amplitude_ua = 5.0;
  real start_ns     = 2.0;
  real settle_ns    = 100.0;
  real stop_ns      = 30.0;
  real sample_ns    = 0.01;

  function automatic real pulse_ua(real time_ns);
    if (time_ns <= start_ns || time_ns >= start_ns + 6.0) return 0.0;
    if (time_ns < start_ns + 0.5) return amplitude_ua * (time_ns - start_ns) / 0.5;
    if (time_ns <= start_ns + 5.5) return amplitude_ua;
    return amplitude_ua * (start_ns + 6.0 - time_ns) / 0.5;
  endfunction

  initial begin
    string path;
    int    file;
    int    code_value;
    int    low_gain_value;
    real   local_ns;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "pulse_tb: +out=FILE is missing");
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 63)
      $fatal(1, "pulse_tb: +code=0..63 is missing");
    void'($value$plusargs("amplitude_ua=%f", amplitude_ua));
    low_gain_value = 0;
    void'($value$plusargs("low_gain=%d", low_gain_value));
    code     = code_value;
    low_gain = low_gain_value != 0;
    awake    = 1'b1;
    light_ua = 0.0;
    #(settle_ns);

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "pulse_tb: cannot write %s", path);
    $fwrite(file, "time out_v\n");
    local_ns = 0.0;
    while (local_ns <= stop_ns + 1.0e-6) begin
      light_ua = pulse_ua(local_ns);
      $fwrite(file, "%.6e %.7e\n", local_ns * 1.0e-9, out_v);
      #(sample_ns);
      local_ns = local_ns + sample_ns;
    end
    $fclose(file);
    $finish;
  end

endmodule
