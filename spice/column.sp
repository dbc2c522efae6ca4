.include readpath.sp

* comparator clock, register clock once both latches have decided, then the load emptied (rst) and preset to
* the low tap (pre); the latches hold their decision, so the load may move from dclk on
.subckt clockgen vdd vss clk ren cclk dclk rst pre
xgate clk ren vss vss vdd vdd cclk0 sky130_fd_sc_hd__and2_1
xbuf cclk0 vss vss vdd vdd cclk sky130_fd_sc_hd__buf_2
* clkdlybuf4s50_1 cells, because dlygate4sd3_1 stops ngspice at ss and -40 C
xcd1 cclk vss vss vdd vdd cd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd2 cd1 vss vss vdd vdd cd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd3 cd2 vss vss vdd vdd cd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd4 cd3 vss vss vdd vdd cd4 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd5 cd4 vss vss vdd vdd cd5 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd6 cd5 vss vss vdd vdd dclk sky130_fd_sc_hd__clkdlybuf4s50_1
xcd7 dclk vss vss vdd vdd cd7 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd8 cd7 vss vss vdd vdd pre_on sky130_fd_sc_hd__clkdlybuf4s50_1
xcd9 pre_on vss vss vdd vdd cd9 sky130_fd_sc_hd__clkdlybuf4s50_1
xcd10 cd9 vss vss vdd vdd pre_off sky130_fd_sc_hd__clkdlybuf4s50_1
xrst pre_on dclk vss vss vdd vdd rst sky130_fd_sc_hd__and2b_1
xpulse pre_off pre_on vss vss vdd vdd pulse sky130_fd_sc_hd__and2b_1

* the first preset comes with ren, so an idle column leaves the load off the preset copy, which sags under R_L;
* it is four delay cells long, because the load starts from wherever the idle time left it
xrd1 ren vss vss vdd vdd rd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xrd2 rd1 vss vss vdd vdd rd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xrd3 rd2 vss vss vdd vdd rd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xrd4 rd3 vss vss vdd vdd ren_late sky130_fd_sc_hd__clkdlybuf4s50_1
xstart ren_late ren vss vss vdd vdd start sky130_fd_sc_hd__and2b_1
xpre start pulse vss vss vdd vdd pre sky130_fd_sc_hd__or2_1
.ends clockgen

* write control
* every write ends with bl at vss for 5 to 10 ns before the clamp takes bl back; a read asked for in that time
* waits with its word line off
* after a reset sl is left to the weak ramp sink of the write driver until the next read or write, because
* a fast fall would leave the floating cell nodes of the other rows high and set their cells
* while the bias is missing (bad), as through a power-up, the ramp sink has no current, so sl is held on its
* strong pull-down and the keeper is off, and bl is held on bll, whatever state the latch and the delay cells came
* up in
.subckt writectl vdd vss ren we wd bad wr fo blh bll slh sll slk
xwr ren we vss vss vdd vdd wr sky130_fd_sc_hd__and2b_1
xwdl wd wr vss vss vdd vdd wdl sky130_fd_sc_hd__dlxtp_1
xwd1 wr vss vss vdd vdd wd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd2 wd1 vss vss vdd vdd wd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd3 wd2 vss vss vdd vdd wd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd4 wd3 vss vss vdd vdd wd4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd5 wd4 vss vss vdd vdd wd5 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd6 wd5 vss vss vdd vdd wd6 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd7 wd6 vss vss vdd vdd wd7 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd8 wd7 vss vss vdd vdd wd8 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd9 wd8 vss vss vdd vdd wd9 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd10 wd9 vss vss vdd vdd wd10 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd11 wd10 vss vss vdd vdd wd11 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd12 wd11 vss vss vdd vdd wd12 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd13 wd12 vss vss vdd vdd wd13 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd14 wd13 vss vss vdd vdd wd14 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd15 wd14 vss vss vdd vdd wd15 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd16 wd15 vss vss vdd vdd wed sky130_fd_sc_hd__clkdlybuf4s50_1

* set, reset and the ramp after a reset
* blh and slh wait for wd2, because wdl settles after wr rises, and a glitch on either would drop its driver's
* gate and pull the floating line under vss. bll and sll let go one cell after blh and slh rise, so that first
* drop happens while the line is still held.
xblh wr wdl wd2 vss vss vdd vdd blh sky130_fd_sc_hd__and3_1
xbld wr wdl wd3 vss vss vdd vdd bld sky130_fd_sc_hd__and3_1
xslh wdl wr wd2 vss vss vdd vdd slh sky130_fd_sc_hd__and3b_1
xsld wdl wr wd3 vss vss vdd vdd sld sky130_fd_sc_hd__and3b_1
xramp wdl ren we bad vss vss vdd vdd ramp sky130_fd_sc_hd__nor4_1
xsll sld ramp vss vss vdd vdd sll sky130_fd_sc_hd__nor2_1

* sl keeper for the write end after a reset
xslk ramp wed vss vss vdd vdd slk sky130_fd_sc_hd__nand2_1

* follower off and bl low until the write end is over, even if ren rises first, and while the bias is missing:
* through a power-up nothing else holds bl, which rises with the supply, and en opens no word line while fo is high
xfo wr wed bad vss vss vdd vdd fo sky130_fd_sc_hd__or3_1
xbll bld fo vss vss vdd vdd bll sky130_fd_sc_hd__and2b_1
.ends writectl

