rapwin range A read time
.include ../spice/column.sp
.include rowslice.sp

vrange range_b_i 0 {range_b*vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.param range_b=0
.param t0=25n tper=50n d=50n after=0 rcell=6k rprev=1meg
.csparam t0={t0}
.csparam tper={tper}
.csparam vdd_level={vdd}
.csparam cell_scale={1+4*range_b}

.include readtime.ctl
.end
