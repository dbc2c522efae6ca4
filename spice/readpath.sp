
.subckt readpath vdd vss vbg iref bl wr rngb cclk dclk rst pre dout uflag vbp vbnb og fg bad

* clamp and mirror, og and fg tied by the level above
xclamp vdd vss vbg bl fd og fg wr rngb vbp vbnb clamp
xmirror vdd vss fd load rngb vbnb mirror

* reference string, load and bias
xref vdd vss iref vbp vbnb load vlo vhi rst pre nobias refstring

* window comparator
xwindow vdd vss load vlo vhi cclk vbp lo hi comparator

* output registers, clocked once both latches have resolved
xund hi lo vss vss vdd vdd und sky130_fd_sc_hd__and2b_1
xdout dclk hi vss vss vdd vdd qd sky130_fd_sc_hd__dfxtp_1
xuflag dclk und vss vss vdd vdd qu sky130_fd_sc_hd__dfxtp_1

* with the reference current missing the latches decide on nothing, so dout is held at 0 and uflag raised
xnobias nobias vss vss vdd vdd bad sky130_fd_sc_hd__buf_1
xgated bad qd vss vss vdd vdd dout sky130_fd_sc_hd__and2b_1
xflagged qu bad vss vss vdd vdd uflag sky130_fd_sc_hd__or2_1

* wire estimates between the blocks
cwload load vss 20f
cwfd fd vss 10f

.ends readpath
