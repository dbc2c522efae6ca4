* test fake for the supply current: while ren is high the row that a0 to a3 select is held at 0.2 V above sl and
* vdd supplies its cell current plus ibias, while ren is low vdd supplies ioff; iref is fed from vdd

.subckt column vdd vss ren we wd a0 a1 a2 a3 range_b clk iref vbg dout uflag int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 int14 int15 sl
bon on vss v = v(ren) > 0.9 ? 1 : 0
brow row vss v = (v(a0) > 0.9 ? 1 : 0) + 2*(v(a1) > 0.9 ? 1 : 0) + 4*(v(a2) > 0.9 ? 1 : 0) + 8*(v(a3) > 0.9 ? 1 : 0)

* selected row
bread0 read0 sl v = 0.2*v(on)*(abs(v(row) - 0) < 0.5 ? 1 : 0)
bread1 read1 sl v = 0.2*v(on)*(abs(v(row) - 1) < 0.5 ? 1 : 0)
bread2 read2 sl v = 0.2*v(on)*(abs(v(row) - 2) < 0.5 ? 1 : 0)
bread3 read3 sl v = 0.2*v(on)*(abs(v(row) - 3) < 0.5 ? 1 : 0)
bread4 read4 sl v = 0.2*v(on)*(abs(v(row) - 4) < 0.5 ? 1 : 0)
bread5 read5 sl v = 0.2*v(on)*(abs(v(row) - 5) < 0.5 ? 1 : 0)
bread6 read6 sl v = 0.2*v(on)*(abs(v(row) - 6) < 0.5 ? 1 : 0)
bread7 read7 sl v = 0.2*v(on)*(abs(v(row) - 7) < 0.5 ? 1 : 0)
bread8 read8 sl v = 0.2*v(on)*(abs(v(row) - 8) < 0.5 ? 1 : 0)
bread9 read9 sl v = 0.2*v(on)*(abs(v(row) - 9) < 0.5 ? 1 : 0)
bread10 read10 sl v = 0.2*v(on)*(abs(v(row) - 10) < 0.5 ? 1 : 0)
bread11 read11 sl v = 0.2*v(on)*(abs(v(row) - 11) < 0.5 ? 1 : 0)
bread12 read12 sl v = 0.2*v(on)*(abs(v(row) - 12) < 0.5 ? 1 : 0)
bread13 read13 sl v = 0.2*v(on)*(abs(v(row) - 13) < 0.5 ? 1 : 0)
bread14 read14 sl v = 0.2*v(on)*(abs(v(row) - 14) < 0.5 ? 1 : 0)
bread15 read15 sl v = 0.2*v(on)*(abs(v(row) - 15) < 0.5 ? 1 : 0)
vsense0 read0 int0 0
vsense1 read1 int1 0
vsense2 read2 int2 0
vsense3 read3 int3 0
vsense4 read4 int4 0
vsense5 read5 int5 0
vsense6 read6 int6 0
vsense7 read7 int7 0
vsense8 read8 int8 0
vsense9 read9 int9 0
vsense10 read10 int10 0
vsense11 read11 int11 0
vsense12 read12 int12 0
vsense13 read13 int13 0
vsense14 read14 int14 0
vsense15 read15 int15 0
rsl sl vss 1

* supply
bcells vdd vss i = i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4) + i(vsense5) + i(vsense6)
+ + i(vsense7) + i(vsense8) + i(vsense9) + i(vsense10) + i(vsense11) + i(vsense12) + i(vsense13) + i(vsense14)
+ + i(vsense15)
bbias vdd vss i = v(on)*{ibias} + (1 - v(on))*{ioff}
vreference vdd iref 0.4

* outputs
vdout dout vss 0
vuflag uflag vss 0
.ends column

.param ibias=20u ioff=1m
