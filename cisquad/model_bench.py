import re
import sys
from pathlib import Path

import numpy as np

from cisquad import deck, measure, model
from cisquad.waveform import MeasurementError, read_wrdata

DECKS = ("model_filter", "model_blocks", "model_gm")

# The top cell with its passives taken out, for the block deck.
PASSIVE_INSTANCES = ("xc1", "xc2", "xr1", "xr2")

# Dynamic range: BP noise over the channel, 1-3 MHz about the 2.0 MHz centre (twice the -3 dB band at Q = 2).
NOISE_BAND_HZ = (1.0e6, 3.0e6)


class SimulationError(MeasurementError):
    """ngspice failed or reported an error."""


# DECKS

def write_active_top(root, folder):
    """cisquad_active: the top cell less C1, C2, R1 and R2, with its vcm net as a last port."""
    kept = []
    dropped = set()
    cells = root / "cells"
    for line in (cells / "cisquad.spice").read_text().splitlines():
        first = line.split()[0].lower() if line.split() else ""
        if first in PASSIVE_INSTANCES:
            dropped.add(first)
            continue
        # the shared section's file, found from the run folder
        if first == ".include":
            line = f".include {cells / line.split()[1]}"
        if first == ".subckt":
            line += " vcm"
        kept.append(re.sub(r"^(\.(subckt|ends)\s+)cisquad\b", r"\1cisquad_active", line, flags=re.IGNORECASE))
    if sum(line.lower().startswith(".subckt cisquad_active") for line in kept) != 1:
        raise SimulationError("cells/cisquad.spice: no cisquad subcircuit")
    if dropped != set(PASSIVE_INSTANCES):
        raise SimulationError(f"cells/cisquad.spice: no {', '.join(sorted(set(PASSIVE_INSTANCES) - dropped))}")
    (folder / "model_active.spice").write_text("\n".join(kept) + "\n")


# PARAMETERS FROM THE BLOCK DECKS

OUTPUTS = model.NODES[:3]
TRANSCONDUCTANCES = {("bp", "in"), ("hp", "in"), ("bp", "lp"), ("lp", "bp"), ("hp", "lp")}


def read_block_phasors(folder):
    """The block decks' currents into BP, LP, HP and VCM for a volt at each drive, every other node held, at
    1 kHz and at the centre: ({(node, drive): [at 1 kHz, at the centre]}, VCM's impedance at both, and the
    centre frequency)."""
    measured = {}
    for drive in model.DRIVES + ("vcm",):
        values, scale = model.read_phasors(folder / f"model_drive_{drive}.txt", model.NODES)
        measured[drive] = values
    f_op = scale[-1]
    if not 0.5e6 < f_op < 10e6:
        raise MeasurementError(f"block decks swept to {f_op:.4g} Hz, not near the centre")

    # The decks hold BP, LP and HP but leave VCM to its buffer, which moves: a current into VCM gives its
    # impedance and what reaches each output, and every other drive is then referred to VCM held.
    z_vcm = measured["vcm"]["vcm"]
    phasors = {("vcm", "vcm"): -1 / z_vcm}
    for node in OUTPUTS:
        phasors[(node, "vcm")] = measured["vcm"][node] / z_vcm
    for drive in model.DRIVES:
        moved = measured[drive]["vcm"]
        for node in OUTPUTS:
            phasors[(node, drive)] = measured[drive][node] - phasors[(node, "vcm")] * moved
        phasors[("vcm", drive)] = moved / z_vcm
    return phasors, z_vcm, f_op


def block_terms(phasors, f_op):
    """The model's terms from block phasors at 1 kHz and at f_op: a transconductance takes its sign from
    1 kHz and its gm and delay from f_op, every other term is an admittance at f_op."""
    terms = {}
    for key, value in phasors.items():
        if key in TRANSCONDUCTANCES:
            # a transconductance's sign is the terminal's: z+ and x positive, n and z- negative
            sign = np.sign(value[0].real)
            if sign == 0:
                raise MeasurementError(f"no {key[0]} current for {key[1]} driven")
            terms[key] = _signed(model.Transconductance.from_phasor(sign * value[-1], f_op), sign)
        else:
            terms[key] = model.Admittance.from_phasor(value[-1], f_op)
    return terms


