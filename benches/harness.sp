* bench harness: logic drivers with real edges, bandgap and reference current sources, the column and its loads
* the deck supplies vdd and vdrv; drivers run from vdrv so that vdd carries the column alone

xdren ren_i 0 0 vdrv vdrv ren sky130_fd_sc_hd__buf_2
xdwe we_i 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdwd wd_i 0 0 vdrv vdrv wd sky130_fd_sc_hd__buf_2
xda0 a0_i 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xda1 a1_i 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xda2 a2_i 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xda3 a3_i 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdclk clk_i 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrange_b range_b_i 0 0 vdrv vdrv range_b sky130_fd_sc_hd__buf_2

* bandgap through its buffer's output resistance, reference current sink with its own
vbgs vbg_s 0 {vbg}
rbg vbg_s vbg 1k
* the sink copies the current of iiref and loses it within some 50 mV of vss, as a transistor sink does. An ideal
* source held the pin near -31 V while vdd ramped, and ngspice stalled when the reference diode turned on
iiref isense 0 2.52u
visense isense 0 0
biref iref 0 i=-i(visense)*tanh(v(iref)/25m)
riref iref 0 100meg

xcol vdd 0 ren we wd a0 a1 a2 a3 range_b clk iref vbg dout uflag int0 int1 int2 int3 int4 int5 int6 int7 int8 int9 int10 int11 int12 int13 int14 int15 sl column
xldout dout 0 0 vdrv vdrv dout_l sky130_fd_sc_hd__buf_1
xluflag uflag 0 0 vdrv vdrv uflag_l sky130_fd_sc_hd__buf_1
csl sl 0 30f
