import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cisquad import model, model4_bench
from cisquad.model import Admittance, Cascade, Filter, Passives, Transconductance
from cisquad.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.geomspace(0.5e6, 8e6, 4001)

# The fourth-order Butterworth band-pass: the second-order low-pass prototype with a fractional bandwidth
# b = 1.0 MHz / 2.0 MHz, centred on 2.0 MHz.
F_C = 2.0e6
B = 0.5
ORDER = 2
GM = 2 * math.pi * F_C * 10e-12
BETA = 0.8


def prototype_sections():
    """(f0, Q) of each pole pair of the band-pass, highest first: every prototype pole p gives the pair
    s^2 - b p s + 1 = 0 (s over 2 pi F_C) of the transformation p = (s^2 + 1) / (b s)."""
    poles = [np.exp(1j * math.pi * (2 * k + ORDER - 1) / (2 * ORDER)) for k in range(1, ORDER + 1)]
    denominator = np.poly1d([1.0])
    for p in poles:
        denominator = denominator * np.poly1d([1.0, -B * p, 1.0])
    upper = [s for s in np.roots(denominator.coeffs) if s.imag > 0]
    return sorted(((abs(s) * F_C, abs(s) / (-2 * s.real)) for s in upper), reverse=True)


def prototype_attenuation_db(f_hz):
    """|H|^2 = 1 / (1 + W^(2n)) with W = (f/f_c - f_c/f) / b."""
    w = (f_hz / F_C - F_C / f_hz) / B
    return 10 * math.log10(1 + w ** (2 * ORDER))


def section(f0_hz, q, gm=GM, c_in=0.0, g_in=0.0, c_bp=0.0, c_lp=0.0, delay_s=0.0, r1_ohm=1e15, z_vcm=1e-3):
    """A section at f0_hz and q with gmA = gmB = gm: node totals C1' = C2' = gm / w0, damping gm / q at BP
    against VCM, VCM held through z_vcm, a test mode with beta = 0.8 (excess gain beta Q - 1); its own input
    c_in, g_in."""
    c_node = gm / (2 * math.pi * f0_hz)
    g_bp = gm / q
    terms = {
        ("bp", "in"): Transconductance(gm, delay_s),
        ("bp", "lp"): Transconductance(-gm, delay_s),
        ("hp", "in"): Transconductance(-gm, delay_s),
        ("hp", "lp"): Transconductance(gm, delay_s),
        ("lp", "bp"): Transconductance(gm, delay_s),
        ("lp", "vcm"): Transconductance(-gm, delay_s),
        ("bp", "bp"): Admittance(-g_bp, -c_bp),
        ("bp", "vcm"): Admittance(g_bp),
        ("lp", "lp"): Admittance(0.0, -c_lp),
        ("vcm", "vcm"): Admittance(-1 / z_vcm),
    }
    if c_in or g_in:
        terms[model.INPUT_LOAD] = Admittance(-g_in, -c_in)
    test_terms = {("bp", "bp"): Admittance(BETA * gm - g_bp, -c_bp)}
    passives = Passives(c1_f=c_node - c_bp, c2_f=c_node - c_lp, r1_ohm=r1_ohm, r2_ohm=1 / gm)
    return Filter(passives, terms, test_terms)


def textbook(c_in=0.0, g_in=0.0):
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    return Cascade(section(f_a, q_a), section(f_b, q_b, c_in=c_in, g_in=g_in))


# THE PROTOTYPE

def test_prototype_is_the_stagger_of_the_architecture():
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    assert f_a == pytest.approx(2.391e6, abs=0.5e3)
    assert f_b == pytest.approx(1.673e6, abs=0.5e3)
    assert q_a == pytest.approx(2.87, abs=0.005)
    assert q_b == pytest.approx(q_a, rel=1e-9)
    assert f_a * f_b == pytest.approx(F_C ** 2, rel=1e-9)
    assert f_a / f_b == pytest.approx(1.429, abs=5e-4)
    assert prototype_attenuation_db(1.0e6) == pytest.approx(19.14, abs=0.005)


# IDEAL CASCADE

