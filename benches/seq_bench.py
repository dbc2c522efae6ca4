#!/usr/bin/env python3
"""Sequencer testbench in Icarus against a column model."""

import argparse
import glob
import os
import subprocess
import sys
from pathlib import Path

from icarus import ROOT, figure, simulate


def block_parameters(work):
    """The model's parameters from its own block runs at this corner (benches/model.py)."""
    import model

    try:
        values = model.parameters(model.Corner())
    except model.BenchError as failure:
        raise RuntimeError(f"the model's block runs failed: {failure}")
    path = work / "model.params"
    model.write_parameters(path, values)
    return path


def model_params(arguments, work):
    """The model's parameter file, given or made from block runs."""
    path = block_parameters(work) if arguments.params_from_blocks else ROOT / arguments.params
    if not path.is_file():
        raise RuntimeError(f"no model parameter file {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="append", required=True, help="model sources, a glob from the root")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="parameter file of the model")
    source.add_argument("--params-from-blocks", action="store_true", help="make the parameters from block runs")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq_bench")
    try:
        models = [Path(path) for pattern in arguments.model for path in sorted(glob.glob(str(ROOT / pattern)))]
        if not models:
            raise RuntimeError(f"no model source in {' '.join(arguments.model)}")
        params = model_params(arguments, work)
        text = simulate([ROOT / "rtl/sequencer.sv", ROOT / "benches/seq_bench.sv", *models], work, "seq_bench", "seq_bench",
                        plusargs=[f"+model_params={params}"])
        failures = figure(text, "failures")
    except (RuntimeError, ImportError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"seq_bench: {error}")

    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    # a finished run exits 0 whatever it found, because signoff takes a failed command for a run with no value
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
