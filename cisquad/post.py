"""Figures of the CISQUAD benches, from the files that each deck writes in its run folder.

Run as `python3 -m cisquad.post BENCH`; the folder is $SIGNOFF_DIR, else the current one.
Each figure is printed as `name = value`; a figure that cannot be taken is not printed, and its
reason goes to stderr with a non-zero exit.
"""

import os
import sys
from pathlib import Path

import numpy as np

from cisquad import counter, counter_pd, measure
from cisquad.liberty import Library
from cisquad.waveform import MeasurementError, read_wrdata

# Counter: COUNT is CLK cycles over 16 oscillator periods at 16 MHz.
CLOCK_HZ = 16e6
COUNTED_PERIODS = 16
IGNORED_EDGES = 8
COUNT_FULL = 1023
COUNT_BITS = 10

# Power-down: the counter's clock runs on with PD high; its edges are the benches' 1.5 ns ramps, 0.9 ns
# between the Liberty's 20% and 80% points.
CLOCK_TRANSITION_NS = 0.9

# Isolation: frequencies compared over this part of each test-mode transient.
ISOLATION_START_S = 6e-6
ISOLATION_STOP_S = 16e-6

# Held oscillation amplitude window over the count, in volts peak.
HELD_MIN_V = 0.025
HELD_MAX_V = 0.060

# Test-mode start from power-down: the oscillation's frequency is taken over the record's last part.
SETTLE_TE_FREQUENCY_WINDOW_S = 6e-6


def _logic(value, supply):
    return 1 if value > supply / 2 else 0


def _ac_f0(folder, name):
    data = read_wrdata(folder / name, ["vm(bp)"])
    return data["scale"], data["vm(bp)"]


# BENCHES

def q(folder):
    frequency, magnitude = _ac_f0(folder, "q_ac.txt")
    yield "f0_mhz", measure.peak_frequency(frequency, magnitude) / 1e6
    yield "q", measure.quality_factor(frequency, magnitude)


def tune(folder):
    for end in ("low", "high"):
        frequency, magnitude = _ac_f0(folder, f"tune_{end}.txt")
        yield f"f0_{end}_mhz", measure.peak_frequency(frequency, magnitude) / 1e6


def thd(folder):
    tone = _read_value(folder / "thd_tone.txt")
    data = read_wrdata(folder / "thd_tran.txt", ["v(bp)"])
    yield "thd_dbc", measure.thd_dbc(data["scale"], data["v(bp)"], tone, periods=10)


def settle(folder):
    tone = _read_value(folder / "settle_tone.txt")
    release = _read_value(folder / "settle_release.txt")
    data = read_wrdata(folder / "settle_tran.txt", ["v(bp)"])
    yield "t_us", measure.settling_time(data["scale"], data["v(bp)"], tone, release) * 1e6


def _test_mode_record(folder, name):
    """(time, BP less VCM) of a test-mode transient."""
    data = read_wrdata(folder / name, ["v(bp)", "v(xdut.vcm)"])
    return data["scale"], data["v(bp)"] - data["v(xdut.vcm)"]


def _held_oscillation(time_s, bp, frequency_from_s, amplitude_from_s):
    """(f_osc_hz, period ends, amplitudes): the frequency from frequency_from_s to the record's end, the
    amplitude of each period from amplitude_from_s; a record that never oscillated raises."""
    stop = time_s[-1]
    f_osc_hz = measure.crossing_frequency(time_s, bp, 0.0, frequency_from_s, stop)
    ends, amplitudes = measure.cycle_amplitudes(time_s, bp, f_osc_hz, amplitude_from_s, stop)
    if np.mean(amplitudes) < HELD_MIN_V:
        raise MeasurementError(f"BP holds {np.mean(amplitudes) * 1e3:.3g} mV peak, no oscillation")
    return f_osc_hz, ends, amplitudes


def settle_te(folder):
    release = _read_value(folder / "settle_te_release.txt")
    time_s, bp = _test_mode_record(folder, "settle_te_tran.txt")
    # a record that never oscillated would settle at once on its own quiet level
    window_start = time_s[-1] - SETTLE_TE_FREQUENCY_WINDOW_S
    f_osc_hz, _, amplitudes = _held_oscillation(time_s, bp, window_start, window_start)
    yield "f_osc_mhz", f_osc_hz / 1e6
    yield "osc_mv", float(np.mean(amplitudes)) * 1e3
    yield "t_us", measure.settling_time(time_s, bp, f_osc_hz, release) * 1e6


