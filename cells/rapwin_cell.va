// filamentary vcm cell after the JART VCM v1b equations (Bengel et al., "Variability-aware
// modeling of filamentary oxide-based bipolar resistive switching cells using SPICE level
// compact models", IEEE TCAS-I 67(12), 2020), simplified for the read path benches.
// the internal node state holds ln of the disc vacancy density in units of 1e26 m^-3, which
// keeps the density positive and the reset window finite while Newton iterates.

`include "constants.vams"
`include "disciplines.vams"

// exponential continued linearly above exp(40)
`define safe_exp(x) ((x) < 40.0 ? exp(x) : exp(40.0) * (1.0 + (x) - 40.0))

// exponential continued linearly above exp(0), for the windows past their bound
`define bound_exp(x) ((x) < 0.0 ? exp(x) : 1.0 + (x))

// softplus of width w, so barriers never go negative
`define soft_positive(x, w) ((x) / (w) > 40.0 ? (x) : (w) * ln(1.0 + exp((x) / (w))))

module rapwin_cell(te, be);
  inout te, be;
  electrical te, be;
  electrical iface, ox, state, heat;

  // state bounds and start
  (*type="instance"*) parameter real nmin = 0.008 from (0:inf);
  (*type="instance"*) parameter real nmax = 2.8 from (0:inf);
  (*type="instance"*) parameter real ninit = 0.008 from (0:inf);
  (*type="instance"*) parameter real scale = 1.0 from (0:inf);

  // geometry and electron transport
  parameter real rdet = 45e-9 from (0:inf);
  parameter real ldisc = 0.4e-9 from (0:inf);
  parameter real lcell = 3e-9 from (0:inf);
  parameter real zvo = 2.0 from (0:inf);
  parameter real mun = 7e-7 from (0:inf);
  parameter real mexp = 1.2;
  parameter real nplug = 20.0 from (0:inf);

  // schottky contact
  parameter real astar = 6.01e5 from (0:inf);
  parameter real phib0 = 0.22;
  parameter real dphi = 0.12;
  parameter real phimin = 0.02 from (0:inf);
  parameter real nid = 1.5 from (0:inf);
  parameter real e0 = 0.15 from (0:inf);

  // series line with its own heating
  parameter real rline = 1600.0 from (0:inf);
  parameter real tcline = 2e-3 from [0:inf);
  parameter real rthline = 6e6 from [0:inf);
  parameter real tnom = 300.0 from (0:inf);
  parameter real cline = 10e-15 from [0:inf);

  // ionic migration
  parameter real nu = 1e10 from (0:inf);
  parameter real dwa = 0.88 from (0:inf);
  // hop over ldisc is an effective field factor, large enough that a 0.6 V set at -40 C
  // finishes in tens of ns while 0.22 V at 100 C moves the state by well under 1 % in 10 us
  parameter real hop = 0.52e-9 from (0:inf);
  parameter real rth = 1.5e7 from [0:inf);
  parameter real tauth = 1e-9 from (0:inf);
  parameter real pwin = 10.0 from [1:inf);
  parameter real bsmooth = 0.02 from (0:inf);

  // vacancy uptake at the interface, in series with the hop during reset
  parameter real nureset = 2e9 from (0:inf);
  parameter real dwreset = 0.31 from [0:inf);
  parameter real hopreset = 0.08e-9 from [0:inf);

  // state node scaling and the fastest state change, in e-folds per second
  parameter real ratemax = 1e10 from (0:inf);
  parameter real tstate = 1e-9 from (0:inf);
  parameter real gpin = 1.0 from (0:inf);

  real tamb, vt, area, n, mobility, gunit, rox, phi, isat, vs, ischottky;
  real rbase, kline, vline, icell, vox, power, rise, tox, kt, alpha, zfwd, zrev, barfwd, barrev;
  real barup, rnet, window, dxdt;

  analog begin
    tamb = $temperature;
    vt = $vt;
    area = `M_PI * rdet * rdet;
    n = `safe_exp(V(state));

    // disc and plug
    mobility = mun * pow(tamb / tnom, -mexp);
    gunit = zvo * `P_Q * mobility * 1e26 * area;
    rox = scale * (ldisc / n + (lcell - ldisc) / nplug) / gunit;
    I(iface, ox) <+ V(iface, ox) / rox;

    // image-force lowering of the barrier grows as the fourth root of the donor density
    phi = phimin + `soft_positive(phib0 - dphi * `safe_exp(0.25 * V(state)) - phimin, 0.01);
    isat = astar * area * tamb * tamb * exp(-phi / vt) / scale;
    vs = V(te, iface);
    ischottky = isat * (`safe_exp(vs / (nid * vt)) - `safe_exp(-vs / e0));
    I(te, iface) <+ ischottky;

    // line resistance solved with its own joule heating, so the current saturates near 1/sqrt(kline)
    rbase = scale * rline * (1.0 + tcline * (tamb - tnom));
    kline = scale * scale * tcline * rline * rthline;
    vline = V(ox, be);
    icell = 2.0 * vline / (rbase + sqrt(rbase * rbase + 4.0 * kline * vline * vline));
    I(ox, be) <+ icell;

    // ox needs a capacitance of its own. without one, ngspice can stop with a too small
    // time step while a cell resets, and 5 fF still did so in a range A pattern write at ff.
    I(ox, be) <+ cline * ddt(V(ox, be));

    // filament temperature rise in kK, lagging the oxide power by tauth. only the ionic rate
    // sees it, which keeps the electron current free of thermal feedback.
    vox = V(te, ox);
    power = vox * icell;
    power = 0.5 * (power + sqrt(power * power + 1e-24));
    I(heat) <+ V(heat) - 1e-3 * scale * rth * power;
    I(heat) <+ tauth * ddt(V(heat));
    rise = 500.0 * (V(heat) + sqrt(V(heat) * V(heat) + 1e-6));
    tox = tamb + rise;
    kt = `P_K * tox / `P_Q;

    // hopping over a barrier tilted by the oxide field, forward minus backward
    alpha = zvo * hop / (2.0 * ldisc);
    zfwd = dwa - alpha * vox;
    zrev = dwa + alpha * vox;
    barfwd = `soft_positive(zfwd, bsmooth);
    barrev = `soft_positive(zrev, bsmooth);

    // a backward hop also needs the interface to take up a vacancy. the slower of the two
    // steps sets the reset rate, so reset keeps a moderate voltage dependence once the hop
    // barrier has gone, instead of running at the attempt frequency.
    barup = dwreset + zvo * hopreset / (2.0 * ldisc) * vox;
    rnet = exp(-barfwd / kt) - exp(-barrev / kt) / (1.0 + nu / nureset * `safe_exp((barup - barrev) / kt));

    // windows close at nmax and nmin and push back only linearly past them, which keeps
    // Newton from overshooting the bound while the state snaps towards it
    if (rnet > 0.0)
      window = 1.0 - `bound_exp(pwin * (V(state) - ln(nmax)));
    else
      window = 1.0 - `bound_exp(pwin * (ln(nmin) - V(state)));
    dxdt = ratemax * tanh(nu * rnet * window / ratemax);

    // the state is pinned to ninit while time is zero (operating point and dc sweeps).
    // a uic transient skips that point, so it needs an .ic on the state node, in ln units.
    I(state) <+ tstate * ddt(V(state));
    if ($abstime > 0.0)
      I(state) <+ -tstate * dxdt;
    else
      I(state) <+ gpin * (V(state) - ln(ninit));
  end
endmodule
