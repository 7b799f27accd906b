// Sequencer wrapper for d_cosim

module sar_cosim (
  input  logic [9:0]  in_vec,
  output logic [60:0] out_vec
);

  sar_sequencer sequencer (
    .clk_seq (in_vec[0]),
    .enable  (in_vec[1]),
    .cal_skip(in_vec[2]),
    .cmp     (in_vec[3]),
    .trim_in (in_vec[9:4]),
    .samp_a  (out_vec[0]),
    .samp_b  (out_vec[1]),
    .cal_a   (out_vec[2]),
    .cal_hold(out_vec[3]),
    .cmp_en  (out_vec[4]),
    .vcm_en  (out_vec[5]),
    .vcm_fast(out_vec[6]),
    .half    (out_vec[7]),
    .trim    (out_vec[13:8]),
    .sw      (out_vec[23:14]),
    .dnp     (out_vec[33:24]),
    .dnn     (out_vec[43:34]),
    .code    (out_vec[53:44]),
    .valid   (out_vec[54]),
    .trim_out(out_vec[60:55])
  );

endmodule
