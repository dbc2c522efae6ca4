#!/usr/bin/env python3
"""Sequencer testbench in Icarus against a column model."""

import argparse
import glob
import os
import shlex
import subprocess
import sys
from pathlib import Path

from icarus import ROOT, figure, simulate


def model_params(arguments, work):
    """The model's parameter file, given or made by the model's own script at this corner."""
    if arguments.params_command:
        path = work / "model_params"
        command = shlex.split(arguments.params_command) + [str(path)]
        result = subprocess.run(command, cwd=ROOT, timeout=1800)
        if result.returncode != 0:
            raise RuntimeError(f"the model's parameter script failed with {result.returncode}")
    else:
        path = ROOT / arguments.params
    if not path.is_file():
        raise RuntimeError(f"no model parameter file {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="append", required=True, help="model sources, a glob from the root")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="parameter file of the model")
    source.add_argument("--params-command", help="command that writes the parameter file named as its last argument")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_bench")
    try:
        models = [Path(path) for pattern in arguments.model for path in sorted(glob.glob(str(ROOT / pattern)))]
        if not models:
            raise RuntimeError(f"no model source in {' '.join(arguments.model)}")
        params = model_params(arguments, work)
        text = simulate([ROOT / "rtl/sequencer.sv", ROOT / "benches/seq_bench.sv", *models], work, "seq_bench",
                        plusargs=[f"+model_params={params}"])
        failures = figure(text, "failures")
    except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"seq_bench: {error}")

    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    # a finished run exits 0 whatever it found, because signoff takes a failed command for a run with no value
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
