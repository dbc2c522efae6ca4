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
  input real fast_rise,
  input real slow_rise,
  input real weight_rise,
  input real fast_fall,
  input real slow_fall,
  input real weight_fall,
  output real i_leg
);
  real share;
  real target;

  always @* begin
    share = (v_hi > v_lo) ? (v_load - v_lo) / (v_hi - v_lo) : 0.0;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    target = (ratio_low + share * (ratio_high - ratio_low)) * i_in + offset_low + share * (offset_high - offset_low);
    if (target < 0.0) target = 0.0;
  end

  lag settling (.target(target), .fast_rise(fast_rise), .slow_rise(slow_rise), .weight_rise(weight_rise),
    .fast_fall(fast_fall), .slow_fall(slow_fall), .weight_fall(weight_fall), .value(i_leg));
endmodule
