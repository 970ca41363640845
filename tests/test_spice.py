"""Tests of the ngspice table reader"""
import pytest

from lpf.measure import MeasureError
from lpf.spice import read_table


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
