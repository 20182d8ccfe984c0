# ----------------------------------------------------------------------
# test_wave.py  wrdata reader on good and broken files
# ----------------------------------------------------------------------
import numpy as np
import pytest

from nesqo import MeasurementError, wave

HEADER = " time            v(XTOP.IP)      i(vdd)          \n"
ROWS = (" 0.00000000e+00  9.00000000e-01 -1.00000000e-03 \n"
        " 1.00000000e-12  9.50000000e-01 -1.10000000e-03 \n"
        " 2.50000000e-12  1.00000000e+00 -1.20000000e-03 \n")


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    waves = wave.read(write(tmp_path, HEADER + ROWS))
    assert list(waves) == ["time", "v(xtop.ip)", "i(vdd)"]
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-12, 2.5e-12])
    np.testing.assert_array_equal(waves["v(xtop.ip)"], [0.9, 0.95, 1.0])
    np.testing.assert_array_equal(waves["I(VDD)"], [-1e-3, -1.1e-3, -1.2e-3])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        wave.read(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasurementError, match="empty"):
        wave.read(write(tmp_path, ""))


def test_header_only(tmp_path):
    with pytest.raises(MeasurementError, match="fewer than two rows"):
        wave.read(write(tmp_path, HEADER))


def test_text_among_numbers(tmp_path):
    text = HEADER + ROWS + " 3.0e-12  stop  -1.3e-03\n"
    with pytest.raises(MeasurementError, match="line 5 is not numeric"):
        wave.read(write(tmp_path, text))


def test_short_row(tmp_path):
    text = HEADER + ROWS + " 3.0e-12  1.0\n"
    with pytest.raises(MeasurementError, match="line 5 has 2 columns"):
        wave.read(write(tmp_path, text))


def test_missing_vector(tmp_path):
    path = write(tmp_path, HEADER + ROWS)
    waves = wave.read(path)
    with pytest.raises(MeasurementError, match=r"wave.txt: no vector 'v\(xtop.iq\)'"):
        waves["v(xtop.iq)"]


def test_nan(tmp_path):
    text = HEADER + ROWS + " 3.0e-12  nan  -1.3e-03\n"
    with pytest.raises(MeasurementError, match=r"v\(xtop.ip\) is not finite on line 5"):
        wave.read(write(tmp_path, text))


def test_time_goes_back(tmp_path):
    text = HEADER + ROWS + " 2.0e-12  1.0  -1.3e-03\n"
    with pytest.raises(MeasurementError, match="time does not increase on line 5"):
        wave.read(write(tmp_path, text))


def test_no_time_column(tmp_path):
    with pytest.raises(MeasurementError, match="first column must be time"):
        wave.read(write(tmp_path, " v(a) v(b)\n 1 2\n 3 4\n"))


def test_repeated_name(tmp_path):
    with pytest.raises(MeasurementError, match="repeated"):
        wave.read(write(tmp_path, " time v(a) V(A)\n 0 1 2\n 1 3 4\n"))
