* pattern: rows of even index written 1, rows 4 and 10 (lowered nmax, written 1) and 7 (raised nmin, written 0) undefined
.include harness.sp

* KLU in place of the default solver: the same reads at ss in range B
.option klu

* write phase then read phase
vwph wph_s 0 pwl(0 {vdd} {tread-20n} {vdd} {tread-19.9n} 0)
xwph wph_s 0 0 vdrv vdrv wph sky130_fd_sc_hd__buf_1
xrph wph 0 0 vdrv vdrv rph sky130_fd_sc_hd__inv_1

* write: one row each tw, we high for twe
vwep wep 0 pulse(0 {vdd} {tw0+5n} 100p 100p {twe} {tw})
xwe wep wph 0 0 vdrv vdrv we_i sky130_fd_sc_hd__and2_1
xwd aw0 0 0 vdrv vdrv wd_i sky130_fd_sc_hd__inv_1

* addresses count rows in either phase, changing 1 ns after each clock edge while reading
vaw0 aw0 0 pulse(0 {vdd} {tw0+1*tw} 100p 100p {1*tw-100p} {2*tw})
var0 ar0 0 pulse(0 {vdd} {tread+1n+1*tr} 100p 100p {1*tr-100p} {2*tr})
xam0 aw0 ar0 rph 0 0 vdrv vdrv a0_i sky130_fd_sc_hd__mux2_1
vaw1 aw1 0 pulse(0 {vdd} {tw0+2*tw} 100p 100p {2*tw-100p} {4*tw})
var1 ar1 0 pulse(0 {vdd} {tread+1n+2*tr} 100p 100p {2*tr-100p} {4*tr})
xam1 aw1 ar1 rph 0 0 vdrv vdrv a1_i sky130_fd_sc_hd__mux2_1
vaw2 aw2 0 pulse(0 {vdd} {tw0+4*tw} 100p 100p {4*tw-100p} {8*tw})
var2 ar2 0 pulse(0 {vdd} {tread+1n+4*tr} 100p 100p {4*tr-100p} {8*tr})
xam2 aw2 ar2 rph 0 0 vdrv vdrv a2_i sky130_fd_sc_hd__mux2_1
vaw3 aw3 0 pulse(0 {vdd} {tw0+8*tw} 100p 100p {8*tw-100p} {16*tw})
var3 ar3 0 pulse(0 {vdd} {tread+1n+8*tr} 100p 100p {8*tr-100p} {16*tr})
xam3 aw3 ar3 rph 0 0 vdrv vdrv a3_i sky130_fd_sc_hd__mux2_1

* read enable held high, clock
vren ren_i 0 pulse(0 {vdd} {tread} 100p 100p 1 2)
vclk clk_i 0 pulse(0 {vdd} {tread+tr} 100p 100p {tr/2-100p} {tr})

* cells, each started in the state opposite to what it is written
vs0 int0 c0 0
ncell0 c0 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs1 int1 c1 0
ncell1 c1 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs2 int2 c2 0
ncell2 c2 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs3 int3 c3 0
ncell3 c3 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs4 int4 c4 0
ncell4 c4 sl cellmodel nmin={nmin_def} nmax={nmax_undef} ninit={nmin_def}
vs5 int5 c5 0
ncell5 c5 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs6 int6 c6 0
ncell6 c6 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs7 int7 c7 0
ncell7 c7 sl cellmodel nmin={nmin_undef} nmax={nmax_def} ninit={nmax_def}
vs8 int8 c8 0
ncell8 c8 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs9 int9 c9 0
ncell9 c9 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs10 int10 c10 0
ncell10 c10 sl cellmodel nmin={nmin_def} nmax={nmax_undef} ninit={nmin_def}
vs11 int11 c11 0
ncell11 c11 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs12 int12 c12 0
ncell12 c12 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs13 int13 c13 0
ncell13 c13 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs14 int14 c14 0
ncell14 c14 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs15 int15 c15 0
ncell15 c15 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
