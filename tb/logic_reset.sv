// Reset test of poisebank_model and its sequencer under Icarus: no X or Z on the sequencer's outputs
// once reset has been held for a few cycles, and none on Q once the first read has completed.

`timescale 1ns / 1ps

module logic_reset #(
`include "model_parameters.svh"
);

    localparam real period_ns     = 20.0;
    localparam real sample_ns     = 0.1;
    localparam real step_ns       = 0.5;
    localparam int  settle_cycles = 3;
    localparam int  cycle_limit   = 100;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce    = 1'bx;
    logic        we    = 1'bx;
    logic [3:0]  a     = 'x;
    logic [15:0] d     = 'x;
    logic [15:0] q;

`include "model_instance.svh"

    always #(period_ns / 2.0) clk = ~clk;

    // outputs watched, one bit each: act, wr, ra[3:0], wd[15:0], then Q[15:0]
    localparam int sequencer_bits = 22;
    localparam int watched_bits   = sequencer_bits + 16;

    wire [watched_bits-1:0] watched = {q, dut.sequencer.wd, dut.sequencer.ra, dut.sequencer.wr, dut.sequencer.act};

    bit [watched_bits-1:0] ever_unknown = '0;
    bit  sequencer_checked = 1'b0;
    bit  q_checked         = 1'b0;
    int  checked_samples   = 0;
    int  q_changes         = 0;
    real q_changed_at;
    real first_read_at;
    real first_q_at;

    always @(q) begin
        q_changed_at = $realtime;
        q_changes++;
    end

    function automatic string output_name(input int bit_index);
        if (bit_index == 0) return "act";
        if (bit_index == 1) return "wr";
        if (bit_index < 6) return $sformatf("ra[%0d]", bit_index - 2);
        if (bit_index < sequencer_bits) return $sformatf("wd[%0d]", bit_index - 6);
        return $sformatf("q[%0d]", bit_index - sequencer_bits);
    endfunction

    // sampled every half nanosecond
    always #(step_ns) begin
        if (sequencer_checked) begin
            checked_samples++;
            for (int bit_index = 0; bit_index < watched_bits; bit_index++) begin
                if ((bit_index < sequencer_bits || q_checked) && $isunknown(watched[bit_index])
                        && !ever_unknown[bit_index]) begin
                    ever_unknown[bit_index] = 1'b1;
                    $display("unknown: %s at %0.3f ns", output_name(bit_index), $realtime);
                end
            end
        end
    end

    task automatic cycle(input logic enable, input logic write, input logic [3:0] row, input logic [15:0] data);
        ce = enable;
        we = write;
        a  = row;
        d  = data;
        @(posedge clk);
        #(period_ns - sample_ns);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #(period_ns / 2.0);
        rst_n = 1'b1;
        #(period_ns / 2.0 - sample_ns);
    endtask

    initial begin
        // reset from time zero with every input unknown
        #(period_ns / 2.0 - sample_ns);
        for (int count = 0; count < settle_cycles; count++) cycle('x, 'x, 'x, 'x);
        sequencer_checked = 1'b1;
        cycle('x, 'x, 'x, 'x);
        release_reset();

        // dropped edges, then a write and the first read
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b1, 1'b1, 4'd2, 16'ha5c3);
        ce = 1'b1;
        we = 1'b0;
        a  = 4'd2;
        @(posedge clk);
        first_read_at = $realtime;
        #(dut.t_access_ns + step_ns);
        first_q_at = q_changed_at;
        q_checked  = 1'b1;
        #(first_read_at + period_ns - sample_ns - $realtime);
        cycle(1'b1, 1'b1, 4'd13, 16'h5a3c);
        cycle(1'b1, 1'b0, 4'd13, 16'h0000);

        // reset again 1 ns into a read, with the inputs unknown while it is held
        ce = 1'b1;
        we = 1'b0;
        a  = 4'd2;
        @(posedge clk);
        #1.0;
        rst_n = 1'b0;
        ce    = 1'bx;
        we    = 1'bx;
        a     = 'x;
        d     = 'x;
        #(period_ns - 1.0 - sample_ns);
        for (int count = 0; count < settle_cycles; count++) cycle('x, 'x, 'x, 'x);
        release_reset();
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b1, 1'b0, 4'd13, 16'h0000);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);

        if (q_changes > 0 && first_q_at > first_read_at)
            $display("q_delay_ns = %0.4f", first_q_at - first_read_at);
        $display("checked_samples = %0d", checked_samples);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $display("end of logic_reset");
        $finish;
    end

    initial begin
        #(cycle_limit * period_ns);
        $display("watchdog: logic_reset ran past %0d cycles", cycle_limit);
        $finish;
    end

endmodule
