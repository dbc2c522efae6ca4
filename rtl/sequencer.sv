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

    logic [3:0] timer;
    logic [3:0] row;

    // the strobe needs a low phase, so a wait under 2 cycles is read as 2
    function automatic logic [3:0] read_wait(input logic select_b);
        logic [3:0] count;
        count = select_b ? wait_b : wait_a;
        return count < 4'd2 ? 4'd2 : count;
    endfunction

    assign col_we = 1'b0;
    assign col_wd = 1'b0;

    // strobe and address leave registers on the same edge
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            busy            <= 1'b0;
            done            <= 1'b0;
            data            <= '0;
            undefined_count <= '0;
            first_address   <= '0;
            first_valid     <= 1'b0;
            col_clk         <= 1'b0;
            col_ren         <= 1'b0;
            col_range_b     <= 1'b0;
            col_addr        <= '0;
            timer           <= '0;
            row             <= '0;
        end else if (!busy) begin
            col_clk <= 1'b0;
            if (start) begin
                busy            <= 1'b1;
                done            <= 1'b0;
                data            <= '0;
                undefined_count <= '0;
                first_address   <= '0;
                first_valid     <= 1'b0;
                col_ren         <= 1'b1;
                col_range_b     <= range_b;
                col_addr        <= '0;
                timer           <= read_wait(range_b);
                row             <= '0;
            end
        end else begin
            // wait count
            if (timer == 4'd1) begin
                timer    <= read_wait(col_range_b);
                col_clk  <= 1'b1;
                col_addr <= col_addr + 4'd1;
            end else begin
                timer   <= timer - 4'd1;
                col_clk <= 1'b0;
            end

            // sample one clock after the strobe, away from the column's own edge
            if (col_clk) begin
                data[row] <= col_dout;
                if (col_uflag) begin
                    undefined_count <= undefined_count + 5'd1;
                    if (!first_valid) begin
                        first_valid   <= 1'b1;
                        first_address <= row;
                    end
                end
                row <= row + 4'd1;
                if (row == 4'd15) begin
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    col_ren <= 1'b0;
                end
            end
        end
    end

endmodule
