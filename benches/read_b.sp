rapwin range B pattern read
.include ../spice/column.sp
.include cells.sp
.include pattern.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=1
.param tr=100n twe=300n tw={twe+200n} tw0=100n
* ren rises 225 ns after we falls on the last write (row 15, a reset), the write-to-read time stated for this range
.param tread={tw0+16*tw+30n}
.csparam tstop={tread+17*tr}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
.model cellmodel rapwin_cell scale=5

.control
set num_threads=1
* only the vectors that the measures read (doc/failures.md, CI did not finish within two hours)
set keep = ( v(clk) v(ren) v(dout) v(uflag) v(sl) v(xcol.bl) v(int0) v(int1) v(int2) v(int3) v(int4) v(int5) v(int6) v(int7) v(int8) v(int9) v(int10) v(int11) v(int12) v(int13) v(int14) v(int15) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) i(vs12) i(vs13) i(vs14) i(vs15) )
save $keep
* a 0.5 ns step, because at ff a 1 ns step let the bench cell's reset stop ngspice with too small a time step
tran 0.5n $&tstop
linearize $keep
set wr_singlescale
set wr_vecnames
wrdata read.dat all
.endc
.end
