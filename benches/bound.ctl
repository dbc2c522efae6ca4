* each boundary is bisected on the cell resistance, in five log steps from 45 % below to 45 % above nominal
* (3 % resolution), over reads at the bench period;
* the cells are altered in place, so every step keeps one netlist and one mismatch draw
* row 0 holds the opposite state and is read first, so the mirror and load start away from the decision
.control
set num_threads=1
* only the vectors that the measures read, which took a bound_a sample a fifth less time with the same figures
save v(dout) v(uflag) i(vs1)
let vhalf = vdd_level/2
let index = 0
let above = 0
let r_small = 0
let r_large = 0
let mid = 0
let step = 0
let te = t0 + 2*tper
let tstop = te + 0.6*tper
let ts = te + 0.5*tper
let tc = te - 0.5n
* each run halts at its first time point after ts, where the outputs are read: the clock's falling edge at ts took a
* sixth of the time steps, and up to the halt the run keeps the step sequence of a run to tstop, so the boundaries
* are those of whole runs; ngspice prints 'tran simulation interrupted' and 'doAnalyses: Too many iterations without
* convergence' at each halt, which runs without it do not print
stop when time > $&ts
let current_below = 0
let current_above = 0
let result = 0
let rp = 0
compose small values 48k 11k
compose large values 130k 29k
compose opposite values 6k 1meg
foreach boundary low high
  let r_small = small[index]*cell_scale
  let r_large = large[index]*cell_scale
  let rp = opposite[index]*cell_scale
  alter rprev = $&rp
  let current_below = 0
  let current_above = 0
  let step = 0
  while step lt 5
    let mid = sqrt(r_small*r_large)
    alter rcell = $&mid
    * a 5 ns step leaves ngspice free between edges; the measures read at fixed times
    tran 5n $&tstop
    meas tran qd find v(dout) at=$&ts
    meas tran qu find v(uflag) at=$&ts
    meas tran qi find i(vs1) at=$&tc
    if index eq 0
      let above = (qu gt vhalf) + (qd gt vhalf)
    else
      let above = qd gt vhalf
    end
    if above gt 0
      let r_small = mid
      let current_above = qi
    else
      let r_large = mid
      let current_below = qi
    end
    destroy all
    let step = step + 1
  end
  if current_below*current_above eq 0
    echo "* $boundary boundary not bracketed: every step read on one side"
  else
    let result = 1e6*(current_below + current_above)/2
    echo "{$boundary}_ua = $&result"
  end
  let index = index + 1
end
.endc
