import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import integrate, optimize

from cisquad import measure
from cisquad.waveform import MeasurementError, read_wrdata

# DESIGN
BETA_DESIGN = 4 / 5                # gmB units over gmC units
COUNT_HZ = 256e6                   # 16 oscillator periods of a 16 MHz clock
THD_LIMIT_DBC = -34.0

# Nodes of the nodal equations, and the ports that the block decks drive. VCM is a node because R1 and R2
# return to the vcm buffer, whose output impedance the outputs share.
NODES = ("bp", "lp", "hp", "vcm")
DRIVES = ("in", "bp", "lp", "hp")

# Large-signal fits: odd and even orders up to 11 over +-0.3 V of the +-0.4 V ramps.
FIT_ORDER = 11
FIT_SPAN_V = 0.3
HARMONICS = 9
POINTS_PER_PERIOD = 128


# SMALL-SIGNAL TERMS

@dataclass(frozen=True)
class Transconductance:
    """A gm with the transfer error of eq. 18 written as a delay: gm(jw) = gm exp(-jw tau)."""

    gm_s: float
    delay_s: float = 0.0

    def at(self, s):
        return self.gm_s * np.exp(-s * self.delay_s)

    @classmethod
    def from_phasor(cls, value, frequency_hz):
        return cls(abs(value), -np.angle(value) / (2 * np.pi * frequency_hz))


@dataclass(frozen=True)
class Admittance:
    """A parasitic conductance and capacitance at a terminal (section 5.2, Fig. 5): Y = G + sC."""

    g_s: float
    c_f: float = 0.0

    def at(self, s):
        return self.g_s + s * self.c_f

    @classmethod
    def from_phasor(cls, value, frequency_hz):
        return cls(value.real, value.imag / (2 * np.pi * frequency_hz))


@dataclass(frozen=True)
class Passives:
    c1_f: float
    c2_f: float
    r1_ohm: float
    r2_ohm: float


@dataclass
class Filter:
    """The biquad as nodal equations: the passives, and the current that the blocks deliver into BP, LP,
    HP and VCM for each volt at IN, BP, LP, HP and VCM (terms[(node, drive)], a Transconductance or
    Admittance), every other node held. A section driven by another may also carry its input admittance as
    the current into its own IN, terms[("in", "in")]; the section's own equations leave it to the source."""

    passives: Passives
    terms: dict
    test_terms: dict = field(default_factory=dict)   # test mode: (node, "bp") with P tied to W
    large_signal: dict = field(default_factory=dict)  # (node, drive): polynomial of the DC current, volts in

    def term(self, node, drive, s, test=False):
        table = self.test_terms if test and (node, drive) in self.test_terms else self.terms
        return table[(node, drive)].at(s) if (node, drive) in table else 0.0

    def node_matrix(self, s, test=False):
        p = self.passives
        passive = np.zeros((len(NODES), len(NODES)), dtype=complex)
        resistors = [(("hp", "vcm"), 1 / p.r2_ohm)]
        # test mode opens R1; gmX's damping, in the test-mode terms, takes its place
        if not test:
            resistors.append((("bp", "vcm"), 1 / p.r1_ohm))
        for (a, b), y in resistors:
            i, j = NODES.index(a), NODES.index(b)
            passive[[i, j], [i, j]] += y
            passive[[i, j], [j, i]] -= y
        passive[0, 0] += s * p.c1_f
        passive[1, 1] += s * p.c2_f
        return passive - np.array([[self.term(node, drive, s, test) for drive in NODES] for node in NODES],
                                  dtype=complex)

    def source_vector(self, s):
        return np.array([self.term(node, "in", s) for node in NODES], dtype=complex)

    def response(self, frequency_hz):
        """BP, LP, HP and VCM over IN at each frequency: rows in NODES order."""
        result = []
        for f in np.atleast_1d(frequency_hz):
            s = 2j * np.pi * f
            result.append(np.linalg.solve(self.node_matrix(s), self.source_vector(s)))
        return np.array(result).T


