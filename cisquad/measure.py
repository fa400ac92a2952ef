"""Figures of a band-pass biquad taken from simulated sweeps and waveforms."""

import numpy as np

from cisquad.waveform import MeasurementError


def _as_arrays(x, y, least=5):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("scale and signal differ in shape")
    if len(x) < least:
        raise MeasurementError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("the scale does not rise")
    return x, y


# FREQUENCY RESPONSE

def peak_frequency(frequency_hz, magnitude):
    """Frequency of the largest magnitude, refined by a parabola in dB over log frequency."""
    frequency_hz, magnitude = _as_arrays(frequency_hz, magnitude)
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise MeasurementError("the peak lies at the edge of the sweep")

    x = np.log10(frequency_hz[index - 1:index + 2])
    y = 20 * np.log10(magnitude[index - 1:index + 2])
    curvature, slope, _ = np.polyfit(x, y, 2)
    if curvature >= 0:
        raise MeasurementError("no peak")
    return float(10 ** (-slope / (2 * curvature)))


def _crossing(x, y, level):
    """x where y passes level between the first two points (linear)."""
    return x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])


def band_edges(frequency_hz, magnitude, drop_db=3.0103):
    """Lower and upper frequencies where the magnitude is drop_db under its peak."""
    frequency_hz, magnitude = _as_arrays(frequency_hz, magnitude)
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    level_db = 20 * np.log10(np.max(magnitude)) - drop_db
    gain_db = 20 * np.log10(magnitude)
    log_f = np.log10(frequency_hz)
    index = int(np.argmax(magnitude))

    below = np.nonzero(gain_db[:index] < level_db)[0]
    above = np.nonzero(gain_db[index:] < level_db)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasurementError("the sweep does not reach both band edges")
    low = below[-1]
    high = index + above[0]
    f_low = 10 ** _crossing(log_f[low:low + 2], gain_db[low:low + 2], level_db)
    f_high = 10 ** _crossing(log_f[high - 1:high + 1], gain_db[high - 1:high + 1], level_db)
    return float(f_low), float(f_high)


def quality_factor(frequency_hz, magnitude):
    """Centre frequency over the -3 dB bandwidth."""
    f_low, f_high = band_edges(frequency_hz, magnitude)
    return float(np.sqrt(f_low * f_high) / (f_high - f_low))


# WAVEFORMS

def crossing_times(time_s, signal, level, rising=True):
    """Interpolated times where the signal crosses level in one direction."""
    time_s, signal = _as_arrays(time_s, signal, least=2)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return np.array([_crossing(time_s[i:i + 2], signal[i:i + 2], level) for i in index])


def crossing_frequency(time_s, signal, level, start_s, stop_s):
    """Mean frequency from rising crossings of level between start_s and stop_s."""
    times = crossing_times(time_s, signal, level)
    times = times[(times >= start_s) & (times <= stop_s)]
    if len(times) < 3:
        raise MeasurementError(f"{len(times)} rising crossings in the window, at least 3 needed")
    return float((len(times) - 1) / (times[-1] - times[0]))


def cycle_amplitudes(time_s, signal, frequency_hz, start_s, stop_s=None):
    """Half the peak-to-peak of each whole period from start_s: (end times, amplitudes)."""
    time_s, signal = _as_arrays(time_s, signal)
    if frequency_hz <= 0:
        raise MeasurementError("frequency must be positive")
    stop_s = time_s[-1] if stop_s is None else min(stop_s, time_s[-1])
    period = 1.0 / frequency_hz
    cycles = int(np.floor((stop_s - start_s) / period + 1e-9))
    if start_s < time_s[0] or cycles < 1:
        raise MeasurementError("the record holds no whole period in the window")

    ends, amplitudes = [], []
    for cycle in range(cycles):
        begin = start_s + cycle * period
        inside = (time_s >= begin) & (time_s <= begin + period)
        if np.count_nonzero(inside) < 8:
            raise MeasurementError("too few samples in a period")
        piece = signal[inside]
        ends.append(begin + period)
        amplitudes.append((piece.max() - piece.min()) / 2)
    return np.array(ends), np.array(amplitudes)


def settling_time(time_s, signal, frequency_hz, start_s, tolerance_db=1.0, final_cycles=5):
    """Time from start_s to the end of the last period whose amplitude lies outside tolerance_db of final.

    Final is the mean amplitude of the last final_cycles periods, which must themselves lie within
    a quarter of the tolerance, or the record is too short to tell.
    """
    ends, amplitudes = cycle_amplitudes(time_s, signal, frequency_hz, start_s)
    if len(amplitudes) < final_cycles + 1:
        raise MeasurementError("the record is too short for a final amplitude")
    if np.any(amplitudes <= 0):
        raise MeasurementError("a period with no swing")
    final = np.mean(amplitudes[-final_cycles:])
    error_db = np.abs(20 * np.log10(amplitudes / final))
    if np.any(error_db[-final_cycles:] > tolerance_db / 4):
        raise MeasurementError("the amplitude is still moving at the end of the record")

    outside = np.nonzero(error_db > tolerance_db)[0]
    if len(outside) == 0:
        return float(ends[0] - start_s)
    return float(ends[outside[-1]] - start_s)


