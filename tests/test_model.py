import math
from pathlib import Path

import numpy as np
import pytest

from cisquad import deck, model, model_bench
from cisquad.model import Admittance, Filter, Passives, Transconductance
from cisquad.waveform import MeasurementError

# A 2.0 MHz, Q = 2 biquad: gmA = gmB = w0 C, G = w0 C / Q.
C_F = 10e-12
W0 = 2 * math.pi * 2.0e6
GM = W0 * C_F
G_Q2 = GM / 2
SWEEP = np.geomspace(0.5e6, 8e6, 4001)


def biquad(gm_a=GM, gm_b=GM, g_bp=G_Q2, g_lp=0.0, c_bp=0.0, c_lp=0.0, c1=C_F, c2=C_F, r2=8e3,
           delay_s=0.0):
    """The nodal model with the damping at BP as its own conductance and R1 made very large."""
    terms = {
        ("bp", "in"): Transconductance(gm_a, delay_s),
        ("bp", "lp"): Transconductance(-gm_a, delay_s),
        ("hp", "in"): Transconductance(-gm_a, delay_s),
        ("hp", "lp"): Transconductance(gm_a, delay_s),
        ("lp", "bp"): Transconductance(gm_b, delay_s),
        ("bp", "bp"): Admittance(-g_bp, -c_bp),
        ("lp", "lp"): Admittance(-g_lp, -c_lp),
        ("vcm", "vcm"): Admittance(-1e3),
    }
    return Filter(Passives(c1_f=c1, c2_f=c2, r1_ohm=1e15, r2_ohm=r2), terms)


def poles(f0_hz, q):
    w0 = 2 * math.pi * f0_hz
    return complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))


# IDEAL BIQUAD (eqs. 4-9)

def test_ideal_closed_forms():
    assert model.omega0_ideal(GM, GM, C_F, C_F) / (2 * math.pi) == pytest.approx(2.0e6, rel=1e-9)
    assert model.q_ideal(GM, GM, C_F, C_F, G_Q2) == pytest.approx(2.0, rel=1e-9)
    # unequal capacitors: w0 follows sqrt(C1 C2), Q follows sqrt(C1/C2)
    assert model.omega0_ideal(GM, GM, C_F, 4 * C_F) == pytest.approx(W0 / 2, rel=1e-9)
    assert model.q_ideal(GM, GM, 4 * C_F, C_F, G_Q2) == pytest.approx(4.0, rel=1e-9)


def test_ideal_biquad_centre_and_q():
    f0, q = model.centre_and_q(biquad(), SWEEP)
    assert f0 == pytest.approx(2.0e6, rel=1e-3)
    assert q == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("f0_hz, q", [(1.5e6, 1.0), (2.5e6, 4.0)])
def test_other_biquads_centre_and_q(f0_hz, q):
    gm = 2 * math.pi * f0_hz * C_F
    f0, q_found = model.centre_and_q(biquad(gm_a=gm, gm_b=gm, g_bp=gm / q), SWEEP)
    assert f0 == pytest.approx(f0_hz, rel=1e-3)
    assert q_found == pytest.approx(q, rel=1e-3)


def test_transfer_functions():
    f = np.array([0.7e6, 2.0e6, 5.0e6])
    s = 2j * math.pi * f
    r2 = 8e3
    bp, lp, hp, vcm = biquad(r2=r2).response(f)
    denominator = s ** 2 + s * G_Q2 / C_F + GM * GM / C_F ** 2
    assert bp == pytest.approx(GM / C_F * s / denominator, rel=1e-6)
    assert lp == pytest.approx(GM * GM / C_F ** 2 / denominator, rel=1e-6)
    # HP = -gmA R2 (IN - LP): numerator s (s + w0/Q), not s^2
    assert hp == pytest.approx(-GM * r2 * s * (s + W0 / 2) / denominator, rel=1e-6)
    assert abs(hp[1]) != pytest.approx(abs(GM * r2 * s[1] ** 2 / denominator[1]), rel=1e-2)
    assert np.max(np.abs(vcm)) < 1e-3 * np.max(np.abs(hp)) / r2


# PARASITIC TERMS (eqs. 24-25)

