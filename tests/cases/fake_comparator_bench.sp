* test fake for the comparator testbench: each half decides on the rising clock edge whether load is above its
* tap by more than its offset plus 0.25 mV, and its output follows through an RC of tau_lo or tau_hi, so an output
* edge crosses half supply tau ln 2 after the clock; the low preamp gives pre_p_l - pre_n_l = gain*(load - vlo),
* each clock edge pushes a known charge into load or couples into it through cfeed, and the cell draws idd from vdd

.subckt comparator vdd vss load vlo vhi clk vbp lo hi
.model sample sw vt=0 vh=0.01 ron=1k roff=1e12

* low preamp
bpre_p pre_p_l vss v = 0.9 + 0.5*{gain}*v(load,vlo)
bpre_n pre_n_l vss v = 0.9 - 0.5*{gain}*v(load,vlo)

* the 0.25 mV keeps a zero input low
bwant_lo want_lo vss v = v(vdd,vss)*(0.5 + 0.5*tanh(2e4*(v(load,vlo) - {offset_lo} - 0.25m)))
bwant_hi want_hi vss v = v(vdd,vss)*(0.5 + 0.5*tanh(2e4*(v(load,vhi) - {offset_hi} - 0.25m)))
bphase phase vss v = v(clk,vss) - 0.5*v(vdd,vss)

* master while the clock is low, slave while it is high
smaster_lo want_lo held_lo vss phase sample
cheld_lo held_lo vss 10f
ebuffer_lo buffer_lo vss held_lo vss 1
sslave_lo buffer_lo out_lo phase vss sample
cout_lo out_lo vss 10f
eslow_lo slow_in_lo vss out_lo vss 1
rslow_lo slow_in_lo slow_lo 1k
cslow_lo slow_lo vss {tau_lo/1k}
eout_lo lo vss slow_lo vss 1

smaster_hi want_hi held_hi vss phase sample
cheld_hi held_hi vss 10f
ebuffer_hi buffer_hi vss held_hi vss 1
sslave_hi buffer_hi out_hi phase vss sample
cout_hi out_hi vss 10f
eslow_hi slow_in_hi vss out_hi vss 1
rslow_hi slow_in_hi slow_hi 1k
cslow_hi slow_hi vss {tau_hi/1k}
eout_hi hi vss slow_hi vss 1

* kick
* Each clock crossing sends charge_rise into load on the rising edge and takes charge_fall out on the falling
* one, as a current that decays with 20 ps from the crossing.
bclock_level clock_level vss v = 0.5 + 0.5*tanh(200*v(phase))
rdelay clock_level clock_late 1k
cdelay clock_late vss 20f
bkick vss load i = ({charge_rise}*max(v(clock_level,clock_late), 0) - {charge_fall}*max(v(clock_late,clock_level), 0))/20p

* clock feedthrough, which moves load during the clock edge itself
cfeed clk load {cfeed}

* supply
bsupply vdd vss i = {idd}
.ends comparator

.param gain=12.5 offset_lo=0 offset_hi=0 tau_lo=1.5n tau_hi=1.5n charge_rise=0 charge_fall=0 cfeed=0 idd=37u
