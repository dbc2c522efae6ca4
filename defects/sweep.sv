`timescale 1ns/1ps

// bridges and shorts on bl and sl, swept from +ohms_most down to +ohms_least; at each point four reads at the
// bench period: an LRS row from idle, an HRS row after it, an LRS row after that and an HRS row again
module defect_sweep;
  logic clk = 1'b0;
  logic ren = 1'b0;
  logic we = 1'b0;
  logic wd = 1'b0;
  logic range_b = 1'b0;
  logic [3:0] addr = 4'd0;
  logic dout, uflag;

  column_model dut (.clk(clk), .ren(ren), .we(we), .wd(wd), .range_b(range_b), .addr(addr), .dout(dout), .uflag(uflag));

  localparam real IDLE = 500.0;
  localparam real LRS_OHMS = 5.0e3;
  localparam real HRS_OHMS = 400.0e3;
  localparam int READS = 4;
  string faults [0:4] = '{"bl_vdd", "bl_vss", "sl_vdd", "sl_vss", "bl_sl"};

  real t0, period_a, period_b, pulldown_a, pulldown_b, ohms_least, ohms_most, per_decade;
  int flagged, wrong;

  task automatic bridge(input int fault, input real ohms);
    real r [0:4];
    for (int k = 0; k < 5; k++) r[k] = (k == fault) ? ohms : 0.0;
    dut.set_bridges(r[0], r[1], r[2], r[3], r[4]);
  endtask

  task automatic read_rows(input real period);
    real scale;
    logic expect_one;
    scale = range_b ? 5.0 : 1.0;
    for (int row = 0; row < READS; row++) dut.set_cell(row, ((row % 2) ? HRS_OHMS : LRS_OHMS) * scale);
    flagged = 0;
    wrong = 0;
    addr = 4'd0;
    #(IDLE);
    #(t0) ren = 1'b1;
    #(period);
    for (int row = 0; row < READS; row++) begin
      clk = 1'b1;
      #1 addr = addr + 4'd1;
      #(period / 2 - 1) begin
        clk = 1'b0;
        expect_one = (row % 2) == 0;
        if (uflag) flagged++;
        else if (dout !== expect_one) wrong++;
      end
      #(period / 2);
    end
    #(period) ren = 1'b0;
  endtask

  initial begin
    real ohms, period;
    if (!$value$plusargs("t0=%f", t0)) $fatal(1, "defect_sweep: no +t0");
    if (!$value$plusargs("period_a=%f", period_a)) $fatal(1, "defect_sweep: no +period_a");
    if (!$value$plusargs("period_b=%f", period_b)) $fatal(1, "defect_sweep: no +period_b");
    if (!$value$plusargs("pulldown_a=%f", pulldown_a)) $fatal(1, "defect_sweep: no +pulldown_a");
    if (!$value$plusargs("pulldown_b=%f", pulldown_b)) $fatal(1, "defect_sweep: no +pulldown_b");
    if (!$value$plusargs("ohms_least=%f", ohms_least)) $fatal(1, "defect_sweep: no +ohms_least");
    if (!$value$plusargs("ohms_most=%f", ohms_most)) $fatal(1, "defect_sweep: no +ohms_most");
    if (!$value$plusargs("per_decade=%f", per_decade)) $fatal(1, "defect_sweep: no +per_decade");
    #1;
    for (int use_b = 0; use_b < 2; use_b++) begin
      range_b = use_b[0];
      period = use_b ? period_b : period_a;
      dut.set_sl_pulldown(use_b ? pulldown_b : pulldown_a);
      for (int fault = 0; fault < 5; fault++) begin
        ohms = ohms_most;
        while (ohms >= ohms_least * 0.999) begin
          bridge(fault, ohms);
          read_rows(period);
          $display("point %s %s %g %0d %0d", faults[fault], use_b ? "b" : "a", ohms, flagged, wrong);
          ohms = ohms / (10.0 ** (1.0 / per_decade));
        end
      end
    end
    $display("sweep done");
    $finish;
  end
endmodule
