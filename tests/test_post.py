import numpy as np
import pytest

from cisquad import post
from cisquad.waveform import MeasurementError

SUPPLY = 1.8
CENTRE_HZ = 2.0e6


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, name, f0_hz, q=2.0):
    frequency = np.logspace(5.5, 7.2, 500)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0_hz
    magnitude = np.abs(2 * (w0 / q) * s / (s**2 + s * w0 / q + w0**2))
    write_columns(folder / name, ["frequency", "vm(bp)"], [frequency, magnitude])


def write_selftest(folder, f_osc_hz=2.02e6, amplitude=0.04, count=127, done=1, passed=1, te_rise=13e-6,
                   stop=36e-6, ramp=2e-6):
    write_sweep(folder, "selftest_ac.txt", CENTRE_HZ)

    time_s = np.arange(0, stop, 2e-9)
    growth = np.clip((time_s - te_rise) / ramp, 0, 1)
    bp = 0.9 + amplitude * growth * np.sin(2 * np.pi * f_osc_hz * (time_s - te_rise))
    slice_ = np.where(bp > 0.9, SUPPLY, 0.0) * (time_s > te_rise)
    te = np.where(time_s > te_rise, SUPPLY, 0.0)
    names = ["time", "v(bp)", "v(xdut.vcm)", "v(slice)", "v(te)", "v(done)", "v(pass)", "v(vdda)", "v(vddd)"]
    columns = [time_s, bp, np.full_like(time_s, 0.9), slice_, te,
               np.full_like(time_s, done * SUPPLY), np.full_like(time_s, passed * SUPPLY),
               np.full_like(time_s, SUPPLY), np.full_like(time_s, SUPPLY)]
    for bit in range(10):
        names.append(f"v(c{bit})")
        columns.append(np.full_like(time_s, ((count >> bit) & 1) * SUPPLY))
    write_columns(folder / "selftest_tran.txt", names, columns)


def figures(bench, folder):
    return dict(getattr(post, bench)(folder))


def test_selftest_amplitude_still_moving_keeps_the_count(tmp_path):
    # the envelope still rises at the end of the record: no settling figure, the count's figures stand
    write_selftest(tmp_path, ramp=30e-6, amplitude=0.05)
    result = figures("selftest", tmp_path)
    assert "osc_settle_us" not in result
    assert result["count"] == 127
    assert result["track_err_pct"] == pytest.approx(100 * (16 * 16e6 / 127 / CENTRE_HZ - 1), abs=0.05)


def test_selftest_good_record(tmp_path):
    write_selftest(tmp_path)
    result = figures("selftest", tmp_path)
    assert result["pass"] == 1
    assert result["count"] == 127
    assert result["f0_mhz"] == pytest.approx(2.0, rel=2e-3)
    # 16 periods of a 16 MHz clock in 127 counts is 2.0157 MHz, 0.79% above the centre
    assert result["track_err_pct"] == pytest.approx(100 * (256e6 / 127 / 2.0e6 - 1), abs=0.05)
    assert result["f_osc_mhz"] == pytest.approx(2.02, rel=1e-3)
    assert result["osc_mv"] == pytest.approx(40, rel=0.01)
    assert 1.5 < result["osc_settle_us"] < 3.0


def test_selftest_sign_of_the_tracking_error(tmp_path):
    write_selftest(tmp_path, count=132)
    assert figures("selftest", tmp_path)["track_err_pct"] < 0


@pytest.mark.parametrize("amplitude", [0.015, 0.09])
def test_selftest_fails_an_amplitude_outside_its_window(tmp_path, amplitude):
    write_selftest(tmp_path, amplitude=amplitude)
    assert figures("selftest", tmp_path)["pass"] == 0


@pytest.mark.parametrize("done, passed", [(0, 1), (1, 0), (0, 0)])
def test_selftest_needs_pass_and_done(tmp_path, done, passed):
    write_selftest(tmp_path, done=done, passed=passed)
    result = figures("selftest", tmp_path)
    assert result["pass"] == 0
    if not done:
        assert "track_err_pct" not in result


def test_selftest_without_oscillation_prints_pass_zero_only(tmp_path):
    write_selftest(tmp_path, amplitude=0.0, count=1023, passed=0)
    result = figures("selftest", tmp_path)
    assert result == {"f0_mhz": pytest.approx(2.0, rel=2e-3), "count": 1023, "pass": 0}


def test_selftest_timeout_count_gives_no_tracking_error(tmp_path):
    write_selftest(tmp_path, count=1023, passed=0)
    result = figures("selftest", tmp_path)
    assert result["pass"] == 0 and "track_err_pct" not in result


def test_selftest_missing_column_fails(tmp_path):
    write_selftest(tmp_path)
    text = (tmp_path / "selftest_tran.txt").read_text().replace("v(done)", "v(dome)")
    (tmp_path / "selftest_tran.txt").write_text(text)
    with pytest.raises(MeasurementError):
        figures("selftest", tmp_path)


