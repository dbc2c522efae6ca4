* read slice: the read path with its clock generator, write driver in read and all 16 access devices;
* row 0 (rprev) is read for one period from t0, then row 1 (rcell) for one period, then row 1 again

* the slice holds resistor cells alone, so it integrates by the trapezoidal rule: with the 5 ns step of the
* boundary search this took 30 % less time than gear and moved four samples' boundaries by under 0.1 %
.option method=trap
* KLU in place of the default solver: the same four boundaries to five digits at tt and ss without mismatch
.option klu

* pins through gates with real edges
xdren ren_i 0 0 vdrv vdrv ren sky130_fd_sc_hd__buf_2
xdclk clk_i 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrange_b range_b_i 0 0 vdrv vdrv range_b sky130_fd_sc_hd__buf_2
xdwl0 wl0_i 0 0 vdrv vdrv wl0 sky130_fd_sc_hd__buf_2
xdwl1 wl1_i 0 0 vdrv vdrv wl1 sky130_fd_sc_hd__buf_2

vren ren_i 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd})
vclk clk_i 0 pulse(0 {vdd} {t0+tper} 100p 100p {tper/2-100p} {tper})
vwl0 wl0_i 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+tper+1n} {vdd} {t0+tper+1.1n} 0)
vwl1 wl1_i 0 pwl(0 0 {t0+tper+1n} 0 {t0+tper+1.1n} {vdd})

* bandgap through its buffer's output resistance, reference current sink with its own
vbgs vbg_s 0 {vbg}
rbg vbg_s vbg 1k
iiref iref 0 2.52u
riref iref 0 100meg

xrng range_b 0 0 vdd vdd rngb sky130_fd_sc_hd__buf_1
xclock vdd 0 clk ren cclk dclk rst pre clockgen
xread vdd 0 vbg iref bl 0 rngb cclk dclk rst pre dout uflag vbp vbnb gate gate bad readpath
xwdrv vdd 0 bl sl 0 0 0 vdd rngb vbnb vdd wdrv
xldout dout 0 0 vdrv vdrv dout_l sky130_fd_sc_hd__buf_1
xluflag uflag 0 0 vdrv vdrv uflag_l sky130_fd_sc_hd__buf_1
cwbl bl 0 60f
csl sl 0 30f

* access devices and bench cells
xacc0 bl wl0 int0 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc1 bl wl1 int1 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc2 bl 0 int2 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc3 bl 0 int3 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc4 bl 0 int4 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc5 bl 0 int5 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc6 bl 0 int6 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc7 bl 0 int7 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc8 bl 0 int8 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc9 bl 0 int9 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc10 bl 0 int10 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc11 bl 0 int11 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc12 bl 0 int12 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc13 bl 0 int13 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc14 bl 0 int14 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc15 bl 0 int15 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
rprev int0 sl {rprev}
vs1 int1 c1 0
rcell c1 sl {rcell}
rc2 int2 sl 1meg
rc3 int3 sl 1meg
rc4 int4 sl 1meg
rc5 int5 sl 1meg
rc6 int6 sl 1meg
rc7 int7 sl 1meg
rc8 int8 sl 1meg
rc9 int9 sl 1meg
rc10 int10 sl 1meg
rc11 int11 sl 1meg
rc12 int12 sl 1meg
rc13 int13 sl 1meg
rc14 int14 sl 1meg
rc15 int15 sl 1meg
