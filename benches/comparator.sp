* comparator testbench

.param vlo=0.081 vhi=0.363 rload=144k

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbp 0 2.52u
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* string taps
vtap_lo tap_lo 0 {vlo}
rtap_lo tap_lo inm_lo 25k
ctap_lo inm_lo 0 2p
vtap_hi tap_hi 0 {vhi}
rtap_hi tap_hi inm_hi 144k
ctap_hi inm_hi 0 2p

* load node
* Each input is held for six clocks, so the node settles through 144 kOhm before the
* decisions that are checked.
iload 0 inp pwl(
+ 0n {vlo/rload} 30n {vlo/rload} 30.1n {(vlo+2m)/rload}
+ 330n {(vlo+2m)/rload} 330.1n {(vlo-2m)/rload} 630n {(vlo-2m)/rload}
+ 630.1n {(vlo+2m)/rload} 930n {(vlo+2m)/rload} 930.1n {(vhi+2m)/rload}
+ 1230n {(vhi+2m)/rload} 1230.1n {(vhi-2m)/rload} 1530n {(vhi-2m)/rload}
+ 1530.1n {(vhi+2m)/rload} 1830n {(vhi+2m)/rload} 1830.1n {(vlo-2m)/rload}
+ 2130n {(vlo-2m)/rload} 2130.1n {(vhi-2m)/rload} 2430n {(vhi-2m)/rload}
+ 2430.1n {1.12/rload} 2527n {1.12/rload} 2527.1n {(vlo+2m)/rload}
+ 2830n {(vlo+2m)/rload} 2830.1n {1.12/rload} 2927n {1.12/rload}
+ 2927.1n {(vlo-2m)/rload} 3230n {(vlo-2m)/rload} 3230.1n {1.12/rload}
+ 3327n {1.12/rload} 3327.1n {(vhi+2m)/rload} 3630n {(vhi+2m)/rload}
+ 3630.1n {1.12/rload} 3727n {1.12/rload} 3727.1n {(vhi-2m)/rload}
+ )
rload inp 0 {rload}
cload inp 0 20f

* load reset after the 1.1 V reads
vreset reset 0 pwl(
+ 0n 0 2527n 0 2527.1n {vdd} 2529n {vdd}
+ 2529.1n 0 2927n 0 2927.1n {vdd} 2929n {vdd}
+ 2929.1n 0 3327n 0 3327.1n {vdd} 3329n {vdd}
+ 3329.1n 0 3727n 0 3727.1n {vdd} 3729n {vdd}
+ 3729.1n 0
+ )
xreset inp reset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock
vclock clock_in 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xbuffer clock_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* window comparator
vdd_window vdd_window vdd 0
xwindow vdd_window vss inp inm_lo inm_hi clk vbp outp_lo outp_hi comparator
cp_lo outp_lo 0 10f
cp_hi outp_hi 0 10f

.control
set num_threads=1
save vdd inp inm_lo inm_hi clk outp_lo outp_hi vdd_window#branch xwindow.pre_p_l xwindow.pre_n_l

* preamp gain, latch held in reset
dc vtap_lo 0.078 0.084 0.001
let slope = -deriv(v(xwindow.pre_p_l) - v(xwindow.pre_n_l))
meas dc gain_dc find slope at=0.081
set preamp_gain = "$&gain_dc"

tran 20p 4040n
meas tran supply find v(vdd) at=1n
let half = supply/2
let d_lo = v(inp) - v(inm_lo)
let d_hi = v(inp) - v(inm_hi)
let errors = 0
let unchecked = 0
let delay = 0
let kick = 0

* decisions
* The expected decision is the sign of inp - inm at the edge. Edges closer than
* 0.5 mV, met only while the node settles, are counted as unchecked.
let k = 1
while k <= 80
  meas tran tedge when v(clk)=half rise=$&k
  let tsample = tedge + 40n
  let tbefore = tedge - 1n
  foreach side lo hi
    meas tran vdiff find d_$side at=$&tedge
    meas tran now find v(outp_$side) at=$&tsample
    meas tran before find v(outp_$side) at=$&tbefore
    if abs(vdiff) < 0.5m
      let unchecked = unchecked + 1
    else
      if (vdiff > 0) ne (now > half)
        let errors = errors + 1
        echo "wrong decision: $side, edge $&k, inp - inm $&vdiff V"
      end
    end
    if ((now > half) ne (before > half)) and (abs(vdiff) < 5m)
      let tout = tedge + 1
      if now > half
        meas tran tout when v(outp_$side)=half rise=1 from=$&tedge
      else
        meas tran tout when v(outp_$side)=half fall=1 from=$&tedge
      end
      if tout - tedge > delay
        let delay = tout - tedge
      end
    end
  end
  let k = k + 1
end

* load node step after settled edges, from just before the clock starts to move
let j = 0
while j < 8
  let trise = 275n + 300n * j
  foreach offset 0 25n 50n
    let tstart = trise + $offset
    meas tran tedge when v(clk)=half cross=1 from=$&tstart
    let tend = tedge + 1n
    let tquiet = tedge - 0.3n
    meas tran vstart find v(inp) at=$&tquiet
    meas tran vhigh max v(inp) from=$&tquiet to=$&tend
    meas tran vlow min v(inp) from=$&tquiet to=$&tend
    let step = max(vhigh - vstart, vstart - vlow)
    if step > kick
      let kick = step
    end
  end
  let j = j + 1
end

meas tran current avg vdd_window#branch from=25n to=2425n

let kick_mv = kick * 1e3
let delay_ns = delay * 1e9
let idd_ua = -current * 1e6
echo "errors = $&errors"
echo "unchecked = $&unchecked"
echo "kick_mv = $&kick_mv"
echo "delay_ns = $&delay_ns"
echo "preamp_gain = $preamp_gain"
echo "idd_ua = $&idd_ua"
.endc
.end
