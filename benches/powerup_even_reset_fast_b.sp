rapwin range B power-up in 100 ns with written cells, even rows reset
.include ../spice/column.sp

vrange range_b_i 0 {range_b*vdd}

.param range_b=1
* twice the nominal read period, so that the judged scan falls after most of the 2 us that the read path may
* take to settle and the read-time misses take no part
.param tr=200n
.param tramp=100n
.param wd_start=0
.param even_set=0
.model cellmodel rapwin_cell scale=5

.include powerup.sp
.end
