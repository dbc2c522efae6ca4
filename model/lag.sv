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
  real anchor = 0.0;
  logic rising = 1'b1;

  initial value = 0.0;

  function automatic real follow(input real now, input real goal, input real tau);
    if (tau <= STEP) return goal;
    return now + (goal - now) * (1.0 - $exp(-STEP / tau));
  endfunction

  // the direction follows the target's own moves of more than a tenth, not the output, so that a tail which
  // passes the target keeps its constants (the mirror's target also drifts a little with the load voltage); a change of direction restarts both parts from the output, because
  // the other direction's weight would otherwise mix in a slow part still on its way to the old target
  always #(STEP) begin
    if ($abs(target - anchor) > 0.1 * $abs(anchor)) begin
      if (rising != (target > anchor)) begin
        rising = (target > anchor);
        fast_part = value;
        slow_part = value;
      end
      anchor = target;
    end
    weight = rising ? weight_rise : weight_fall;
    fast_part = follow(fast_part, target, rising ? fast_rise : fast_fall);
    slow_part = follow(slow_part, fast_part, rising ? slow_rise : slow_fall);
    value = (1.0 - weight) * fast_part + weight * slow_part;
  end
endmodule
