#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
SOURCES = ["cell_array.sv", "lag.sv", "clamp.sv", "mirror.sv", "load.sv", "refstring.sv", "comparator.sv", "column_model.sv"]
BOUNDARIES = ["a_low", "a_high", "b_low", "b_high"]

# reference current of the boundary slice, and the cells at which the blocks are characterized (range A ohms):
# the opposite rows of the boundary search and cells near the nominal low and high boundaries
IREF = "2.52u"
LRS_ROW = 6e3
HRS_ROW = 1e6
LOW_CELLS = (62e3, 80e3)
HIGH_CELLS = (13e3, 17e3)


class BenchError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for match in re.finditer(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


def worst_error(model, transistor):
    """Worst |model - transistor| / transistor in percent over the boundaries, and its name."""
    worst = None
    for name in BOUNDARIES:
        if name not in model or name not in transistor:
            raise BenchError(f"boundary {name} missing")
        if transistor[name] <= 0:
            raise BenchError(f"transistor boundary {name} is not positive")
        error = abs(model[name] - transistor[name]) / transistor[name] * 100
        if worst is None or error > worst[0]:
            worst = (error, name)
    return worst


def read_parameters(path):
    """The parameter file as a dict; the same rules as the model's own reader."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2:
            raise BenchError(f"{path}:{number}: not a name and a value")
        values[parts[0]] = float(parts[1])
    return values


def write_parameters(path, values):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vbg = float(os.environ["SIGNOFF_VBG"])
        except (KeyError, ValueError) as missing:
            raise BenchError(f"corner environment incomplete: {missing}")
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    def ngspice(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"rapwin model block run {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        if status != 0 or re.search(r"^\s*error", text, re.I | re.M):
            raise BenchError(f"ngspice failed on {deck} (exit {status}), see {log}")
        return text


def column_text(pattern, flags=re.M):
    """A line or block of spice/column.sp or spice/readpath.sp, so that the block decks keep the column's values."""
    text = (ROOT / "spice/column.sp").read_text() + (ROOT / "spice/readpath.sp").read_text()
    match = re.search(pattern, text, flags)
    if not match:
        raise BenchError(f"column netlist has no {pattern}")
    return match[0]


def bench_timing(deck):
    text = (BENCHES / deck).read_text()
    match = re.search(r"^\.param t0=(\S+)n tper=(\S+)n", text, re.M)
    if not match:
        raise BenchError(f"{deck} gives no t0 and tper")
    return float(match[1]), float(match[2])


def supplies(range_b):
    return f""".param range_b={range_b}
vdd vdd 0 {{vdd}}
vbgs vbg_s 0 {{vbg}}
rbg vbg_s vbg 1k
vrng rngb 0 {{range_b*vdd}}
iiref iref 0 {IREF}
riref iref 0 100meg
"""


def access(row, gate):
    line = column_text(r"^xacc0 .*$")
    return re.sub(r"^xacc0 bl wl0 int0 vss", f"xacc{row} bl {gate} int{row} 0", line)


def wave(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    if not rows:
        raise BenchError(f"{path} holds no data")
    return rows


def column(rows, index):
    """Time and one vector of a wrdata file (each vector is written with its own time column)."""
    return [row[0] for row in rows], [row[2 * index + 1] for row in rows]


def at(times, values, when):
    for k in range(1, len(times)):
        if times[k] >= when:
            share = (when - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def crossing(times, values, level, after, rising=True):
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if (values[k - 1] < level <= values[k]) if rising else (values[k - 1] > level >= values[k]):
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise BenchError(f"no crossing of {level} after {after}")


def two_lags(times, values, start, stop, period, final=None, blank=None):
    """A step response as a fast lag and, for the share `weight`, a slow lag after it: (fast, slow, weight).

    The slow lag is the exponential tail through the deficit at 0.2 and 0.6 of a read period after the step;
    the fast lag and the weight then give the tail's amplitude and the step's area. Until `blank` the response
    is taken as a straight line, because the load's reset and preset put spikes on the leg current."""
    before = at(times, values, start - 0.2e-9)
    if final is None:
        final = at(times, values, stop)
    step = final - before
    if abs(step) < 1e-15:
        raise BenchError("step response without a step")

    def measured(when):
        return (final - at(times, values, when)) / step

    # the preset release kicks the leg past its target for a few tenths of a nanosecond, so the blank ends
    # at the first sample after it that lies between the old and the new value and has stopped jumping
    if blank is not None:
        previous = None
        for when in times:
            if when > start + 0.2 * period:
                break
            if when < blank:
                continue
            now = measured(when)
            if previous is not None and 0 < now < 1 and abs(now - previous) < 0.01:
                blank = when
                break
            previous = now

    def deficit(when):
        if blank is not None and when < blank:
            # taken as an exponential fall under the spikes, because a straight line overstates the area of a
            # fast fall several times
            edge = deficit(blank)
            if 0 < edge < 1:
                return edge ** ((when - start) / (blank - start))
            return 1 + (edge - 1) * (when - start) / (blank - start)
        return measured(when)

    area = 0.0
    for k in range(1, len(times)):
        if times[k] <= start or times[k - 1] >= stop:
            continue
        left, right = max(times[k - 1], start), min(times[k], stop)
        area += (deficit(left) + deficit(right)) / 2 * (right - left)
    area = max(area, 0.0)

    early, late = start + 0.2 * period, start + 0.6 * period
    if late >= stop:
        raise BenchError("step response shorter than its tail window")
    first, second = deficit(early), deficit(late)
    if not first > second > 0:
        return area, 0.0, 0.0
    slow = (late - early) / math.log(first / second)
    amplitude = first * math.exp((early - start) / slow)

    # deficit = (1 - w) e^(-t/fast) + w (slow e^(-t/slow) - fast e^(-t/fast)) / (slow - fast):
    # area = fast + w slow, and the tail's amplitude is w slow / (slow - fast)
    if abs(amplitude - 1) > 1e-6:
        fast = (area - amplitude * slow) / (1 - amplitude)
    else:
        fast = 0.0
    if 0 <= fast < slow:
        weight = amplitude * (slow - fast) / slow
    else:
        weight = amplitude
    weight = min(max(weight, 0.0), 1.0)
    fast = max(area - weight * slow, 0.0)
    return fast, slow, weight


def excess(times, values, start, period):
    """The new row's current as final * (1 + excess e^(-t/settle)) after the row change at start: (excess, settle).

    The tail is taken through 0.6 and 1.0 of a read period, which bracket the decision; a current that has
    settled there, or crosses its final value between them, gives no tail."""
    final = values[-1]
    if abs(final) < 1e-15:
        raise BenchError("cell current without a final value")
    early, late = start + 0.6 * period, start + period
    if late >= times[-1]:
        raise BenchError("cell current shorter than its tail window")
    first, second = (at(times, values, when) / final - 1 for when in (early, late))
    if not (first > second > 0 or first < second < 0):
        return 0.0, 0.0
    settle = (late - early) / math.log(first / second)
    return first * math.exp((early - start) / settle), settle


def load_pole(times, voltage, leg, r_load, start, stop):
    """R_L C of the load node from its own equation, C dV/dt = i_leg - V / R_L, integrated from start to stop
    with the measured leg current."""
    rise = at(times, voltage, stop) - at(times, voltage, start)
    if rise <= 0:
        raise BenchError(f"load does not rise between {start:.4g} and {stop:.4g} s")
    area = 0.0
    for k in range(1, len(times)):
        if times[k] <= start or times[k - 1] >= stop:
            continue
        left, right = max(times[k - 1], start), min(times[k], stop)
        excess = [at(times, leg, when) * r_load - at(times, voltage, when) for when in (left, right)]
        area += (excess[0] + excess[1]) / 2 * (right - left)
    if area <= 0:
        raise BenchError("load pole not positive")
    return area / rise


# blocks

def refstring(corner):
    body = supplies(0) + f"""xref vdd 0 iref vbp vbnb load vlo vhi 0 0 nobias refstring
iload 0 load 1u
.control
set num_threads=1
op
let v_lo = v(vlo)
let v_hi = v(vhi)
let v_pre = v(xref.vpre)
let load_one = v(load)
print v_lo v_hi v_pre load_one
alter iload dc = 3u
op
let load_three = v(load)
print load_three
.endc"""
    found = figures(corner.ngspice("refstring", body))
    taps = {name: found[name] for name in ("v_lo", "v_hi", "v_pre")}
    taps["r_load"] = (found["load_three"] - found["load_one"]) / 2e-6
    return taps


def frontend(corner, range_b, taps, period):
    """Clamp, access device and mirror: bl, series drop and both legs at the boundaries, then a row change."""
    scale = 1 + 4 * range_b
    wire_bl = column_text(r"^cwbl .*$").replace("vss", "0")
    wire_fd = column_text(r"^cwfd .*$").replace("vss", "0")

    # the other rows' access devices load bl with their junctions and slow the clamp's recovery after a row change
    count = len(re.findall(r"^xacc\d+ ", column_text(r"^\.subckt column .*?^\.ends", re.M | re.S), re.M))
    if count < 2:
        raise BenchError("column netlist has fewer than two access devices")
    unselected = "\n".join(f"{access(row, '0')}\nrc{row} int{row} sl {HRS_ROW * scale}" for row in range(2, count))
    body = supplies(range_b) + f"""xref vdd 0 iref vbp vbnb string_load vlo vhi 0 0 nobias refstring
xclamp vdd 0 vbg bl fdc gate gate 0 rngb vbp vbnb clamp
vfd fdc fd 0
xmirror vdd 0 fd leg rngb vbnb mirror
vleg leg 0 {taps['v_lo']}
{wire_bl}
{wire_fd}
{access(0, 'wl0')}
{access(1, 'wl1')}
{unselected}
vs0 int0 c0 0
rprev c0 sl {LRS_ROW * scale}
vs1 int1 c1 0
rcell c1 sl {LOW_CELLS[0] * scale}
xwdrv vdd 0 bl sl 0 0 0 vdd rngb vbnb vdd wdrv
csl sl 0 30f
vwl0 wl0 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0)
vwl1 wl1 0 pwl(0 0 5n 0 5.1n {{vdd}})
.control
set num_threads=1
"""
    points = [("low", LOW_CELLS, taps["v_lo"]), ("high", HIGH_CELLS, taps["v_hi"])]
    for name, cells, tap in points:
        for index, cell in enumerate(cells):
            body += f"""alter vleg dc = {tap}
alter rprev = {cell * scale}
op
let {name}{index}_bl = v(bl)
let {name}{index}_cell = i(vs0)
let {name}{index}_drop = v(bl) - v(int0) + v(sl)
let {name}{index}_leg = i(vleg)
let {name}{index}_fd = -i(vfd)
print {name}{index}_bl {name}{index}_cell {name}{index}_drop {name}{index}_leg {name}{index}_fd
"""
    for name, previous, cell, tap in (("fall", LRS_ROW, LOW_CELLS, taps["v_lo"]), ("rise", HRS_ROW, HIGH_CELLS, taps["v_hi"])):
        body += f"""alter vleg dc = {tap}
alter rprev = {previous * scale}
alter rcell = {math.sqrt(cell[0] * cell[1]) * scale}
op
let {name}_prior_leg = i(vleg)
let {name}_prior_fd = -i(vfd)
print {name}_prior_leg {name}_prior_fd
tran 0.1n {3 * period}n
wrdata {name}_{range_b}.txt i(vfd) i(vleg) v(bl) i(vs1)
"""
    body += ".endc"
    found = figures(corner.ngspice(f"frontend_{range_b}", body))
    result = {}
    for name, cells, tap in points:
        currents = [found[f"{name}{k}_cell"] for k in range(2)]
        legs = [found[f"{name}{k}_leg"] for k in range(2)]
        bls = [found[f"{name}{k}_bl"] for k in range(2)]
        drops = [found[f"{name}{k}_drop"] for k in range(2)]
        ratio = (legs[1] - legs[0]) / (currents[1] - currents[0])
        result[f"ratio_{name}"] = ratio
        result[f"leg_offset_{name}"] = legs[0] - ratio * currents[0]
        result[f"bl_{name}"] = sum(bls) / 2
        result[f"current_{name}"] = sum(currents) / 2
        result[f"series_{name}"] = sum(d / i for d, i in zip(drops, currents)) / 2
        result[f"fd_{name}"] = (found[f"{name}0_fd"] + found[f"{name}1_fd"]) / 2
        result[f"leg_{name}"] = sum(legs) / 2
    result["bl_slope"] = (result["bl_high"] - result["bl_low"]) / (result["current_high"] - result["current_low"])
    result["bl_zero"] = result["bl_low"] - result["bl_slope"] * result["current_low"]
    result["series"] = (result["series_low"] + result["series_high"]) / 2
    for name in ("fall", "rise"):
        rows = wave(corner.folder / f"{name}_{range_b}.txt")
        times, fd = column(rows, 0)
        fast, slow, weight = two_lags(times, fd, 5.1e-9, 3 * period * 1e-9, period * 1e-9)
        result[f"clamp_fast_{name}"] = fast
        result[f"clamp_slow_{name}"] = slow
        result[f"clamp_weight_{name}"] = weight
        result[f"prior_fd_{name}"] = found[f"{name}_prior_fd"]
        _, cell = column(rows, 3)
        result[f"cell_excess_{name}"], result[f"cell_settle_{name}"] = excess(times, cell, 5.1e-9, period * 1e-9)
    return result


def load(corner, range_b, front, taps, timing):
    """Load node with its preset, the mirror legs and the comparator on it, clocked by the column's clockgen."""
    t0, period = timing
    clockgen = column_text(r"^\.subckt clockgen .*?^\.ends clockgen", re.M | re.S)
    wire_load = column_text(r"^cwload .*$").replace("vss", "0")
    wire_fd = column_text(r"^cwfd .*$").replace("vss", "0")
    runs = {}
    # an ideal source steps the mirror input from the previous row's current to the new one at the row change,
    # so that the mirror leaves the previous row's state as in the column and the clamp stays out
    for name, index in (("fall", "low"), ("rise", "high")):
        prior, new = front[f"prior_fd_{name}"], front[f"fd_{index}"]
        body = supplies(range_b) + clockgen + f"""
.param t0={t0}n tper={period}n
xdren ren_i 0 0 vdd vdd ren sky130_fd_sc_hd__buf_2
xdclk clk_i 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vren ren_i 0 pwl(0 0 {{t0}} 0 {{t0+0.1n}} {{vdd}})
vclk clk_i 0 pulse(0 {{vdd}} {{t0+tper}} 100p 100p {{tper/2-100p}} {{tper}})
xclock vdd 0 clk ren cclk dclk rst pre clockgen
xref vdd 0 iref vbp vbnb load vlo vhi rst pre nobias refstring
xmirror vdd 0 fd leg rngb vbnb mirror
vsense leg load 0
xwindow vdd 0 load vlo vhi cclk vbp lo hi comparator
{wire_load}
{wire_fd}
ifd fd 0 pwl(0 {prior} {{t0+tper+1n}} {prior} {{t0+tper+1.1n}} {new})
.control
set num_threads=1
tran 0.05n {t0 + 2 * period + 8}n
wrdata load_{name}_{range_b}.txt v(load) v(clk_i) v(cclk) v(pre) v(rst) v(ren) v(xref.vpre) v(dclk) i(vsense)
.endc"""
        corner.ngspice(f"load_{name}_{range_b}", body)
        runs[name] = wave(corner.folder / f"load_{name}_{range_b}.txt")

    half = corner.vdd / 2
    result = {}
    starts, priors = [], []
    for name, index in (("fall", "low"), ("rise", "high")):
        rows = runs[name]
        times, voltage = column(rows, 0)
        _, clk = column(rows, 1)
        _, cclk = column(rows, 2)
        _, pre = column(rows, 3)
        _, rst = column(rows, 4)
        _, ren = column(rows, 5)
        _, dclk = column(rows, 7)
        edge = crossing(times, clk, half, (t0 + period - 1) * 1e-9)
        ren_edge = crossing(times, ren, half, 0)
        rst_on = crossing(times, rst, half, edge)
        pre_off = crossing(times, pre, half, rst_on, rising=False)
        next_edge = crossing(times, clk, half, edge + 2e-9)
        next_cclk = crossing(times, cclk, half, next_edge - 1e-9)
        priors.append(at(times, voltage, rst_on))
        starts.append(at(times, voltage, pre_off))
        _, leg = column(rows, 8)
        change = edge + 1.05e-9
        fast, slow, weight = two_lags(times, leg, change, next_cclk, period * 1e-9, front[f"leg_{index}"], pre_off)
        result[f"mirror_fast_{name}"] = fast
        result[f"mirror_slow_{name}"] = slow
        result[f"mirror_weight_{name}"] = weight
        if name == "rise":
            result["cclk_delay"] = next_cclk - next_edge
            result["dclk_delay"] = crossing(times, dclk, half, next_edge) - next_edge
            result["rst_delay"] = rst_on - edge
            result["pre_end_delay"] = pre_off - edge
            result["ren_pre_end_delay"] = crossing(times, pre, half, crossing(times, pre, half, ren_edge), rising=False) - ren_edge
            result["ren_start"] = at(times, voltage, ren_edge + result["ren_pre_end_delay"])
            result["tau"] = load_pole(times, voltage, leg, taps["r_load"], pre_off, next_cclk)
    # the preset leaves part of the load's earlier voltage: start = base + share * earlier
    share = (starts[0] - starts[1]) / (priors[0] - priors[1])
    result["preset_share"] = share
    result["preset_base"] = starts[1] - share * priors[1]
    return result


def comparator(corner, taps):
    """Offset of each half at its tap by bisection, and the delay from the clock to a decision at 5 mV.

    Each input steps up by 10 mV between the two clock edges, so that the first edge decides 0 and the second,
    the judged one, can rise."""
    span = 0.02
    body = supplies(0) + f"""vlo vlo 0 {taps['v_lo']}
vhi vhi 0 {taps['v_hi']}
vlo_in low_src 0 {taps['v_lo']}
vhi_in high_src 0 {taps['v_hi']}
vlo_step low_in low_src pwl(0 -10m 20n -10m 20.1n 0)
vhi_step high_in high_src pwl(0 -10m 20n -10m 20.1n 0)
xref vdd 0 iref vbp vbnb ref_load ref_lo ref_hi 0 0 nobias refstring
vclock clock_in 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
xbuffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xlow vdd 0 low_in vlo vhi_far clk vbp lo hi_unused comparator
xhigh vdd 0 high_in vlo_far vhi clk vbp lo_unused hi comparator
vlo_far vlo_far 0 {taps['v_lo']}
vhi_far vhi_far 0 {taps['v_hi']}
clo lo 0 10f
chi hi 0 10f
.control
set num_threads=1
let half = {corner.vdd}/2
let low_below = -{span}
let low_above = {span}
let high_below = -{span}
let high_above = {span}
let step = 0
let probe_low = 0
let probe_high = 0
let level = 0
while step lt 10
  let probe_low = (low_below + low_above)/2
  let probe_high = (high_below + high_above)/2
  let level = {taps['v_lo']} + probe_low
  alter vlo_in dc = $&level
  let level = {taps['v_hi']} + probe_high
  alter vhi_in dc = $&level
  tran 0.05n 38n
  meas tran lo_out find v(lo) at=36n
  meas tran hi_out find v(hi) at=36n
  if lo_out gt half
    let low_above = probe_low
  else
    let low_below = probe_low
  end
  if hi_out gt half
    let high_above = probe_high
  else
    let high_below = probe_high
  end
  destroy all
  let step = step + 1
end
let offset_lo = (low_below + low_above)/2
let offset_hi = (high_below + high_above)/2
let level = {taps['v_lo']} + offset_lo + 5m
alter vlo_in dc = $&level
let level = {taps['v_hi']} + offset_hi + 5m
alter vhi_in dc = $&level
tran 0.02n 38n
meas tran clock_edge when v(clk)=half rise=2
meas tran lo_edge when v(lo)=half rise=1 from=30n
meas tran hi_edge when v(hi)=half rise=1 from=30n
let delay_lo = lo_edge - clock_edge
let delay_hi = hi_edge - clock_edge
print offset_lo offset_hi delay_lo delay_hi
.endc"""
    found = figures(corner.ngspice("comparator", body))
    for name in ("offset_lo", "offset_hi", "delay_lo", "delay_hi"):
        if name not in found:
            raise BenchError(f"comparator run gave no {name}")
    for name in ("offset_lo", "offset_hi"):
        if abs(found[name]) > 0.9 * span:
            raise BenchError(f"comparator {name} at the end of its search span")
    return {name: found[name] for name in ("offset_lo", "offset_hi", "delay_lo", "delay_hi")}


def parameters(corner):
    taps = refstring(corner)
    timing = {0: bench_timing("bound_a.sp"), 1: bench_timing("bound_b.sp")}
    values = {"vdd": corner.vdd}
    values.update({name: taps[name] for name in ("v_lo", "v_hi", "v_pre", "r_load")})
    values.update(comparator(corner, taps))
    for range_b, suffix in ((0, "a"), (1, "b")):
        front = frontend(corner, range_b, taps, timing[range_b][1])
        for name in ("bl_zero", "bl_slope", "series", "ratio_low", "leg_offset_low", "ratio_high", "leg_offset_high"):
            values[f"{name}_{suffix}"] = front[name]
        settle = load(corner, range_b, front, taps, timing[range_b])
        for block, source in (("clamp", front), ("mirror", settle)):
            for direction in ("rise", "fall"):
                for part in ("fast", "slow", "weight"):
                    values[f"{block}_{part}_{direction}_{suffix}"] = source[f"{block}_{part}_{direction}"]
        for name in ("tau", "preset_share", "preset_base"):
            values[f"load_{name}_{suffix}"] = settle[name]
        for direction in ("rise", "fall"):
            for part in ("excess", "settle"):
                values[f"cell_{part}_{direction}_{suffix}"] = front[f"cell_{part}_{direction}"]
        if range_b == 0:
            for name in ("cclk_delay", "dclk_delay", "rst_delay", "pre_end_delay", "ren_pre_end_delay"):
                values[name] = settle[name]
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
    return values


# model and transistors

def model_boundaries(corner, parameter_file):
    build = corner.folder / "model.vvp"
    sources = [str(MODEL / name) for name in SOURCES] + [str(MODEL / "boundary_search.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "boundary_search"] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr)
    t0, period_a = bench_timing("bound_a.sp")
    _, period_b = bench_timing("bound_b.sp")
    ran = subprocess.run(["vvp", "-n", str(build), f"+model_params={parameter_file}", f"+t0={t0}",
                          f"+period_a={period_a}", f"+period_b={period_b}"], capture_output=True, text=True)
    (corner.folder / "model_search.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError("model boundary search failed, see model_search.log")
    found = figures(ran.stdout)
    return {name: found[f"model_{name}_ua"] for name in BOUNDARIES if f"model_{name}_ua" in found}


def expand(path, seen=()):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match or match[1].startswith("/"):
            lines.append(line)
            continue
        target = (Path(path).parent / match[1]).resolve()
        if target not in seen:
            lines.extend(expand(target, (*seen, target)))
    return lines


def transistor_run(corner, deck):
    lines = expand(BENCHES / deck)
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    name = Path(deck).stem
    deck_path = corner.folder / f"transistor_{name}.sp"
    deck_path.write_text(f"rapwin transistor boundaries {name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    log = corner.folder / f"transistor_{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {deck_path} (exit {status}), see {log}")
    return text


def main():
    try:
        corner = Corner()
        with ThreadPoolExecutor(max_workers=1) as pool:
            range_b_run = pool.submit(transistor_run, corner, "bound_b.sp")
            values = parameters(corner)
            parameter_file = corner.folder / "model.params"
            write_parameters(parameter_file, values)
            model = model_boundaries(corner, parameter_file)
            range_a_log = transistor_run(corner, "bound_a.sp")
            range_b_log = range_b_run.result()
    except BenchError as failure:
        print(f"* model bench failed: {failure}")
        return 1

    transistor = {}
    for suffix, log in (("a", range_a_log), ("b", range_b_log)):
        found = figures(log)
        for side in ("low", "high"):
            if f"{side}_ua" in found:
                transistor[f"{suffix}_{side}"] = found[f"{side}_ua"]
    for name in BOUNDARIES:
        if name in model:
            print(f"model_{name}_ua = {model[name]:.4g}")
        if name in transistor:
            print(f"transistor_{name}_ua = {transistor[name]:.4g}")
    missing = [f"transistor {name}" for name in BOUNDARIES if name not in transistor]
    missing += [f"model {name}" for name in BOUNDARIES if name not in model]
    if missing:
        print("* boundaries not bracketed: " + ", ".join(missing))
        return 1
    error, name = worst_error(model, transistor)
    print(f"* worst boundary: {name}")
    print(f"boundary_error_pct = {error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