# CLOSED FORMS (sections 3-5)

def omega0_ideal(gm_a, gm_b, c1_f, c2_f):
    """Eq. 8: w0 = sqrt(gmA gmB / (C1 C2))."""
    return math.sqrt(gm_a * gm_b / (c1_f * c2_f))


def q_ideal(gm_a, gm_b, c1_f, c2_f, g_bp):
    """Eq. 9 with the damping at BP written as a conductance: Q = sqrt(gmA gmB C1 / C2) / G."""
    return math.sqrt(gm_a * gm_b * c1_f / c2_f) / g_bp


def omega0_parasitic(gm_a, gm_b, c1_f, c2_f, g1_s, gx_s):
    """Eq. 24: w0^2 = (gmA gmB + G1' Gx') / (C1' C2'), with G1' = 1/R1', Gx' = 1/Rx' and primed C."""
    return math.sqrt((gm_a * gm_b + g1_s * gx_s) / (c1_f * c2_f))


def q_parasitic(gm_a, gm_b, c1_f, c2_f, g1_s, gx_s):
    """Eq. 25: Q = sqrt((gmA gmB + G1' Gx') C1' C2') / (G1' C2' + Gx' C1')."""
    return math.sqrt((gm_a * gm_b + g1_s * gx_s) * c1_f * c2_f) / (g1_s * c2_f + gx_s * c1_f)


def omega_osc_parasitic(gm_a, gm_b, c1_f, c2_f, g1_s, gx_s):
    """Eq. 26 holds the loop at its condition, so the total conductance at BP is -Gx' C1'/C2', and
    w_osc^2 = (gmA gmB - Gx'^2 C1'/C2') / (C1' C2') (eq. 27 written with that conductance)."""
    return math.sqrt((gm_a * gm_b - gx_s ** 2 * c1_f / c2_f) / (c1_f * c2_f))


def excess_gain(g_test_s, g_bp):
    """Test mode's net negative conductance at BP over the filter's damping at BP; with the damping the same
    in both modes this is beta Q - 1."""
    return g_test_s / g_bp


def gm_law(iref_a, gm_s, reference_a=10e-6):
    """k and gm_ref of gm = gm_ref (I / I_ref)^k with I_ref = reference_a, by least squares in log-log."""
    iref_a = np.asarray(iref_a, dtype=float)
    gm_s = np.asarray(gm_s, dtype=float)
    if len(iref_a) < 2 or np.any(iref_a <= 0) or np.any(gm_s <= 0):
        raise MeasurementError("gm law needs two or more positive points")
    k, log_gm = np.polyfit(np.log(iref_a / reference_a), np.log(gm_s), 1)
    return float(k), float(np.exp(log_gm))


def gm_between(iref_a, gm_s, at_a):
    """gm at at_a from measured points: a parabola in log-log through up to three of them."""
    iref_a = np.asarray(iref_a, dtype=float)
    gm_s = np.asarray(gm_s, dtype=float)
    if len(iref_a) < 2 or np.any(iref_a <= 0) or np.any(gm_s <= 0):
        raise MeasurementError("gm needs two or more positive points")
    fit = np.polyfit(np.log(iref_a), np.log(gm_s), min(2, len(iref_a) - 1))
    return float(np.exp(np.polyval(fit, np.log(at_a))))


# FIGURES OF THE MODEL

def centre_and_q(filter_model, frequency_hz):
    """BP centre frequency and Q by the same extraction as the transistors' sweep."""
    bp = np.abs(filter_model.response(frequency_hz)[0])
    return measure.peak_frequency(frequency_hz, bp), measure.quality_factor(frequency_hz, bp)


