`timescale 1ns/1ps

// bl held at bl_zero + bl_slope * i; the cell current is bl less sl over the cell and the access device, and sl
// sits on the source line driver's pull-down; the follower current that reaches the mirror recovers from the
// previous row through a fast lag and a slow tail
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
  input real bridge_sl_vdd,
  input real bridge_sl_vss,
  input real sl_pulldown,
  input real vdd,
  output real i_cell,
  output real i_follower,
  output real v_bl
);
  real target;
  real v_sl;
  real g_cell, g_sl_vdd, g_sl_vss, g_bl_sl;

  // bridges on bl add to the load the follower sees: to vss and to sl conduct like the cell,
  // one to vdd takes current away from the follower
  function automatic real conductance(input real ohms);
    return (ohms > 0.0) ? 1.0 / ohms : 0.0;
  endfunction

  // sl is held by the driver's pull-down (sl_pulldown, part of series); with it left at 0 sl is ideal ground and
  // the sl bridges do nothing. bl and sl are solved together by a few fixed-point steps.
  always @* begin
    g_sl_vdd = conductance(bridge_sl_vdd);
    g_sl_vss = conductance(bridge_sl_vss);
    g_bl_sl = conductance(bridge_bl_sl);
    v_bl = enable ? bl_zero : 0.0;
    v_sl = 0.0;
    i_cell = 0.0;
    if (enable && r_cell > 0.0) begin
      g_cell = 1.0 / (r_cell + series - sl_pulldown);
      for (int step = 0; step < 30; step++) begin
        if (sl_pulldown > 0.0)
          v_sl = (v_bl * (g_cell + g_bl_sl) + vdd * g_sl_vdd)
                 / (g_cell + g_bl_sl + g_sl_vdd + g_sl_vss + 1.0 / sl_pulldown);
        i_cell = (v_bl - v_sl) * g_cell;
        v_bl = bl_zero + bl_slope * i_cell;
      end
    end
    target = i_cell + v_bl * conductance(bridge_bl_vss) + (v_bl - v_sl) * g_bl_sl
             - (vdd - v_bl) * conductance(bridge_bl_vdd);
    if (target < 0.0) target = 0.0;
  end

  lag settling (.target(target), .fast_rise(fast_rise), .slow_rise(slow_rise), .weight_rise(weight_rise),
    .fast_fall(fast_fall), .slow_fall(slow_fall), .weight_fall(weight_fall), .value(i_follower));
endmodule
