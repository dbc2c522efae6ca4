`timescale 1ns/1ps

// R_L with its time constant; rst empties it and the preset copy leaves it at base + share * earlier voltage
module load (
  input real i_leg,
  input real r_load,
  input real tau,
  input real preset_base,
  input real preset_share,
  input logic preset,
  output real v_load
);
  localparam real STEP = 0.05;
  real target;

  initial v_load = 0.0;

  always @(posedge preset) v_load = preset_base + preset_share * v_load;

  always #(STEP) begin
    target = i_leg * r_load;
    if (!preset) v_load = v_load + (target - v_load) * (1.0 - $exp(-STEP / tau));
  end
endmodule
