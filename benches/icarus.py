"""Compile and run an Icarus testbench, and read the figure that it prints."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def simulate(sources, work, name, top, plusargs=(), defines=()):
    """Compile and run; the simulator's own output is kept in WORK/NAME.log and returned."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-s", top, *(f"-D{define}" for define in defines), "-o", str(image),
                       *map(str, sources)]
    run_command = ["vvp", "-N", str(image), *plusargs]
    with open(log, "w") as handle:
        for command in (compile_command, run_command):
            handle.write(" ".join(command) + "\n")
            handle.flush()
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise RuntimeError(f"{command[0]} failed with {result.returncode}, see {log}")
    return log.read_text()


def figure(text, name):
    """The one integer printed as NAME = N; a simulator error, a missing or repeated figure fails."""
    for line in text.splitlines():
        if re.search(r"\b(ERROR|FATAL)\b", line):
            raise RuntimeError(f"simulator error: {line.strip()}")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"{name} printed {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise RuntimeError(f"{name} is not a count: {values[0]}")
    return int(values[0])
