* test fake for the cell voltage: while ren is high and a0 to a3 are low, int0 sits at
* v0 + slope*i + curve*i**2 above sl, i being the current that leaves int0; sl returns to vss through rsl,
* and the other rows are left open behind their access devices

.subckt column vdd vss ren we wd a0 a1 a2 a3 range_b clk iref vbg dout uflag int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 int14 int15 sl
bselect select vss v = (v(ren) > 0.9 && v(a0) < 0.9 && v(a1) < 0.9 && v(a2) < 0.9 && v(a3) < 0.9) ? 1 : 0
bdrive drive vss v = v(sl) + v(select)*({v0} + {slope}*i(vsense) + {curve}*i(vsense)*i(vsense))
vsense drive int0 0
rsl sl vss {rsl}

* rows 1 to 15
roff1 int1 sl 1g
roff2 int2 sl 1g
roff3 int3 sl 1g
roff4 int4 sl 1g
roff5 int5 sl 1g
roff6 int6 sl 1g
roff7 int7 sl 1g
roff8 int8 sl 1g
roff9 int9 sl 1g
roff10 int10 sl 1g
roff11 int11 sl 1g
roff12 int12 sl 1g
roff13 int13 sl 1g
roff14 int14 sl 1g
roff15 int15 sl 1g

* reference and outputs
riref iref vss 100k
vdout dout vss 0
vuflag uflag vss 0
.ends column

.param v0=0.2 slope=-1000 curve=0 rsl=2k
