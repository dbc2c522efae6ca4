rapwin mirror alone, range A leg current over input current at the two range A boundaries
.include ../build/xschem/mirror.spice

.param range_b=0

* supply and range
vdd vdd 0 {vdd}
vrange rngb 0 {range_b*vdd}

* mirror, its input current sensed at fd, its load held at the read voltage and its vss current sensed
xmirror vdd vssm fd load rngb vbnb mirror
vfd fd fdx 0
vload load 0 0.2
vvss vssm 0 0

* clamp follower on the bitline, with an ideal amplifier holding bl near 0.2 V and the cell as a current sink
xfol fdx fg bl 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vclamp ref 0 0.2
eota fg 0 ref bl 100
icell bl 0 0

* cascode and bleed bias as in the reference string: 2.52 uA into ten diode units
ibnb vdd vbnb 2.52u
xbnd0 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd1 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd2 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd3 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd4 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd5 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd6 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd7 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd8 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd9 vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* the bleed copies on xa take part of the leg current before load and return it through vss, so the leg is load plus vss current
* each point is repeated at 1 nA input and equal load voltage, and the steps are divided, which takes out the cascode bias in vss and the half unit sink on load
* 1 nA rather than none keeps the follower biased, and it moves the ratio by far less than 0.1 %
* low boundary with load at the lower tap (2 units of 16 kOhm at 2.52 uA), high boundary at the upper tap (9 units)
alter vload 0.0806
alter icell 2.8u
op
set low_on = $curplot
alter icell 1n
op
set low_off = $curplot

alter vload 0.363
alter icell 12.6u
op
set high_on = $curplot
alter icell 1n
op
set high_off = $curplot

let input_low = {$low_on}.vfd#branch
let input_high = {$high_on}.vfd#branch
let leg_low = {$low_on}.vload#branch - {$low_off}.vload#branch + {$low_on}.vvss#branch - {$low_off}.vvss#branch
let leg_high = {$high_on}.vload#branch - {$high_off}.vload#branch + {$high_on}.vvss#branch - {$high_off}.vvss#branch
let step_low = input_low - {$low_off}.vfd#branch
let step_high = input_high - {$high_off}.vfd#branch

* the follower must deliver the cell current into fd, or the mirror is not what was measured
let broken = 0
if abs(input_low/2.8u - 1) gt 0.01
  echo "* input current at the low boundary not reached"
  let broken = 1
end
if abs(input_high/12.6u - 1) gt 0.01
  echo "* input current at the high boundary not reached"
  let broken = 1
end

if broken eq 0
  let ratio_low = leg_low/step_low
  let ratio_high = leg_high/step_high
  let leg_low_ua = leg_low*1e6
  let leg_high_ua = leg_high*1e6
  echo leg_a_low_ua = $&leg_low_ua
  echo leg_a_high_ua = $&leg_high_ua
  echo ratio_a_low = $&ratio_low
  echo ratio_a_high = $&ratio_high
  if abs(ratio_low - 0.2) ge abs(ratio_high - 0.2)
    echo ratio_a = $&ratio_low
  else
    echo ratio_a = $&ratio_high
  end
end
.endc
.end
