// Real-number model of poisebank: the sequencer's own RTL in front of a core described by its stage
// delays and its bitline split. An access raised by act drives the registered row's wordline pair,
// a write stores wd there, and a read drives Q one access time after the clock edge and holds it
// until the next read. Q is unknown until the first read, and after a read of a word never written
// or one whose split at sae is under six offset sigma.

`timescale 1ns / 1ps

module poisebank_model #(
    // Stage delays, which critical_path prints as clk_to_act_ns, act_to_wlen_ns plus wlen_to_wl_ns,
    // wl_to_sae_ns and sae_to_q_ns. The defaults are its figures at tt and 85 C (schematic periphery,
    // second read of row 15) from before the replica column timed sae.
    parameter real t_seq_ns      = 0.430,   // ns, clk to act
    parameter real t_wordline_ns = 0.851,   // ns, act through wlen to the wordline pair at 50%, on net wl15
    parameter real t_sae_ns      = 0.553,   // ns, wordline to sae at 50%, through the dummy row and the replica bitline
    parameter real t_sense_ns    = 0.440,   // ns, sae to the last Q bit valid

    // read split
    parameter real i_read_ua       = 61.21, // uA, nominal cell at tt ("Cell sizing", node-current table)
    parameter real c_bl_ff         = 35.0,  // fF, bitline budget with the amplifier's isolation devices ("poisebank architecture", Blocks)
    parameter real sigma_offset_mv = 6.4,   // mV, sense amplifier offset sigma that the sense bench's staircase is sized for

    // reported as given
    parameter real read_snm_mv     = 128.2, // mV, mean - 3 sigma at tt and 85 C ("Cell sizing", read SNM table)
    parameter real write_margin_mv = 586.6, // mV, mean - 3 sigma at tt ("Cell sizing", write margin table)
    parameter real leakage_ua      = 0.0069 // uA, array standby leakage at tt (leakage bench, array_ua)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q
);

    // access time and split
    localparam real t_wordline_at_ns = t_seq_ns + t_wordline_ns;
    localparam real t_sae_at_ns      = t_wordline_at_ns + t_sae_ns;
    localparam real t_access_ns      = t_sae_at_ns + t_sense_ns;
    localparam real split_mv         = 1000.0 * i_read_ua * t_sae_ns / c_bl_ff;   // uA * ns / fF is V
    localparam bit  sense_ok         = split_mv >= 6.0 * sigma_offset_mv;

    logic        act;
    logic        wr;
    logic [3:0]  ra;
    logic [15:0] wd;

    poisebank_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .ce   (ce),
        .we   (we),
        .a    (a),
        .d    (d),
        .act  (act),
        .wr   (wr),
        .ra   (ra),
        .wd   (wd)
    );

    // array
    logic [15:0] stored [16];
    logic [15:0] written;

    // A bench reads this flag as well as Q, because under Verilator an unknown word is some value.
    logic        q_unknown;
    logic [15:0] q_word;
    assign q = q_word;

    initial begin
        written   = '0;
        q_unknown = 1'b1;
        q_word    = 'x;
        if ($test$plusargs("poisebank_report")) begin
            $display("access_ns = %0.4f", t_access_ns);
            $display("split_mv = %0.2f", split_mv);
            $display("split_over_sigma = %0.2f", split_mv / sigma_offset_mv);
            $display("read_snm_mv = %0.2f", read_snm_mv);
            $display("write_margin_mv = %0.2f", write_margin_mv);
            $display("leakage_ua = %0.5f", leakage_ua);
        end
    end

    // access
    // The core starts on act rather than clk, so it never sees a dropped access. Row, write and data
    // are taken once the wordline is up, because they settle in the same time step as act. An access
    // that reset cuts short before the wordline writes nothing, and a read cut before sae leaves Q.
    logic [15:0] sensed;
    logic        sensed_unknown;

    always @(posedge act) begin
        #(t_wordline_at_ns);
        if (act && wr) begin
            stored[ra]  <= wd;
            written[ra] <= !$isunknown(wd);
        end else if (act) begin
            #(t_sae_at_ns - t_wordline_at_ns);
            if (act) begin
                sensed_unknown = !sense_ok || !written[ra];
                sensed         = stored[ra];
                #(t_access_ns - t_sae_at_ns);
                q_unknown <= sensed_unknown;
                q_word    <= sensed_unknown ? 'x : sensed;
            end
        end
    end

endmodule
