// sequencer ports with three output bits left unknown and one floating, whatever the reset
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range_b,
    input  logic [3:0]  wait_a,
    input  logic [3:0]  wait_b,
    output logic        busy,
    output logic        done,
    output logic [15:0] data,
    output logic [4:0]  undefined_count,
    output logic [3:0]  first_address,
    output logic        first_valid,
    output logic        col_clk,
    output logic        col_ren,
    output logic        col_we,
    output logic        col_wd,
    output logic        col_range_b,
    output logic [3:0]  col_addr,
    input  logic        col_dout,
    input  logic        col_uflag
);

    assign {busy, done, first_valid, col_clk, col_ren, col_we, col_wd, col_range_b} = '0;
    assign data = {13'd0, 3'bxxx};
    assign undefined_count = '0;
    assign first_address = '0;
    assign col_addr = 4'bz000;

endmodule
