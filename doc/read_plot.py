"""Writes doc/pictures/read_a.png: the load node against both taps over range A reads of an LRS, an undefined
and an HRS cell, each after an opposite row.

Usage: python3 doc/read_plot.py RUN_FOLDER "RUN"
RUN_FOLDER is the tt folder that `signoff sim signoff/rapwin.toml bound_a --corner tt --samples 0` left
(make plots); its deck is run again by ngspice with this script's control block in place of the search.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = [("LRS 5 kOhm", "5k", "1meg"), ("undefined 35 kOhm", "35k", "6k"), ("HRS 400 kOhm", "400k", "6k")]
NODES = ["v(xread.load)", "v(xread.vlo)", "v(xread.vhi)", "v(clk)", "v(dout)", "v(uflag)"]


def run_cases(folder):
    deck = (folder / "run.sp").read_text()
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < 0:
        raise SystemExit(f"{folder}/run.sp has no control block")
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (_, cell, previous) in enumerate(CASES):
        lines += [f"alter rcell = {cell}", f"alter rprev = {previous}", "tran 0.1n 170n",
                  f"wrdata read_plot_{index}.dat {' '.join(NODES)}", "destroy all"]
    (folder / "read_plot.sp").write_text(deck[:start] + "\n".join(lines) + "\n" + deck[end:])
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "read_plot.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise SystemExit(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    traces = []
    for index in range(len(CASES)):
        rows = (folder / f"read_plot_{index}.dat").read_text().split("\n")
        names = rows[0].split()
        if names[1:] != NODES and [name.lower() for name in names[1:]] != NODES:
            raise SystemExit(f"unexpected columns {names}")
        data = [[float(value) for value in row.split()] for row in rows[1:] if row.strip()]
        traces.append(list(zip(*data)))
    return traces


def plot(traces, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CASES), figsize=(10, 3), dpi=80, sharey=True)
    for axis, (title, _, _), trace in zip(axes, CASES, traces):
        time = [1e9 * value for value in trace[0]]
        axis.plot(time, trace[1], color="tab:blue", label="load")
        axis.plot(time, trace[2], color="tab:green", linestyle="--", label="V_lo")
        axis.plot(time, trace[3], color="tab:red", linestyle="--", label="V_hi")
        axis.plot(time, [0.05 * value for value in trace[4]], color="0.6", linewidth=0.8, label="clk / 20")
        axis.set_title(f"{title}, row 1", fontsize=9)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("voltage (V)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Range A reads at tt, row 0 opposite; {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "pictures" / "read_a.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot(run_cases(Path(sys.argv[1]).resolve()), sys.argv[2])
    print("doc/pictures/read_a.png")


if __name__ == "__main__":
    main()