def test_ideal_cascade_is_the_butterworth_band_pass():
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    figures = model.cascade_figures(textbook(), SWEEP)
    assert figures.f0_a_hz == pytest.approx(f_a, rel=1e-5)
    assert figures.f0_b_hz == pytest.approx(f_b, rel=1e-5)
    assert figures.q_a == pytest.approx(q_a, rel=1e-4)
    assert figures.q_b == pytest.approx(q_b, rel=1e-4)
    assert figures.centre_hz == pytest.approx(F_C, rel=1e-5)
    assert figures.bandwidth_hz == pytest.approx(B * F_C, rel=1e-4)
    # the edges where W = +-1
    assert figures.low_hz == pytest.approx(F_C * (math.sqrt(B * B + 4) - B) / 2, rel=1e-4)
    assert figures.high_hz == pytest.approx(F_C * (math.sqrt(B * B + 4) + B) / 2, rel=1e-4)
    # maximally flat about the centre, where the gain is 1/b^2
    assert figures.gain_to_peak_db == pytest.approx(0.0, abs=1e-6)
    assert figures.gain_db == pytest.approx(20 * math.log10(1 / B ** 2), abs=1e-5)
    assert figures.attenuation_low_db == pytest.approx(prototype_attenuation_db(1.0e6), abs=1e-3)
    assert figures.attenuation_high_db == pytest.approx(prototype_attenuation_db(4.0e6), abs=1e-3)


def test_ideal_cascade_response_is_the_product_of_its_sections():
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    f = np.array([1.0e6, 2.0e6, 4.0e6])
    s = 2j * math.pi * f

    def biquad(f0_hz, q):
        w0 = 2 * math.pi * f0_hz
        return w0 * s / (s * s + s * w0 / q + w0 * w0)

    cascade = textbook()
    assert cascade.output(f) == pytest.approx(biquad(f_a, q_a) * biquad(f_b, q_b), rel=1e-6)
    rows = cascade.response(f)
    assert rows.shape == (2 * len(model.NODES), len(f))
    assert rows[len(model.NODES) + 1] == pytest.approx(rows[0] * cascade.b.response(f)[1], rel=1e-9)


def test_ideal_sections_count():
    (f_a, _), (f_b, _) = prototype_sections()
    figures = model.cascade_figures(textbook(), SWEEP)
    assert figures.f_osc_a_hz == pytest.approx(f_a, rel=1e-5)
    assert figures.f_osc_b_hz == pytest.approx(f_b, rel=1e-5)
    assert figures.count_a == pytest.approx(107.07, abs=0.01)
    assert figures.count_b == pytest.approx(153.02, abs=0.01)


# B'S INPUT ON A'S BP

@pytest.mark.parametrize("c_in", [50e-15, 300e-15])
def test_input_capacitance_lowers_a_alone(c_in):
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    ideal = model.cascade_figures(textbook(), SWEEP)
    loaded = model.cascade_figures(textbook(c_in=c_in), SWEEP)
    # C1 of A becomes C_A + C_in: w_A = gm / sqrt((C_A + C_in) C_A), Q_A up by sqrt((C_A + C_in) / C_A)
    c_a = GM / (2 * math.pi * f_a)
    w_a = model.omega0_parasitic(GM, GM, c_a + c_in, c_a, GM / q_a, 0.0)
    assert loaded.f0_a_hz < ideal.f0_a_hz
    assert loaded.f0_a_hz == pytest.approx(w_a / (2 * math.pi), rel=1e-5)
    assert loaded.q_a == pytest.approx(model.q_parasitic(GM, GM, c_a + c_in, c_a, GM / q_a, 0.0), rel=1e-4)
    assert loaded.f0_b_hz == pytest.approx(ideal.f0_b_hz, rel=1e-9)
    assert loaded.q_b == pytest.approx(ideal.q_b, rel=1e-9)
    assert loaded.centre_hz < ideal.centre_hz
    # the load is on A's BP in test mode too, where B stays a filter
    assert loaded.f_osc_a_hz == pytest.approx(w_a / (2 * math.pi), rel=1e-5)
    assert loaded.f_osc_b_hz == pytest.approx(ideal.f_osc_b_hz, rel=1e-9)


def test_input_conductance_damps_a():
    ideal = model.cascade_figures(textbook(), SWEEP)
    loaded = model.cascade_figures(textbook(g_in=2e-6), SWEEP)
    assert loaded.q_a < ideal.q_a
    assert loaded.q_b == pytest.approx(ideal.q_b, rel=1e-9)


