* power-up with written cells and no write: supplies ramp from 0 V in tramp with no initial condition, ren rises
* at the top of the ramp, and all 16 rows are read twice, the second scan judged; the deck that includes this sets
* tramp, the checkerboard's phase (even_set=1 for even rows set and odd rows reset, 0 for the other phase) and the
* write-end delay cells' start state wd_start
.include cells.sp
.include harness.sp

* KLU in place of the default solver: the same steps and figures in the range A even-reset deck at tt and the range B
* 100 ns deck at ss, in about 3/4 of the time
.option klu

.param n_even={even_set*nmax_def+(1-even_set)*nmin_def}
.param n_odd={(1-even_set)*nmax_def+even_set*nmin_def}

.csparam tstop={tramp+33*tr}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdrv vdrv 0 pwl(0 0 {tramp} {vdd})

vren ren_i 0 pwl(0 0 {tramp} 0 {tramp+0.1n} {vdd})
vclk clk_i 0 pulse(0 {vdd} {tramp+tr} 100p 100p {tr/2-100p} {tr})
vwe we_i 0 0
vwd wd_i 0 0

* start states: the write latch at 0, which asks for the ramp state, and every write-end delay cell at wd_start;
* at 1 they enable the keeper until the cells have flushed, and at 0 the write end lets go of bl from the start;
* 10 fF to a rail on each storage node decides how the cells come up, as mismatch may in silicon
ewdstart wdstart 0 vdd 0 {wd_start}
cstart_latch xcol.xwrite.xwdl.a_560_47# 0 10f
cstart_latchb xcol.xwrite.xwdl.a_713_21# vdd 10f
cstart_wd1 xcol.xwrite.wd1 wdstart 10f
cstart_wd2 xcol.xwrite.wd2 wdstart 10f
cstart_wd3 xcol.xwrite.wd3 wdstart 10f
cstart_wd4 xcol.xwrite.wd4 wdstart 10f
cstart_wd5 xcol.xwrite.wd5 wdstart 10f
cstart_wd6 xcol.xwrite.wd6 wdstart 10f
cstart_wd7 xcol.xwrite.wd7 wdstart 10f
cstart_wd8 xcol.xwrite.wd8 wdstart 10f
cstart_wd9 xcol.xwrite.wd9 wdstart 10f
cstart_wd10 xcol.xwrite.wd10 wdstart 10f
cstart_wd11 xcol.xwrite.wd11 wdstart 10f
cstart_wd12 xcol.xwrite.wd12 wdstart 10f
cstart_wd13 xcol.xwrite.wd13 wdstart 10f
cstart_wd14 xcol.xwrite.wd14 wdstart 10f
cstart_wd15 xcol.xwrite.wd15 wdstart 10f
cstart_wed xcol.xwrite.wed wdstart 10f

* addresses low as ren rises, so row 0 is addressed first; then they count rows, changing 1 ns after each clock edge
va0 a0_i 0 pulse(0 {vdd} {tramp+1n+1*tr} 100p 100p {1*tr-100p} {2*tr})
va1 a1_i 0 pulse(0 {vdd} {tramp+1n+2*tr} 100p 100p {2*tr-100p} {4*tr})
va2 a2_i 0 pulse(0 {vdd} {tramp+1n+4*tr} 100p 100p {4*tr-100p} {8*tr})
va3 a3_i 0 pulse(0 {vdd} {tramp+1n+8*tr} 100p 100p {8*tr-100p} {16*tr})

* defined cells at the bounds that a full write reaches; row 8 (lowered N_disc,max, set) and rows 3 and 13 (raised
* N_disc,min, reset) undefined in either phase
vs0 int0 c0 0
ncell0 c0 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs1 int1 c1 0
ncell1 c1 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_odd}
vs2 int2 c2 0
ncell2 c2 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs3 int3 c3 0
ncell3 c3 sl cellmodel nmin=0.1 nmax={nmax_def} ninit=0.1
vs4 int4 c4 0
ncell4 c4 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs5 int5 c5 0
ncell5 c5 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_odd}
vs6 int6 c6 0
ncell6 c6 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs7 int7 c7 0
ncell7 c7 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_odd}
vs8 int8 c8 0
ncell8 c8 sl cellmodel nmin={nmin_def} nmax=0.2 ninit=0.2
vs9 int9 c9 0
ncell9 c9 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_odd}
vs10 int10 c10 0
ncell10 c10 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs11 int11 c11 0
ncell11 c11 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_odd}
vs12 int12 c12 0
ncell12 c12 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs13 int13 c13 0
ncell13 c13 sl cellmodel nmin=0.135 nmax={nmax_def} ninit=0.135
vs14 int14 c14 0
ncell14 c14 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_even}
vs15 int15 c15 0
ncell15 c15 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={n_odd}

.control
set num_threads=1
set keep = ( v(clk) v(ren) v(dout) v(uflag) v(sl) v(xcol.bl) v(int0) v(int1) v(int2) v(int3) v(int4) v(int5) v(int6) v(int7) v(int8) v(int9) v(int10) v(int11) v(int12) v(int13) v(int14) v(int15) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) i(vs12) i(vs13) i(vs14) i(vs15) v(ncell0#state) v(ncell1#state) v(ncell2#state) v(ncell3#state) v(ncell4#state) v(ncell5#state) v(ncell6#state) v(ncell7#state) v(ncell8#state) v(ncell9#state) v(ncell10#state) v(ncell11#state) v(ncell12#state) v(ncell13#state) v(ncell14#state) v(ncell15#state) )
save $keep
* a 0.5 ns step, as in the pattern reads
tran 0.5n $&tstop
linearize $keep
set wr_singlescale
set wr_vecnames
wrdata powerup.dat all
.endc