def read_filter_model(folder):
    """The model at the operating point: (Filter, centre frequency of the block decks, figures)."""
    figures = {}
    phasors, z_vcm, f_op = read_block_phasors(folder)
    terms = block_terms(phasors, f_op)

    test, _ = model.read_phasors(folder / "model_drive_test.txt", ("bp", "lp", "w", "vcm"))
    moved = test["vcm"][-1]
    test_bp = test["bp"][-1] - phasors[("bp", "vcm")][-1] * moved
    test_terms = {("bp", "bp"): model.Admittance.from_phasor(test_bp, f_op),
                  ("lp", "bp"): model.Transconductance.from_phasor(
                      test["lp"][-1] - phasors[("lp", "vcm")][-1] * moved, f_op),
                  ("vcm", "bp"): model.Admittance.from_phasor(moved / z_vcm[-1], f_op)}
    beta = test["w"][-1]

    large_signal = read_large_signal(folder)
    passives = read_passives(folder, f_op)
    filter_model = model.Filter(passives, terms, test_terms, large_signal)

    gm_a = terms[("bp", "in")]
    gm_b = terms[("lp", "bp")]
    figures["gm_a_us"] = abs(phasors[("bp", "in")][0]) * 1e6
    figures["gm_b_us"] = abs(phasors[("lp", "bp")][0]) * 1e6
    figures["delay_a_ns"] = gm_a.delay_s * 1e9
    figures["delay_b_ns"] = gm_b.delay_s * 1e9
    for node in OUTPUTS:
        own = terms[(node, node)]
        figures[f"g_{node}_us"] = -own.g_s * 1e6
        figures[f"c_{node}_ff"] = -own.c_f * 1e15
    figures["zout_vcm_ohm"] = abs(z_vcm[-1])
    figures["beta"] = abs(beta)
    figures["beta_lag_ns"] = -np.angle(beta) / (2 * np.pi * f_op) * 1e9
    # test mode: R1 open, so BP's net conductance is the blocks' alone
    damping = 1 / passives.r1_ohm - phasors[("bp", "bp")][-1].real
    figures["excess_gain"] = model.excess_gain(test_bp.real, damping)
    return filter_model, f_op, figures


# Ramps of model_gm.sp: (start, stop) in s of each input's rising ramp.
RAMPS_S = {"in": (1.0e-6, 9.0e-6), "bp": (11.0e-6, 19.0e-6), "lp": (21.0e-6, 29.0e-6)}


def read_large_signal(folder):
    """Polynomials of gmA's current into BP against P - LP, gmB's into LP against BP, and BP's and LP's
    own currents against their voltage, from the ramps."""
    names = ["v(in)", "v(bp)", "v(lp)", "v(vcm)", "i(vbp)", "i(vlp)"]
    data = read_wrdata(folder / "model_ramps.txt", names)
    fits = {}
    for drive, node, key in (("in", "bp", ("bp", "in")), ("bp", "bp", ("bp", "bp")),
                             ("bp", "lp", ("lp", "bp")), ("lp", "lp", ("lp", "lp"))):
        start, stop = RAMPS_S[drive]
        window = (data["scale"] >= start) & (data["scale"] <= stop)
        volts = data[f"v({drive})"][window] - data["v(vcm)"][window]
        fits[key] = model.fit_large_signal(volts, data[f"i(v{node})"][window])
    return fits


def _signed(transconductance, sign):
    return model.Transconductance(sign * transconductance.gm_s, transconductance.delay_s)


def read_passives(folder, f_op):
    values, _ = model.read_phasors(folder / "model_passives.txt", ("c1", "c2", "r1", "r2"))
    w = 2 * np.pi * f_op
    # each device hangs on a held source, so its admittance is minus the source's current
    passives = model.Passives(c1_f=-values["c1"][-1].imag / w, c2_f=-values["c2"][-1].imag / w,
                              r1_ohm=-1 / values["r1"][0].real, r2_ohm=-1 / values["r2"][0].real)
    for name, value in vars(passives).items():
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"passive {name} = {value}")
    return passives


