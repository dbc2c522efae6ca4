`timescale 1ns/1ps

// two halves that sample the load at the clock edge and resolve after their delays
module comparator (
  input logic clk,
  input real v_load,
  input real v_lo,
  input real v_hi,
  input real offset_lo,
  input real offset_hi,
  input real delay_lo,
  input real delay_hi,
  output logic lo,
  output logic hi
);
  logic lo_sampled;
  logic hi_sampled;

  initial begin
    lo = 1'b0;
    hi = 1'b0;
  end

  always @(posedge clk) begin
    lo_sampled = (v_load > v_lo + offset_lo);
    hi_sampled = (v_load > v_hi + offset_hi);
    lo <= #(delay_lo) lo_sampled;
    hi <= #(delay_hi) hi_sampled;
  end
endmodule