def oscillation(filter_model, f_guess_hz):
    """Test-mode frequency and the extra conductance at BP that holds the loop at its condition.

    With P tied to W the determinant of the nodal equations is linear in a conductance Gx added at BP,
    det = A(w) + Gx B(w), B the minor without BP; the loop oscillates where -A/B is real.
    """
    def split(f):
        matrix = filter_model.node_matrix(2j * np.pi * f, test=True)
        return -np.linalg.det(matrix) / np.linalg.det(matrix[1:, 1:])

    low, high = 0.5 * f_guess_hz, 2.0 * f_guess_hz
    if np.sign(split(low).imag) == np.sign(split(high).imag):
        raise MeasurementError("no test-mode oscillation between half and twice the centre")
    f_osc = optimize.brentq(lambda f: split(f).imag, low, high, xtol=1e-3)
    return float(f_osc), float(split(f_osc).real)


def count(f_osc_hz):
    """COUNT read by the self-test: reference cycles over 16 oscillator periods."""
    return COUNT_HZ / f_osc_hz


# FOURTH-ORDER CASCADE (CISQUAD architecture, "Fourth-order cascade")

CENTRE_HZ = 2.0e6
STOPBAND_HZ = (1.0e6, 4.0e6)
# The current that a section's input (TGin and gmA's gates) delivers into its IN for a volt there: -Y_in(s).
INPUT_LOAD = ("in", "in")


def _plus(term, extra):
    return Admittance(term.g_s + extra.g_s, term.c_f + extra.c_f)


def with_bp_load(filter_model, load):
    """The section with a further term at BP, in filter mode and in test mode: Y_bp(s) + load(s), load being
    the current delivered into BP per volt there (-Y_in of the input that BP drives)."""
    if load is None:
        return filter_model
    terms = dict(filter_model.terms)
    terms[("bp", "bp")] = _plus(terms.get(("bp", "bp"), Admittance(0.0)), load)
    test_terms = dict(filter_model.test_terms)
    if ("bp", "bp") in test_terms:
        test_terms[("bp", "bp")] = _plus(test_terms[("bp", "bp")], load)
    return replace(filter_model, terms=terms, test_terms=test_terms)


@dataclass
class Cascade:
    """Two sections in series, each a Filter with its own passives, block terms and VCM node (each has its
    own vcm buffer): B's IN is A's BP, and B's input admittance, its term (in, in), loads A's BP. Nothing
    else of B reaches A, so with H_A(s) A's BP over IN, its BP loaded by Y_in(s), and H_B(s) B's BP over
    its own IN,

        H(s) = BP_B / IN = H_A(s) H_B(s).

    Ideal sections with gmA = gmB = gm, C1 = C2 = C_i and damping G_i at BP give (eqs. 4-9)

        H_i(s) = (gm/C_i) s / (s^2 + s G_i/C_i + gm^2/C_i^2),   w_i = gm/C_i,   Q_i = gm/G_i,

    with Y_in's capacitance C_in added to C1 of A: w_A = gm / sqrt((C_A + C_in) C_A).
    """

    a: Filter
    b: Filter

    def __post_init__(self):
        coupled = sorted(key for key in self.b.terms if key[0] == INPUT_LOAD[0] and key != INPUT_LOAD)
        if coupled:
            raise ValueError(f"section B's input carries {coupled}; only its own admittance (in, in) is solved")

    @property
    def a_loaded(self):
        """Section A with B's input at its BP."""
        return with_bp_load(self.a, self.b.terms.get(INPUT_LOAD))

    def response(self, frequency_hz):
        """A's BP, LP, HP and VCM, then B's, over IN at each frequency: rows in NODES order, A then B."""
        a = self.a_loaded.response(frequency_hz)
        b = self.b.response(frequency_hz) * a[0]
        return np.vstack([a, b])

    def sections(self, frequency_hz):
        """H_A, A's BP over IN with B's input on it, and H_B, B's BP over its own IN, at each frequency."""
        return self.a_loaded.response(frequency_hz)[0], self.b.response(frequency_hz)[0]

    def output(self, frequency_hz):
        """H = BP_B / IN at each frequency."""
        h_a, h_b = self.sections(frequency_hz)
        return h_a * h_b