def test_input_may_carry_only_its_own_admittance():
    cascade = textbook()
    cascade.b.terms[("in", "lp")] = Admittance(0.0, 1e-15)
    with pytest.raises(ValueError):
        Cascade(cascade.a, cascade.b)


# THE SINGLE SECTION

def test_single_section_ignores_its_own_input_term():
    (f_b, q_b), _ = prototype_sections()
    bare, with_input = section(f_b, q_b), section(f_b, q_b, c_in=300e-15, g_in=2e-6)
    assert with_input.response(SWEEP) == pytest.approx(bare.response(SWEEP), rel=1e-12)
    assert model.centre_and_q(with_input, SWEEP) == model.centre_and_q(bare, SWEEP)
    assert model.oscillation(with_input, f_b) == model.oscillation(bare, f_b)


def test_section_a_unloaded_is_the_single_section():
    cascade = textbook()
    (f0_a, q_a), _ = model.section_centres_and_q(cascade, SWEEP)
    assert (f0_a, q_a) == model.centre_and_q(cascade.a, SWEEP)
    assert cascade.a_loaded is cascade.a


# SECTIONS FROM THE BUILT ONE (C-5)

C_BUILT = 8e-12
C_BP = 1.2e-12
C_LP = 0.2e-12
C_IN = 0.1e-12


def built():
    """A section like the one built: 8 pF MIMs, 1.2 pF of the blocks at BP and 0.2 pF at LP, gm lags of
    1.6 ns, R1 195 kohm, the vcm buffer at 85 ohm; gm puts it near 2.0 MHz, the damping near Q = 2."""
    gm = 2 * math.pi * F_C * math.sqrt((C_BUILT + C_BP) * (C_BUILT + C_LP))
    filter_model = section(F_C, 2.0, gm=gm, c_bp=C_BP, c_lp=C_LP, delay_s=1.6e-9, r1_ohm=195e3, z_vcm=85.0)
    filter_model.passives = Passives(C_BUILT, C_BUILT, 195e3, filter_model.passives.r2_ohm)
    return filter_model


def staggered():
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    load = Admittance(0.0, -C_IN)
    a, sizes_a = model.stagger(built(), f_a, q_a, load=load)
    b, sizes_b = model.stagger(built(), f_b, q_b)
    b.terms[model.INPUT_LOAD] = load
    return Cascade(a, b), sizes_a, sizes_b


def test_stagger_sets_each_section_on_the_nodal_model():
    (f_a, q_a), (f_b, q_b) = prototype_sections()
    cascade, _, _ = staggered()
    (f0_a, q_found_a), (f0_b, q_found_b) = model.section_centres_and_q(cascade, SWEEP)
    assert f0_a == pytest.approx(f_a, rel=1e-4)
    assert f0_b == pytest.approx(f_b, rel=1e-4)
    assert q_found_a == pytest.approx(q_a, rel=1e-4)
    assert q_found_b == pytest.approx(q_b, rel=1e-4)


def test_stagger_sizes_node_totals_not_mims():
    (f_a, _), (f_b, _) = prototype_sections()
    _, sizes_a, sizes_b = staggered()
    # node totals in the stagger's ratio, equal at BP and LP within each section
    assert sizes_b.c_node_f / sizes_a.c_node_f == pytest.approx(f_a / f_b, rel=2e-3)
    assert sizes_a.c1_f + C_BP + C_IN == pytest.approx(sizes_a.c2_f + C_LP, rel=1e-12)
    assert sizes_b.c1_f + C_BP == pytest.approx(sizes_b.c2_f + C_LP, rel=1e-12)
    # the MIMs are not in that ratio: the blocks' capacitance does not scale with C
    assert sizes_b.c1_f / sizes_a.c1_f > 1.5


