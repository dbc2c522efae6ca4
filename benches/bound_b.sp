rapwin range B boundaries
.include ../spice/column.sp
.include slice.sp

vrange range_b_i 0 {range_b*vdd}
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.param range_b=1
.param t0=20n tper=100n rcell=35k rprev=6k
.csparam t0={t0}
.csparam tper={tper}
.csparam vdd_level={vdd}
.csparam cell_scale={1+4*range_b}

.include bound.ctl
.end
