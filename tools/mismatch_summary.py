"""Summary of a mismatch record left by `signoff sim CONFIG BENCH --corner C --samples N --out RECORD`.

Reads each sample's printed figures from RECORD/spec/BENCH/C_sample_K/ (run.log and post.log) and signoff's
row lines from RECORD.log, and prints as Markdown the least, mean, sigma and greatest of each figure, the
rows' verdicts as signoff gave them, every sample that printed no figure, lacks one, printed pass = 0 or
counted more than 1.5% off the AC centre (with its figures), and, for a selftest record, the fit of the
oscillation's error against the squared second and third harmonics of BP.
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


# a sample whose oscillation reads further than this from the AC centre is listed with its figures
LISTED_OSC_ERR_PCT = 1.5
LISTED_FIGURES = ("count", "osc_err_pct", "track_err_pct", "osc_mv", "osc_min_mv", "osc_max_mv", "h2_dbc", "h3_dbc")


def harmonic_fit(osc_err_pct, h2_dbc, h3_dbc):
    """(c, a2, a3, r2) of osc_err_pct = c + a2 h2^2 + a3 h3^2, with h2 and h3 as amplitude ratios."""
    osc_err_pct = np.asarray(osc_err_pct, dtype=float)
    h2 = 10 ** (np.asarray(h2_dbc, dtype=float) / 20)
    h3 = 10 ** (np.asarray(h3_dbc, dtype=float) / 20)
    if not (osc_err_pct.shape == h2.shape == h3.shape) or osc_err_pct.ndim != 1:
        raise ValueError("the fit needs three figures of equal length")
    if len(osc_err_pct) < 4:
        raise ValueError(f"{len(osc_err_pct)} samples, at least 4 needed for the fit")
    basis = np.column_stack([np.ones_like(h2), h2**2, h3**2])
    coefficients, *_ = np.linalg.lstsq(basis, osc_err_pct, rcond=None)
    residual = osc_err_pct - basis @ coefficients
    spread = np.sum((osc_err_pct - osc_err_pct.mean()) ** 2)
    r2 = 1 - np.sum(residual**2) / spread if spread > 0 else float("nan")
    return float(coefficients[0]), float(coefficients[1]), float(coefficients[2]), float(r2)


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
        reasons = []
        missing = [name for name in names if name not in figures]
        if missing:
            reasons.append(f"no {', '.join(missing)}")
        if figures.get("pass") == 0:
            reasons.append("pass = 0")
        if abs(figures.get("osc_err_pct", 0.0)) > LISTED_OSC_ERR_PCT:
            reasons.append(f"oscillation more than {LISTED_OSC_ERR_PCT}% off the AC centre")
        if reasons:
            shown = ", ".join(f"{name} {figures[name]:.4g}" for name in LISTED_FIGURES if name in figures)
            failed.append(f"- sample {number}: {'; '.join(reasons)}" + (f" ({shown})" if shown else ""))

    fit = []
    if bench == "selftest":
        points = [figures for figures in samples.values()
                  if all(name in figures for name in ("osc_err_pct", "h2_dbc", "h3_dbc"))]
        c, a2, a3, r2 = harmonic_fit([f["osc_err_pct"] for f in points], [f["h2_dbc"] for f in points],
                                     [f["h3_dbc"] for f in points])
        fit = ["", "## Oscillation against BP's harmonics", "",
               f"osc_err_pct = {c:+.3g} {a2:+.4g} h2^2 {a3:+.4g} h3^2 (h2, h3 as ratios; {len(points)} samples; "
               f"R^2 {r2:.2f})"]
    lines += ["", "## Rows, as signoff judged them", ""] + [f"- {row}" for row in rows or ["no row line"]]
    lines += fit
    lines += ["", "## Failed and listed samples", ""] + (failed or ["none printed pass = 0, lost a figure or read "
                                                                     f"more than {LISTED_OSC_ERR_PCT}% off"])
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
