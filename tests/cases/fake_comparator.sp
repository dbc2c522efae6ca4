* test fake for the window comparator: each half decides on the rising clock edge whether load is above
* its tap by more than a known offset, and holds the result until the next rising edge

.subckt comparator vdd vss load vlo vhi clk vbp lo hi
.model sample sw vt=0 vh=0.01 ron=1k roff=1e12
bwant_lo want_lo vss v = v(vdd,vss)*(0.5 + 0.5*tanh(1e4*(v(load,vlo) - {offset_lo})))
bwant_hi want_hi vss v = v(vdd,vss)*(0.5 + 0.5*tanh(1e4*(v(load,vhi) - {offset_hi})))
bphase phase vss v = v(clk,vss) - 0.5*v(vdd,vss)

* master while the clock is low, slave while it is high
smaster_lo want_lo held_lo vss phase sample
cheld_lo held_lo vss 10f
ebuffer_lo buffer_lo vss held_lo vss 1
sslave_lo buffer_lo out_lo phase vss sample
cout_lo out_lo vss 10f
eout_lo lo vss out_lo vss 1

smaster_hi want_hi held_hi vss phase sample
cheld_hi held_hi vss 10f
ebuffer_hi buffer_hi vss held_hi vss 1
sslave_hi buffer_hi out_hi phase vss sample
cout_hi out_hi vss 10f
eout_hi hi vss out_hi vss 1
.ends comparator

.param offset_lo=0 offset_hi=0
