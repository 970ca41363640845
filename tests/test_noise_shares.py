"""Tests of the noise contributor grouping"""
import math
import pathlib

import numpy as np
import pytest

from lpf.benches.calibrated import device_totals, integrator_blocks, noise_shares
from lpf.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def vectors(parts):
    """A noise plot at 10 and 100 kHz with output gain 3, from output-referred device totals"""
    plot = {"frequency": np.array([1e4, 1e5])}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    for name, value in parts.items():
        plot[name] = np.array([2 * value, value])
        plot[name + ".id"] = np.array([value, 0.6 * value])
        plot[name + ".1overf"] = np.array([value, 0.8 * value])
    plot["onoise_spectrum"] = np.array([2 * total, total])
    plot["inoise_spectrum"] = np.array([2 * total / 3, total / 3])
    return plot


PARTS = {
    "onoise.m.xdut.xbiquad_a.xfirst.xota.xmirpd.msky130_fd_pr__nfet_01v8_lvt": 3e-8,
    "onoise.m.xdut.xbiquad_b.xsecond.xota.xinpa.msky130_fd_pr__pfet_01v8_lvt": 4e-8,
    "onoise_r.xdut.xbiquad_a.xr2p_1.rbody": 1.2e-7,
    "onoise_rsp": 1e-8,
}


def test_device_totals_leave_out_parts():
    plot = vectors(PARTS)
    plot["onoise_r.xdut.xbiquad_a.xr2p_1.rbody_thermal"] = np.array([1.0, 1.0])
    assert device_totals(plot) == sorted(PARTS)


def test_noise_shares_known():
    shares, total = noise_shares(vectors(PARTS), 1e5)
    assert shares["ota_a1"] == pytest.approx(1e-8)
    assert shares["ota_b"] == pytest.approx(4e-8 / 3)
    assert shares["r1_r2_a"] == pytest.approx(4e-8)
    assert shares["source"] == pytest.approx(1e-8 / 3)
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in PARTS.values())) / 3)


def test_noise_shares_refuse_a_missing_point_or_a_wrong_sum():
    with pytest.raises(MeasureError):
        noise_shares(vectors(PARTS), 2e5)
    plot = vectors(PARTS)
    plot["inoise_spectrum"] = plot["inoise_spectrum"] * 1.1
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * 1.1
    with pytest.raises(MeasureError):
        noise_shares(plot, 1e5)
    with pytest.raises(MeasureError):
        noise_shares({"frequency": np.array([1e5])}, 1e5)


def test_extracted_integrator_devices_go_to_their_blocks():
    blocks = integrator_blocks(CASES / "integrator_extracted.spice")
    assert blocks == {"xm0": "xota", "xm1": "xbuffer.xfollowp", "x2": "xbuffer.xfollown",
                      "x3": "xbuffer.xattp", "x4": "other", "x5": "xbuffer.xatt"}
    parts = {
        "onoise.m.xdut.xbiquad_a.xfirst.xm0.msky130_fd_pr__pfet_01v8_lvt": 3e-8,
        "onoise_r.xdut.xbiquad_b.xsecond.x3.rbody": 4e-8,
        "onoise.m.xdut.xbiquad_a.xsecond.x2.msky130_fd_pr__nfet_01v8": 2e-8,
    }
    shares, _ = noise_shares(vectors(parts), 1e5, blocks)
    assert shares["ota_a1"] == pytest.approx(1e-8)
    assert shares["resistors_b"] == pytest.approx(4e-8 / 3)
    assert shares["followers"] == pytest.approx(2e-8 / 3)
    assert shares["other"] == 0


def test_schematic_integrator_needs_no_blocks():
    assert integrator_blocks(ROOT / "cells" / "lpf_integrator.spice") == {}
