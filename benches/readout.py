"""Decode a pattern read from the waveforms that read_a and read_b write."""

import os
import sys

import numpy

ROWS = 16
UNDEFINED_ROWS = (4, 7, 10)


def written(row):
    """The checkerboard that the pattern reads write: even rows set."""
    return 1 - row % 2


def vector_name(name):
    """ngspice writes node voltages bare and branch currents as NAME#branch."""
    if name == "time" or "(" in name:
        return name
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return f"v({name})"


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise ValueError(f"{path}: no header of vector names")
        table = numpy.loadtxt(handle, ndmin=2)
    if table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    data = {}
    for index, name in enumerate(names):
        data.setdefault(vector_name(name), table[:, index])
    return data


def rising_edges(time, signal, threshold):
    above = signal > threshold
    where = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[where]) / (signal[where + 1] - signal[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def sample(time, signal, at):
    return float(numpy.interp(at, time, signal))


def supply(data):
    """ren swings from vss to vdd, so its top is the supply of the run."""
    return float(numpy.max(data["v(ren)"]))


def ren_rise(data, vdd=None):
    """The time at which ren crosses half the supply; a run must raise ren once."""
    vdd = vdd or supply(data)
    start = rising_edges(data["time"], data["v(ren)"], vdd / 2)
    if len(start) != 1:
        raise ValueError(f"ren rises {len(start)} times, not once")
    return float(start[0])


def decode(data, vdd=None, scan=0, stored=written):
    """Rows as (row, stored(row), dout, uflag, kohm); edge 16 * scan + j after ren rises ends the read of row j."""
    time = data["time"]
    vdd = vdd or supply(data)
    half = vdd / 2
    edges = rising_edges(time, data["v(clk)"], half)
    edges = edges[edges > ren_rise(data, vdd)][scan * ROWS:]
    if len(edges) < ROWS:
        raise ValueError(f"{len(edges)} clock edges in scan {scan} after ren, {ROWS} needed")
    period = float(numpy.median(numpy.diff(edges[:ROWS])))
    if time[-1] < edges[ROWS - 1] + period / 2:
        raise ValueError("the run ends before the last row's outputs settle")
    rows = []
    for row in range(ROWS):
        settled = edges[row] + period / 2
        before = edges[row] - 0.05 * period
        volts = sample(time, data[f"v(int{row})"], before) - sample(time, data["v(sl)"], before)
        amps = sample(time, data[f"i(vs{row})"], before)
        kohm = volts / amps / 1e3 if amps > 0 else float("inf")
        dout = int(sample(time, data["v(dout)"], settled) > half)
        uflag = int(sample(time, data["v(uflag)"], settled) > half)
        rows.append((row, stored(row), dout, uflag, kohm))
    return rows


def errors(rows, undefined_rows=UNDEFINED_ROWS):
    """Wrong dout on defined cells and wrong uflag on every cell."""
    count = 0
    for row, value, dout, uflag, _ in rows:
        undefined = row in undefined_rows
        count += int(uflag != undefined)
        count += int(not undefined and dout != value)
    return count


def print_rows(rows, undefined_rows=UNDEFINED_ROWS):
    """One comment line a row, for the run log."""
    for row, value, dout, uflag, kohm in rows:
        state = "undefined" if row in undefined_rows else "defined"
        print(f"* row {row:2d} {state:9s} written {value} dout {dout} uflag {uflag} {kohm:9.2f} kOhm")


def rail_excursion(data, vdd=None):
    """Largest excursion of sl or bl above vdd or below vss over the whole run, in volts."""
    vdd = vdd or supply(data)
    worst = 0.0
    for name in ("v(sl)", "v(xcol.bl)"):
        wave = data[name]
        worst = max(worst, float(numpy.max(wave)) - vdd, -float(numpy.min(wave)))
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = load(os.path.join(folder, "read.dat"))
        rows = decode(data)
        excursion = rail_excursion(data)
    except (OSError, ValueError, KeyError) as problem:
        print(f"readout: {problem}", file=sys.stderr)
        return 1
    print_rows(rows)
    for row, value, dout, uflag, kohm in rows:
        print(f"row{row}_kohm = {kohm:.4g}")
    print(f"errors = {errors(rows)}")
    print(f"rail_excursion_mv = {excursion * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