def stable(folder):
    step = _read_value(folder / "stable_step.txt")
    data = read_wrdata(folder / "stable_tran.txt", ["v(bp)"])
    early = (step, step + 1e-6)
    late = (step + 2e-6, step + 3e-6)
    yield "decay_ratio", measure.decay_ratio(data["scale"], data["v(bp)"], early, late)


def selftest(folder):
    frequency, magnitude = _ac_f0(folder, "selftest_ac.txt")
    f0_hz = measure.peak_frequency(frequency, magnitude)
    yield "f0_mhz", f0_hz / 1e6

    names = ["v(bp)", "v(xdut.vcm)", "v(slice)", "v(te)", "v(done)", "v(pass)", "v(vdda)", "v(vddd)"]
    names += [f"v(c{bit})" for bit in range(COUNT_BITS)]
    data = read_wrdata(folder / "selftest_tran.txt", names)
    time_s = data["scale"]
    analog_supply = data["v(vdda)"][-1]
    logic_supply = data["v(vddd)"][-1]

    done = _logic(data["v(done)"][-1], logic_supply)
    passed = _logic(data["v(pass)"][-1], logic_supply)
    count = sum(_logic(data[f"v(c{bit})"][-1], logic_supply) << bit for bit in range(COUNT_BITS))
    yield "count", count

    te_rise = measure.crossing_times(time_s, data["v(te)"], analog_supply / 2)
    if len(te_rise) != 1:
        raise MeasurementError(f"TE rose {len(te_rise)} times, once expected")
    te_rise = te_rise[0]

    # the counted window: rising SLICE edges 9 to 25 after TE
    edges = measure.crossing_times(time_s, data["v(slice)"], analog_supply / 2)
    edges = edges[edges > te_rise]
    if len(edges) < IGNORED_EDGES + COUNTED_PERIODS + 1:
        # no sustained oscillation is a result, not a broken record: pass is 0 and nothing else is taken
        yield "pass", 0
        print(f"selftest: {len(edges)} SLICE edges after TE, too few for a count", file=sys.stderr)
        return
    start = edges[IGNORED_EDGES]
    stop = edges[IGNORED_EDGES + COUNTED_PERIODS]
    f_slice_hz = COUNTED_PERIODS / (stop - start)

    bp = data["v(bp)"] - data["v(xdut.vcm)"]
    _, amplitudes = measure.cycle_amplitudes(time_s, bp, f_slice_hz, start, stop)
    held = HELD_MIN_V <= np.min(amplitudes) and np.max(amplitudes) <= HELD_MAX_V
    yield "pass", int(bool(done and passed and held))
    yield "f_osc_mhz", f_slice_hz / 1e6
    yield "osc_err_pct", 100 * (f_slice_hz / f0_hz - 1)
    levels = measure.harmonics_dbc(time_s, bp, start, stop, COUNTED_PERIODS)
    yield "h2_dbc", levels[2]
    yield "h3_dbc", levels[3]
    yield "osc_mv", float(np.mean(amplitudes)) * 1e3
    yield "osc_min_mv", float(np.min(amplitudes)) * 1e3
    yield "osc_max_mv", float(np.max(amplitudes)) * 1e3

    if done and 0 < count < COUNT_FULL:
        f_count_hz = COUNTED_PERIODS * CLOCK_HZ / count
        yield "track_err_pct", 100 * (f_count_hz / f0_hz - 1)

    # steady amplitude after test-enable, from the period of the oscillation itself; an amplitude still
    # moving at the end of the record gives no figure, and the count's figures above stand
    try:
        yield "osc_settle_us", measure.settling_time(time_s, bp, f_slice_hz, te_rise) * 1e6
    except MeasurementError as error:
        print(f"selftest: osc_settle_us not taken: {error}", file=sys.stderr)


# Amplitude loop's step: levels over the last 3 us before the step and of the record.
AGC_STEP_LEVEL_S = 3e-6


def agc_step(folder):
    step_s = _read_value(folder / "agc_step_time.txt")
    time_s, bp = _test_mode_record(folder, "agc_step_tran.txt")
    _, ends, amplitudes = _held_oscillation(time_s, bp, time_s[-1] - 2 * AGC_STEP_LEVEL_S,
                                            step_s - 2 * AGC_STEP_LEVEL_S)
    overshoot = measure.step_overshoot(ends, amplitudes, step_s, AGC_STEP_LEVEL_S, AGC_STEP_LEVEL_S)
    before = amplitudes[(ends >= step_s - AGC_STEP_LEVEL_S) & (ends < step_s)]
    after = amplitudes[ends >= time_s[-1] - AGC_STEP_LEVEL_S]
    yield "osc_mv", float(np.mean(before)) * 1e3
    yield "osc_step_mv", float(np.mean(after)) * 1e3
    yield "overshoot_pct", 100 * overshoot
    yield "pm_deg", measure.phase_margin_deg(overshoot)


