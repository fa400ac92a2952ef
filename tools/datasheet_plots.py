"""Generates the datasheet's curves (doc/*.png) from simulations of plots/cisquad.plots.toml.

Run as `make curves`, which runs every simulation through `signoff sim` into build/plots/ and then this
script; `--reuse` draws from the folders already there. Every PNG it writes is generated: edit this file,
never the picture.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cisquad.waveform import MeasurementError, read_wrdata  # noqa: E402

CONFIG = "plots/cisquad.plots.toml"
CONFIG4 = "plots/cisquad4.plots.toml"
OUT = Path("build/plots")
DOC = Path("doc")
CORNERS = ("typical", "slow", "fast")
COUNT_TARGETS_HZ = (1.5e6, 1.75e6, 2.0e6, 2.25e6, 2.5e6)
CLOCK_HZ = 16e6
COUNTED_PERIODS = 16
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
STYLE = {"typical": "-", "slow": "--", "fast": ":"}


def simulate(bench, corner, folder, at=None, config=CONFIG):
    command = ["signoff", "sim", "-j", "2", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=True)


def run_folders(folder, bench):
    runs = sorted((folder / "spec" / bench).glob("*"))
    if not runs:
        raise MeasurementError(f"{folder}: no run of {bench}")
    return runs


def figures(run):
    log = run / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# RESPONSES

def plot_responses():
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = {"vm(bp)": "C0", "vm(lp)": "C1", "vm(hp)": "C2"}
    for corner in CORNERS:
        (run,) = run_folders(OUT / f"response_{corner}", "response")
        data = read_wrdata(run / "response.txt", list(colours))
        for name, colour in colours.items():
            label = f"{name[3:5].upper()} {corner}" if corner == "typical" else None
            axis.semilogx(data["scale"] / 1e6, 20 * np.log10(data[name]), STYLE[corner], color=colour,
                          label=label)
    axis.set_xlim(0.1, 30)
    axis.set_ylim(-40, 15)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain from IN (dB)")
    axis.set_title("Responses at a 2.0 MHz centre: typical solid, slow dashed, fast dotted", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "response.png", dpi=100)


def plot_cascade_response():
    """CISQUAD4: the cascade's BP and section A's BP_A over IN, with the ideal fourth-order Butterworth
    band-pass (fractional bandwidth 0.5, gain 4 at 2.0 MHz) beside them."""
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = {"h_bp": "C0", "h_bp_a": "C1"}
    labels = {"h_bp": "BP (cascade)", "h_bp_a": "BP_A (section A)"}
    for corner in CORNERS:
        (run,) = run_folders(OUT / f"response4_{corner}", "response4")
        data = read_wrdata(run / "response4.txt", list(colours))
        for name, colour in colours.items():
            label = f"{labels[name]} {corner}" if corner == "typical" else None
            axis.semilogx(data["scale"] / 1e6, 20 * np.log10(data[name]), STYLE[corner], color=colour,
                          label=label)
    # ideal: the low-pass Butterworth 1/(p^2 + sqrt(2) p + 1) with p = (s^2 + w0^2)/(B s), B = w0/2, times 4
    frequency_hz = np.geomspace(0.1e6, 30e6, 2000)
    s = 1j * frequency_hz / 2e6
    p = (s * s + 1) / (0.5 * s)
    ideal = 4 / np.abs(p * p + np.sqrt(2) * p + 1)
    axis.semilogx(frequency_hz / 1e6, 20 * np.log10(ideal), color="0.5", lw=0.8, label="ideal Butterworth")
    axis.set_xlim(0.1, 30)
    axis.set_ylim(-50, 15)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain from IN (dB)")
    axis.set_title("CISQUAD4 at a 2.0 MHz centre: typical solid, slow dashed, fast dotted", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "response4.png", dpi=100)


# TUNING

def plot_tuning():
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.axhspan(1.5, 2.5, color="0.9", label="1.5-2.5 MHz")
    for corner in CORNERS:
        (run,) = run_folders(OUT / f"tune_sweep_{corner}", "tune_sweep")
        found = figures(run)
        points = sorted(int(key.rsplit("_", 1)[1]) for key in found if key.startswith("iref_ua_"))
        missing = [p for p in points if f"f0_mhz_{p}" not in found]
        if not points or missing:
            raise MeasurementError(f"{run}: no centre frequency at points {missing or 'all'}")
        current = [found[f"iref_ua_{p}"] for p in points]
        centre = [found[f"f0_mhz_{p}"] for p in points]
        axis.loglog(current, centre, "o" + STYLE[corner], color="k", markersize=3, label=corner)
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("IREF (uA)")
    axis.set_ylabel("BP centre frequency (MHz)")
    axis.set_title("Centre frequency against IREF over its 10:1 span", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "tuning.png", dpi=100)


# TEST MODE

def count_runs():
    runs = run_folders(OUT / "count_typical", "testmode")
    if len(runs) != len(COUNT_TARGETS_HZ):
        raise MeasurementError(f"{len(runs)} test-mode runs, {len(COUNT_TARGETS_HZ)} expected")
    return runs


def plot_waveform():
    (run,) = [r for r in count_runs() if r.name.endswith("_2000000.0")]
    names = ["v(bp)", "v(lp)", "v(xdut.vcm)", "v(slice)", "v(te)", "v(done)"]
    data = read_wrdata(run / "testmode_tran.txt", names)
    time_us = data["scale"] * 1e6
    fig, (whole, detail) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    # the power-up step of BP against vcm (over 1 V) is left out of the view
    after = time_us > 2
    whole.plot(time_us[after], (data["v(bp)"] - data["v(xdut.vcm)"])[after] * 1e3, lw=0.5, label="BP - vcm")
    whole.plot(time_us[after], data["v(te)"][after] * 40, lw=1.0, label="TE (scaled)")
    whole.plot(time_us[after], data["v(done)"][after] * 40, lw=1.0, label="DONE (scaled)")
    whole.set_ylim(-90, 90)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("mV")
    whole.set_title("Test mode at typical, 2.0 MHz: PD falls at 1 us, TE rises at 3 us", fontsize=9)
    whole.legend(fontsize=7, loc="lower right")
    shown = (time_us > 30) & (time_us < 32)
    detail.plot(time_us[shown], (data["v(bp)"] - data["v(xdut.vcm)"])[shown] * 1e3, label="BP - vcm")
    detail.plot(time_us[shown], (data["v(lp)"] - data["v(xdut.vcm)"])[shown] * 1e3, label="LP - vcm")
    detail.plot(time_us[shown], data["v(slice)"][shown] * 40, label="SLICE (scaled)")
    detail.set_xlabel("time (us)")
    detail.set_ylabel("mV")
    detail.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(DOC / "testmode.png", dpi=100)


def plot_count():
    measured = []
    for run in count_runs():
        found = figures(run)
        for key in ("f0_mhz", "count", "done"):
            if key not in found:
                raise MeasurementError(f"{run}: no {key}")
        if found["done"] != 1:
            raise MeasurementError(f"{run}: DONE not set at the end of the run")
        measured.append((found["f0_mhz"], found["count"]))
    measured.sort()
    centre = np.linspace(1.4, 2.6, 200)
    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(centre, CLOCK_HZ * COUNTED_PERIODS / (centre * 1e6), "-", color="0.6",
              label="256 MHz / f0")
    axis.plot(*zip(*measured), "o", color="k", label="COUNT, typical (oscillation counted)")
    axis.set_xlabel("BP centre frequency from AC (MHz)")
    axis.set_ylabel("COUNT")
    axis.set_title("COUNT against the filter's centre frequency", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "count.png", dpi=100)
    for f0_mhz, count in measured:
        error = (CLOCK_HZ * COUNTED_PERIODS / count / 1e6 / f0_mhz - 1) * 100
        print(f"f0 {f0_mhz:.4f} MHz  COUNT {count:.0f}  counted frequency {error:+.2f} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reuse", action="store_true", help="draw from build/plots without simulating")
    options = parser.parse_args()
    if not options.reuse:
        for corner in CORNERS:
            for bench in ("response", "tune_sweep"):
                simulate(bench, corner, OUT / f"{bench}_{corner}")
            simulate("response4", corner, OUT / f"response4_{corner}", config=CONFIG4)
        targets = ",".join(f"{target:g}" for target in COUNT_TARGETS_HZ)
        simulate("testmode", "typical", OUT / "count_typical", at=f"ftarget={targets}")
    try:
        plot_responses()
        plot_tuning()
        plot_waveform()
        plot_count()
        plot_cascade_response()
    except MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
