import re
import sys
from pathlib import Path

import numpy as np

from cisquad import model
from cisquad.model import Admittance, Filter, Passives, Transconductance
from cisquad.waveform import MeasurementError

# What each section's benches print at the operating IREF, under the model bench's names, and B's input
# admittance at the centre.
SECTION_FIGURES = ("gm_a_us", "gm_b_us", "delay_a_ns", "delay_b_ns", "g_bp_us", "c_bp_ff", "g_lp_us",
                   "c_lp_ff", "g_hp_us", "c_hp_ff", "zout_vcm_ohm", "c1_pf", "c2_pf", "r1_kohm", "r2_kohm",
                   "f0_tran_mhz")
INPUT_FIGURES = ("g_in_us", "c_in_ff")

SWEEP_HZ = np.geomspace(0.5e6, 8e6, 4001)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """{name: value} from the `name = value` lines of a bench's output; other lines are passed over."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable figure {line.strip()}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    values = {name: figures[name] for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"{path}: a figure is not finite")
    return values


def section_from_figures(figures):
    """A section's nodal model from its printed figures: the signal path's equations (CISQUAD architecture,
    "Signal path") with each gm's delay and each output's own admittance,

        i(BP) = gmA (IN - LP) - g_bp (BP - VCM) - s c_bp BP,
        i(LP) = gmB (BP - VCM) - (g_lp + s c_lp) LP,
        i(HP) = -gmA (IN - LP) - (g_hp + s c_hp) HP,
        i(VCM) = -VCM / |Z_vcm|,

    gmA and gmB carrying exp(-s tau); the damping at BP takes VCM as its reference, as gmQ's and gmX's copies
    do. The buffer's impedance at the centre is taken as a resistance, and what the block decks see the vcm
    buffer pass to each output is not among the printed figures, so it is left out."""
    gm_a = figures["gm_a_us"] * 1e-6
    gm_b = figures["gm_b_us"] * 1e-6
    tau_a = figures["delay_a_ns"] * 1e-9
    tau_b = figures["delay_b_ns"] * 1e-9
    g_bp = figures["g_bp_us"] * 1e-6
    terms = {
        ("bp", "in"): Transconductance(gm_a, tau_a),
        ("bp", "lp"): Transconductance(-gm_a, tau_a),
        ("hp", "in"): Transconductance(-gm_a, tau_a),
        ("hp", "lp"): Transconductance(gm_a, tau_a),
        ("lp", "bp"): Transconductance(gm_b, tau_b),
        ("lp", "vcm"): Transconductance(-gm_b, tau_b),
        ("bp", "bp"): Admittance(-g_bp, -figures["c_bp_ff"] * 1e-15),
        ("bp", "vcm"): Admittance(g_bp),
        ("lp", "lp"): Admittance(-figures["g_lp_us"] * 1e-6, -figures["c_lp_ff"] * 1e-15),
        ("hp", "hp"): Admittance(-figures["g_hp_us"] * 1e-6, -figures["c_hp_ff"] * 1e-15),
        ("vcm", "vcm"): Admittance(-1 / figures["zout_vcm_ohm"]),
    }
    passives = Passives(c1_f=figures["c1_pf"] * 1e-12, c2_f=figures["c2_pf"] * 1e-12,
                        r1_ohm=figures["r1_kohm"] * 1e3, r2_ohm=figures["r2_kohm"] * 1e3)
    for name, value in vars(passives).items():
        if value <= 0:
            raise MeasurementError(f"passive {name} = {value}")
    return Filter(passives, terms)


def input_term(figures):
    """B's input as its term (in, in): -Y_in = -(g_in + s c_in)."""
    return Admittance(-figures["g_in_us"] * 1e-6, -figures["c_in_ff"] * 1e-15)


def figures(path_a, path_b):
    """Each section's centre on the model against the transistors' (each from its own input to its own BP,
    A loaded by B's input), and the model cascade's -3 dB bandwidth."""
    printed_a = read_figures(path_a, SECTION_FIGURES)
    printed_b = read_figures(path_b, SECTION_FIGURES + INPUT_FIGURES)
    section_b = section_from_figures(printed_b)
    section_b.terms[model.INPUT_LOAD] = input_term(printed_b)
    cascade = model.Cascade(section_from_figures(printed_a), section_b)

    (f0_a, _), (f0_b, _) = model.section_centres_and_q(cascade, SWEEP_HZ)
    low, high = model.band_edges(cascade, SWEEP_HZ)
    yield "f0_a_model_mhz", f0_a / 1e6
    yield "f0_a_err_pct", 100 * (f0_a / (printed_a["f0_tran_mhz"] * 1e6) - 1)
    yield "f0_b_model_mhz", f0_b / 1e6
    yield "f0_b_err_pct", 100 * (f0_b / (printed_b["f0_tran_mhz"] * 1e6) - 1)
    yield "centre_mhz", model.geometric_centre(low, high) / 1e6
    yield "bw_mhz", (high - low) / 1e6


def main(argv):
    if len(argv) != 3:
        print("usage: python -m cisquad.model4_bench SECTION_A SECTION_B", file=sys.stderr)
        return 2
    try:
        results = list(figures(argv[1], argv[2]))
    except (MeasurementError, OSError) as error:
        print(f"model4_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        if not np.isfinite(value):
            print(f"model4_bench: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