* row decoder
.subckt decoder vdd vss a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
xab0 a0 vss vss vdd vdd a0b sky130_fd_sc_hd__inv_1
xab1 a1 vss vss vdd vdd a1b sky130_fd_sc_hd__inv_1
xab2 a2 vss vss vdd vdd a2b sky130_fd_sc_hd__inv_1
xab3 a3 vss vss vdd vdd a3b sky130_fd_sc_hd__inv_1
xpl0 a0b a1b vss vss vdd vdd pl0 sky130_fd_sc_hd__and2_1
xph0 a2b a3b vss vss vdd vdd ph0 sky130_fd_sc_hd__and2_1
xpl1 a0 a1b vss vss vdd vdd pl1 sky130_fd_sc_hd__and2_1
xph1 a2 a3b vss vss vdd vdd ph1 sky130_fd_sc_hd__and2_1
xpl2 a0b a1 vss vss vdd vdd pl2 sky130_fd_sc_hd__and2_1
xph2 a2b a3 vss vss vdd vdd ph2 sky130_fd_sc_hd__and2_1
xpl3 a0 a1 vss vss vdd vdd pl3 sky130_fd_sc_hd__and2_1
xph3 a2 a3 vss vss vdd vdd ph3 sky130_fd_sc_hd__and2_1
xwl0 en pl0 ph0 vss vss vdd vdd wl0 sky130_fd_sc_hd__and3_1
xwl1 en pl1 ph0 vss vss vdd vdd wl1 sky130_fd_sc_hd__and3_1
xwl2 en pl2 ph0 vss vss vdd vdd wl2 sky130_fd_sc_hd__and3_1
xwl3 en pl3 ph0 vss vss vdd vdd wl3 sky130_fd_sc_hd__and3_1
xwl4 en pl0 ph1 vss vss vdd vdd wl4 sky130_fd_sc_hd__and3_1
xwl5 en pl1 ph1 vss vss vdd vdd wl5 sky130_fd_sc_hd__and3_1
xwl6 en pl2 ph1 vss vss vdd vdd wl6 sky130_fd_sc_hd__and3_1
xwl7 en pl3 ph1 vss vss vdd vdd wl7 sky130_fd_sc_hd__and3_1
xwl8 en pl0 ph2 vss vss vdd vdd wl8 sky130_fd_sc_hd__and3_1
xwl9 en pl1 ph2 vss vss vdd vdd wl9 sky130_fd_sc_hd__and3_1
xwl10 en pl2 ph2 vss vss vdd vdd wl10 sky130_fd_sc_hd__and3_1
xwl11 en pl3 ph2 vss vss vdd vdd wl11 sky130_fd_sc_hd__and3_1
xwl12 en pl0 ph3 vss vss vdd vdd wl12 sky130_fd_sc_hd__and3_1
xwl13 en pl1 ph3 vss vss vdd vdd wl13 sky130_fd_sc_hd__and3_1
xwl14 en pl2 ph3 vss vss vdd vdd wl14 sky130_fd_sc_hd__and3_1
xwl15 en pl3 ph3 vss vss vdd vdd wl15 sky130_fd_sc_hd__and3_1
.ends decoder

.subckt column vdd vss ren we wd a0 a1 a2 a3 range_b clk iref vbg dout uflag int0 int1 int2 int3 int4 int5 int6 int7 int8 int9 int10 int11 int12 int13 int14 int15 sl
xrng range_b vss vss vdd vdd rngb sky130_fd_sc_hd__buf_1
xenr fo ren vss vss vdd vdd enr sky130_fd_sc_hd__and2b_1
xen wr enr vss vss vdd vdd en sky130_fd_sc_hd__or2_1
xclock vdd vss clk ren cclk dclk rst pre clockgen
xwrite vdd vss ren we wd bad wr fo blh bll slh sll slk writectl
xdecode vdd vss a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 decoder
xread vdd vss vbg iref bl fo rngb cclk dclk rst pre dout uflag vbp vbnb gate gate bad readpath
xwdrv vdd vss bl sl blh bll slh sll rngb vbnb slk wdrv

* access devices, W=7 keeps the drop at 40 uA near 12 mV and passes set current as a follower
xacc0 bl wl0 int0 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc1 bl wl1 int1 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc2 bl wl2 int2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc3 bl wl3 int3 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc4 bl wl4 int4 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc5 bl wl5 int5 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc6 bl wl6 int6 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc7 bl wl7 int7 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc8 bl wl8 int8 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc9 bl wl9 int9 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc10 bl wl10 int10 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc11 bl wl11 int11 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc12 bl wl12 int12 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc13 bl wl13 int13 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc14 bl wl14 int14 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
xacc15 bl wl15 int15 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041

* wire estimates until the block is drawn
cwbl bl vss 60f
cwwl0 wl0 vss 10f
cwwl1 wl1 vss 10f
cwwl2 wl2 vss 10f
cwwl3 wl3 vss 10f
cwwl4 wl4 vss 10f
cwwl5 wl5 vss 10f
cwwl6 wl6 vss 10f
cwwl7 wl7 vss 10f
cwwl8 wl8 vss 10f
cwwl9 wl9 vss 10f
cwwl10 wl10 vss 10f
cwwl11 wl11 vss 10f
cwwl12 wl12 vss 10f
cwwl13 wl13 vss 10f
cwwl14 wl14 vss 10f
cwwl15 wl15 vss 10f
.ends column