def _centre_and_q(frequency_hz, bp):
    magnitude = np.abs(bp)
    return measure.peak_frequency(frequency_hz, magnitude), measure.quality_factor(frequency_hz, magnitude)


def section_centres_and_q(cascade, frequency_hz):
    """((f0, Q) of A, (f0, Q) of B), each from its own input to its own BP by centre_and_q's extraction: A's
    BP over IN loaded by B's input, B's BP over A's BP."""
    return tuple(_centre_and_q(frequency_hz, h) for h in cascade.sections(frequency_hz))


def passband_peak(cascade, frequency_hz, magnitude=None):
    """Frequency and |H| of the passband's maximum, refined between the sweep's points beside it; magnitude
    is |H| over frequency_hz where it is already taken."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if magnitude is None:
        magnitude = np.abs(cascade.output(frequency_hz))
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise MeasurementError("the passband's maximum lies at the edge of the sweep")
    found = optimize.minimize_scalar(lambda log_f: -abs(cascade.output(math.exp(log_f))[0]),
                                     bounds=(math.log(frequency_hz[index - 1]), math.log(frequency_hz[index + 1])),
                                     method="bounded", options={"xatol": 1e-9})
    return float(math.exp(found.x)), float(max(-found.fun, magnitude[index]))


def gain_db(cascade, frequency_hz):
    """20 log10 |H(j 2 pi f)| at one frequency."""
    return 20 * math.log10(abs(cascade.output(frequency_hz)[0]))


def band_edges(cascade, frequency_hz):
    """The cascade's -3 dB edges (low, high) by the transistors' extraction."""
    return measure.band_edges(frequency_hz, np.abs(cascade.output(frequency_hz)))


def geometric_centre(low_hz, high_hz):
    """f_c = sqrt(f_low f_high), the centre of a band-pass that is symmetric in log frequency."""
    return math.sqrt(low_hz * high_hz)


def section_oscillations(cascade, f_a_hz, f_b_hz):
    """Test-mode frequencies of A and B by oscillation(), from guesses near each section's centre. With SEL
    = 0 A's TGin opens and its BP still drives B's input, so A's loop carries Y_in; with SEL = 1 B's TGin
    opens, so A does not reach B's loop."""
    return oscillation(cascade.a_loaded, f_a_hz)[0], oscillation(cascade.b, f_b_hz)[0]


@dataclass(frozen=True)
class CascadeFigures:
    f0_a_hz: float
    q_a: float
    f0_b_hz: float
    q_b: float
    low_hz: float
    high_hz: float
    centre_hz: float            # sqrt(f_low f_high)
    bandwidth_hz: float         # f_high - f_low
    gain_db: float              # at CENTRE_HZ
    gain_to_peak_db: float      # at CENTRE_HZ, against the passband's maximum
    attenuation_low_db: float   # at STOPBAND_HZ[0], under the passband's maximum
    attenuation_high_db: float  # at STOPBAND_HZ[1], under the passband's maximum
    f_osc_a_hz: float
    count_a: float
    f_osc_b_hz: float
    count_b: float


def cascade_figures(cascade, frequency_hz):
    h_a, h_b = cascade.sections(frequency_hz)
    (f0_a, q_a), (f0_b, q_b) = _centre_and_q(frequency_hz, h_a), _centre_and_q(frequency_hz, h_b)
    magnitude = np.abs(h_a * h_b)
    low, high = measure.band_edges(frequency_hz, magnitude)
    _, peak = passband_peak(cascade, frequency_hz, magnitude)
    peak_db = 20 * math.log10(peak)
    centre_db = gain_db(cascade, CENTRE_HZ)
    f_osc_a, f_osc_b = section_oscillations(cascade, f0_a, f0_b)
    return CascadeFigures(
        f0_a_hz=f0_a, q_a=q_a, f0_b_hz=f0_b, q_b=q_b,
        low_hz=low, high_hz=high, centre_hz=geometric_centre(low, high), bandwidth_hz=high - low,
        gain_db=centre_db, gain_to_peak_db=centre_db - peak_db,
        attenuation_low_db=peak_db - gain_db(cascade, STOPBAND_HZ[0]),
        attenuation_high_db=peak_db - gain_db(cascade, STOPBAND_HZ[1]),
        f_osc_a_hz=f_osc_a, count_a=count(f_osc_a), f_osc_b_hz=f_osc_b, count_b=count(f_osc_b))


