#!/usr/bin/env python3

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import BENCHES, MODEL, SOURCES, BenchError, Corner, bench_timing, expand, figures, parameters, write_parameters  # noqa: E402

FAULTS = ["bl_vdd", "bl_vss", "sl_vdd", "sl_vss", "bl_sl"]
NODES = {"bl_vdd": ("bl", "vdd"), "bl_vss": ("bl", "0"), "sl_vdd": ("sl", "vdd"), "sl_vss": ("sl", "0"),
         "bl_sl": ("bl", "sl")}
OHMS_LEAST = 1.0
OHMS_MOST = 1e10
PER_DECADE = 4
LRS_OHMS = 5e3
HRS_OHMS = 400e3
POINT = re.compile(r"^point (\w+) ([ab]) (\S+) (\d+) (\d+)$")


def sl_pulldown(corner, range_b):
    """Resistance of the write driver's sl pull-down in a read, from 20 uA driven into sl."""
    body = f""".param range_b={range_b}
vdd vdd 0 {{vdd}}
vrng rngb 0 {{range_b*vdd}}
iiref iref 0 2.52u
riref iref 0 100meg
xref vdd 0 iref vbp vbnb load vlo vhi 0 0 nobias refstring
iload 0 load 1u
xwdrv vdd 0 bl sl 0 0 0 vdd rngb vbnb vdd wdrv
rbl bl 0 1meg
isl 0 sl 20u
.control
set num_threads=1
op
let sl_volts = v(sl)
print sl_volts
.endc"""
    found = figures(corner.ngspice(f"sl_pulldown_{range_b}", body))
    if "sl_volts" not in found or found["sl_volts"] <= 0:
        raise BenchError("sl pull-down run gave no sl voltage")
    return found["sl_volts"] / 20e-6


def parse_points(text):
    """Sweep points as (fault, range, ohms, flagged, wrong), in the order run."""
    points = []
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            points.append((match[1], match[2], float(match[3]), int(match[4]), int(match[5])))
        elif line.startswith("point"):
            raise BenchError(f"garbled sweep line: {line}")
    if "sweep done" not in text:
        raise BenchError("the sweep did not finish")
    return points


def thresholds(points):
    """For each fault and range, the largest resistance at which a read is flagged, and at which one is wrong."""
    result = {}
    for fault, range_name, ohms, flagged, wrong in points:
        key = (fault, range_name)
        entry = result.setdefault(key, {"flag": None, "wrong": None, "least": ohms, "most": ohms})
        entry["least"] = min(entry["least"], ohms)
        entry["most"] = max(entry["most"], ohms)
        if flagged and (entry["flag"] is None or ohms > entry["flag"]):
            entry["flag"] = ohms
        if wrong and (entry["wrong"] is None or ohms > entry["wrong"]):
            entry["wrong"] = ohms
    return result


