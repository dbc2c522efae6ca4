* test fake for the read time on the row slice: the decoder selects row 0 or row 1 by a0 while en is high, bl is
* held at 0.2 V, the bitline current times 100 kOhm (clipped at 0, so the word line's kick into bl is not counted) is filtered with a rise time constant rrise*1p and a fall time
* constant rfall*1p, held at 0 while ren is low, and decided against 1.26 V (12.6 uA) and 0.28 V (2.8 uA) on the rising clock edge

.subckt clockgen vdd vss clk ren cclk dclk rst pre
bclk cclk vss v = v(clk)*(v(ren) > 0.9 ? 1 : 0)
bdclk dclk vss v = v(cclk)
vrst rst vss 0
bpre pre vss v = {vdd}*(v(ren) > 0.9 ? 0 : 1)
.ends clockgen

.subckt decoder vdd vss a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
bwl0 wl0 vss v = {vdd}*((v(en) > 0.9 && v(a0) < 0.9) ? 1 : 0)
bwl1 wl1 vss v = {vdd}*((v(en) > 0.9 && v(a0) > 0.9) ? 1 : 0)
.ends decoder

.subckt wdrv vdd vss bl sl blh bll slh sll rngb vbnb slk
rsl sl vss 1
.ends wdrv

.subckt readpath vdd vss vbg iref bl wr rngb cclk dclk rst pre dout uflag vbp vbnb og fg bad
vbl held vss 0.2
vsense held bl 0
bsense sense vss v = 1e5*max(i(vsense), 0)
bfilter vss filtered i = v(pre) > 0.9 ? -v(filtered)/1k : (v(sense)-v(filtered))/((v(sense) > v(filtered)) ? {rrise} : {rfall})
cfilter filtered vss 1p
bhigh high vss v = {vdd}*(v(filtered) > 1.26 ? 1 : 0)
blow low vss v = {vdd}*(v(filtered) > 0.28 ? 1 : 0)
bund und vss v = v(low)*(v(high) < 0.9 ? 1 : 0)
xdout cclk high vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1
xuflag cclk und vss vss vdd vdd uflag sky130_fd_sc_hd__dfxtp_1
.ends readpath

.param rrise=20k rfall=20k
