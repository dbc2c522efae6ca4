rapwin comparator alone, input offset of the low half at the low tap, bisected on the load voltage
.include ../build/xschem/comparator.spice

.param vlo=0.081 vhi=0.363 rtap_lo=25k rtap_hi=144k ctap=1p
.param rload=144k cload=40f tper=50n edges=4
.param span=25m
.csparam vdd_level={vdd}
.csparam vlo_level={vlo}
.csparam span={span}
.csparam tper={tper}
.csparam edges={edges}

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* tail bias from a diode, as in the reference string
ibias vbp 0 2.52u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* string taps, each with the impedance of the string and its decoupling
* vhi sees the whole string below it, vlo two units in parallel with seven
vtap_lo tap_lo 0 {vlo}
rtap_lo tap_lo vlo {rtap_lo}
ctap_lo vlo 0 {ctap}
vtap_hi tap_hi 0 {vhi}
rtap_hi tap_hi vhi {rtap_hi}
ctap_hi vhi 0 {ctap}

* load node, the mirror current into the load resistor as its Thevenin source,
* and the rest of the node's capacitance beside it
vsource source 0 {vlo}
rsource source load {rload}
cload load 0 {cload}

* clock
vclock clock_in 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
xbuffer clock_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

xdut vdd vss load vlo vhi clk vbp lo hi comparator
clo lo 0 10f
chi hi 0 10f

.control
set num_threads=1
let half = vdd_level/2
let tstop = (edges + 0.5)*tper
let tbefore = tper/2 - 1n
let lower = vlo_level - span
let upper = vlo_level + span
let probe = 0
let highs = 0
let edge = 0
let tsample = 0
let above = 0
let difference = 0
let difference_above = 0
let difference_below = 0
let seen_above = 0
let seen_below = 0
let offset_mv = 0

* both ends of the span first, then bisection
* The first edge is not judged, because the latch starts from an arbitrary state
* and the inputs carry no kick from an earlier edge yet. Load minus vlo is read
* before the first edge, where the sources alone set it.
let step = 0
while step lt 12
  if step eq 0
    let probe = lower
  else
    if step eq 1
      let probe = upper
    else
      let probe = (lower + upper)/2
    end
  end
  alter vsource dc = $&probe
  tran 0.1n $&tstop

  meas tran load_start find v(load) at=$&tbefore
  meas tran tap_start find v(vlo) at=$&tbefore
  let difference = load_start - tap_start
  let highs = 0
  let edge = 2
  while edge le edges
    let tsample = (edge - 0.5)*tper + 0.8*tper
    meas tran decision find v(lo) at=$&tsample
    if decision gt half
      let highs = highs + 1
    end
    let edge = edge + 1
  end
  let above = highs gt (edges - 1)/2
  echo "* step $&step: load $&difference V from vlo, $&highs edges high"

  if above
    let upper = probe
    let difference_above = difference
    let seen_above = 1
  else
    let lower = probe
    let difference_below = difference
    let seen_below = 1
  end
  destroy all
  let step = step + 1
end

if seen_above and seen_below
  let offset_mv = 1e3*(difference_above + difference_below)/2
  echo "offset_mv = $&offset_mv"
else
  echo "* offset not bracketed: every step decided on one side of vlo within $&span V"
end
.endc
.end