def thd_dbc(time_s, signal, frequency_hz, periods, harmonics=9, points_per_period=128):
    """Total harmonic distortion of the last whole periods, in dB under the fundamental."""
    time_s, signal = _as_arrays(time_s, signal)
    if frequency_hz <= 0 or periods < 1:
        raise MeasurementError("frequency and periods must be positive")
    if 2 * harmonics >= points_per_period:
        raise MeasurementError("too few points per period for the harmonics asked")
    length = periods / frequency_hz
    stop = time_s[-1]
    if stop - length < time_s[0]:
        raise MeasurementError("the record is shorter than the window")

    count = periods * points_per_period
    grid = stop - length + np.arange(count) * (length / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time_s, signal)))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    distortion = np.sqrt(np.sum(spectrum[2 * periods:(harmonics + 1) * periods:periods] ** 2))
    if distortion <= 0:
        return -300.0
    return float(20 * np.log10(distortion / fundamental))


def harmonics_dbc(time_s, signal, start_s, stop_s, periods, orders=(2, 3), points_per_period=128):
    """Level of each harmonic order in dB under the fundamental, over exactly `periods` periods from start_s to stop_s."""
    time_s, signal = _as_arrays(time_s, signal)
    if periods < 1 or stop_s <= start_s:
        raise MeasurementError("the window must hold at least one period")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        raise MeasurementError("the window lies outside the record")
    if 2 * max(orders) >= points_per_period:
        raise MeasurementError("too few points per period for the harmonics asked")

    count = periods * points_per_period
    grid = start_s + np.arange(count) * ((stop_s - start_s) / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time_s, signal)))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    levels = {}
    for order in orders:
        harmonic = spectrum[order * periods]
        levels[order] = -300.0 if harmonic <= 0 else float(20 * np.log10(harmonic / fundamental))
    return levels


def decay_ratio(time_s, signal, early, late):
    """Peak-to-peak swing in the late window over that in the early window (each a (start, stop) in s)."""
    time_s, signal = _as_arrays(time_s, signal)

    def swing(window):
        start, stop = window
        if start < time_s[0] or stop > time_s[-1] or stop <= start:
            raise MeasurementError(f"window {window} lies outside the record")
        piece = signal[(time_s >= start) & (time_s <= stop)]
        if len(piece) < 8:
            raise MeasurementError(f"too few samples in window {window}")
        return piece.max() - piece.min()

    first = swing(early)
    if first <= 0:
        raise MeasurementError("no swing in the early window")
    return float(swing(late) / first)


# FREE RING-DOWN

def _lobe_extremum(time_s, x, begin, end, crest=0.7):
    """Vertex of a parabola fitted to one half-cycle where |x| is above crest times its largest sample,
    with the fitted span; None for a half-cycle with no peak.

    Every half-cycle of a damped sine is a scaled, shifted copy of the one before, so the parabola's
    error is the same fraction and the same delay for each, and drops out of their ratios and spacing.
    """
    peak = begin + int(np.argmax(np.abs(x[begin:end])))
    level = crest * abs(x[peak])
    low, high = peak, peak
    while low > begin and abs(x[low - 1]) >= level:
        low -= 1
    while high < end - 1 and abs(x[high + 1]) >= level:
        high += 1
    if high - low < 2:
        low, high = peak - 1, peak + 1
    t = time_s[low:high + 1] - time_s[peak]
    scale = max(abs(t[0]), abs(t[-1]))
    curvature, slope, value = np.polyfit(t / scale, x[low:high + 1], 2)
    if curvature * x[peak] >= 0:
        return None
    offset = -slope / (2 * curvature)
    return time_s[peak] + offset * scale, value - slope**2 / (4 * curvature), (low, high)


