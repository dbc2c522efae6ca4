#!/usr/bin/env python3
"""Unknown sequencer outputs after reset, on the RTL and on the flow's synthesised netlist."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from icarus import ROOT, figure, simulate

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def synthesise(work):
    """The stock flow's synthesis alone, with the sequencer's own flow settings."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, RAPWIN_ROOT=str(ROOT), SEQUENCER_WORK=str(work), PDK_ROOT=str(PDK_ROOT))
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", "synth"]
    with open(work / "synth.log", "w") as log:
        result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    netlist = work / "results/sky130hd/sequencer/base/1_2_yosys.v"
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"synthesis failed, see {work / 'synth.log'}")
    return netlist


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_reset")
    try:
        rtl = simulate([ROOT / "rtl/sequencer.sv", ROOT / "benches/seq_reset.sv"], work, "rtl", "seq_reset")
        netlist = synthesise(work / "synth")
        gates = simulate([CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", netlist, ROOT / "benches/seq_reset.sv"],
                         work, "netlist", "seq_reset", defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
        counts = {"rtl": figure(rtl, "unknown_outputs"), "netlist": figure(gates, "unknown_outputs")}
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"seq_reset: {error}")
    for view, count in counts.items():
        print(f"{view}: {count} unknown output bits")
    print(f"unknown_outputs = {sum(counts.values())}")


if __name__ == "__main__":
    main()