# A SECTION AT ANOTHER STAGGER

@dataclass(frozen=True)
class SectionSizes:
    c_node_f: float     # C' = C1 + C_bp + C_load = C2 + C_lp
    c1_f: float         # MIM at BP
    c2_f: float         # MIM at LP
    r1_ohm: float
    g_damping_s: float  # G_d, BP's conductance from the blocks in filter mode
    gm_a_s: float

    @property
    def damping_ratio(self):
        """G_d / gmA: what gmQ's own copy and the rest of the blocks at BP come to as a gm ratio."""
        return self.g_damping_s / self.gm_a_s


def stagger(built, f0_hz, q, load=None, r1_ohm=None, tolerance=1e-6, iterations=60):
    """A cascade section at f0_hz and q from the built section's terms at the operating IREF, with its sizes
    (CISQUAD architecture, "Fourth-order cascade"; CISQUAD design review of the architecture, C-5). load is
    the next section's input term (in, in) on this section's BP (section A), or None (section B); the
    section returned leaves it out, as the Cascade adds it.

    Held, since the sections share one IREF and one bias and use the same cells: every transconductance
    with its delay, the vcm buffer's terms, R2, the test-mode terms (gmX's test copy keeps the excess gain),
    and the blocks' parasitic admittances, which do not scale with C: about 1.2 pF at BP and 0.2 pF at LP,
    HP's, and the output conductances at LP and HP.
    Sized: the MIM capacitors, so that the node totals are equal,

        C' = C1 + C_bp + C_load = C2 + C_lp,

    and BP's damping G = 1/R1 + G_d, with R1 given (the built section's if None) and G_d BP's conductance
    from the blocks, gmQ's own copy as a ratio of gmA. The copies take VCM as their reference, so a change
    dG_d enters as -dG_d (BP - VCM). With gmA = gmB = gm and no lag, eqs. 8 and 9 give

        w0 = gm / C',   Q = gm / G.

    The lags take about w0 C' (phiA + phiB) of damping off BP and the output conductances move w0 (eq. 24),
    so C' and G_d are found on the nodal equations: each step scales C' by the found centre over f0_hz and
    moves G by what the found Q asks for, G <- G + w0 C'_new / q - w_found C'_old / Q_found.
    """
    gm_a = built.terms[("bp", "in")].gm_s
    gm = math.sqrt(abs(gm_a * built.terms[("lp", "bp")].gm_s))
    own_bp = built.terms[("bp", "bp")]
    c_bp = -own_bp.c_f
    c_lp = -built.terms[("lp", "lp")].c_f if ("lp", "lp") in built.terms else 0.0
    c_load = -load.c_f if load is not None else 0.0
    r1 = built.passives.r1_ohm if r1_ohm is None else r1_ohm
    sweep_hz = np.geomspace(f0_hz / 2, 2 * f0_hz, 2001)

    def section(c_node, g_d):
        c1, c2 = c_node - c_bp - c_load, c_node - c_lp
        if c1 <= 0 or c2 <= 0:
            raise MeasurementError(f"no room for C1, C2 at {c_node * 1e12:.3g} pF a node")
        terms = dict(built.terms)
        terms[("bp", "bp")] = Admittance(-g_d, own_bp.c_f)
        terms[("bp", "vcm")] = _plus(terms.get(("bp", "vcm"), Admittance(0.0)), Admittance(g_d + own_bp.g_s))
        passives = Passives(c1_f=c1, c2_f=c2, r1_ohm=r1, r2_ohm=built.passives.r2_ohm)
        sizes = SectionSizes(float(c_node), float(c1), float(c2), float(r1), float(g_d), float(gm_a))
        return replace(built, passives=passives, terms=terms), sizes

    w0 = 2 * math.pi * f0_hz
    c_node = gm / w0
    g_d = gm / q - 1 / r1
    for _ in range(iterations):
        result, sizes = section(c_node, g_d)
        f_found, q_found = centre_and_q(with_bp_load(result, load), sweep_hz)
        if abs(f_found / f0_hz - 1) < tolerance and abs(q_found / q - 1) < tolerance:
            return result, sizes
        c_next = c_node * f_found / f0_hz
        g_d += w0 * c_next / q - 2 * math.pi * f_found * c_node / q_found
        c_node = c_next
    raise MeasurementError(f"no section at {f0_hz / 1e6:.4g} MHz, Q = {q:.3g} within {iterations} steps")


