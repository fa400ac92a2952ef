from pathlib import Path

import pytest

from cisquad.measure import peak_frequency, quality_factor
from cisquad.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_ngspice_sweep_of_a_known_band_pass():
    data = read_wrdata(CASES / "rlc_bandpass.txt", ["vm(out)"])
    assert peak_frequency(data["scale"], data["vm(out)"]) == pytest.approx(2.0e6, rel=2e-3)
    assert quality_factor(data["scale"], data["vm(out)"]) == pytest.approx(2.0, rel=1e-2)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["v(bp)"])


def test_missing_column():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "rlc_bandpass.txt", ["vm(bp)"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(bp)\n 0 1\n",
        " time v(bp)\n 0 1\n 1 2\n 2 x\n",
        " time v(bp)\n 0 1\n 1 2\n 2\n",
        " time v(bp)\n 0 1\n 2 2\n 1 3\n",
        " time v(bp)\n 0 1\n 1 nan\n 2 3\n",
    ],
)
def test_garbled_files(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(bp)"])