@pytest.mark.parametrize("c_bp, c_lp", [(10e-15, 20e-15), (5e-12, 2e-12)])
def test_parasitic_capacitance_shift(c_bp, c_lp):
    c1, c2 = C_F + c_bp, C_F + c_lp
    w0 = model.omega0_parasitic(GM, GM, c1, c2, G_Q2, 0.0)
    assert w0 == pytest.approx(W0 * math.sqrt(C_F * C_F / (c1 * c2)), rel=1e-12)
    q = model.q_parasitic(GM, GM, c1, c2, G_Q2, 0.0)
    assert q == pytest.approx(2.0 * math.sqrt(c1 / C_F * C_F / c2), rel=1e-12)

    filter_model = biquad(c_bp=c_bp, c_lp=c_lp)
    f0, q_found = model.centre_and_q(filter_model, SWEEP)
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=1e-3)
    assert q_found == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("r_lp_ohm", [100e6, 100e3])
def test_output_resistance_shift(r_lp_ohm):
    gx = 1 / r_lp_ohm
    w0 = model.omega0_parasitic(GM, GM, C_F, C_F, G_Q2, gx)
    q = model.q_parasitic(GM, GM, C_F, C_F, G_Q2, gx)
    assert w0 ** 2 == pytest.approx(W0 ** 2 + G_Q2 * gx / C_F ** 2, rel=1e-12)
    assert q == pytest.approx(math.sqrt(GM * GM + G_Q2 * gx) * C_F / (G_Q2 * C_F + gx * C_F), rel=1e-12)

    # the closed-form poles are the nodal equations' own
    filter_model = biquad(g_lp=gx)
    pole = poles(w0 / (2 * math.pi), q)
    matrix = filter_model.node_matrix(pole)[:2, :2]
    scale = abs(pole * C_F) ** 2
    assert abs(np.linalg.det(matrix)) < 1e-9 * scale


def test_small_and_large_output_resistance_order():
    shift_small_r = model.q_parasitic(GM, GM, C_F, C_F, G_Q2, 1 / 100e3) / 2 - 1
    shift_large_r = model.q_parasitic(GM, GM, C_F, C_F, G_Q2, 1 / 100e6) / 2 - 1
    assert shift_small_r < shift_large_r < 0
    assert abs(shift_large_r) < 1e-3 < abs(shift_small_r)


def test_transfer_delay_raises_q():
    # a lag in gmA and gmB takes damping off BP: Q up by about 2 w0 tau Q
    delay = 1.5e-9
    _, q = model.centre_and_q(biquad(delay_s=delay), SWEEP)
    assert q > 2.0 * (1 + 2 * W0 * delay * 2.0 * 0.8)


# TEST MODE (eqs. 13-15, 26-27)

def test_oscillation_ideal_and_with_lp_conductance():
    filter_model = biquad()
    beta = 0.8
    filter_model.test_terms = {("bp", "bp"): Admittance(beta * GM - G_Q2, 0.0)}
    f_osc, hold = model.oscillation(filter_model, 2.0e6)
    assert f_osc == pytest.approx(2.0e6, rel=1e-5)
    assert hold == pytest.approx(beta * GM - G_Q2, rel=1e-5)

    gx = 1 / 200e3
    filter_model = biquad(g_lp=gx)
    filter_model.test_terms = {("bp", "bp"): Admittance(beta * GM - G_Q2, 0.0)}
    f_osc, _ = model.oscillation(filter_model, 2.0e6)
    expected = model.omega_osc_parasitic(GM, GM, C_F, C_F, 0.0, gx) / (2 * math.pi)
    assert f_osc == pytest.approx(expected, rel=1e-5)


def test_test_mode_leaves_r1_out():
    # R1 alone damps BP in filter mode; in test mode it is open, so only the test-mode terms hold BP
    filter_model = biquad(g_bp=0.0)
    filter_model.passives = Passives(c1_f=C_F, c2_f=C_F, r1_ohm=1 / G_Q2, r2_ohm=8e3)
    _, q = model.centre_and_q(filter_model, SWEEP)
    assert q == pytest.approx(2.0, rel=1e-3)
    filter_model.test_terms = {("bp", "bp"): Admittance(0.1 * GM, 0.0)}
    _, hold = model.oscillation(filter_model, 2.0e6)
    assert hold == pytest.approx(0.1 * GM, rel=1e-5)


