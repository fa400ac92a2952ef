import numpy as np
import pytest

from cisquad.measure import (
    band_edges,
    crossing_frequency,
    crossing_times,
    cycle_amplitudes,
    decay_ratio,
    harmonics_dbc,
    phase_margin_deg,
    peak_frequency,
    quality_factor,
    ringdown_q,
    settling_time,
    step_overshoot,
    thd_dbc,
)
from cisquad.waveform import MeasurementError


def band_pass(frequency_hz, f0_hz, q, gain=1.0):
    s = 2j * np.pi * frequency_hz
    w0 = 2 * np.pi * f0_hz
    return np.abs(gain * (w0 / q) * s / (s**2 + s * w0 / q + w0**2))


SWEEP = np.logspace(5, 8, 601)


# FREQUENCY RESPONSE

@pytest.mark.parametrize("f0_hz", [1.0e6, 2.0e6, 2.5e6])
@pytest.mark.parametrize("q", [1.0, 2.0, 4.0])
def test_known_biquad(f0_hz, q):
    magnitude = band_pass(SWEEP, f0_hz, q, gain=2.0)
    assert peak_frequency(SWEEP, magnitude) == pytest.approx(f0_hz, rel=2e-3)
    assert quality_factor(SWEEP, magnitude) == pytest.approx(q, rel=1e-2)


def test_band_edges_are_ordered_and_geometric():
    f_low, f_high = band_edges(SWEEP, band_pass(SWEEP, 2.0e6, 2.0))
    assert f_low < 2.0e6 < f_high
    assert np.sqrt(f_low * f_high) == pytest.approx(2.0e6, rel=2e-3)
    assert f_high - f_low == pytest.approx(1.0e6, rel=1e-2)


def test_q_of_a_low_pass_peak_is_refused():
    # a response that never falls 3 dB on its low side has no band
    s = 2j * np.pi * SWEEP
    w0 = 2 * np.pi * 2.0e6
    low_pass = np.abs(w0**2 / (s**2 + s * w0 / 0.9 + w0**2))
    with pytest.raises(MeasurementError):
        quality_factor(SWEEP, low_pass)


def test_peak_at_the_sweep_edge_is_refused():
    with pytest.raises(MeasurementError):
        peak_frequency(SWEEP, SWEEP)
    with pytest.raises(MeasurementError):
        peak_frequency(SWEEP[:200], band_pass(SWEEP[:200], 2.0e6, 2.0))


@pytest.mark.parametrize(
    "frequency, magnitude",
    [
        (SWEEP, np.full_like(SWEEP, np.nan)),
        (SWEEP[::-1], band_pass(SWEEP, 2.0e6, 2.0)),
        (SWEEP[:3], band_pass(SWEEP[:3], 2.0e6, 2.0)),
        (SWEEP, -band_pass(SWEEP, 2.0e6, 2.0)),
        (SWEEP, band_pass(SWEEP, 2.0e6, 2.0)[:-1]),
    ],
)
def test_garbled_sweeps_are_refused(frequency, magnitude):
    with pytest.raises(MeasurementError):
        quality_factor(frequency, magnitude)


# WAVEFORMS

def uneven_time(stop_s, step_s, seed=3):
    rng = np.random.default_rng(seed)
    steps = step_s * (0.5 + rng.random(int(stop_s / step_s) + 10))
    time_s = np.concatenate([[0.0], np.cumsum(steps)])
    return time_s[time_s < stop_s]


def test_crossing_frequency_of_a_sine():
    time_s = uneven_time(20e-6, 2e-9)
    signal = 0.9 + 0.04 * np.sin(2 * np.pi * 2.0e6 * time_s)
    assert crossing_frequency(time_s, signal, 0.9, 1e-6, 19e-6) == pytest.approx(2.0e6, rel=1e-4)


def test_rising_and_falling_edges_are_told_apart():
    time_s = np.linspace(0, 10e-6, 100001)
    period = 1e-6
    signal = np.sin(2 * np.pi * time_s / period)
    # sin crosses 0.5 rising at 1/12 of a period and falling at 5/12
    rising = crossing_times(time_s, signal, 0.5, rising=True)
    falling = crossing_times(time_s, signal, 0.5, rising=False)
    assert len(rising) == 10 and len(falling) == 10
    assert np.allclose(rising % period, period / 12, atol=2e-10)
    assert np.allclose(falling % period, 5 * period / 12, atol=2e-10)


def test_too_few_crossings_are_refused():
    time_s = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        crossing_frequency(time_s, np.sin(2 * np.pi * 2.0e6 * time_s), 0.0, 0.0, 1e-6)


