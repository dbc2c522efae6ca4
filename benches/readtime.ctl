* range A cells at the written states, then at the state limits, times cell_scale; the opposite row precedes each
* the clock and address sources are altered in place, so every step keeps one netlist and one mismatch draw;
* each step checks the edge under test and the one after it
* Each case is first read at two periods, then at the worst time found so far (of the written states for a written
* state), and is bisected only when it is wrong there. A bisection step at or below a time known to be wrong is taken
* as wrong without a run, so a bisected case ends where the full bisection would.
.control
set num_threads=1
* only the vectors that the measures read (doc/failures.md, CI did not finish within two hours)
save v(dout) v(uflag)
compose cells values 35k 6k 200k 50k 10k 100k 25k
compose opposite values 1meg 1meg 6k 1meg 1meg 6k 1meg
compose wantd values 0 1 0 0 1 0 0
compose wantu values 1 0 0 1 0 0 1
compose written values 1 1 1 0 0 0 0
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
let phase = 0
let bound = 0
let known_wrong = 0
let within = 0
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
foreach name undefined lrs hrs undefined_high lrs_limit hrs_limit undefined_low
  let r = cells[index]*cell_scale
  let rp = opposite[index]*cell_scale
  alter rcell = $&r
  alter rprev = $&rp
  foreach mode 1 0
    let tf = t0 + $mode*tper - 20n*(1 - $mode)
    let t1 = tf + 1n
    let t2 = tf + 1.1n
    compose apwl values 0 0 $&t1 0 $&t2 $&v
    alter @va0[pwl] = apwl
    let bound = worst*1e-9
    if written[index] = 1
      let bound = worst_written*1e-9
    end
    let lo = 4e-9
    let hi = 2*tper
    let known_wrong = 0
    let within = 0
    let failed = 0
    let step = 0
    let phase = 0
    let mid = hi
    while phase lt 3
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

      * two periods, then the worst so far, then the bisection
      if phase = 0
        let phase = 2
        if ok = 0
          let failed = 1
          let phase = 3
        end
        if phase = 2
          if bound gt 0
            let phase = 1
            let mid = bound
            if bound ge 2*tper
              let within = 1
              let phase = 3
            end
          end
        end
      else
        if phase = 1
          let phase = 2
          if ok = 1
            let within = 1
            let phase = 3
          else
            let known_wrong = bound
          end
        else
          if ok = 1
            let hi = mid
          else
            let lo = mid
          end
          let step = step + 1
        end
      end

      * next bisection step that needs a run
      if phase = 2
        let mid = (lo + hi)/2
        while step lt 5
          if mid gt known_wrong + 1e-13
            break
          end
          let lo = mid
          let step = step + 1
          let mid = (lo + hi)/2
        end
        if step ge 5
          let phase = 3
        end
      end
    end
    let ns = hi*1e9
    if within = 1
      let ns = bound*1e9
      echo "* $name after $mode rows: right within $&ns ns, the worst so far"
    else
      if failed = 1
        echo "* $name after $mode rows: wrong even at two periods"
        let ns = 1000
      end
      echo "rt_{$name}_{$mode}_ns = $&ns"
    end
    if ns gt worst
      let worst = ns
    end
    if written[index] = 1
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
