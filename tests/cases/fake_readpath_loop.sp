* test fake for the clamp loop: gain 1000 with poles at 10 kHz and at g2/(2 pi 9.24 pF), g2 = 1 mS + kpole times
* the bitline current, and an ideal follower from fg to bl

.subckt readpath vdd vss vbg iref bl wr rngb cclk dclk rst pre dout uflag vbp vbnb og fg bad
vref ref vss 0.2
g1 n1 vss bl ref 1m
r1 n1 vss 1meg
c1 n1 vss 15.915p
e2 n2 vss n1 vss 1
b2 n2 og i = v(n2,og)*(1m + {kpole}*i(vsense))
c2 og vss 9.19p
cfg fg vss 50f
e3 blx vss fg vss 1
r3 blx bly 10
vsense bly bl 0
vdout dout vss 0
vuflag uflag vss 0
vvbnb vbnb vss 0
.ends readpath

.subckt wdrv vdd vss bl sl blh bll slh sll rngb vbnb slk
rsl sl vss 1
.ends wdrv

.param kpole=0