def test_excess_gain_and_count():
    assert model.excess_gain(0.8 * GM - G_Q2, G_Q2) == pytest.approx(0.6, rel=1e-9)
    assert model.count(2.0e6) == pytest.approx(128.0)
    assert model.count(1.0e6) == pytest.approx(256.0)


def test_gm_law():
    iref = np.array([3.2e-6, 10e-6, 32e-6])
    k, gm_ref = model.gm_law(iref, 120e-6 * (iref / 1e-6) ** 0.78, reference_a=1e-6)
    assert k == pytest.approx(0.78, rel=1e-9)
    assert gm_ref == pytest.approx(120e-6, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.gm_law([10e-6], [1e-4])
    with pytest.raises(MeasurementError):
        model.gm_law([3.2e-6, 32e-6], [1e-4, -1e-4])


def test_gm_between_measured_points():
    iref = np.array([3.2e-6, 14e-6, 32e-6])
    gm = 120e-6 * (iref / 1e-6) ** 0.78 * (1 - 0.05 * np.log(iref / 14e-6) ** 2)
    for point, value in zip(iref, gm):
        assert model.gm_between(iref, gm, point) == pytest.approx(value, rel=1e-9)
    # a pure power law is kept between and beyond the points
    power = 120e-6 * (iref / 1e-6) ** 0.78
    assert model.gm_between(iref, power, 8e-6) == pytest.approx(120e-6 * 8 ** 0.78, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.gm_between(iref[:1], gm[:1], 8e-6)


# LARGE SIGNAL

def first_order(a3, g1=GM, g=G_Q2):
    """BP alone (gmB off, LP held by its own conductance): BP = i(gmA)/(sC1 + G)."""
    filter_model = biquad(gm_b=0.0, g_bp=g, g_lp=1e-3)
    volts = np.linspace(-0.3, 0.3, 121)
    filter_model.large_signal = {
        ("bp", "in"): model.fit_large_signal(volts, g1 * volts + a3 * volts ** 3),
        ("bp", "bp"): model.fit_large_signal(volts, -g * volts),
        ("lp", "bp"): model.fit_large_signal(volts, 0.0 * volts),
        ("lp", "lp"): model.fit_large_signal(volts, -1e-3 * volts),
    }
    return filter_model


def expected_hd3_db(amplitude, a3, g1=GM, g=G_Q2, f=2.0e6):
    w = 2 * math.pi * f
    fundamental = abs(g1 * amplitude + 0.75 * a3 * amplitude ** 3) / abs(1j * w * C_F + g)
    third = abs(0.25 * a3 * amplitude ** 3) / abs(3j * w * C_F + g)
    return 20 * math.log10(third / fundamental), fundamental


@pytest.mark.parametrize("amplitude", [0.02, 0.1])
def test_cubic_gm_gives_known_third_harmonic(amplitude):
    a3 = -GM / 0.1 ** 2 / 3
    thd, swing = model.bp_thd(first_order(a3), amplitude, 2.0e6)
    expected, fundamental = expected_hd3_db(amplitude, a3)
    assert thd == pytest.approx(expected, abs=0.05)
    assert swing == pytest.approx(fundamental, rel=1e-3)


def test_linear_gm_gives_no_distortion():
    thd, _ = model.bp_thd(first_order(0.0), 0.1, 2.0e6)
    assert thd < -200


def test_largest_swing_meets_the_limit():
    a3 = -GM / 0.1 ** 2 / 3
    swing, amplitude = model.largest_swing(first_order(a3), 2.0e6)
    hd3, fundamental = expected_hd3_db(amplitude, a3)
    assert hd3 == pytest.approx(model.THD_LIMIT_DBC, abs=0.1)
    assert swing == pytest.approx(fundamental, rel=1e-3)


def test_swing_beyond_the_fit_raises():
    with pytest.raises(MeasurementError):
        model.bp_thd(first_order(0.0), 0.35, 2.0e6)


def test_fit_rejects_garbled_and_short_data():
    volts = np.linspace(-0.3, 0.3, 121)
    rng = np.random.default_rng(1)
    with pytest.raises(MeasurementError):
        model.fit_large_signal(volts, rng.normal(size=volts.size) * 1e-5)
    with pytest.raises(MeasurementError):
        model.fit_large_signal(volts[:10], volts[:10])
    with pytest.raises(MeasurementError):
        model.fit_large_signal(volts, volts[:-1])


# NOISE AND DYNAMIC RANGE

def test_integrated_noise_of_a_flat_density():
    frequency = np.geomspace(1e5, 3e7, 200)
    density = np.full_like(frequency, 10e-9)
    assert model.integrated_noise(frequency, density, (1e6, 3e6)) == pytest.approx(10e-9 * math.sqrt(2e6),
                                                                                     rel=1e-3)
    # a density that doubles above 2 MHz: the upper half carries four times the power
    stepped = np.where(frequency > 2e6, 20e-9, 10e-9)
    assert model.integrated_noise(frequency, stepped, (1e6, 3e6)) == pytest.approx(
        math.sqrt(1e6 * 1e-16 + 1e6 * 4e-16), rel=2e-2)


def test_integrated_noise_rejects_bad_input():
    frequency = np.geomspace(1e5, 3e7, 200)
    with pytest.raises(MeasurementError):
        model.integrated_noise(frequency, np.full_like(frequency, 1e-9), (1e6, 1e8))
    with pytest.raises(MeasurementError):
        model.integrated_noise(frequency, np.full_like(frequency, -1e-9), (1e6, 3e6))


def test_dynamic_range():
    assert model.dynamic_range_db(1.0, 1e-3) == pytest.approx(20 * math.log10(1000 / math.sqrt(2)))


# BLOCK-BENCH FILES

def write_phasors(path, names, rows):
    header = "frequency " + " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_phasors(tmp_path):
    path = tmp_path / "drive.txt"
    write_phasors(path, ["bp"], [[1e3, 1e-4, 0.0], [1e6, 1e-4, -1e-6], [2e6, 1e-4, -2e-6]])
    values, scale = model.read_phasors(path, ["bp"])
    assert scale == pytest.approx([1e3, 2e6])
    assert values["bp"] == pytest.approx([1e-4, 1e-4 - 2e-6j])


def test_missing_or_garbled_block_files_raise(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_phasors(tmp_path / "absent.txt", ["bp"])
    path = tmp_path / "garbled.txt"
    write_phasors(path, ["bp"], [[1e3, 1e-4, 0.0], [1e6, "nan?", 1.0], [2e6, 1e-4, 0.0]])
    with pytest.raises(MeasurementError):
        model.read_phasors(path, ["bp"])
    with pytest.raises(MeasurementError):
        model.read_phasors(path, ["lp"])
    with pytest.raises(MeasurementError):
        model_bench.read_filter_model(tmp_path)
    with pytest.raises(MeasurementError):
        model_bench.read_gm_law(tmp_path)


def test_active_top_drops_only_the_passives(tmp_path):
    root = Path(__file__).resolve().parents[1]
    model_bench.write_active_top(root, tmp_path)
    text = (tmp_path / "model_active.spice").read_text()
    assert text.startswith(".subckt cisquad_active ")
    assert ".ends cisquad_active" in text
    instances = {line.split()[0] for line in text.splitlines() if line.strip() and line[0] not in "*."}
    assert not instances & set(model_bench.PASSIVE_INSTANCES)
    assert {"xsection", "xbias"} <= instances
    assert text.splitlines()[0].split()[-1] == "vcm"
    assert f".include {root / 'cells' / 'section.spice'}" in text.splitlines()


def test_active_top_needs_every_passive(tmp_path):
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    top = (Path(__file__).resolve().parents[1] / "cells" / "cisquad.spice").read_text()
    (root / "cells" / "cisquad.spice").write_text(top.replace("xc2 ", "xc2b "))
    with pytest.raises(model_bench.SimulationError):
        model_bench.write_active_top(root, tmp_path)


def test_deck_gets_header_and_cells_after_its_title(tmp_path):
    root = Path(__file__).resolve().parents[1]
    path = deck.prepare(root, tmp_path, "benches/model_gm.sp", "/h/header.spice", "/h/cells.spice")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("cisquad model")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {root / 'cells/vdga.spice'}" in lines
    assert ".include model_operating.spice" in lines
