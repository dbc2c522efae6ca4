`timescale 1ns/1ps

module seq_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start, range_b, col_dout, col_uflag;
    logic [3:0]  wait_a, wait_b;
    logic        busy, done, first_valid;
    logic [15:0] data;
    logic [4:0]  undefined_count;
    logic [3:0]  first_address;
    logic        col_clk, col_ren, col_we, col_wd, col_range_b;
    logic [3:0]  col_addr;

    int unknown = 0;

    always #10 clk = ~clk;

    sequencer dut (.*);

    task automatic count(input string phase);
        logic [39:0] outputs;
        int found;
        outputs = {busy, done, data, undefined_count, first_address, first_valid,
                   col_clk, col_ren, col_we, col_wd, col_range_b, col_addr};
        found = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index]))
                found++;
        unknown += found;
        $display("%s: %0d of %0d output bits unknown", phase, found, $bits(outputs));
    endtask

    initial begin
        // every input known
        start = 1'b0;
        range_b = 1'b0;
        wait_a = 4'd3;
        wait_b = 4'd6;
        col_dout = 1'b0;
        col_uflag = 1'b0;
        repeat (3) @(negedge clk);
        count("reset, inputs known");

        // into a scan, then reset with every other input unknown
        rst_n = 1'b1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        col_dout = 1'b1;
        col_uflag = 1'b1;
        repeat (12) @(negedge clk);
        rst_n = 1'b0;
        {start, range_b, wait_a, wait_b, col_dout, col_uflag} = 'x;
        repeat (2) @(negedge clk);
        count("reset in a scan, inputs unknown");

        // released with start low, the rest still unknown
        start = 1'b0;
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        count("released, start low, other inputs unknown");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
