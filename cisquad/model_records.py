import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cisquad import measure, model, model_bench
from cisquad.waveform import MeasurementError, read_wrdata

CONFIG = "signoff/cisquad.toml"
CORNERS = ("typical", "slow", "fast")
CORNER_TEMP_C = {"typical": 27, "slow": -20, "fast": 85}
IREF_A = np.geomspace(3.2e-6, 32e-6, 11)
INPUT_V = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2)
SWEEP_HZ = np.geomspace(0.2e6, 15e6, 3001)


# THE MODEL AT ANOTHER IREF

def at_iref(filter_model, table, iref_op_a, iref_a):
    """The operating point's model moved to iref_a: each gm by its own measured points against IREF
    (table from the gm deck), BP's damping by gmQ's, the output conductances in proportion to the
    current, each transfer delay by 1/gm, and the vcm buffer's terms held."""
    ratio = iref_a / iref_op_a

    def scale(group):
        points = table[f"gm_{group}"]
        return (model.gm_between(table["irefs"], points, iref_a)
                / model.gm_between(table["irefs"], points, iref_op_a))

    scale_a, scale_b, scale_q = scale("a"), scale("b"), scale("q")

    def moved(term, gm_scale, g_scale):
        if isinstance(term, model.Transconductance):
            return model.Transconductance(term.gm_s * gm_scale, term.delay_s / gm_scale)
        return model.Admittance(term.g_s * g_scale, term.c_f)

    terms = {}
    for (node, drive), term in filter_model.terms.items():
        if "vcm" in (node, drive):
            terms[(node, drive)] = term
        elif (node, drive) == ("lp", "bp"):
            terms[(node, drive)] = moved(term, scale_b, ratio)
        elif (node, drive) == ("bp", "bp"):
            terms[(node, drive)] = moved(term, scale_a, scale_q)
        else:
            terms[(node, drive)] = moved(term, scale_a, ratio)

    # test mode: BP's filter-mode admittance plus gmA beta, which moves with gmA
    own = filter_model.terms[("bp", "bp")]
    test = filter_model.test_terms[("bp", "bp")]
    beta_gm = model.Admittance(test.g_s - own.g_s, test.c_f - own.c_f)
    test_terms = dict(filter_model.test_terms)
    test_terms[("bp", "bp")] = model.Admittance(terms[("bp", "bp")].g_s + beta_gm.g_s * scale_a,
                                                own.c_f + beta_gm.c_f)
    test_terms[("lp", "bp")] = moved(filter_model.test_terms[("lp", "bp")], scale_b, ratio)
    return dataclasses.replace(filter_model, terms=terms, test_terms=test_terms)


# SIMULATIONS

def signoff_sim(bench, corner, out, at=()):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                             "--out", str(out), *at], capture_output=True, text=True)
    figures = {}
    # the first line lists name=value pairs; a range (a=x..y) is not a figure
    first = result.stdout.splitlines()[0] if result.stdout else ""
    for match in re.finditer(r"(\w+)=(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=,|$| and)", first):
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def law_of(folder):
    figures = model_bench.read_gm_law(folder)
    return {key: figures[key] for key in ("k_a", "k_b", "k_q", "k_c")}


def gm_table(folder):
    return read_wrdata(folder / "model_gm.txt", ["irefs", "gm_a", "gm_b", "gm_bw", "gm_q", "gm_c"])


# RECORDS

