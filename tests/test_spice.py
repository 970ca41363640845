"""Tests of the ngspice table reader"""
import pytest

from lpf.measure import MeasureError
from lpf.spice import read_ascii_raw, read_table


def test_read_table_known(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2.5\n")
    table = read_table(path, ["time", "v(a)"])
    assert list(table["v(a)"]) == [1, 2.5]


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 1\n 1 x\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(a)"])
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(b)"])


RAW = """Title: noise test
Date: Thu Dec 24 00:00:00  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage
\t2\tonoise_spectrum\tvoltage
Values:
 0\t1.000000000000000e+04
\t2.0e-08
\t6.0e-08

 1\t1.000000000000000e+05
\t1.0e-08
\t3.0e-08

"""


def test_read_ascii_raw_known(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = read_ascii_raw(path)
    assert list(vectors["frequency"]) == [1e4, 1e5]
    assert list(vectors["onoise_spectrum"]) == [6e-8, 3e-8]


def test_read_ascii_raw_missing_short_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit(" 1\t", 1)[0])
    with pytest.raises(MeasureError):
        read_ascii_raw(path)
    path.write_text(RAW.replace("3.0e-08", "nan-ish"))
    with pytest.raises(MeasureError):
        read_ascii_raw(path)
    path.write_text(RAW.replace("Values:\n", ""))
    with pytest.raises(MeasureError):
        read_ascii_raw(path)
