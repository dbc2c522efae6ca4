`timescale 1ns/1ps

// bl held at bl_zero + bl_slope * i; the cell current is bl over the cell and the series drop of
// the access device and the source line driver; the follower current that reaches the mirror recovers
// from the previous row through a fast lag and a slow tail
module clamp (
  input logic enable,
  input real r_cell,
  input real bl_zero,
  input real bl_slope,
  input real series,
  input real fast_rise,
  input real slow_rise,
  input real weight_rise,
  input real fast_fall,
  input real slow_fall,
  input real weight_fall,
  input real bridge_bl_vdd,
  input real bridge_bl_vss,
  input real bridge_bl_sl,
  input real vdd,
  output real i_cell,
  output real i_follower,
  output real v_bl
);
  real target;

  // bridges on bl add to the load the follower sees: to vss and to sl conduct like the cell,
  // one to vdd takes current away from the follower
  function automatic real conductance(input real ohms);
    return (ohms > 0.0) ? 1.0 / ohms : 0.0;
  endfunction

  always @* begin
    if (enable && r_cell > 0.0) i_cell = bl_zero / (r_cell + series - bl_slope);
    else i_cell = 0.0;
    v_bl = enable ? bl_zero + bl_slope * i_cell : 0.0;
    target = i_cell + v_bl * (conductance(bridge_bl_vss) + conductance(bridge_bl_sl))
             - (vdd - v_bl) * conductance(bridge_bl_vdd);
    if (target < 0.0) target = 0.0;
  end

  lag settling (.target(target), .fast_rise(fast_rise), .slow_rise(slow_rise), .weight_rise(weight_rise),
    .fast_fall(fast_fall), .slow_fall(slow_fall), .weight_fall(weight_fall), .value(i_follower));
endmodule
