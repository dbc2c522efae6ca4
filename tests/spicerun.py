"""Run a bench deck in plain ngspice at the typical corner, with some of its includes swapped for test fakes."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech/combined"
STDCELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

HEADER = f"""* typical corner for tests
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {MODELS}/continuous/parameters_fet_tt.spice
.include {MODELS}/continuous/parameters_res_nom.spice
.include {MODELS}/continuous/parameters_cap_nom.spice
.include {MODELS}/continuous/models_global.spice
.include {MODELS}/continuous/models_fet.spice
.include {MODELS}/continuous/models_resistors.spice
.include {MODELS}/continuous/models_capacitors.spice
.include {MODELS}/corners/tt.spice
.include {MODELS}/rescap/res_typical__cap_typical.spice
.option seed=1 method=gear
.temp 27
.param vdd=1.8 vbg=1.2
"""


def stdcells(text):
    """The standard cells that the text names, copied out of the kit's library."""
    names = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    library = STDCELLS.read_text()
    found = {match[1]: match[0] for match in re.finditer(r"(?ms)^\.subckt (\S+).*?^\.ends", library) if match[1] in names}
    return "\n".join(found.values())


def expand(path, swaps, seen=()):
    """The deck's lines with its project includes read in, and swapped ones replaced by the named files."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        if name in swaps:
            lines.extend(expand(swaps[name], swaps, seen))
        elif name.startswith("/"):
            lines.append(line)
        else:
            target = (Path(path).parent / name).resolve()
            if target not in seen:
                lines.extend(expand(target, swaps, (*seen, target)))
    return lines


def run(deck, swaps, folder, library=(), osdi=()):
    """Run the deck in folder and return the log; swaps maps an include as written to a file.
    library lists netlist files put ahead of the deck's body, as signoff does for its leaf cells,
    and osdi lists compiled models that ngspice loads before it reads the deck."""
    lines = expand(ROOT / deck, {name: Path(file) for name, file in swaps.items()})
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    cells = "\n".join(Path(file).read_text() for file in library)
    text = f"{lines[0]}\n{HEADER}\n{stdcells(cells + body)}\n{cells}\n{body}\n.end\n"
    folder = Path(folder)
    (folder / "run.sp").write_text(text)
    models = "".join(f"osdi '{Path(file).resolve()}'\n" for file in osdi)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + models)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    return result.stdout + result.stderr


ERRORS = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.I | re.M)


def figures(log):
    """The name = number lines of a log, the last value of each name; a log with an ngspice error has none."""
    if ERRORS.search(log):
        return {}
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found
