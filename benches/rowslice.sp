* two-row read slice for the read-time search: the column without its write control, which holds still in a read
* (wr, fo, blh, bll and slh low, sll high); ren reaches the word line through the column's own enable gates and
* decoder, so the read time counts from ren as in the column
* row 0 holds rprev, row 1 the cell under test (rcell), the other rows 1 MOhm
* with after=1 row 0 is read for one period first, then row 1 for d; with after=0 row 1 is read from idle for d
* the edge ending row 1 is at t0 + after*tper + d, and two more follow at the period tper

.param tfirst={t0+after*tper-20n*(1-after)}
.param ttest={t0+after*tper+d}

* pins through gates with real edges
xdren ren_i 0 0 vdrv vdrv ren sky130_fd_sc_hd__buf_2
xda0 a0_i 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xda1 a1_i 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xda2 a2_i 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xda3 a3_i 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdclk clk_i 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrange_b range_b_i 0 0 vdrv vdrv range_b sky130_fd_sc_hd__buf_2

vren ren_i 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd})
vclk clk_i 0 pwl(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tfirst+5n} {vdd} {tfirst+5.1n} 0
+ {ttest} 0 {ttest+0.1n} {vdd} {ttest+5n} {vdd} {ttest+5.1n} 0
+ {ttest+tper} 0 {ttest+tper+0.1n} {vdd} {ttest+tper+5n} {vdd} {ttest+tper+5.1n} 0
+ {ttest+2*tper} 0 {ttest+2*tper+0.1n} {vdd} {ttest+2*tper+5n} {vdd} {ttest+2*tper+5.1n} 0)
va0 a0_i 0 pwl(0 0 {tfirst+1n} 0 {tfirst+1.1n} {vdd})
va1 a1_i 0 0
va2 a2_i 0 0
va3 a3_i 0 0

* bandgap through its buffer's output resistance, reference current sink with its own
vbgs vbg_s 0 {vbg}
rbg vbg_s vbg 1k
iiref iref 0 2.52u
riref iref 0 100meg

* column in read
xrng range_b 0 0 vdd vdd rngb sky130_fd_sc_hd__buf_1
xenr 0 ren 0 0 vdd vdd enr sky130_fd_sc_hd__and2b_1
xen 0 enr 0 0 vdd vdd en sky130_fd_sc_hd__or2_1
xclock vdd 0 clk ren cclk dclk rst pre clockgen
xdecode vdd 0 a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 decoder
xread vdd 0 vbg iref bl 0 rngb cclk dclk rst pre dout uflag vbp vbnb gate gate bad readpath
xwdrv vdd 0 bl sl 0 0 0 vdd rngb vbnb vdd wdrv
xldout dout 0 0 vdrv vdrv dout_l sky130_fd_sc_hd__buf_1
xluflag uflag 0 0 vdrv vdrv uflag_l sky130_fd_sc_hd__buf_1
cwbl bl 0 60f
csl sl 0 30f
cwwl0 wl0 0 10f
cwwl1 wl1 0 10f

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
