`timescale 1ns/1ps

// behavioural stand-in for the column model, for testing the sequencer bench alone
module column_model (input logic clk, ren, we, wd, range_b, input logic [3:0] addr, output logic dout, uflag);

    real cell_ohms [16];
    real read_ns_a, read_ns_b, low_ua, high_ua, clock_to_out_ns, address_window_ns;
    realtime preset_at, address_at;
    logic [3:0] row;

    initial begin
        string path;
        reg [8*32-1:0] name;
        real value;
        int file;

        read_ns_a = -1;
        read_ns_b = -1;
        low_ua = -1;
        high_ua = -1;
        clock_to_out_ns = -1;
        address_window_ns = -1;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "column_model: no +model_params");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open %s", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            if (name == "read_ns_a") read_ns_a = value;
            else if (name == "read_ns_b") read_ns_b = value;
            else if (name == "low_ua") low_ua = value;
            else if (name == "high_ua") high_ua = value;
            else if (name == "clock_to_out_ns") clock_to_out_ns = value;
            else if (name == "address_window_ns") address_window_ns = value;
            else $fatal(1, "column_model: unknown parameter %0s", name);
        end
        $fclose(file);
        if (read_ns_a < 0 || read_ns_b < 0 || low_ua < 0 || high_ua < 0 || clock_to_out_ns < 0 || address_window_ns < 0)
            $fatal(1, "column_model: parameter missing in %s", path);
        for (int row = 0; row < 16; row++)
            cell_ohms[row] = 1e9;
        dout = 1'b0;
        uflag = 1'b0;
    end

    task set_cell(input int row, input real ohms);
        cell_ohms[row] = ohms;
    endtask

    always @(posedge ren)
        preset_at = $realtime;

    // the decision at an edge belongs to the row read before it, even if the address moves in the same step
    always @(addr) begin
        address_at = $realtime;
        row <= #0.001 addr;
    end

    // the load is preset on every rising clock edge while ren is high, and a read cut short is unknown
    always @(posedge clk) begin
        real microamps;
        logic high, low;

        if (ren) begin
            microamps = 0.2 / cell_ohms[row] * 1e6;
            high = microamps > high_ua * (range_b ? 0.2 : 1.0);
            low = microamps > low_ua * (range_b ? 0.2 : 1.0);
            if ($realtime - preset_at < (range_b ? read_ns_b : read_ns_a) || address_at > preset_at + address_window_ns || we) begin
                high = 1'bx;
                low = 1'bx;
            end
            dout <= #(clock_to_out_ns) high;
            uflag <= #(clock_to_out_ns) low && !high;
            preset_at = $realtime;
        end
    end

endmodule
