// Access sequencer of poisebank, one clock domain.
// At each rising edge it registers CE, WE, A and D, and an enabled cycle raises act from that
// edge to the next falling edge, as a posedge toggle flop XORed with a negedge copy of it.
// RST_N clears the act flops at once and is released through a two-flop synchroniser, while the
// address, write and data registers clear synchronously, so that the address never moves under
// a raised wordline and no row is written by the reset.

module poisebank_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic        act,
    output logic        wr,
    output logic [3:0]  ra,
    output logic [15:0] wd
);

    logic release_first;
    logic run;
    logic toggle_rise;
    logic toggle_fall;
    logic start;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_first <= 1'b0;
            run           <= 1'b0;
        end else begin
            release_first <= 1'b1;
            run           <= release_first;
        end
    end

    assign start = ce & run;

    // act pulse flops
    always_ff @(posedge clk or negedge run) begin
        if (!run) toggle_rise <= 1'b0;
        else      toggle_rise <= toggle_rise ^ start;
    end

    always_ff @(negedge clk or negedge run) begin
        if (!run) toggle_fall <= 1'b0;
        else      toggle_fall <= toggle_rise;
    end

    // The AND with run holds act low while the two act flops clear, since their clear edges are
    // not matched and would otherwise let the XOR pulse in a low phase with both flops set.
    assign act = (toggle_rise ^ toggle_fall) & run;

    // address and write registers
    always_ff @(posedge clk) begin
        if (!run) begin
            ra <= '0;
            wr <= 1'b0;
        end else if (ce) begin
            ra <= a;
            wr <= we;
        end
    end

    // Load the data register at every edge, since wen alone decides a write. An enable here would
    // cost three cells a bit.
    always_ff @(posedge clk) begin
        if (!run) wd <= '0;
        else      wd <= d;
    end

endmodule
