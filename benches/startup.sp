rapwin power-up settling
.include ../spice/column.sp
.include harness.sp

* KLU in place of the default solver: the same settling times at tt; without it range A at tt had not ended
* within 10 minutes beside nine other runs
.option klu

* supplies ramp together in 100 ns, ren rises at the end of the ramp and row 1 is read every period
vrange range_b_i 0 {range_b*vdd}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdrv vdrv 0 pwl(0 0 {tramp} {vdd})
.param range_b=0
.param tramp=100n tper={50n+50n*range_b} tstop=3u
.csparam tenable={tramp}
.csparam tper={tper}
.csparam tstop={tstop}
.csparam vdd_level={vdd}

vren ren_i 0 pwl(0 0 {tramp} 0 {tramp+0.1n} {vdd})
vclk clk_i 0 pulse(0 {vdd} {tramp+tper} 100p 100p {tper/2-100p} {tper})
va0 a0_i 0 pwl(0 0 {tramp} 0 {tramp+0.1n} {vdd})
va1 a1_i 0 0
va2 a2_i 0 0
va3 a3_i 0 0
vwe we_i 0 0
vwd wd_i 0 0

* row 1 holds an undefined cell, so a right read raises uflag and keeps dout low
rc0 int0 sl {6k*(1+4*range_b)}
rc1 int1 sl {35k*(1+4*range_b)}
rc2 int2 sl 1meg
rc3 int3 sl 1meg
rc4 int4 sl 1meg
rc5 int5 sl 1meg
rc6 int6 sl 1meg
rc7 int7 sl 1meg
rc8 int8 sl 1meg
rc9 int9 sl 1meg
rc10 int10 sl 1meg
rc11 int11 sl 1meg
rc12 int12 sl 1meg
rc13 int13 sl 1meg
rc14 int14 sl 1meg
rc15 int15 sl 1meg

.control
set num_threads=1
* only the vectors that the measures read (doc/failures.md, CI did not finish within two hours)
save v(xcol.bl) v(xcol.xread.vlo) v(xcol.xread.vhi) v(dout) v(uflag)
let final = -1e9
let broken = 0
let value = 0
let edge = 0
let last = 0
let ts = 0
tran 1n $&tstop
let vhalf = vdd_level/2
let tfinal = tstop - 2n
let settled = tenable

* bl must stay within 1 % of its final value; the taps only where the latches sample them, 0.5 ns
* before each rising edge, because each edge kicks them for a few nanoseconds
meas tran final find v(xcol.bl) at=$&tfinal
if final lt -1e8
  echo "* xcol.bl has no final value"
  let broken = 1
end
let outside = abs(v(xcol.bl) - final) gt 0.01*abs(final)
let last = vecmax(outside*time)
echo "* xcol.bl final $&final V, settled from $&last s"
if last gt settled
  let settled = last
end
let final = -1e9

foreach node xcol.xread.vlo xcol.xread.vhi
  meas tran final find v($node) at=$&tfinal
  if final lt -1e8
    echo "* $node has no final value"
    let broken = 1
  end
  let last = tenable
  let edge = tenable + tper
  while edge lt tstop - tper
    let ts = edge - 0.5n
    meas tran value find v($node) at=$&ts
    if abs(value - final) gt 0.01*abs(final)
      let last = edge + tper
    end
    let edge = edge + tper
  end
  echo "* $node final $&final V, settled from $&last s"
  if last gt settled
    let settled = last
  end
  let final = -1e9
end

* reads right from the edge after the last wrong one
let edge = tenable + tper
let wrong = 0
while edge lt tstop - tper
  let ts = edge + tper/2
  meas tran qd find v(dout) at=$&ts
  meas tran qu find v(uflag) at=$&ts
  if (qd gt vhalf) + (qu lt vhalf) gt 0
    let wrong = edge + tper
  end
  let edge = edge + tper
end
if wrong gt settled
  let settled = wrong
end
let settle_us = (settled - tenable)*1e6
if broken eq 0
  print settle_us
end
.endc
.end
