rapwin supply current reading every 50 ns in range A
.include ../spice/column.sp
.include harness.sp

vrange range_b_i 0 {range_b*vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
.param range_b=0
.param tr=50n tread=200n
.csparam tread={tread}
.csparam tr={tr}

* every row read in turn, the address changing 1 ns after each clock edge
vren ren_i 0 pwl(0 0 {tread} 0 {tread+0.1n} {vdd})
vclk clk_i 0 pulse(0 {vdd} {tread+tr} 100p 100p {tr/2-100p} {tr})
vwe we_i 0 0
vwd wd_i 0 0
va0 a0_i 0 pulse(0 {vdd} {tread+1n+1*tr} 100p 100p {1*tr-100p} {2*tr})
va1 a1_i 0 pulse(0 {vdd} {tread+1n+2*tr} 100p 100p {2*tr-100p} {4*tr})
va2 a2_i 0 pulse(0 {vdd} {tread+1n+4*tr} 100p 100p {4*tr-100p} {8*tr})
va3 a3_i 0 pulse(0 {vdd} {tread+1n+8*tr} 100p 100p {8*tr-100p} {16*tr})

* cells at the written pattern: even rows LRS, odd rows HRS, rows 4, 7 and 10 undefined
rc0 int0 sl 6k
rc1 int1 sl 200k
rc2 int2 sl 6k
rc3 int3 sl 200k
rc4 int4 sl 35k
rc5 int5 sl 200k
rc6 int6 sl 6k
rc7 int7 sl 35k
rc8 int8 sl 6k
rc9 int9 sl 200k
rc10 int10 sl 35k
rc11 int11 sl 200k
rc12 int12 sl 6k
rc13 int13 sl 200k
rc14 int14 sl 6k
rc15 int15 sl 200k

.control
set num_threads=1
let tstart = tread + tr
let tstop = tstart + 16*tr
tran 1n $&tstop
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
