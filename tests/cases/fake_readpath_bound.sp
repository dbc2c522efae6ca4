* test fake for the read slice: bl held at 0.2 V, decisions on the bitline current with thresholds ilow and ihigh
* (read_a's nominal boundaries 2.8 uA and 12.6 uA), latched on the comparator clock

.subckt clockgen vdd vss clk ren cclk dclk rst pre
bclk cclk vss v = v(clk)*(v(ren) > 0.9 ? 1 : 0)
bdclk dclk vss v = v(cclk)
vrst rst vss 0
vpre pre vss 0
.ends clockgen

.subckt wdrv vdd vss bl sl blh bll slh sll rngb vbnb slk
rsl sl vss 1
.ends wdrv

.subckt readpath vdd vss vbg iref bl wr rngb cclk dclk rst pre dout uflag vbp vbnb og fg bad
vbl held vss 0.2
vsense held bl 0
bhigh high vss v = {vdd}*(i(vsense) > {ihigh} ? 1 : 0)
blow low vss v = {vdd}*(i(vsense) > {ilow} ? 1 : 0)
bund und vss v = v(low)*(v(high) < 0.9 ? 1 : 0)
xdout cclk high vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1
xuflag cclk und vss vss vdd vdd uflag sky130_fd_sc_hd__dfxtp_1
.ends readpath

.param ilow=2.8u ihigh=12.6u
