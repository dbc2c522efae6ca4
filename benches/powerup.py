"""Judge the second scan of the power-up read and the state that the power-up left in each cell.

The checkerboard's phase is an argument: even rows set by default, even rows reset with --even-reset."""

import os
import sys

import numpy

import readout

UNDEFINED_ROWS = (3, 8, 13)
JUDGED_SCAN = 1


def even_reset(row):
    """The checkerboard of the other phase: odd rows set."""
    return row % 2


def wrong_reads(rows, undefined_rows=UNDEFINED_ROWS):
    """Rows whose dout (defined cells) or uflag (every cell) is wrong, each counted once."""
    return sum(readout.errors([row], undefined_rows) > 0 for row in rows)


def state_moved_pct(data):
    """Largest change of any cell's disc density over the run; the state node holds its natural log."""
    worst = 0.0
    for row in range(readout.ROWS):
        state = data[f"v(ncell{row}#state)"]
        worst = max(worst, abs(float(numpy.exp(state[-1] - state[0])) - 1.0))
    return 100.0 * worst


def sl_peak(data):
    return float(numpy.max(data["v(sl)"]))


def bl_at_ren(data):
    """bl as ren crosses half the supply, the moment the addressed word line may open."""
    return readout.sample(data["time"], data["v(xcol.bl)"], readout.ren_rise(data))


def main(argv):
    options = [word for word in argv[1:] if word.startswith("--")]
    folders = [word for word in argv[1:] if not word.startswith("--")]
    if set(options) - {"--even-reset"} or len(folders) > 1:
        print(f"powerup: usage: powerup.py [--even-reset] [FOLDER], not {' '.join(argv[1:])}", file=sys.stderr)
        return 2
    stored = even_reset if options else readout.written
    folder = folders[0] if folders else os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = readout.load(os.path.join(folder, "powerup.dat"))
        rows = readout.decode(data, scan=JUDGED_SCAN, stored=stored)
        moved = state_moved_pct(data)
        peak = sl_peak(data)
        bl = bl_at_ren(data)
    except (OSError, ValueError, KeyError) as problem:
        print(f"powerup: {problem}", file=sys.stderr)
        return 1
    readout.print_rows(rows, UNDEFINED_ROWS)
    print(f"wrong_reads = {wrong_reads(rows)}")
    print(f"state_moved_pct = {moved:.4g}")
    print(f"sl_peak_mv = {peak * 1e3:.4g}")
    print(f"bl_at_ren_mv = {bl * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
