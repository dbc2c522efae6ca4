`timescale 1ns/1ps

module cell_array #(
  parameter real LRS_OHMS = 5.0e3,
  parameter real HRS_OHMS = 250.0e3,
  parameter real UNDEFINED_OHMS = 35.0e3
) (
  input logic we,
  input logic wd,
  input logic range_b,
  input logic [3:0] addr,
  output real r_selected
);
  real cells [0:15];
  real scale;
  int version = 0;

  initial begin
    for (int row = 0; row < 16; row++) cells[row] = 0.0;
  end

  always @* scale = range_b ? 5.0 : 1.0;

  task automatic set_cell(input int row, input real ohms);
    cells[row] = ohms;
    version++;
  endtask

  // write: SET gives LRS, RESET gives HRS, in the range that is selected
  always @(negedge we) begin
    cells[addr] = (wd ? LRS_OHMS : HRS_OHMS) * scale;
    version++;
  end

  // a row never written reads as an undefined cell of the range
  always @(addr or scale or version) r_selected = (cells[addr] > 0.0) ? cells[addr] : UNDEFINED_OHMS * scale;
endmodule
