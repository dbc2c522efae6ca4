rapwin inputs outside the rules of use, range A
.include ../spice/column.sp
.include cells.sp
.include harness.sp

* KLU in place of the default solver: at tt the same reads and row 1 voltages, and cell moves within 5 %
.option klu

vrange range_b_i 0 {range_b*vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
.param range_b=0
.csparam vdd_level={vdd}
.model cellmodel rapwin_cell scale=1

* rows 0 and 3 LRS, rows 1 and 2 HRS, the others open
vs0 int0 c0 0
ncell0 c0 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}
vs1 int1 c1 0
ncell1 c1 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs2 int2 c2 0
ncell2 c2 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmin_def}
vs3 int3 c3 0
ncell3 c3 sl cellmodel nmin={nmin_def} nmax={nmax_def} ninit={nmax_def}

* 100 to 300 ns: ren and we high together on row 1 with wd 1, read every 50 ns
* 400 ns: set row 0 for 100 ns; 5 ns after we falls ren rises on row 1 until 1000 ns
* 1100 ns: reads of row 3 every 50 ns; the address moves to row 2 25 ns into the read that ends at 1250 ns, and
* back to row 3 after that edge
vren ren_i 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0 505n 0 505.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1100n 0 1100.1n {vdd})
vwe we_i 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0)
vwd wd_i 0 pwl(0 0 100n 0 100.1n {vdd})
va0 a0_i 0 pwl(0 0 100n 0 100.1n {vdd} 350n {vdd} 350.1n 0 502n 0 502.1n {vdd} 1050n {vdd} 1050.1n 0
+ 1090n 0 1090.1n {vdd} 1225n {vdd} 1225.1n 0 1251n 0 1251.1n {vdd})
va1 a1_i 0 pwl(0 0 1090n 0 1090.1n {vdd})
va2 a2_i 0 0
va3 a3_i 0 0
vclk clk_i 0 pulse(0 {vdd} 150n 100p 100p 24.9n 50n)

.control
set num_threads=1
* only the vectors that the measures read (doc/failures.md, CI did not finish within two hours)
save v(int1) i(vs1) v(dout) v(uflag)
let vhalf = vdd_level/2
let ones = 0
let flagless = 0
let wrong = 0
let k = 0
let ts = 0
compose hrs_edges values 200n 250n 300n 550n 600n 950n
tran 1n 1400n

* row 1 before and after, read at 0.2 V in its own reads, the last once the clamp has recovered from the write
meas tran v1a find v(int1) at=195n
meas tran i1a find i(vs1) at=195n
meas tran v1b find v(int1) at=295n
meas tran i1b find i(vs1) at=295n
meas tran v1c find v(int1) at=995n
meas tran i1c find i(vs1) at=995n
let conflict_moved_pct = 100*abs((v1b/i1b)/(v1a/i1a) - 1)
let after_set_moved_pct = 100*abs((v1c/i1c)/(v1b/i1b) - 1)
print conflict_moved_pct after_set_moved_pct

* reads while we was high too, and the reads right after the set
let wrong = 0
let k = 0
let ts = 0
compose edges values 200n 250n 300n 550n 600n 950n
while k lt 6
  let ts = edges[k] + 20n
  meas tran qd find v(dout) at=$&ts
  meas tran qu find v(uflag) at=$&ts
  let wrong = wrong + (qd gt vhalf) + (qu gt vhalf)
  let k = k + 1
end
let hrs_read_errors = wrong
print hrs_read_errors

* the read spoiled by the address change is left out; the ones before and after must be right
let wrong = 0
let k = 0
compose edges values 1200n 1300n 1350n
while k lt 3
  let ts = edges[k] + 20n
  meas tran qd find v(dout) at=$&ts
  let wrong = wrong + (qd lt vhalf)
  let k = k + 1
end
let after_change_errors = wrong
print after_change_errors

* no false 1 on the HRS row with the reference current missing, then with the bandgap missing; both runs end after
* the last HRS read
let ones = 0
alter @iiref[dc] = 0
tran 1n 980n
let k = 0
while k lt 6
  let ts = hrs_edges[k] + 20n
  meas tran qd find v(dout) at=$&ts
  meas tran qu find v(uflag) at=$&ts
  let ones = ones + (qd gt vhalf)
  let flagless = flagless + (qu lt vhalf)
  let k = k + 1
end
let false_ones_no_iref = ones
let unflagged_no_iref = flagless
print false_ones_no_iref unflagged_no_iref
alter @iiref[dc] = 2.52u
alter @vbgs[dc] = 0
let ones = 0
tran 1n 980n
let k = 0
while k lt 6
  let ts = hrs_edges[k] + 20n
  meas tran qd find v(dout) at=$&ts
  let ones = ones + (qd gt vhalf)
  let k = k + 1
end
let false_ones_no_vbg = ones
print false_ones_no_vbg
.endc
.end