def ringdown_q(time_s, signal, start_s, stop_s, floor=0.02, settled=0.2):
    """(f0_hz, q) of a second-order band-pass ringing down freely between start_s and stop_s.

    The final level is the mean over the window's last `settled` fraction, so the window must reach
    it. Each half-cycle between crossings of that level holds one extremum; from the first above
    `floor` times the largest, the successive ones above it are kept. For x(t) = A exp(-alpha t)
    sin(wd t) the extrema lie pi/wd apart and their magnitudes fall by exp(-alpha pi/wd) each, so
    wd and alpha are straight-line fits, and w0 = sqrt(wd^2 + alpha^2), q = w0 / (2 alpha).
    """
    time_s, signal = _as_arrays(time_s, signal)
    if not (time_s[0] <= start_s < stop_s <= time_s[-1]):
        raise MeasurementError(f"window {start_s:.4g}..{stop_s:.4g} s lies outside the record")
    inside = (time_s >= start_s) & (time_s <= stop_s)
    t, v = time_s[inside], signal[inside]
    if len(t) < 16:
        raise MeasurementError(f"{len(t)} samples in the window, at least 16 needed")

    tail = t >= stop_s - settled * (stop_s - start_s)
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("too few samples for the final level")
    final = np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    x = v - final

    # half-cycles: runs of one sign; a run cut by the window's edge counts only if its crest is whole
    sign = np.sign(x)
    bounds = np.concatenate([[0], np.nonzero(sign[1:] != sign[:-1])[0] + 1, [len(x)]])
    times, magnitudes, signs = [], [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        index = begin + int(np.argmax(np.abs(x[begin:end])))
        if index == 0 or index == len(x) - 1 or x[index] == 0:
            continue
        extremum = _lobe_extremum(t, x, begin, end)
        if extremum is None:
            continue
        t_peak, x_peak, (low, high) = extremum
        if low == 0 or high == len(x) - 1:
            continue
        times.append(t_peak)
        magnitudes.append(abs(x_peak))
        signs.append(np.sign(x[index]))
    if len(magnitudes) < 3:
        raise MeasurementError(f"{len(magnitudes)} extrema in the window, at least 3 needed")

    # from the first extremum above the floor, successive ones above it
    magnitudes = np.array(magnitudes)
    above = np.nonzero(magnitudes >= floor * np.max(magnitudes))[0]
    first = int(above[0])
    last = first
    while last + 1 < len(magnitudes) and magnitudes[last + 1] >= floor * np.max(magnitudes):
        last += 1
    times = np.array(times[first:last + 1])
    magnitudes = magnitudes[first:last + 1]
    signs = np.array(signs[first:last + 1])
    if len(magnitudes) < 3:
        raise MeasurementError(f"{len(magnitudes)} extrema above the floor, at least 3 needed")
    if np.any(signs[1:] == signs[:-1]):
        raise MeasurementError("successive extrema of the same sign")
    if np.any(magnitudes[1:] >= magnitudes[:-1]):
        raise MeasurementError("the extremum magnitudes do not decay")

    half_period_s, _ = np.polyfit(np.arange(len(times)), times, 1)
    decay, _ = np.polyfit(times, np.log(magnitudes), 1)
    wd = np.pi / half_period_s
    alpha = -decay
    if alpha <= 0 or half_period_s <= 0:
        raise MeasurementError("the extremum magnitudes do not decay")
    w0 = np.sqrt(wd**2 + alpha**2)
    return float(w0 / (2 * np.pi)), float(w0 / (2 * alpha))


def step_overshoot(time_s, values, step_s, before_s, after_s):
    """Overshoot of a step response as a fraction of the step.

    The initial level is the mean of values over before_s up to step_s, the final level their mean over the
    record's last after_s; the overshoot is the farthest excursion past the final level, in the step's
    direction, over the whole time after step_s.
    """
    time_s, values = _as_arrays(time_s, values, least=3)
    if not (time_s[0] <= step_s - before_s and step_s < time_s[-1] - after_s):
        raise MeasurementError("the record does not hold both levels around the step")
    initial = values[(time_s >= step_s - before_s) & (time_s < step_s)]
    final = values[time_s >= time_s[-1] - after_s]
    if len(initial) < 2 or len(final) < 2:
        raise MeasurementError("too few points for a level")
    step = final.mean() - initial.mean()
    if step == 0:
        raise MeasurementError("no step")
    response = values[time_s > step_s]
    excursion = np.max((response - final.mean()) * np.sign(step))
    return float(max(excursion, 0.0) / abs(step))


def phase_margin_deg(overshoot):
    """Phase margin of the loop whose closed-loop step overshoots by this fraction, read as second order.

    Damping zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), and a loop L = wn^2 / (s (s + 2 zeta wn)) has the margin
    atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). An overshoot under 0.1% is read as zeta = 1.
    """
    if not 0 <= overshoot < 1:
        raise MeasurementError(f"overshoot {overshoot:.3g} is outside 0..1")
    if overshoot < 1e-3:
        zeta = 1.0
    else:
        log_os = np.log(overshoot)
        zeta = -log_os / np.sqrt(np.pi**2 + log_os**2)
    return float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2))))
