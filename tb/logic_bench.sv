// Self-checking bench of poisebank_model and its sequencer, run under Verilator.

`timescale 1ns / 1ps

module logic_bench #(
`include "model_parameters.svh"
);

    localparam real period_ns      = 20.0;   // 50 MHz
    localparam real sample_ns      = 0.1;    // Q is sampled, and the next inputs set, this long before an edge
    localparam real held_margin_ns = 0.05;
    localparam int  cycle_limit    = 400;
    localparam int  shown_limit    = 20;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce    = 1'b0;
    logic        we    = 1'b0;
    logic [3:0]  a     = '0;
    logic [15:0] d     = '0;
    logic [15:0] q;

`include "model_instance.svh"

    always #(period_ns / 2.0) clk = ~clk;

    // what the bench expects of the macro
    logic [15:0] expected_word [16];
    logic [15:0] expected_written = '0;
    logic [15:0] last_read;
    bit          last_read_unknown = 1'b1;

    int  checked_bits = 0;
    int  failures     = 0;
    int  shown        = 0;
    int  timed_reads  = 0;
    real q_delay_max_ns = 0.0;
    real q_changed_at;
    int  q_changes = 0;

    // The count keeps Verilator from taking this block for combinational logic, which loses the time.
    always @(q or dut.q_unknown) begin
        q_changed_at = $realtime;
        q_changes++;
    end

    // An expected unknown passes only on the model's flag, and expected data only with the flag
    // clear, because a word driven 'x reads as some value under Verilator.
    task automatic compare(input string what, input logic [15:0] expected, input bit expect_unknown);
        int wrong = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            bit good;
            if (expect_unknown) good = dut.q_unknown;
            else good = !dut.q_unknown && !$isunknown(q[bit_index]) && q[bit_index] == expected[bit_index];
            checked_bits++;
            if (!good) wrong++;
        end
        failures += wrong;
        if (wrong > 0 && shown < shown_limit) begin
            shown++;
            if (expect_unknown)
                $display("mismatch: %s at %0.3f ns, expected unknown, got %h", what, $realtime, q);
            else if (dut.q_unknown)
                $display("mismatch: %s at %0.3f ns, expected %h, got %h flagged unknown", what, $realtime, expected, q);
            else
                $display("mismatch: %s at %0.3f ns, expected %h, got %h", what, $realtime, expected, q);
        end
    endtask

    // One clock cycle, entered sample_ns before its edge. Q is checked just before the access
    // completes (still the last word read) and just before the next edge (the word read, or held).
    task automatic access(input string what, input bit enable, input bit write, input logic [3:0] row,
                          input logic [15:0] data, input bit taken);
        real launch;
        bit  read = enable && !write && taken;
        logic [15:0] word = expected_word[row];
        bit  word_unknown = !expected_written[row];

        ce = enable;
        we = write;
        a  = row;
        d  = data;
        @(posedge clk);
        launch = $realtime;

        if (enable && write && taken) begin
            expected_word[row]    = data;
            expected_written[row] = 1'b1;
        end

        if (read) begin
            #(dut.t_access_ns - held_margin_ns);
            compare({what, ", before Q is due"}, last_read, last_read_unknown);
        end
        #(launch + period_ns - sample_ns - $realtime);

        if (read) begin
            compare(what, word, word_unknown);
            if (q_changed_at > launch) begin
                timed_reads++;
                if (q_changed_at - launch > q_delay_max_ns) q_delay_max_ns = q_changed_at - launch;
            end
            last_read         = word;
            last_read_unknown = word_unknown;
        end else begin
            compare({what, ", Q held"}, last_read, last_read_unknown);
        end
    endtask

    task automatic idle(input string what);
        access(what, 1'b0, 1'b0, 4'd0, 16'h0000, 1'b0);
    endtask

    task automatic write_word(input string what, input logic [3:0] row, input logic [15:0] data);
        access(what, 1'b1, 1'b1, row, data, 1'b1);
    endtask

    task automatic read_word(input string what, input logic [3:0] row);
        access(what, 1'b1, 1'b0, row, 16'h0000, 1'b1);
    endtask

    // One idle cycle with RST_N released half a period after its edge.
    task automatic release_reset();
        real launch;
        ce = 1'b0;
        @(posedge clk);
        launch = $realtime;
        #(period_ns / 2.0);
        rst_n = 1'b1;
        #(launch + period_ns - sample_ns - $realtime);
        compare("cycle of the release, Q held", last_read, last_read_unknown);
    endtask

    // The first two edges after the release must drop their writes, and the third must take its own.
    task automatic first_edges(input string what, input logic [3:0] first_row, input logic [15:0] first_data);
        release_reset();
        access({what, ", write on edge 1"}, 1'b1, 1'b1, first_row, first_data, 1'b0);
        access({what, ", write on edge 2"}, 1'b1, 1'b1, first_row + 4'd1, ~first_data, 1'b0);
        access({what, ", write on edge 3"}, 1'b1, 1'b1, first_row + 4'd2, first_data ^ 16'h0ff0, 1'b1);
        read_word({what, ", word of edge 1"}, first_row);
        read_word({what, ", word of edge 2"}, first_row + 4'd1);
        read_word({what, ", word of edge 3"}, first_row + 4'd2);
    endtask

    logic [3:0] back_to_back_rows [3] = '{4'd0, 4'd9, 4'd15};

    function automatic logic [15:0] checkerboard(input logic [3:0] row);
        return row[0] ? 16'h5555 : 16'haaaa;
    endfunction

    initial begin
        for (int row = 0; row < 16; row++) expected_word[row] = '0;

        // reset from time zero, Q unknown
        rst_n = 1'b0;
        ce    = 1'b0;
        #(period_ns / 2.0 - sample_ns);
        for (int cycle = 0; cycle < 4; cycle++) idle("reset");
        first_edges("first release", 4'd1, 16'h1111);

        // checkerboard and its inverse
        for (int row = 0; row < 16; row++) write_word("checkerboard write", row[3:0], checkerboard(row[3:0]));
        for (int row = 0; row < 16; row++) read_word($sformatf("checkerboard read of word %0d", row), row[3:0]);
        for (int row = 0; row < 16; row++) write_word("inverse write", row[3:0], ~checkerboard(row[3:0]));
        for (int row = 0; row < 16; row++) read_word($sformatf("inverse read of word %0d", row), row[3:0]);

        // write then read of the same word on the next edge, both polarities
        foreach (back_to_back_rows[index]) begin
            write_word("back-to-back write", back_to_back_rows[index], checkerboard(back_to_back_rows[index]));
            read_word("back-to-back read", back_to_back_rows[index]);
            write_word("back-to-back write", back_to_back_rows[index], ~checkerboard(back_to_back_rows[index]));
            read_word("back-to-back read, inverse", back_to_back_rows[index]);
        end

        // reset again with every word known
        write_word("write before reset", 4'd4, 16'h3c96);
        rst_n = 1'b0;
        for (int cycle = 0; cycle < 3; cycle++) idle("second reset");
        first_edges("second release", 4'd4, 16'hc369);
        read_word("word 7 after the second reset", 4'd7);

        if (timed_reads > 0) $display("q_delay_ns = %0.4f", q_delay_max_ns);
        $display("checked_bits = %0d", checked_bits);
        $display("failures = %0d", failures);
        $display("end of logic_bench");
        $finish;
    end

    initial begin
        #(cycle_limit * period_ns);
        $display("watchdog: logic_bench ran past %0d cycles", cycle_limit);
        $finish;
    end

endmodule
