// Port packing of lodtrim_cal for one d_cosim input and one output vector.
`timescale 1ns/1ps

module lodtrim_cal_cosim (
  input  logic [10:0] in_vector,    // clk rst_n cal_en sleep low_gain thr[4:0] cmp
  output logic [10:0] out_vector    // trim_sign trim_mag[4:0] search awake range_low det_en cal_done
);

  // Icarus maps the first node of a vector port to its MSB.
  lodtrim_cal core (
    .clk       (in_vector[10]),
    .rst_n     (in_vector[9]),
    .cal_en    (in_vector[8]),
    .sleep     (in_vector[7]),
    .low_gain  (in_vector[6]),
    .thr       (in_vector[5:1]),
    .cmp       (in_vector[0]),
    .trim_sign (out_vector[10]),
    .trim_mag  (out_vector[9:5]),
    .search    (out_vector[4]),
    .awake     (out_vector[3]),
    .range_low (out_vector[2]),
    .det_en    (out_vector[1]),
    .cal_done  (out_vector[0])
  );

endmodule