def test_cycle_amplitudes_of_a_sine():
    time_s = uneven_time(5e-6, 1e-9)
    ends, amplitudes = cycle_amplitudes(time_s, 0.03 * np.sin(2 * np.pi * 2.0e6 * time_s), 2.0e6, 0.5e-6)
    assert len(ends) == 8
    assert np.allclose(amplitudes, 0.03, rtol=2e-3)


def test_settling_of_a_known_envelope():
    tau = 0.5e-6
    time_s = uneven_time(12e-6, 2e-9)
    envelope = 1 - np.exp(-time_s / tau)
    signal = 0.1 * envelope * np.sin(2 * np.pi * 2.0e6 * time_s)
    # 1 - exp(-t/tau) reaches 10^(-1/20) at tau ln(1/0.1087)
    expected = tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert settling_time(time_s, signal, 2.0e6, 0.0) == pytest.approx(expected, abs=0.5e-6)


@pytest.mark.parametrize("order", ["late_dip_last", "late_dip_first"])
def test_settling_takes_the_last_excursion(order):
    time_s = np.linspace(0, 10e-6, 100001)
    amplitude = np.full_like(time_s, 0.05)
    early = (time_s >= 1.0e-6) & (time_s < 1.5e-6)
    late = (time_s >= 3.0e-6) & (time_s < 3.5e-6)
    # two excursions of different size, in either order; the later one decides
    amplitude[early] = 0.02 if order == "late_dip_last" else 0.035
    amplitude[late] = 0.035 if order == "late_dip_last" else 0.02
    signal = amplitude * np.sin(2 * np.pi * 2.0e6 * time_s)
    assert settling_time(time_s, signal, 2.0e6, 0.0) == pytest.approx(3.5e-6, abs=1e-9)


def test_settling_refuses_a_record_still_moving():
    time_s = np.linspace(0, 5e-6, 50001)
    signal = (0.01 + 0.01 * time_s / 5e-6) * np.sin(2 * np.pi * 2.0e6 * time_s)
    with pytest.raises(MeasurementError):
        settling_time(time_s, signal, 2.0e6, 0.0)


@pytest.mark.parametrize("third, expected_dbc", [(0.01, -40.0), (0.02, -33.98), (0.1, -20.0)])
def test_thd_of_known_harmonics(third, expected_dbc):
    time_s = uneven_time(10e-6, 1e-9)
    phase = 2 * np.pi * 2.0e6 * time_s
    signal = 0.8 + 0.1 * np.sin(phase) + 0.1 * third * np.sin(3 * phase + 0.4)
    assert thd_dbc(time_s, signal, 2.0e6, periods=10) == pytest.approx(expected_dbc, abs=0.05)


def test_thd_sums_second_and_third():
    time_s = np.linspace(0, 10e-6, 200001)
    phase = 2 * np.pi * 2.0e6 * time_s
    signal = np.sin(phase) + 0.03 * np.sin(2 * phase) + 0.04 * np.cos(3 * phase)
    assert thd_dbc(time_s, signal, 2.0e6, periods=10) == pytest.approx(20 * np.log10(0.05), abs=0.02)


def test_thd_window_longer_than_record_is_refused():
    time_s = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError):
        thd_dbc(time_s, np.sin(2 * np.pi * 2.0e6 * time_s), 2.0e6, periods=10)


def test_decay_ratio_of_a_damped_sine():
    tau = 0.3e-6
    time_s = np.linspace(0, 6e-6, 60001)
    signal = np.exp(-time_s / tau) * np.sin(2 * np.pi * 2.0e6 * time_s)
    ratio = decay_ratio(time_s, signal, early=(0.0, 1.0e-6), late=(1.0e-6, 2.0e-6))
    assert ratio == pytest.approx(np.exp(-1.0e-6 / tau), rel=0.15)
    assert decay_ratio(time_s, signal, early=(1.0e-6, 2.0e-6), late=(0.0, 1.0e-6)) > 1


def test_decay_ratio_refuses_windows_outside_the_record():
    time_s = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        decay_ratio(time_s, np.sin(time_s * 1e7), early=(0.0, 0.5e-6), late=(0.5e-6, 2e-6))


# HARMONICS OVER A COUNTED WINDOW

def _tone_with_harmonics(second_dbc, third_dbc, f_hz=1.97e6, periods=40):
    time_s = np.linspace(0, periods / f_hz, periods * 400 + 1)
    w = 2 * np.pi * f_hz * time_s
    signal = 0.04 * (np.sin(w) + 10 ** (second_dbc / 20) * np.sin(2 * w + 0.3)
                     + 10 ** (third_dbc / 20) * np.sin(3 * w - 1.1)) + 0.9
    return time_s, signal, f_hz


