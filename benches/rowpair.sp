* two-row read: row 0 holds rprev, row 1 the cell under test (rcell), the other rows 1 MOhm
* with after=1 row 0 is read for one period first, then row 1 for d; with after=0 row 1 is read from idle for d
* the edge ending row 1 is at t0 + after*tper + d, and two more follow at the period tper
.include harness.sp

.param tfirst={t0+after*tper-20n*(1-after)}
.param ttest={t0+after*tper+d}

vren ren_i 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd})
vclk clk_i 0 pwl(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tfirst+5n} {vdd} {tfirst+5.1n} 0
+ {ttest} 0 {ttest+0.1n} {vdd} {ttest+5n} {vdd} {ttest+5.1n} 0
+ {ttest+tper} 0 {ttest+tper+0.1n} {vdd} {ttest+tper+5n} {vdd} {ttest+tper+5.1n} 0
+ {ttest+2*tper} 0 {ttest+2*tper+0.1n} {vdd} {ttest+2*tper+5n} {vdd} {ttest+2*tper+5.1n} 0)
va0 a0_i 0 pwl(0 0 {tfirst+1n} 0 {tfirst+1.1n} {vdd})
va1 a1_i 0 0
va2 a2_i 0 0
va3 a3_i 0 0
vwe we_i 0 0
vwd wd_i 0 0

* bench cells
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