def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/records/model")
    out.mkdir(parents=True, exist_ok=True)
    lines = []
    failures = 0
    curves = {}

    for corner in CORNERS:
        folder = out / f"model_{corner}" / "spec" / "model" / corner
        status, printed, text = signoff_sim("model", corner, out / f"model_{corner}")
        (out / f"model_{corner}.log").write_text(text)
        if status != 0 or "f0_err_pct" not in printed:
            lines.append(f"- {corner}: the model bench failed (exit {status}); see its log")
            failures += 1
            continue
        # the tune bench at the model's own temperature, not at its rows' two ends
        status_tune, tune, text = signoff_sim("tune", corner, out / f"tune_{corner}",
                                              ("--at", f"temp={CORNER_TEMP_C[corner]}"))
        (out / f"tune_{corner}.log").write_text(text)

        try:
            printed = dict(model_bench.figures(folder))
            filter_model, _, _ = model_bench.read_filter_model(folder)
            law = law_of(folder)
            table = gm_table(folder)
            iref_op = model_bench.operating_iref(folder)
            rows = []
            for iref in IREF_A:
                moved = at_iref(filter_model, table, iref_op, iref)
                f0, q = model.centre_and_q(moved, SWEEP_HZ)
                f_osc, _ = model.oscillation(moved, f0)
                rows.append((iref, f0, q, f_osc))
            thd_rows = []
            f0_op, _ = model.centre_and_q(filter_model, SWEEP_HZ)
            for amplitude in INPUT_V:
                try:
                    thd, swing = model.bp_thd(filter_model, amplitude, f0_op)
                    thd_rows.append((amplitude, f"{thd:.1f}", f"{swing * 1e3:.1f}"))
                except MeasurementError as error:
                    thd_rows.append((amplitude, "not taken", str(error)))
        except MeasurementError as error:
            lines.append(f"- {corner}: {error}")
            failures += 1
            continue
        curves[corner] = {"model": rows}

        lines.append(f"### {corner}\n")
        lines.append(f"Operating point {iref_op * 1e6:.2f} uA: f0 {printed['f0_model_mhz']:.4f} MHz on the "
                     f"model against {printed['f0_tran_mhz']:.4f} MHz on the transistors "
                     f"({printed['f0_err_pct']:+.2f}%), Q {printed['q_model']:.3f} against "
                     f"{printed['q_tran']:.3f}; gm law k = {law['k_a']:.3f} (gmA), {law['k_b']:.3f} (gmB), "
                     f"{law['k_q']:.3f} (gmQ), {law['k_c']:.3f} (gmC).\n")
        lines.append("| IREF (uA) | f0 model (MHz) | Q model | f_osc model (MHz) | COUNT "
                     "| count against f0 (%) |")
        lines.append("|---|---|---|---|---|---|")
        for iref, f0, q, f_osc in rows:
            lines.append(f"| {iref * 1e6:.2f} | {f0 / 1e6:.4f} | {q:.3f} | {f_osc / 1e6:.4f} | "
                         f"{model.count(f_osc):.1f} | {100 * (f_osc / f0 - 1):+.2f} |")
        if status_tune == 0 and "f0_low_mhz" in tune:
            curves[corner]["transistors"] = [(IREF_A[0], tune["f0_low_mhz"] * 1e6),
                                             (IREF_A[-1], tune["f0_high_mhz"] * 1e6)]
            low, high = rows[0][1] / 1e6, rows[-1][1] / 1e6
            lines.append(f"\nSpan ends on the transistors (tune bench): {tune['f0_low_mhz']:.4f} MHz at "
                         f"3.2 uA (model {low:.4f}, {100 * (low / tune['f0_low_mhz'] - 1):+.2f}%), "
                         f"{tune['f0_high_mhz']:.4f} MHz at 32 uA (model {high:.4f}, "
                         f"{100 * (high / tune['f0_high_mhz'] - 1):+.2f}%).\n")
        else:
            lines.append(f"\nThe tune bench failed at {corner} (exit {status_tune}).\n")
            failures += 1
        lines.append("| IN (mV peak) | BP THD, model (dBc) | BP fundamental (mV peak) |")
        lines.append("|---|---|---|")
        for amplitude, thd, swing in thd_rows:
            lines.append(f"| {amplitude * 1e3:.0f} | {thd} | {swing} |")
        lines.append("")

    status_thd, thd, text = signoff_sim("thd", "slow", out / "thd_slow")
    (out / "thd_slow.log").write_text(text)
    if status_thd == 0 and "thd_dbc" in thd:
        lines.append(f"BP THD on the transistors with 50 mV at slow (thd bench): {thd['thd_dbc']:.1f} dBc.")
    else:
        lines.append(f"The thd bench failed at slow (exit {status_thd}).")
        failures += 1

    print("\n".join(lines))
    plot(curves, out / "model_f0_iref.png")
    return 1 if failures else 0


def plot(curves, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("model_records: no matplotlib, no plot", file=sys.stderr)
        return
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, curve in curves.items():
        rows = np.array(curve["model"])
        line, = axes.loglog(rows[:, 0] * 1e6, rows[:, 1] / 1e6, marker="o", markersize=3,
                            label=f"{corner}, model")
        if "transistors" in curve:
            ends = np.array(curve["transistors"])
            axes.loglog(ends[:, 0] * 1e6, ends[:, 1] / 1e6, linestyle="none", marker="x", markersize=8,
                        color=line.get_color(), label=f"{corner}, transistors")
    axes.axhspan(1.5, 2.5, color="0.92")
    axes.set_xticks([3.2, 5, 10, 20, 32], ["3.2", "5", "10", "20", "32"])
    axes.set_yticks([0.5, 1, 1.5, 2, 2.5, 3, 4], ["0.5", "1", "1.5", "2", "2.5", "3", "4"])
    axes.minorticks_off()
    axes.set_xlabel("IREF (uA)")
    axes.set_ylabel("BP f0 (MHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