@pytest.mark.parametrize("second_dbc, third_dbc", [(-40.0, -30.0), (-30.0, -40.0)])
def test_harmonics_are_told_apart(second_dbc, third_dbc):
    time_s, signal, f_hz = _tone_with_harmonics(second_dbc, third_dbc)
    start = 5 / f_hz
    levels = harmonics_dbc(time_s, signal, start, start + 16 / f_hz, 16)
    assert levels[2] == pytest.approx(second_dbc, abs=0.1)
    assert levels[3] == pytest.approx(third_dbc, abs=0.1)


def test_harmonics_window_outside_the_record_is_refused():
    time_s, signal, f_hz = _tone_with_harmonics(-40.0, -30.0)
    with pytest.raises(MeasurementError):
        harmonics_dbc(time_s, signal, 30 / f_hz, 46 / f_hz, 16)
    with pytest.raises(MeasurementError):
        harmonics_dbc(time_s, signal, 5 / f_hz, 5 / f_hz, 16)


def test_harmonics_of_garbled_signal_are_refused():
    time_s, signal, f_hz = _tone_with_harmonics(-40.0, -30.0)
    signal[100] = np.nan
    with pytest.raises(MeasurementError):
        harmonics_dbc(time_s, signal, 5 / f_hz, 21 / f_hz, 16)


# FREE RING-DOWN

def band_pass_step(time_s, f0_hz, q, step_at_s, step_v=0.02, gain=1.0, level_v=0.9):
    """BP after a step at IN: gain step (w0/q)/wd exp(-alpha t) sin(wd t), about level_v."""
    w0 = 2 * np.pi * f0_hz
    alpha = w0 / (2 * q)
    wd = np.sqrt(w0**2 - alpha**2)
    t = np.clip(time_s - step_at_s, 0.0, None)
    return level_v + gain * step_v * (w0 / q) / wd * np.exp(-alpha * t) * np.sin(wd * t)


NGSPICE_TIME = np.arange(0, 8e-6, 1e-9)
STEP_S = 4.001e-6
RINGDOWN_S = 3e-6


@pytest.mark.parametrize("f0_hz", [1.5e6, 2.0e6, 2.5e6])
@pytest.mark.parametrize("q", [1.6, 2.0, 2.4])
def test_ringdown_of_known_biquad(f0_hz, q):
    signal = band_pass_step(NGSPICE_TIME, f0_hz, q, STEP_S)
    f0_found, q_found = ringdown_q(NGSPICE_TIME, signal, STEP_S, STEP_S + RINGDOWN_S)
    assert f0_found == pytest.approx(f0_hz, rel=5e-3)
    assert q_found == pytest.approx(q, rel=2e-2)


def test_ringdown_on_uneven_steps():
    time_s = uneven_time(8e-6, 2e-9)
    signal = band_pass_step(time_s, 2.0e6, 2.0, STEP_S, gain=1.3)
    f0_found, q_found = ringdown_q(time_s, signal, STEP_S, STEP_S + RINGDOWN_S)
    assert f0_found == pytest.approx(2.0e6, rel=5e-3)
    assert q_found == pytest.approx(2.0, rel=2e-2)


def test_ringdown_tells_q_from_twice_q():
    # Q 2 and 4 at one f0: each found within 2%, so a factor of 2 anywhere in alpha shows
    for q in (2.0, 4.0):
        signal = band_pass_step(NGSPICE_TIME, 2.0e6, q, STEP_S)
        assert ringdown_q(NGSPICE_TIME, signal, STEP_S, STEP_S + RINGDOWN_S)[1] == pytest.approx(q, rel=2e-2)


def test_ringdown_of_a_falling_step_is_the_same():
    rising = band_pass_step(NGSPICE_TIME, 2.0e6, 2.0, STEP_S, step_v=0.02)
    falling = band_pass_step(NGSPICE_TIME, 2.0e6, 2.0, STEP_S, step_v=-0.02)
    found_rising = ringdown_q(NGSPICE_TIME, rising, STEP_S, STEP_S + RINGDOWN_S)
    found_falling = ringdown_q(NGSPICE_TIME, falling, STEP_S, STEP_S + RINGDOWN_S)
    assert found_falling == pytest.approx(found_rising, rel=1e-6)
    assert found_falling[1] == pytest.approx(2.0, rel=2e-2)


