rapwin clamp alone, loop gain worst over cell currents from an open cell to 40 uA
.include ../build/xschem/clamp.spice
.include ../build/xschem/mirror.spice

.param range_b=0

* supply, range, write and bandgap through its buffer
vdd vdd 0 {vdd}
vrange rngb 0 {range_b*vdd}
vwr wr 0 0
vbgs vbg_s 0 {vbg}
rbg vbg_s vbg 1k

* clamp, loop broken between the OTA output and the follower gate
xclamp vdd 0 vbg bl fd og fg wr rngb vbp vbnb clamp
vprobe fg og dc 0 ac 1
iprobe 0 og dc 0 ac 0

* mirror input on the follower drain, its copy into the 9-unit load
xmirror vdd 0 fd load rngb vbnb mirror
rload load 0 144k

* reference current and the bias copies of the reference string
iiref iref 0 2.52u
riref iref 0 100meg
xref ref1 iref vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrefc iref vbpc ref1 vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbs vbpc vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbl vbnb iref vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
xbps vbp vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bitline wire, access devices and cells, row 0 selected and the others in LRS
cbl bl 0 60f
xacc0 bl vdd int0 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell int0 sl 1e12
xacc1 bl 0 int1 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell1 int1 sl 6k
xacc2 bl 0 int2 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell2 int2 sl 6k
xacc3 bl 0 int3 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell3 int3 sl 6k
xacc4 bl 0 int4 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell4 int4 sl 6k
xacc5 bl 0 int5 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell5 int5 sl 6k
xacc6 bl 0 int6 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell6 int6 sl 6k
xacc7 bl 0 int7 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell7 int7 sl 6k
xacc8 bl 0 int8 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell8 int8 sl 6k
xacc9 bl 0 int9 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell9 int9 sl 6k
xacc10 bl 0 int10 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell10 int10 sl 6k
xacc11 bl 0 int11 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell11 int11 sl 6k
xacc12 bl 0 int12 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell12 int12 sl 6k
xacc13 bl 0 int13 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell13 int13 sl 6k
xacc14 bl 0 int14 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell14 int14 sl 6k
xacc15 bl 0 int15 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
rcell15 int15 sl 6k

* source line held low by the write driver in read
rsl sl 0 75
csl sl 0 30f

.control
set num_threads=1
let pm_worst = 360
let ugf_worst = 0
let broken = 0
let k = 0
let last = 0
let w = 0
let ugf = 0
let pm = 0

* open cell, then 0.1, 1, 4, 10 and 40 uA at 0.2 V
foreach rc 1e12 2e6 200e3 50e3 20e3 5e3
  alter rcell $rc

  * voltage injection, then current injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(og)/v(fg)
  set vplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  let ti = -(1 + i(vprobe))/i(vprobe)
  let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let mag = mag(tloop)
  let phase = 180/pi*cph(tloop)

  * first crossing of unity gain
  let k = 1
  let last = length(mag) - 1
  if mag[0] lt 1
    echo "* rcell $rc: loop gain below unity at the lowest frequency"
    let broken = 1
  end
  while k lt last
    if mag[k] lt 1
      break
    end
    let k = k + 1
  end
  if mag[k] ge 1
    echo "* rcell $rc: no unity-gain crossing below 1 GHz"
    let broken = 1
  end
  let w = (0 - log10(mag[k-1]))/(log10(mag[k]) - log10(mag[k-1]))
  let ugf = 10^(log10(frequency[k-1]) + w*(log10(frequency[k]) - log10(frequency[k-1])))
  let pm = 180 + phase[k-1] + w*(phase[k] - phase[k-1])
  echo rcell $rc ugf_hz $&ugf pm $&pm
  if pm lt pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
end

if broken eq 0
  echo pm_deg = $&pm_worst
  let ugf_mhz = ugf_worst/1e6
  echo ugf_mhz = $&ugf_mhz
end
.endc
.end
