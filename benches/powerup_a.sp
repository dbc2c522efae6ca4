rapwin range A power-up with written cells
.include ../spice/column.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=0
.param tr=50n
.model cellmodel rapwin_cell scale=1

.include powerup.sp
.end
