"""Small PNG plots for the documents, from bench records left in build/signoff.

Run as `python3 -m cisquad.plots agc_loop OUT.png FOLDER...`, one agc_loop run folder per corner.
"""

import sys
from pathlib import Path

import numpy as np

from cisquad import measure
from cisquad.waveform import read_wrdata


def agc_loop(out, folders):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for folder in map(Path, folders):
        data = read_wrdata(folder / "agc_loop_tran.txt", ["v(bp)", "v(xdut.vcm)", "v(te)", "v(xdut.vagc)"])
        time_s = data["scale"]
        bp = data["v(bp)"] - data["v(xdut.vcm)"]
        te_rise = measure.crossing_times(time_s, data["v(te)"], np.max(data["v(te)"]) / 2)[0]
        ends, amplitudes = measure.cycle_amplitudes(time_s, bp, 2.0e6, te_rise)
        corner = folder.name
        top.plot((ends - te_rise) * 1e6, amplitudes * 1e3, label=corner)
        bottom.plot((time_s - te_rise) * 1e6, data["v(xdut.vagc)"] * 1e3, label=corner)
    top.axhspan(25, 60, color="0.9", zorder=0)
    top.set_ylabel("BP amplitude (mV peak)")
    top.legend(loc="upper right")
    bottom.set_ylabel("VAGC (mV)")
    bottom.set_xlabel("time from TE (us); 4 uS step of damping at 16 us")
    bottom.set_xlim(-1, 30)
    bottom.set_ylim(400, 800)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


PLOTS = {"agc_loop": agc_loop}


def main(argv):
    if len(argv) < 4 or argv[1] not in PLOTS:
        print(f"usage: python3 -m cisquad.plots {{{'|'.join(PLOTS)}}} OUT.png FOLDER...", file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
