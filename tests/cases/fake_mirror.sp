* test fake for the mirror: the input drops 0.8 V from vdd, and the range A leg copies the input current
* with a ratio that runs linearly from ratio_low at 2.8 uA to ratio_high at 12.6 uA
* the bleed copies on xa take up to copies_ua of the leg into vss and the rest goes on into load, beside 2.52 uA of cascode bias
* the half unit sink on load takes a fixed load_sink_ua from load into vss at every input

.subckt mirror vdd vss fd load rngb vbnb
vdrop vdd fd 0.8
bleg leg 0 v = 1e6*i(vdrop)*({ratio_low} + ({ratio_high} - {ratio_low})*(i(vdrop) - 2.8u)/9.8u)
bcopies vdd vss i = 1u*min(v(leg), {copies_ua})
bcascode vdd load i = 1u*max(v(leg) - {copies_ua}, 0)
ibias vdd vss 2.52u
isink load vss {load_sink_ua*1u}
.ends mirror

.param ratio_low=0.2 ratio_high=0.2 copies_ua=0.504 load_sink_ua=0.13
