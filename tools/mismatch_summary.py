"""Summary of a mismatch record left by `signoff sim CONFIG BENCH --corner C --samples N --out RECORD`.

Reads each sample's printed figures from RECORD/spec/BENCH/C_sample_K/ (run.log and post.log) and signoff's
row lines from RECORD.log, and prints as Markdown the least, mean, sigma and greatest of each figure, the
rows' verdicts as signoff gave them, and every sample that printed no figure, lacks one, or printed pass = 0.
"""

import re
import sys
from pathlib import Path

import numpy as np

PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
LOGS = ("run.log", "post.log")


def sample_figures(folder):
    figures = {}
    for name in LOGS:
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def read_record(record):
    """(bench, corner, {sample: {figure: value}}) from the record's sample folders."""
    folders = [folder for folder in sorted((record / "spec").glob("*/*")) if SAMPLE_FOLDER.match(folder.name)]
    if not folders:
        raise ValueError(f"{record}: no sample folders under spec/")
    benches = {folder.parent.name for folder in folders}
    corners = {SAMPLE_FOLDER.match(folder.name)["corner"] for folder in folders}
    if len(benches) != 1 or len(corners) != 1:
        raise ValueError(f"{record}: one bench at one corner expected, found {sorted(benches)} at {sorted(corners)}")
    samples = {int(SAMPLE_FOLDER.match(folder.name)["number"]): sample_figures(folder) for folder in folders}
    return benches.pop(), corners.pop(), samples


def row_lines(record):
    log = record.parent / f"{record.name}.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    return [line for line in log.read_text().splitlines() if line.startswith("row ")]


def summary(record):
    bench, corner, samples = read_record(record)
    rows = row_lines(record)
    names = sorted({name for figures in samples.values() for name in figures})
    lines = [f"# {bench} at {corner}, {len(samples)} mismatch samples", "",
             "| figure | samples | least | mean | sigma | greatest |", "|---|---|---|---|---|---|"]
    for name in names:
        values = np.array([figures[name] for figures in samples.values() if name in figures])
        sigma = values.std(ddof=1) if len(values) > 1 else 0.0
        lines.append(f"| {name} | {len(values)} | {values.min():.5g} | {values.mean():.5g} | {sigma:.3g} | "
                     f"{values.max():.5g} |")

    failed = []
    for number, figures in sorted(samples.items()):
        if not figures:
            failed.append(f"- sample {number}: printed no figure")
            continue
        missing = [name for name in names if name not in figures]
        if missing:
            failed.append(f"- sample {number}: no {', '.join(missing)}")
        if figures.get("pass") == 0:
            failed.append(f"- sample {number}: pass = 0")
    lines += ["", "## Rows, as signoff judged them", ""] + [f"- {row}" for row in rows or ["no row line"]]
    lines += ["", "## Failed samples", ""] + (failed or ["none printed pass = 0 or lost a figure"])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/mismatch_summary.py RECORD_FOLDER", file=sys.stderr)
        return 2
    try:
        print(summary(Path(argv[1])), end="")
    except (OSError, ValueError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