def test_stagger_holds_the_shared_terms():
    reference = built()
    cascade, _, _ = staggered()
    for filter_model in (cascade.a, cascade.b):
        for key in (("bp", "in"), ("bp", "lp"), ("lp", "bp"), ("hp", "in"), ("lp", "vcm"), ("vcm", "vcm"),
                    ("lp", "lp")):
            assert filter_model.terms[key] == reference.terms[key]
        assert filter_model.terms[("bp", "bp")].c_f == reference.terms[("bp", "bp")].c_f
        assert filter_model.test_terms == reference.test_terms
        assert filter_model.passives.r2_ohm == reference.passives.r2_ohm
        # the damping's change returns to VCM
        assert (filter_model.terms[("bp", "bp")].g_s + filter_model.terms[("bp", "vcm")].g_s
                == pytest.approx(0.0, abs=1e-12))


def test_stagger_needs_more_damping_than_the_lagless_formula():
    # Q = gm / G asks for G = gm / 2.87; the lags take damping off BP, so G_d + 1/R1 comes out larger
    (_, q_a), _ = prototype_sections()
    _, sizes_a, sizes_b = staggered()
    for sizes in (sizes_a, sizes_b):
        assert sizes.g_damping_s + 1 / sizes.r1_ohm > sizes.gm_a_s / q_a


def test_stagger_makes_a_butterworth_cascade():
    figures = model.cascade_figures(staggered()[0], SWEEP)
    assert figures.centre_hz == pytest.approx(F_C, rel=2e-3)
    assert figures.bandwidth_hz == pytest.approx(B * F_C, rel=5e-3)
    assert abs(figures.gain_to_peak_db) < 0.01
    assert figures.attenuation_low_db == pytest.approx(prototype_attenuation_db(1.0e6), abs=0.1)
    assert figures.attenuation_high_db == pytest.approx(prototype_attenuation_db(4.0e6), abs=0.1)


def test_mims_scaled_from_the_built_section_miss_the_ratio():
    # design review C-5: the built MIMs scaled by the stagger leave the blocks' 1.4 pF unscaled
    (f_a, _), (f_b, _) = prototype_sections()
    centres = []
    for f0_hz in (f_a, f_b):
        filter_model = built()
        scale = F_C / f0_hz
        filter_model.passives = Passives(C_BUILT * scale, C_BUILT * scale, 195e3, filter_model.passives.r2_ohm)
        centres.append(model.centre_and_q(filter_model, SWEEP)[0])
    assert centres[0] / centres[1] < f_a / f_b - 0.02


def test_stagger_without_room_raises():
    with pytest.raises(MeasurementError):
        model.stagger(built(), 20e6, 2.87)


# COMMAND BENCH SKETCH

def run_bench(path_a, path_b, capsys):
    status = model4_bench.main(["model4_bench", str(path_a), str(path_b)])
    captured = capsys.readouterr()
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    return status, printed, captured.err


def test_bench_on_textbook_sections(capsys):
    status, printed, _ = run_bench(CASES / "model4_section_a.txt", CASES / "model4_section_b.txt", capsys)
    assert status == 0
    assert {"f0_a_err_pct", "f0_b_err_pct", "bw_mhz"} <= set(printed)
    assert printed["f0_a_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert printed["f0_b_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert printed["bw_mhz"] == pytest.approx(1.0, abs=1e-3)
    assert printed["centre_mhz"] == pytest.approx(2.0, abs=1e-3)


def test_bench_reads_a_transistor_centre_off(tmp_path, capsys):
    text = (CASES / "model4_section_a.txt").read_text().replace("f0_tran_mhz = 2.391", "f0_tran_mhz = 2.4149")
    (tmp_path / "a.txt").write_text(text)
    status, printed, _ = run_bench(tmp_path / "a.txt", CASES / "model4_section_b.txt", capsys)
    assert status == 0
    assert printed["f0_a_err_pct"] == pytest.approx(100 * (2.391 / 2.4149 - 1), abs=0.01)
    assert printed["f0_b_err_pct"] == pytest.approx(0.0, abs=0.01)


def test_bench_needs_b_input(tmp_path, capsys):
    text = (CASES / "model4_section_b.txt").read_text().replace("c_in_ff = 100\n", "")
    (tmp_path / "b.txt").write_text(text)
    shutil.copy(CASES / "model4_section_a.txt", tmp_path / "a.txt")
    status, printed, error = run_bench(tmp_path / "a.txt", tmp_path / "b.txt", capsys)
    assert status == 1
    assert printed == {}
    assert "c_in_ff" in error
