`timescale 1ns/1ps

// leg current = ratio * input + offset (the range B input bleed and its copies leave the offset), with the
// ratio and offset measured at the low tap and the high tap and taken between them by the load voltage
module mirror (
  input real i_in,
  input real v_load,
  input real v_lo,
  input real v_hi,
  input real ratio_low,
  input real offset_low,
  input real ratio_high,
  input real offset_high,
  input real tau_rise,
  input real tau_fall,
  output real i_leg
);
  localparam real STEP = 0.05;
  real share;
  real target;
  real tau;

  initial i_leg = 0.0;

  always @* begin
    share = (v_hi > v_lo) ? (v_load - v_lo) / (v_hi - v_lo) : 0.0;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    target = (ratio_low + share * (ratio_high - ratio_low)) * i_in + offset_low + share * (offset_high - offset_low);
    if (target < 0.0) target = 0.0;
  end

  always #(STEP) begin
    tau = (target > i_leg) ? tau_rise : tau_fall;
    if (tau <= STEP) i_leg = target;
    else i_leg = i_leg + (target - i_leg) * (1.0 - $exp(-STEP / tau));
  end
endmodule