# LARGE SIGNAL

def fit_large_signal(volts, amps):
    """Polynomial in volts about the held point of a DC transfer; raises if the fit is poor."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape:
        raise MeasurementError("volts and amps differ in shape")
    inside = np.abs(volts) <= FIT_SPAN_V
    volts, amps = volts[inside], amps[inside]
    if len(volts) < 2 * FIT_ORDER or not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise MeasurementError("too few or non-finite points for a large-signal fit")
    poly = np.polynomial.Polynomial.fit(volts, amps, FIT_ORDER).convert()
    residual = np.max(np.abs(poly(volts) - amps))
    if residual > 5e-3 * np.ptp(amps) + 1e-12:
        raise MeasurementError(f"large-signal fit misses by {residual:.3g} A")
    return poly


def nonlinear_part(poly):
    """The orders 2 and above: the small-signal terms carry order 1."""
    coef = poly.coef.copy()
    coef[:2] = 0.0
    return np.polynomial.Polynomial(coef)


def bp_harmonics(filter_model, amplitude_v, frequency_hz, tolerance_v=1e-9, iterations=400):
    """Harmonic balance: BP and LP harmonics (rows) with a sine of amplitude_v peak at IN.

    The linear network at each harmonic is solved with the large-signal currents of gmA (on P - LP),
    gmB (on BP) and the outputs' own currents injected, until the harmonics stop moving.
    """
    nonlinear = {key: nonlinear_part(poly) for key, poly in filter_model.large_signal.items()}
    phase = 2 * np.pi * np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    v_in = amplitude_v * np.cos(phase)

    solvers = []
    for k in range(HARMONICS + 1):
        s = 2j * np.pi * k * frequency_hz
        solvers.append(np.linalg.inv(filter_model.node_matrix(s)))
    source = np.zeros((HARMONICS + 1, len(NODES)), dtype=complex)
    source[1] = filter_model.source_vector(2j * np.pi * frequency_hz) * amplitude_v

    harmonics = np.array([solvers[k] @ source[k] for k in range(HARMONICS + 1)])
    for _ in range(iterations):
        bp, lp = (_waveform(harmonics[:, node]) for node in range(2))
        if max(np.max(np.abs(bp)), np.max(np.abs(lp)), np.max(np.abs(v_in - lp))) > FIT_SPAN_V:
            raise MeasurementError(f"swing beyond the swept {FIT_SPAN_V} V at {amplitude_v * 1e3:.3g} mV in")
        current_bp = nonlinear[("bp", "in")](v_in - lp) + nonlinear[("bp", "bp")](bp)
        current_lp = nonlinear[("lp", "bp")](bp) + nonlinear[("lp", "lp")](lp)
        injected = np.zeros_like(source)
        injected[:, 0] = _harmonics(current_bp)
        injected[:, 1] = _harmonics(current_lp)
        updated = np.array([solvers[k] @ (source[k] + injected[k]) for k in range(HARMONICS + 1)])
        moved = np.max(np.abs(updated - harmonics))
        harmonics = 0.5 * (harmonics + updated)
        if moved < tolerance_v:
            return harmonics.T[:2]
    raise MeasurementError(f"harmonic balance did not settle at {amplitude_v * 1e3:.3g} mV in")


def _waveform(harmonics):
    spectrum = np.zeros(POINTS_PER_PERIOD // 2 + 1, dtype=complex)
    spectrum[0] = harmonics[0] * POINTS_PER_PERIOD
    spectrum[1:len(harmonics)] = harmonics[1:] * POINTS_PER_PERIOD / 2
    return np.fft.irfft(spectrum, POINTS_PER_PERIOD)


def _harmonics(signal):
    spectrum = np.fft.rfft(signal)[:HARMONICS + 1] / POINTS_PER_PERIOD
    spectrum[1:] *= 2
    return spectrum


def bp_thd(filter_model, amplitude_v, frequency_hz):
    """THD of BP (dBc) and BP's fundamental (V peak), taken from two periods of the balanced waveform."""
    bp = bp_harmonics(filter_model, amplitude_v, frequency_hz)[0]
    periods = 2
    wave = np.tile(_waveform(bp), periods)
    time_s = np.arange(len(wave)) / (POINTS_PER_PERIOD * frequency_hz)
    wave = np.append(wave, wave[0])
    time_s = np.append(time_s, periods / frequency_hz)
    thd = measure.thd_dbc(time_s, wave, frequency_hz, periods=periods, harmonics=HARMONICS,
                          points_per_period=POINTS_PER_PERIOD)
    return thd, float(abs(bp[1]))


