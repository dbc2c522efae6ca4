* range A cells at the written states, then at the state limits, times cell_scale; the opposite row precedes each
* the clock and address sources are altered in place, so every step keeps one netlist and one mismatch draw;
* each step checks the edge under test and the one after it
.control
set num_threads=1
compose cells values 6k 35k 200k 10k 25k 50k 100k
compose opposite values 1meg 1meg 6k 1meg 1meg 1meg 6k
compose wantd values 1 0 0 1 0 0 0
compose wantu values 0 1 0 0 1 1 0
let vhalf = vdd_level/2
let worst = 0
let worst_written = 0
let index = 0
let r = 0
let rp = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let failed = 0
let tf = 0
let te = 0
let tstop = 0
let ok = 0
let k = 0
let ts = 0
let ns = 0
let t1 = 0
let t2 = 0
let v = vdd_level
let j = 0
let m = 0
compose offsets values 0 0.1n 5n 5.1n
compose levels values 0 1 1 0
compose edges values 0 0 0 0
let clkpwl = vector(34)*0
foreach name lrs undefined hrs lrs_limit undefined_low undefined_high hrs_limit
  let r = cells[index]*cell_scale
  let rp = opposite[index]*cell_scale
  alter rcell = $&r
  alter rprev = $&rp
  foreach mode 0 1
    let tf = t0 + $mode*tper - 20n*(1 - $mode)
    let t1 = tf + 1n
    let t2 = tf + 1.1n
    compose apwl values 0 0 $&t1 0 $&t2 $&v
    alter @va0[pwl] = apwl
    let lo = 4e-9
    let hi = 2*tper
    let mid = hi
    let step = 0
    let failed = 0
    while step lt 6
      let te = t0 + $mode*tper + mid
      let tstop = te + 1.6*tper
      let edges[0] = tf
      let edges[1] = te
      let edges[2] = te + tper
      let edges[3] = te + 2*tper
      let j = 0
      while j lt 4
        let m = 0
        while m lt 4
          let clkpwl[2 + 8*j + 2*m] = edges[j] + offsets[m]
          let clkpwl[3 + 8*j + 2*m] = levels[m]*v
          let m = m + 1
        end
        let j = j + 1
      end
      alter @vclk[pwl] = clkpwl
      tran 2n $&tstop
      let ok = 1
      let k = 0
      while k lt 2
        let ts = te + (k + 0.5)*tper
        meas tran qd find v(dout) at=$&ts
        meas tran qu find v(uflag) at=$&ts
        if (qd gt vhalf) ne wantd[index]
          let ok = 0
        end
        if (qu gt vhalf) ne wantu[index]
          let ok = 0
        end
        let k = k + 1
      end
      destroy all
      if step = 0
        if ok = 0
          let failed = 1
          break
        end
      else
        if ok = 1
          let hi = mid
        else
          let lo = mid
        end
      end
      let mid = (lo + hi)/2
      let step = step + 1
    end
    let ns = hi*1e9
    if failed = 1
      echo "* $name after $mode rows: wrong even at two periods"
      let ns = 1000
    end
    echo "rt_{$name}_{$mode}_ns = $&ns"
    if ns gt worst
      let worst = ns
    end
    if index lt 3
      if ns gt worst_written
        let worst_written = ns
      end
    end
  end
  let index = index + 1
end
echo "read_time_written_ns = $&worst_written"
echo "read_time_ns = $&worst"
.endc
