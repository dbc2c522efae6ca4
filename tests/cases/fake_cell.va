// test fake for the bench cell: an ohmic cell of scale*rdisc/n that moves ln n at fixed rates towards its bounds,
// at rateset above vset, at ratereset below -vreset, and at ratedisturb*scale**pdisturb above vdisturb

`include "constants.vams"
`include "disciplines.vams"

`define above(x) (0.5 * (1.0 + tanh((x) / 1e-3)))

module rapwin_cell(te, be);
  inout te, be;
  electrical te, be;
  electrical state;

  (*type="instance"*) parameter real nmin = 0.008 from (0:inf);
  (*type="instance"*) parameter real nmax = 2.8 from (0:inf);
  (*type="instance"*) parameter real ninit = 0.008 from (0:inf);
  (*type="instance"*) parameter real scale = 1.0 from (0:inf);

  parameter real rdisc = 14e3 from (0:inf);
  parameter real vset = 0.5;
  parameter real vreset = 0.8;
  parameter real vdisturb = 0.21;
  parameter real rateset = 1e8;
  parameter real ratereset = 2e8;
  parameter real ratedisturb = 1e3;
  parameter real pdisturb = 1.0;

  // the rate falls to zero over the last 1e-3 before a bound and turns back past it, so a step that
  // overshoots the bound is pulled back onto it
  parameter real width = 1e-3 from (0:inf);
  parameter real tstate = 1e-9 from (0:inf);

  real v, x, up, down, dxdt;

  analog begin
    v = V(te, be);
    x = V(state);
    I(te, be) <+ v * exp(x) / (scale * rdisc);

    up = rateset * `above(v - vset) + ratedisturb * pow(scale, pdisturb) * `above(v - vdisturb);
    down = ratereset * `above(-v - vreset);
    dxdt = up * min((ln(nmax) - x) / width, 1.0) - down * min((x - ln(nmin)) / width, 1.0);

    // pinned to ninit at time zero, as in the real cell
    I(state) <+ tstate * ddt(V(state));
    if ($abstime > 0.0)
      I(state) <+ -tstate * dxdt;
    else
      I(state) <+ V(state) - ln(ninit);
  end
endmodule
