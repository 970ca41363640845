"""Tests of the merging of an extraction's fingers"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from reduce_extraction import reduce  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extraction_fingers.spice").read_text()


def test_fingers_merge_with_their_junctions():
    lines, dropped = reduce(CASE, "lpf_integrator")
    mos = [line.split() for line in lines if line.startswith("XM")]
    assert len(mos) == 2
    merged = next(fields for fields in mos if "nf=3" in fields)
    assert merged[1:5] == ["a", "inp", "tail", "vdd"]
    assert "w=24" in merged and "ad=3" in merged and "as=6" in merged and "pd=9" in merged
    assert dropped == 2


def test_capacitors_on_one_pair_are_summed():
    lines, _ = reduce(CASE, "lpf_integrator")
    caps = [line.split() for line in lines if line.startswith("C")]
    assert len(caps) == 1
    assert float(caps[0][3]) == pytest.approx(3e-15)


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        reduce(CASE, "lpf_ota")
