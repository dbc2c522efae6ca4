* test fake for the mirror input: a plain load on the follower drain

.subckt mirror vdd vss fd load rngb vbnb
rfd vdd fd 10k
rload load vss 100k
.ends mirror
