`timescale 1ns/1ps

// the model's boundaries, found as the transistor boundary decks find theirs: row 0 holds the opposite
// state and is read first, then row 1 at the bench period; the cell resistance is bisected on a log scale
module boundary_search;
  logic clk = 1'b0;
  logic ren = 1'b0;
  logic we = 1'b0;
  logic wd = 1'b0;
  logic range_b = 1'b0;
  logic [3:0] addr = 4'd0;
  logic dout, uflag;

  column_model dut (.clk(clk), .ren(ren), .we(we), .wd(wd), .range_b(range_b), .addr(addr), .dout(dout), .uflag(uflag));

  localparam int STEPS = 24;
  localparam real IDLE = 500.0;

  real t0, period_a, period_b;
  real current;
  logic read_dout, read_uflag;

  // one read of row 1 after row 0, as in the boundary slice
  task automatic read_pair(input real period, input real opposite, input real ohms);
    dut.set_cell(0, opposite);
    dut.set_cell(1, ohms);
    addr = 4'd0;
    #(IDLE);
    #(t0) ren = 1'b1;
    #(period) clk = 1'b1;
    #1 addr = 4'd1;
    #(period / 2 - 1) clk = 1'b0;
    #(period / 2 - 0.5) current = dut.read_current();
    #0.5 clk = 1'b1;
    #(period / 2) begin
      read_dout = dout;
      read_uflag = uflag;
      clk = 1'b0;
    end
    #(period / 10) ren = 1'b0;
  endtask

  task automatic search(input string name, input logic use_b, input logic low_side, input real period,
                        input real least, input real most, input real opposite);
    real r_small, r_large, middle, current_below, current_above;
    logic above;
    range_b = use_b;
    r_small = least;
    r_large = most;
    current_below = 0.0;
    current_above = 0.0;
    for (int step = 0; step < STEPS; step++) begin
      middle = $sqrt(r_small * r_large);
      read_pair(period, opposite, middle);
      above = low_side ? (read_dout || read_uflag) : read_dout;
      if (above) begin
        r_small = middle;
        current_above = current;
      end else begin
        r_large = middle;
        current_below = current;
      end
    end
    if (current_below * current_above == 0.0)
      $display("* model %s boundary not bracketed: every step read on one side", name);
    else
      $display("model_%s_ua = %.6g", name, 1e6 * (current_below + current_above) / 2);
  endtask

  initial begin
    if (!$value$plusargs("t0=%f", t0)) $fatal(1, "boundary_search: no +t0");
    if (!$value$plusargs("period_a=%f", period_a)) $fatal(1, "boundary_search: no +period_a");
    if (!$value$plusargs("period_b=%f", period_b)) $fatal(1, "boundary_search: no +period_b");
    #1;
    search("a_low", 1'b0, 1'b1, period_a, 48e3, 130e3, 6e3);
    search("a_high", 1'b0, 1'b0, period_a, 11e3, 29e3, 1e6);
    search("b_low", 1'b1, 1'b1, period_b, 5 * 48e3, 5 * 130e3, 5 * 6e3);
    search("b_high", 1'b1, 1'b0, period_b, 5 * 11e3, 5 * 29e3, 5 * 1e6);
    $finish;
  end
endmodule
