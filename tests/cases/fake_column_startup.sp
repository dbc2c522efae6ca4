* test fake for power-up settling: after ren rises, bl, vlo and vhi settle exponentially with time constants
* taubl, taulo and tauhi, and reads are right (dout low, uflag high) from tright after ren on

.subckt fakeread vdd vss ren
blo vlo vss v = 0.081*(1 - exp(-max(time - {tramp}, 0)/{taulo}))
bhi vhi vss v = 0.363*(1 + exp(-max(time - {tramp}, 0)/{tauhi}))
.ends fakeread

.subckt column vdd vss ren we wd a0 a1 a2 a3 range_b clk iref vbg dout uflag int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 int14 int15 sl
bbl bl vss v = 0.2*(1 - exp(-max(time - {tramp}, 0)/{taubl}))
xread vdd vss ren fakeread
bright right vss v = {vdd}*(time > {tramp} + {tright} ? 1 : 0)
bdout dout vss v = {vdd} - v(right)
buflag uflag vss v = v(right)
rsl sl vss 1
.ends column

.param taubl=100n taulo=200n tauhi=150n tright=420n
