rapwin range A power-up in 1 us with written cells, even rows reset
.include ../spice/column.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=0
* twice the nominal read period, so that the judged scan falls after most of the 2 us that the read path may
* take to settle and the read-time misses take no part
.param tr=100n
.param tramp=1u
.param wd_start=0
.param even_set=0
.model cellmodel rapwin_cell scale=1

.include powerup.sp
.end
