// poisebank_model's parameters, with its defaults, for a bench's parameter list. A bench passes each
// one down, so that -G (Verilator) or -P (Icarus) on the bench reaches the model.
parameter real t_seq_ns        = 0.430,
parameter real t_wordline_ns   = 0.851,
parameter real t_sae_ns        = 0.553,
parameter real t_sense_ns      = 0.440,
parameter real i_read_ua       = 61.21,
parameter real c_bl_ff         = 35.0,
parameter real sigma_offset_mv = 6.4,
parameter real read_snm_mv     = 128.2,
parameter real write_margin_mv = 586.6,
parameter real leakage_ua      = 0.0069