def test_q_and_tune(tmp_path):
    write_sweep(tmp_path, "q_ac.txt", 2.0e6, q=2.0)
    write_sweep(tmp_path, "tune_low.txt", 1.2e6)
    write_sweep(tmp_path, "tune_high.txt", 3.1e6)
    result = figures("q", tmp_path)
    assert result["q"] == pytest.approx(2.0, rel=1e-2)
    assert result["f0_mhz"] == pytest.approx(2.0, rel=2e-3)
    result = figures("tune", tmp_path)
    assert result["f0_low_mhz"] == pytest.approx(1.2, rel=2e-3)
    assert result["f0_high_mhz"] == pytest.approx(3.1, rel=2e-3)


def test_missing_value_file_fails(tmp_path):
    time_s = np.linspace(0, 14e-6, 14001)
    write_columns(tmp_path / "thd_tran.txt", ["time", "v(bp)"], [time_s, np.sin(2 * np.pi * 2e6 * time_s)])
    with pytest.raises(MeasurementError):
        figures("thd", tmp_path)
    (tmp_path / "thd_tone.txt").write_text("garbage\n")
    with pytest.raises(MeasurementError):
        figures("thd", tmp_path)
    (tmp_path / "thd_tone.txt").write_text("2.0E+06\n")
    assert figures("thd", tmp_path)["thd_dbc"] < -60


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "nobench"]) == 2
    assert post.main(["post", "q"]) == 1
    write_sweep(tmp_path, "q_ac.txt", 2.0e6)
    assert post.main(["post", "q"]) == 0
    assert "q = 1.99" in capsys.readouterr().out


def write_oscillation(path, f_hz):
    time_s = np.arange(0, 16e-6, 2e-9)
    write_columns(path, ["time", "v(bp)"], [time_s, 0.93 + 0.04 * np.sin(2 * np.pi * f_hz * time_s)])


def test_isolation_shift_and_its_sign(tmp_path):
    write_oscillation(tmp_path / "isolation_quiet.txt", 2.00e6)
    write_oscillation(tmp_path / "isolation_tone.txt", 2.01e6)
    result = figures("isolation", tmp_path)
    assert result["f_osc_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert result["shift_pct"] == pytest.approx(0.5, abs=0.01)
    # a higher frequency reads as fewer counts
    assert result["count_shift"] == pytest.approx(-0.64, abs=0.02)


def test_isolation_needs_both_records(tmp_path):
    write_oscillation(tmp_path / "isolation_quiet.txt", 2.00e6)
    with pytest.raises(MeasurementError):
        figures("isolation", tmp_path)


def write_test_mode_start(folder, amplitude=0.04, release=1.001e-6, start=2e-6, ramp=4e-6, stop=24e-6):
    """BP in test mode from PD release: a 0.1 mV residue for start, then an envelope rising linearly over ramp."""
    time_s = np.arange(0, stop, 2e-9)
    after = time_s - release
    vcm = 0.9 * np.clip(after / 0.5e-6, 0, 1)
    envelope = np.maximum(amplitude * np.clip((after - start) / ramp, 0, 1), 1e-4)
    bp = vcm + envelope * np.sin(2 * np.pi * CENTRE_HZ * time_s)
    write_columns(folder / "settle_te_tran.txt", ["time", "v(bp)", "v(xdut.vcm)"], [time_s, bp, vcm])
    (folder / "settle_te_release.txt").write_text(f"{release:.6e}\n")


def test_settle_te_known_start(tmp_path):
    write_test_mode_start(tmp_path)
    result = figures("settle_te", tmp_path)
    # the envelope passes 1 dB under its final value 2 + 0.891 x 4 = 5.56 us after release: the last
    # whole period outside the tolerance ends at 5.5 us
    assert result["t_us"] == pytest.approx(5.5, abs=0.3)
    assert result["f_osc_mhz"] == pytest.approx(2.0, rel=1e-3)
    assert result["osc_mv"] == pytest.approx(40, rel=0.02)


def test_settle_te_counts_from_release(tmp_path):
    write_test_mode_start(tmp_path, release=3.001e-6)
    assert figures("settle_te", tmp_path)["t_us"] == pytest.approx(5.5, abs=0.3)
    write_test_mode_start(tmp_path, ramp=8e-6)
    assert figures("settle_te", tmp_path)["t_us"] == pytest.approx(9.0, abs=0.3)


def test_settle_te_without_oscillation_fails(tmp_path):
    write_test_mode_start(tmp_path, amplitude=0.0)
    with pytest.raises(MeasurementError):
        figures("settle_te", tmp_path)


def test_settle_te_missing_or_garbled_input_fails(tmp_path):
    write_test_mode_start(tmp_path)
    (tmp_path / "settle_te_release.txt").unlink()
    with pytest.raises(MeasurementError):
        figures("settle_te", tmp_path)
    write_test_mode_start(tmp_path)
    text = (tmp_path / "settle_te_tran.txt").read_text().replace("v(xdut.vcm)", "v(vcm)")
    (tmp_path / "settle_te_tran.txt").write_text(text)
    with pytest.raises(MeasurementError):
        figures("settle_te", tmp_path)
    write_test_mode_start(tmp_path)
    (tmp_path / "settle_te_release.txt").write_text("soon\n")
    with pytest.raises(MeasurementError):
        figures("settle_te", tmp_path)
