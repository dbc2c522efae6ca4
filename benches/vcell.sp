rapwin cell voltage over cell current
.include ../spice/column.sp
.include harness.sp

vrange range_b_i 0 {range_b*vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
.param range_b=0

* row 0 read, the clock held low
vren ren_i 0 {vdd}
vclk clk_i 0 0
va0 a0_i 0 0
va1 a1_i 0 0
va2 a2_i 0 0
va3 a3_i 0 0
vwe we_i 0 0
vwd wd_i 0 0

* selected cell as a current sink, the other rows alternately in LRS and HRS
icell int0 sl 0
rc1 int1 sl 200k
rc2 int2 sl 6k
rc3 int3 sl 200k
rc4 int4 sl 6k
rc5 int5 sl 200k
rc6 int6 sl 6k
rc7 int7 sl 200k
rc8 int8 sl 6k
rc9 int9 sl 200k
rc10 int10 sl 6k
rc11 int11 sl 200k
rc12 int12 sl 6k
rc13 int13 sl 200k
rc14 int14 sl 6k
rc15 int15 sl 200k

.control
set num_threads=1
dc icell 0 40u 2u
let vcell = v(int0) - v(sl)
meas dc vmin min vcell
meas dc vmax max vcell
meas dc vopen find vcell at=0
let vcell_min_mv = vmin*1e3
let vcell_max_mv = vmax*1e3
let vcell_open_mv = vopen*1e3
print vcell_min_mv vcell_max_mv vcell_open_mv
.endc
.end
