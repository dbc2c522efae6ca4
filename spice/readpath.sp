
.subckt readpath vdd vss vbg iref bl wr rngb cclk dclk rst pre dout uflag vbp vbnb og fg

* clamp and mirror, og and fg tied by the level above
xclamp vdd vss vbg bl fd og fg wr rngb vbp vbnb clamp
xmirror vdd vss fd load rngb vbnb mirror

* reference string, load and bias
xref vdd vss iref vbp vbnb load vlo vhi rst pre refstring

* window comparator
xwindow vdd vss load vlo vhi cclk vbp lo hi comparator

* output registers, clocked once both latches have resolved
xund hi lo vss vss vdd vdd und sky130_fd_sc_hd__and2b_1
xdout dclk hi vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1
xuflag dclk und vss vss vdd vdd uflag sky130_fd_sc_hd__dfxtp_1

* wire estimates until the block is drawn
cwload load vss 20f
cwfd fd vss 10f

.ends readpath
