`timescale 1ns/1ps

module seq_bench;

    localparam real LRS_OHMS = 5e3;
    localparam real HRS_OHMS = 300e3;
    localparam real UNDEFINED_OHMS = 35e3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        range_b = 1'b0;
    logic [3:0]  wait_a = 4'd3;
    logic [3:0]  wait_b = 4'd6;
    logic        busy, done, first_valid;
    logic [15:0] data;
    logic [4:0]  undefined_count;
    logic [3:0]  first_address;
    logic        col_clk, col_ren, col_we, col_wd, col_range_b, col_dout, col_uflag;
    logic [3:0]  col_addr;

    int failures = 0;
    int checks = 0;
    int strobes = 0;
    logic ren_dropped = 1'b0;

    always #10 clk = ~clk;

    sequencer dut (.*);

    column_model column (.clk(col_clk), .ren(col_ren), .we(col_we), .wd(col_wd), .range_b(col_range_b),
                         .addr(col_addr), .dout(col_dout), .uflag(col_uflag));

    // strobes and ren over one scan
    always @(posedge col_clk)
        strobes++;

    always @(negedge col_ren)
        if (busy)
            ren_dropped = 1'b1;

    task automatic check(input string what, input logic [15:0] got, input logic [15:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: got %h, expected %h", what, got, expected);
        end
    endtask

    task automatic load(input logic [15:0] ones, input logic [15:0] undefined, input logic select_b);
        real scale;
        scale = select_b ? 5.0 : 1.0;
        for (int row = 0; row < 16; row++)
            column.set_cell(row, scale * (undefined[row] ? UNDEFINED_OHMS : ones[row] ? LRS_OHMS : HRS_OHMS));
    endtask

    task automatic begin_scan(input logic select_b);
        @(negedge clk);
        range_b = select_b;
        start = 1'b1;
        strobes = 0;
        ren_dropped = 1'b0;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic scan(input string name, input logic [15:0] ones, input logic [15:0] undefined,
                        input logic select_b);
        int cycles, scan_cycles, first;

        load(ones, undefined, select_b);
        begin_scan(select_b);
        scan_cycles = 16 * (select_b ? wait_b : wait_a) + 1;
        cycles = 0;
        while (!done && cycles < scan_cycles + 8) begin
            @(negedge clk);
            cycles++;
        end

        first = 0;
        while (first < 15 && !undefined[first])
            first++;
        check({name, " done"}, done, 1'b1);
        check({name, " scan cycles"}, cycles, scan_cycles);
        check({name, " busy"}, busy, 1'b0);
        check({name, " data"}, data, ones & ~undefined);
        check({name, " count"}, undefined_count, $countones(undefined));
        check({name, " first valid"}, first_valid, |undefined);
        if (|undefined)
            check({name, " first address"}, first_address, first);
        check({name, " strobes"}, strobes, 16);
        check({name, " ren held"}, ren_dropped, 1'b0);
        check({name, " ren released"}, col_ren, 1'b0);
        check({name, " write held off"}, {col_we, col_wd}, 2'b00);
    endtask

    task automatic interrupted(input string name, input logic select_b);
        load(16'h00ff, 16'h0003, select_b);
        begin_scan(select_b);
        repeat (5 * (select_b ? wait_b : wait_a)) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        check({name, " idle"}, {busy, done, col_ren, col_clk}, 4'b0000);
        check({name, " cleared"}, {undefined_count, first_valid, first_address}, '0);
        check({name, " data cleared"}, data, '0);
        repeat (3) @(negedge clk);
        check({name, " no strobe after reset"}, strobes, 5);
    endtask

    task automatic patterns(input logic select_b, input string range);
        scan({range, " none"}, 16'h5555, 16'h0000, select_b);
        scan({range, " row 0"}, 16'hffff, 16'h0001, select_b);
        scan({range, " row 15"}, 16'h0f0f, 16'h8000, select_b);
        scan({range, " several"}, 16'ha5a5, 16'h1088, select_b);
        interrupted({range, " reset mid-scan"}, select_b);
        scan({range, " after reset"}, 16'h3c3c, 16'h4210, select_b);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        check("reset outputs", {busy, done, col_ren, col_clk}, 4'b0000);
        rst_n = 1'b1;
        @(negedge clk);

        patterns(1'b0, "range A");
        patterns(1'b1, "range B");

        // shortest waits that meet the read times
        wait_a = 4'd2;
        wait_b = 4'd5;
        patterns(1'b0, "range A shortest wait");
        patterns(1'b1, "range B shortest wait");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
