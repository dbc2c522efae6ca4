rapwin clamp loop gain, worst over cell currents from 0 to 40 uA
.include ../spice/column.sp

.param range_b=0

* supply, range, bandgap through its buffer
vdd vdd 0 {vdd}
vrange rngb 0 {range_b*vdd}
vbgs vbg_s 0 {vbg}
rbg vbg_s vbg 1k

* the read path, loop broken between the OTA output and the follower gate
xread vdd 0 vbg iref bl 0 rngb 0 0 0 0 dout uflag vbp vbnb og fg bad readpath
vprobe fg og dc 0 ac 1
iprobe 0 og dc 0 ac 0
iiref iref 0 2.52u
riref iref 0 100meg
xldout dout 0 0 vdd vdd dout_l sky130_fd_sc_hd__buf_1
xluflag uflag 0 0 vdd vdd uflag_l sky130_fd_sc_hd__buf_1

* bitline wire, access devices and cell stand-ins, row 0 selected
cbl bl 0 60f
xacc0 bl vdd int0 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell int0 sl 1e12
xacc1 bl 0 int1 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell1 int1 sl 6k
xacc2 bl 0 int2 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell2 int2 sl 6k
xacc3 bl 0 int3 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell3 int3 sl 6k
xacc4 bl 0 int4 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell4 int4 sl 6k
xacc5 bl 0 int5 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell5 int5 sl 6k
xacc6 bl 0 int6 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell6 int6 sl 6k
xacc7 bl 0 int7 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell7 int7 sl 6k
xacc8 bl 0 int8 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell8 int8 sl 6k
xacc9 bl 0 int9 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell9 int9 sl 6k
xacc10 bl 0 int10 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell10 int10 sl 6k
xacc11 bl 0 int11 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell11 int11 sl 6k
xacc12 bl 0 int12 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell12 int12 sl 6k
xacc13 bl 0 int13 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell13 int13 sl 6k
xacc14 bl 0 int14 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell14 int14 sl 6k
xacc15 bl 0 int15 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nf=1
rcell15 int15 sl 6k

* source line held by the write driver in read
xwdrv vdd 0 bl sl 0 0 0 vdd rngb vbnb vdd wdrv
csl sl 0 30f

.control
set num_threads=1
let pm_worst = 360
let ugf_worst = 0
let nocross = 0
let k = 0
let last = 0
let w = 0
let ugf = 0
let pm = 0

* open cell, then 0.1, 1, 4, 10 and 40 uA at 0.2 V
foreach rc 1e12 2e6 200e3 50e3 20e3 5e3
  alter rcell $rc

  * voltage injection, then current injection (Tian)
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
  while k lt last
    if mag[k] lt 1
      break
    end
    let k = k + 1
  end
  if mag[k] ge 1
    echo "* rcell $rc: no unity-gain crossing below 1 GHz"
    let nocross = 1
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

if nocross eq 0
  echo pm_deg = $&pm_worst
  let ugf_mhz = ugf_worst/1e6
  echo ugf_mhz = $&ugf_mhz
end
.endc
.end
