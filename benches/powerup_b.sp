rapwin range B power-up with written cells
.include ../spice/column.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=1
.param tr=100n
.model cellmodel rapwin_cell scale=5

.include powerup.sp
.end
