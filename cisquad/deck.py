"""Running the project's ngspice decks from a command bench, on the corner's header and cells."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from cisquad.waveform import MeasurementError


def prepare(root, folder, source, header, netlist):
    """Copy a deck into the run folder with the corner's header and cells after its title line, and
    every project-relative include made absolute."""
    root, folder = Path(root), Path(folder)
    source = root / source
    if not source.is_file():
        raise MeasurementError(f"{source}: no such deck")
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and (root / match.group(1)).is_file():
            line = f".include {root / match.group(1)}"
        body.append(line)
    path = folder / source.name
    path.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def run(path):
    """Run a deck in its own folder; return its log, or fail when ngspice fails."""
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or "aborted" in text or errors:
        raise MeasurementError(f"{path.name}: ngspice exit {result.returncode}; {' / '.join(errors[:3])}")
    return text


def command(name, figures):
    """Run a command bench: figures(root, folder, header, netlist) yields (name, value) pairs, printed as
    `name = value` once every one is taken and finite. Returns the exit status."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"{name}: {error} is not set", file=sys.stderr)
        return 2
    return print_figures(name, lambda: figures(Path.cwd(), folder, header, netlist))


def print_figures(name, take):
    """take() yields (name, value) pairs; they are printed as `name = value` once every one is taken and
    finite. Returns the exit status: 1 for a measurement error or a figure that is not finite."""
    try:
        results = list(take())
    except (MeasurementError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results:
        if not math.isfinite(value):
            print(f"{name}: {figure} is not finite", file=sys.stderr)
            return 1
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0
