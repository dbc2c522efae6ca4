rapwin range B power-up in 1 us with written cells, even rows set
.include ../spice/column.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=1
.param tr=100n
.param tramp=1u
.param wd_start=1
.param even_set=1
.model cellmodel rapwin_cell scale=5

.include powerup.sp
.end