def pd(folder):
    analog_a = _read_value(folder / "pd_analog_ua.txt") * 1e-6
    corner = {}
    for key in ("PROCESS", "TEMP", "VDD"):
        if f"SIGNOFF_{key}" not in os.environ:
            raise MeasurementError(f"SIGNOFF_{key} is not set")
        corner[key] = os.environ[f"SIGNOFF_{key}"]
    liberty = counter.nearest_liberty(counter.liberty_dir(), corner["PROCESS"], float(corner["TEMP"]),
                                      float(corner["VDD"]))
    netlist = counter.synthesise(liberty, folder)
    counter_a = counter_pd.simulate(folder, liberty, netlist)
    yield from counter_estimate(liberty, netlist)
    yield "i_analog_ua", analog_a * 1e6
    yield "i_counter_ua", counter_a * 1e6
    yield "i_ua", (analog_a + counter_a) * 1e6


def counter_estimate(liberty, netlist):
    """The counter's leakage and its PD gate's clock pin from the kit's Liberty: an estimate."""
    module = counter.read_netlist(netlist)
    cells = counter.cell_counts(module)
    clock_pins = counter.driven_pins(module, "CLK")
    library = Library.read(liberty, set(cells))

    leakage_a = sum(count * library.leakage_a(cell) for cell, count in cells.items())
    # the pin's own capacitance is counted too, as if the clock's driver sat on the counter's supply
    clock_a = 0.0
    for cell, pin in clock_pins:
        energy_j = library.toggle_energy_j(cell, pin, CLOCK_TRANSITION_NS)
        energy_j += library.pin_capacitance_f(cell, pin) * library.voltage_v ** 2
        clock_a += energy_j * CLOCK_HZ / library.voltage_v

    pins = ", ".join(f"{cell}/{pin}" for cell, pin in clock_pins)
    print(f"note: estimate of the counter's share from {Path(liberty).name} ({sum(cells.values())} cells "
          f"of a quick synthesis; clock at {CLOCK_HZ / 1e6:g} MHz into {pins}); i_ua holds the counter "
          "simulated as the kit's cell transistors instead")
    yield "i_counter_leak_est_ua", leakage_a * 1e6
    yield "i_counter_clock_est_ua", clock_a * 1e6


def isolation(folder):
    frequencies = {}
    for case in ("quiet", "tone"):
        data = read_wrdata(folder / f"isolation_{case}.txt", ["v(bp)"])
        time_s, bp = data["scale"], data["v(bp)"]
        window = (time_s >= ISOLATION_START_S) & (time_s <= ISOLATION_STOP_S)
        level = float(np.mean(bp[window]))
        frequencies[case] = measure.crossing_frequency(time_s, bp, level, ISOLATION_START_S, ISOLATION_STOP_S)
    shift = frequencies["tone"] / frequencies["quiet"] - 1
    yield "f_osc_mhz", frequencies["quiet"] / 1e6
    yield "shift_pct", 100 * shift
    # the same shift as counts at 128 counts for 2.0 MHz
    yield "count_shift", -128 * shift


def q_te(folder):
    ringdown_s = 3e-6
    data = read_wrdata(folder / "q_te_tran.txt", ["v(bp)"])
    time_s, bp = data["scale"], data["v(bp)"]
    before = _read_value(folder / "q_te_step_before.txt")
    after = _read_value(folder / "q_te_step_after.txt")
    _, q_before = measure.ringdown_q(time_s, bp, before, before + ringdown_s)
    f0_after_hz, q_after = measure.ringdown_q(time_s, bp, after, after + ringdown_s)
    yield "q_before", q_before
    yield "q_after", q_after
    yield "q_shift_pct", 100 * (q_after / q_before - 1)
    yield "f0_after_mhz", f0_after_hz / 1e6


def _read_value(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    fields = path.read_text().split()
    try:
        value = float(fields[-1])
    except (IndexError, ValueError) as error:
        raise MeasurementError(f"{path}: no number") from error
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: not finite")
    return value


BENCHES = {
    "q": q,
    "q_te": q_te,
    "tune": tune,
    "thd": thd,
    "settle": settle,
    "settle_te": settle_te,
    "stable": stable,
    "selftest": selftest,
    "isolation": isolation,
    "pd": pd,
    "agc_step": agc_step,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cisquad.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, value in BENCHES[argv[1]](folder):
            print(f"{name} = {value:.6g}")
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
