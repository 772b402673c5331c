# ----------------------------------------------------------------------------
# ngspice.py
# Batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"\b(error|aborted|singular matrix|timestep too small|no convergence)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def header(process, temp, vdd, options, mismatch=False, cap=None):
    lines = [f".lib {kit.corner_library()} {kit.mos_section(process, mismatch)}"]
    if cap is not None:
        lines.append(f".lib {kit.corner_library('cornerCAP.lib')} {kit.cap_section(cap)}")
    return "\n".join([
        *lines,
        f".temp {temp}",
        f".option {options}",
        f".param vdd={vdd}",
    ])


def deck(bench, cells, process="tt", temp=27, vdd=1.2, options="gmin=1e-18 abstol=1e-15 reltol=1e-4",
         mismatch=False, cap=None, extra=()):
    """A runnable deck: the bench's title, the corner header, the cells, any extra text, then the bench body."""
    lines = Path(bench).read_text().splitlines()
    if not lines:
        raise SimulationError(f"bench {bench} is empty")
    body = "\n".join(lines[1:])
    netlists = "\n".join(Path(c).read_text() for c in cells)
    return "\n".join([lines[0], header(process, temp, vdd, options, mismatch, cap), netlists, *extra, body, ""])


def check_output(text):
    for line in text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError(f"ngspice reported: {line.strip()}")


def parse_figures(text, expected):
    check_output(text)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} has no number: {line.strip()!r}") from None
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return figures


def require():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")


def version():
    require()
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"\bngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise SimulationError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


def batch(text, folder, name="run", limit=600):
    """ngspice's output of one deck run in folder, which gets the kit's .spiceinit."""
    require()
    folder = kit.prepare_run_folder(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=kit.simulation_env(),
            capture_output=True, text=True, timeout=limit,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {limit} s in {folder}") from None
    output = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}; see {folder / (name + '.log')}")
    return output


def run(text, folder, expected, limit=600):
    return parse_figures(batch(text, folder, limit=limit), expected)
