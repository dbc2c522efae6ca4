rapwin range A power-up in 1 us with written cells, even rows set
.include ../spice/column.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=0
.param tr=50n
.param tramp=1u
.param wd_start=1
.param even_set=1
.model cellmodel rapwin_cell scale=1

.include powerup.sp
.end
