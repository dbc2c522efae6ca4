* test fake for the read time: row 0 or row 1 selected by a0 while ren is high, bl held at 0.2 V, the bitline
* current times 100 kOhm filtered with a rise time constant rrise*1p and a fall time constant rfall*1p,
* decided against 1.26 V (12.6 uA) and 0.28 V (2.8 uA) on the rising clock edge

.subckt column vdd vss ren we wd a0 a1 a2 a3 range_b clk iref vbg dout uflag int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 int14 int15 sl
vbl held vss 0.2
vsense held bl 0
brow0 bl int0 i = (v(bl)-v(int0))*((v(ren) > 0.9 && v(a0) < 0.9) ? 1 : 1p)
brow1 bl int1 i = (v(bl)-v(int1))*((v(ren) > 0.9 && v(a0) > 0.9) ? 1 : 1p)
rsl sl vss 1
bsense sense vss v = 1e5*i(vsense)
bfilter vss filtered i = (v(sense)-v(filtered))/((v(sense) > v(filtered)) ? {rrise} : {rfall})
cfilter filtered vss 1p
bhigh high vss v = {vdd}*(v(filtered) > 1.26 ? 1 : 0)
blow low vss v = {vdd}*(v(filtered) > 0.28 ? 1 : 0)
bund und vss v = v(low)*(v(high) < 0.9 ? 1 : 0)
bclk cclk vss v = v(clk)*(v(ren) > 0.9 ? 1 : 0)
xdout cclk high vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1
xuflag cclk und vss vss vdd vdd uflag sky130_fd_sc_hd__dfxtp_1
.ends column

.param rrise=20k rfall=20k
