`timescale 1ns/1ps

// step response of a block as a fast lag, of which the share `weight` passes through a slow lag too;
// rising and falling steps have their own constants
module lag (
  input real target,
  input real fast_rise,
  input real slow_rise,
  input real weight_rise,
  input real fast_fall,
  input real slow_fall,
  input real weight_fall,
  output real value
);
  localparam real STEP = 0.05;
  real fast_part = 0.0;
  real slow_part = 0.0;
  real weight = 0.0;
  logic rising = 1'b1;

  initial value = 0.0;

  function automatic real follow(input real now, input real goal, input real tau);
    if (tau <= STEP) return goal;
    return now + (goal - now) * (1.0 - $exp(-STEP / tau));
  endfunction

  // the direction of a step is taken only while the output is more than a tenth away from the target,
  // because the mirror's target drifts a little with the load voltage during a settling
  always #(STEP) begin
    if ($abs(target - value) > 0.1 * $abs(target)) rising = (target > value);
    weight = rising ? weight_rise : weight_fall;
    fast_part = follow(fast_part, target, rising ? fast_rise : fast_fall);
    slow_part = follow(slow_part, fast_part, rising ? slow_rise : slow_fall);
    value = (1.0 - weight) * fast_part + weight * slow_part;
  end
endmodule