def model_sweep(corner, parameter_file, pulldowns):
    build = corner.folder / "sweep.vvp"
    sources = [str(MODEL / name) for name in SOURCES] + [str(ROOT / "defects" / "sweep.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "defect_sweep"] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr)
    t0, period_a = bench_timing("bound_a.sp")
    _, period_b = bench_timing("bound_b.sp")
    ran = subprocess.run(["vvp", "-n", str(build), f"+model_params={parameter_file}", f"+t0={t0}",
                          f"+period_a={period_a}", f"+period_b={period_b}", f"+pulldown_a={pulldowns[0]}",
                          f"+pulldown_b={pulldowns[1]}", f"+ohms_least={OHMS_LEAST}", f"+ohms_most={OHMS_MOST}",
                          f"+per_decade={PER_DECADE}"], capture_output=True, text=True)
    (corner.folder / "sweep.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError("model sweep failed, see sweep.log")
    return parse_points(ran.stdout)


def transistor_reads(corner, checks):
    """Range A reads on the boundary slice with one bridge: an HRS row after an LRS row, then the reverse."""
    lines = expand(BENCHES / "bound_a.sp")
    start = next(index for index, line in enumerate(lines) if line.strip().lower().startswith(".control"))
    stop = next(index for index, line in enumerate(lines) if line.strip().lower().startswith(".endc"))
    circuit = [line for line in lines[1:start] + lines[stop + 1:] if line.strip().lower() != ".end"]
    t0, period = bench_timing("bound_a.sp")
    bridges = [f"rb_{fault} {a} {b} 1e13" for fault, (a, b) in NODES.items()]
    control = [".control", "set num_threads=1"]
    for index, (fault, ohms) in enumerate(checks):
        control.append(f"alter rb_{fault} = {ohms:g}")
        for order, (previous, cell) in enumerate(((LRS_OHMS, HRS_OHMS), (HRS_OHMS, LRS_OHMS))):
            control += [f"alter rprev = {previous:g}", f"alter rcell = {cell:g}", f"tran 5n {(t0 + 2.6 * period):g}n"]
            for read in (1, 2):
                when = t0 + (read + 0.5) * period
                control += [f"meas tran d_{index}_{order}_{read} find v(dout) at={when:g}n",
                            f"meas tran u_{index}_{order}_{read} find v(uflag) at={when:g}n"]
            control.append("destroy all")
        control.append(f"alter rb_{fault} = 1e13")
    control.append(".endc")
    deck = corner.folder / "bridges.sp"
    deck.write_text("rapwin bridge reads on the boundary slice\n"
                    f".include {corner.header}\n.include {corner.netlist}\n" + "\n".join(circuit + bridges + control)
                    + "\n.end\n")
    log = corner.folder / "bridges.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    found = figures(log.read_text())
    if status != 0:
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    outcomes = []
    half = corner.vdd / 2
    for index in range(len(checks)):
        flagged = wrong = 0
        for order in (0, 1):
            for read in (1, 2):
                names = (f"d_{index}_{order}_{read}", f"u_{index}_{order}_{read}")
                if any(name not in found for name in names):
                    raise BenchError(f"bridge read {names[0]} not measured, see {log}")
                want_one = (order == 0) == (read == 1)
                if found[names[1]] > half:
                    flagged += 1
                elif (found[names[0]] > half) != want_one:
                    wrong += 1
        outcomes.append((flagged, wrong))
    return outcomes


def outcome(flagged, wrong):
    return "wrong" if wrong else "flagged" if flagged else "right"


def main():
    try:
        corner = Corner()
        parameter_file = corner.folder / "model.params"
        write_parameters(parameter_file, parameters(corner))
        pulldowns = (sl_pulldown(corner, 0), sl_pulldown(corner, 1))
        points = model_sweep(corner, parameter_file, pulldowns)
        found = thresholds(points)

        # transistor checks in range A: one point a decade above the first flag, and the first flagged or wrong one
        checks, predicted = [], []
        for fault in FAULTS:
            entry = found[(fault, "a")]
            first = max(value for value in (entry["flag"], entry["wrong"]) if value is not None) \
                if entry["flag"] or entry["wrong"] else None
            if first is None:
                continue
            for ohms in (first * 10, first):
                model_point = min((point for point in points if point[0] == fault and point[1] == "a"),
                                  key=lambda point: abs(math.log(point[2] / ohms)))
                checks.append((fault, model_point[2]))
                predicted.append(outcome(model_point[3], model_point[4]))
        confirmed = transistor_reads(corner, checks)
    except (BenchError, StopIteration) as failure:
        print(f"* defect sweep failed: {failure}")
        return 1

    print(f"sl_pulldown_a_ohm = {pulldowns[0]:.4g}")
    print(f"sl_pulldown_b_ohm = {pulldowns[1]:.4g}")
    with open(corner.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fault", "range", "ohms", "flagged_reads", "wrong_reads"])
        writer.writerows(points)
    for (fault, range_name), entry in sorted(found.items()):
        for kind in ("flag", "wrong"):
            if entry[kind] is None:
                print(f"* {fault} range {range_name}: no read {kind} from {entry['most']:g} down to {entry['least']:g} Ohm")
            else:
                print(f"{fault}_{range_name}_{kind}_ohm = {entry[kind]:.4g}")
    agree = 0
    for (fault, ohms), model_outcome, (flagged, wrong) in zip(checks, predicted, confirmed):
        transistor_outcome = outcome(flagged, wrong)
        agree += model_outcome == transistor_outcome
        print(f"* check {fault} {ohms:g} Ohm: model {model_outcome}, transistors {transistor_outcome}")
    print(f"checks = {len(checks)}")
    print(f"checks_agreeing = {agree}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
