"""Summary of a mismatch record: the raw output of `signoff sim CONFIG BENCH --corner C --samples N`.

Prints, as Markdown, the least, mean, sigma and greatest of each figure over the samples, and every
sample that signoff's row lines or the bench's own pass figure mark as failed.
"""

import re
import sys
from pathlib import Path

import numpy as np

# "q fast sample 3: x_fc=1.5e+06..2.2e+06, iref_ua=11.9, q=1.7"; a range (a..b) is a search trace, not a figure
FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)(?=,|$)")
SAMPLE = re.compile(r"sample (\d+)")


def read_record(text):
    """(bench, corner, {sample: {figure: value}}, [lines of signoff's rows])."""
    bench = corner = None
    samples = {}
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            rows.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        where = match["where"]
        sample = SAMPLE.search(where)
        if sample is None:
            continue
        bench = match["bench"]
        corner = where[:sample.start()].strip()
        figures = {name: float(value) for name, value in FIGURE.findall(match["figures"])}
        samples[int(sample.group(1))] = figures
    if not samples:
        raise ValueError("the record holds no sample")
    return bench, corner, samples, rows


def summary(text):
    bench, corner, samples, rows = read_record(text)
    names = sorted({name for figures in samples.values() for name in figures})
    lines = [f"# {bench} at {corner}, {len(samples)} samples", "",
             "| figure | samples | least | mean | sigma | greatest |", "|---|---|---|---|---|---|"]
    for name in names:
        values = np.array([figures[name] for figures in samples.values() if name in figures])
        lines.append(f"| {name} | {len(values)} | {values.min():.4g} | {values.mean():.4g} | "
                     f"{values.std(ddof=1) if len(values) > 1 else 0:.3g} | {values.max():.4g} |")

    failed = [f"- sample {number}: pass = 0" for number, figures in sorted(samples.items())
              if figures.get("pass") == 0]
    missing = [f"- sample {number}: no {name}" for number, figures in sorted(samples.items())
               for name in names if name not in figures]
    lines += ["", "## Rows", ""] + [f"- {row}" for row in rows]
    lines += ["", "## Failed samples", ""] + (failed + missing or ["none"])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/mismatch_summary.py RECORD.log", file=sys.stderr)
        return 2
    try:
        print(summary(Path(argv[1]).read_text()), end="")
    except (OSError, ValueError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