def largest_swing(filter_model, frequency_hz, limit_dbc=THD_LIMIT_DBC, start_v=5e-3, ratio=1.25):
    """BP fundamental (V peak) and IN amplitude where BP's THD reaches limit_dbc."""
    def excess(log_amplitude):
        return bp_thd(filter_model, math.exp(log_amplitude), frequency_hz)[0] - limit_dbc

    amplitude = start_v
    if excess(math.log(amplitude)) >= 0:
        raise MeasurementError(f"THD over {limit_dbc} dBc already at {start_v * 1e3:.3g} mV in")
    while True:
        trial = amplitude * ratio
        try:
            above = excess(math.log(trial)) >= 0
        except MeasurementError:
            # beyond the fit's span: search down from there
            above = True
            if trial - amplitude < 1e-4:
                raise
        if above:
            break
        amplitude = trial
    try:
        root = optimize.brentq(excess, math.log(amplitude), math.log(trial), xtol=1e-4)
    except (MeasurementError, ValueError) as error:
        raise MeasurementError(f"THD limit not bracketed: {error}") from error
    _, swing = bp_thd(filter_model, math.exp(root), frequency_hz)
    return swing, math.exp(root)


# NOISE

def integrated_noise(frequency_hz, density_v, band_hz):
    """RMS noise of a density (V/rtHz) over band_hz = (low, high), trapezoids on a log grid."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density_v = np.asarray(density_v, dtype=float)
    low, high = band_hz
    if low >= high or low < frequency_hz[0] or high > frequency_hz[-1]:
        raise MeasurementError("noise band outside the swept frequencies")
    if np.any(density_v < 0) or not np.all(np.isfinite(density_v)):
        raise MeasurementError("noise density negative or not finite")
    grid = np.geomspace(low, high, 2001)
    power = np.interp(np.log(grid), np.log(frequency_hz), density_v ** 2)
    return float(math.sqrt(integrate.trapezoid(power, grid)))


def dynamic_range_db(swing_v_peak, noise_v_rms):
    return 20 * math.log10(swing_v_peak / math.sqrt(2) / noise_v_rms)


# BLOCK-BENCH FILES

def read_phasors(path, names):
    """{name: complex values at the low frequency and at the centre} from an AC wrdata file of
    name_re, name_im columns swept from 1 kHz to the centre; and those two frequencies."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = read_wrdata(path, columns)
    ends = [0, -1]
    return {name: (data[f"{name}_re"] + 1j * data[f"{name}_im"])[ends] for name in names}, data["scale"][ends]
