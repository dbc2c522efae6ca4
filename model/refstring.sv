`timescale 1ns/1ps

module refstring (
  input real v_lo_measured,
  input real v_hi_measured,
  output real v_lo,
  output real v_hi
);
  always @* begin
    v_lo = v_lo_measured;
    v_hi = v_hi_measured;
  end
endmodule