def read_gm_law(folder):
    data = read_wrdata(folder / "model_gm.txt", ["irefs", "gm_a", "gm_b", "gm_bw", "gm_q", "gm_c"])
    figures = {}
    for group in ("a", "b", "q", "c"):
        k, _ = model.gm_law(data["irefs"], data[f"gm_{group}"])
        figures[f"k_{group}"] = k
    figures["gm_q_us"] = data["gm_q"][1] * 1e6
    figures["gm_c_us"] = data["gm_c"][1] * 1e6
    figures["ratio_q"] = data["gm_q"][1] / data["gm_a"][1]
    figures["beta_dc"] = data["gm_bw"][1] / data["gm_c"][1]
    # eq. 18's voltage-transfer error of the VDGA: beta against the design's unit ratio
    figures["delta"] = figures["beta_dc"] / model.BETA_DESIGN
    return figures


# FIGURES

def figures(folder):
    ac = read_wrdata(folder / "model_ac.txt", ["vm(bp)"])
    frequency_hz, bp = ac["scale"], ac["vm(bp)"]
    f0_tran = measure.peak_frequency(frequency_hz, bp)
    q_tran = measure.quality_factor(frequency_hz, bp)

    filter_model, f_op, block = read_filter_model(folder)
    f0_model, q_model = model.centre_and_q(filter_model, frequency_hz)
    p = filter_model.passives

    yield "iref_ua", operating_iref(folder) * 1e6
    yield "f0_tran_mhz", f0_tran / 1e6
    yield "f0_model_mhz", f0_model / 1e6
    yield "f0_err_pct", 100 * (f0_model / f0_tran - 1)
    yield "q_tran", q_tran
    yield "q_model", q_model
    yield "q_err_pct", 100 * (q_model / q_tran - 1)

    # closed forms of section 5 with the primed values of eq. 24-25
    gm_a = filter_model.terms[("bp", "in")].gm_s
    gm_b = filter_model.terms[("lp", "bp")].gm_s
    c1 = p.c1_f + block["c_bp_ff"] * 1e-15
    c2 = p.c2_f + block["c_lp_ff"] * 1e-15
    g1 = 1 / p.r1_ohm + block["g_bp_us"] * 1e-6
    gx = block["g_lp_us"] * 1e-6
    yield "f0_eq24_mhz", model.omega0_parasitic(gm_a, gm_b, c1, c2, g1, gx) / (2 * np.pi * 1e6)
    yield "q_eq25", model.q_parasitic(gm_a, gm_b, c1, c2, g1, gx)

    f_osc, g_hold = model.oscillation(filter_model, f0_model)
    yield "f_osc_mhz", f_osc / 1e6
    yield "osc_err_pct", 100 * (f_osc / f0_model - 1)
    yield "count", model.count(f_osc)
    yield "g_hold_us", g_hold * 1e6

    swing, amplitude_in = model.largest_swing(filter_model, f0_model)
    noise = read_wrdata(folder / "model_noise.txt", ["onoise_spectrum"])
    noise_rms = model.integrated_noise(noise["scale"], noise["onoise_spectrum"], NOISE_BAND_HZ)
    thd_50mv, _ = model.bp_thd(filter_model, 0.05, f0_model)
    yield "thd_50mv_dbc", thd_50mv
    yield "swing_mv", swing * 1e3
    yield "swing_in_mv", amplitude_in * 1e3
    yield "noise_uv", noise_rms * 1e6
    yield "dr_db", model.dynamic_range_db(swing, noise_rms)

    yield "c1_pf", p.c1_f * 1e12
    yield "c2_pf", p.c2_f * 1e12
    yield "r1_kohm", p.r1_ohm / 1e3
    yield "r2_kohm", p.r2_ohm / 1e3
    for name, value in block.items():
        yield name, value
    for name, value in read_gm_law(folder).items():
        yield name, value


def operating_iref(folder):
    path = folder / "model_operating.spice"
    match = re.search(r"iref=(\S+)", path.read_text()) if path.is_file() else None
    if not match:
        raise MeasurementError("model_operating.spice: no IREF")
    return float(match.group(1))


def bench_figures(root, folder, header, netlist):
    write_active_top(root, folder)
    for name in DECKS:
        deck.run(deck.prepare(root, folder, f"benches/{name}.sp", header, netlist))
    return list(figures(folder))


def main():
    return deck.command("model_bench", bench_figures)


if __name__ == "__main__":
    sys.exit(main())
