// poisebank_model with every parameter passed down from the bench's own
poisebank_model #(
    .t_seq_ns       (t_seq_ns),
    .t_wordline_ns  (t_wordline_ns),
    .t_sae_ns       (t_sae_ns),
    .t_sense_ns     (t_sense_ns),
    .i_read_ua      (i_read_ua),
    .c_bl_ff        (c_bl_ff),
    .sigma_offset_mv(sigma_offset_mv),
    .read_snm_mv    (read_snm_mv),
    .write_margin_mv(write_margin_mv),
    .leakage_ua     (leakage_ua)
) dut (
    .clk  (clk),
    .rst_n(rst_n),
    .ce   (ce),
    .we   (we),
    .a    (a),
    .d    (d),
    .q    (q)
);