def test_ringdown_refuses_a_short_record():
    signal = band_pass_step(NGSPICE_TIME, 2.0e6, 2.0, STEP_S)
    with pytest.raises(MeasurementError):
        ringdown_q(NGSPICE_TIME, signal, STEP_S, STEP_S + 0.5e-6)


def test_ringdown_refuses_a_flat_record():
    with pytest.raises(MeasurementError):
        ringdown_q(NGSPICE_TIME, np.full_like(NGSPICE_TIME, 0.9), STEP_S, STEP_S + RINGDOWN_S)


@pytest.mark.parametrize("growth_per_s", [0.0, 1.0e6])
def test_ringdown_refuses_a_record_that_does_not_decay(growth_per_s):
    signal = 0.9 + 1e-3 * np.exp(growth_per_s * NGSPICE_TIME) * np.sin(2 * np.pi * 2.0e6 * NGSPICE_TIME)
    with pytest.raises(MeasurementError):
        ringdown_q(NGSPICE_TIME, signal, 1e-6, 1e-6 + RINGDOWN_S)


def test_ringdown_window_outside_the_record_is_refused():
    signal = band_pass_step(NGSPICE_TIME, 2.0e6, 2.0, STEP_S)
    with pytest.raises(MeasurementError):
        ringdown_q(NGSPICE_TIME, signal, STEP_S, 9e-6)
    with pytest.raises(MeasurementError):
        ringdown_q(NGSPICE_TIME, signal, STEP_S, STEP_S)


# AMPLITUDE LOOP'S STEP

def second_order_step(time_s, step_s, zeta, wn, before=1.0, after=1.1):
    """Closed-loop step of a second-order loop from `before` to `after` at step_s."""
    t = np.clip(time_s - step_s, 0, None)
    wd = wn * np.sqrt(1 - zeta**2)
    phase = np.arccos(zeta)
    unit = 1 - np.exp(-zeta * wn * t) * np.sin(wd * t + phase) / np.sqrt(1 - zeta**2)
    return before + (after - before) * unit


@pytest.mark.parametrize("zeta, overshoot, margin_deg", [(0.3, 0.3723, 33.3), (0.5, 0.1630, 51.8),
                                                         (0.7, 0.0460, 65.2)])
def test_step_overshoot_and_margin_of_known_loops(zeta, overshoot, margin_deg):
    time_s = np.linspace(0, 30e-6, 3001)
    values = second_order_step(time_s, 16e-6, zeta, 2e6)
    measured = step_overshoot(time_s, values, 16e-6, 3e-6, 3e-6)
    assert measured == pytest.approx(overshoot, rel=0.03)
    assert phase_margin_deg(measured) == pytest.approx(margin_deg, abs=0.6)


def test_step_overshoot_downwards_equals_upwards():
    time_s = np.linspace(0, 30e-6, 3001)
    up = second_order_step(time_s, 16e-6, 0.5, 2e6, 1.0, 1.1)
    down = second_order_step(time_s, 16e-6, 0.5, 2e6, 1.1, 1.0)
    assert step_overshoot(time_s, down, 16e-6, 3e-6, 3e-6) == pytest.approx(
        step_overshoot(time_s, up, 16e-6, 3e-6, 3e-6), rel=1e-6)


def test_no_overshoot_reads_as_critical_damping():
    time_s = np.linspace(0, 30e-6, 3001)
    values = 1.0 + 0.1 * (1 - np.exp(-np.clip(time_s - 16e-6, 0, None) / 1e-6))
    assert step_overshoot(time_s, values, 16e-6, 3e-6, 3e-6) < 1e-3
    assert phase_margin_deg(0.0) == pytest.approx(76.3, abs=0.1)


def test_less_damping_reads_less_margin():
    assert phase_margin_deg(0.30) < phase_margin_deg(0.10) < phase_margin_deg(0.02)


def test_step_without_levels_or_step_is_refused():
    time_s = np.linspace(0, 30e-6, 3001)
    values = second_order_step(time_s, 16e-6, 0.5, 2e6)
    with pytest.raises(MeasurementError):
        step_overshoot(time_s, values, 1e-6, 3e-6, 3e-6)
    with pytest.raises(MeasurementError):
        step_overshoot(time_s, values, 29e-6, 3e-6, 3e-6)
    with pytest.raises(MeasurementError):
        step_overshoot(time_s, np.ones_like(time_s), 16e-6, 3e-6, 3e-6)
    with pytest.raises(MeasurementError):
        phase_margin_deg(1.5)
    with pytest.raises(MeasurementError):
        step_overshoot(time_s[:2], values[:2], 16e-6, 3e-6, 3e-6)
