"""Known-answer tests of the measurement code"""
import math

import numpy as np
import pytest

from lpf import measure
from lpf.measure import MeasureError


def butterworth(frequency, corner, order=4):
    return 1 / np.sqrt(1 + (frequency / corner) ** (2 * order))


def two_tones(corner, gain, low=100e3, high=600e3, amplitude=0.02):
    time = np.linspace(0, 40e-6, 40001)
    source = amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time + 0.3))
    output = gain * amplitude * (butterworth(low, corner) * np.sin(2 * np.pi * low * time - 0.4)
                                 + butterworth(high, corner) * np.sin(2 * np.pi * high * time - 2.0))
    return time, source, output


def test_tone_amplitude_known():
    time = np.linspace(0, 20e-6, 20001)
    signal = 0.3 * np.sin(2 * np.pi * 100e3 * time + 1) + 0.1 * np.sin(2 * np.pi * 600e3 * time)
    assert measure.tone_amplitude(time, signal, 100e3, 0, 1) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 600e3, 0, 6) == pytest.approx(0.1, rel=1e-3)


def test_tone_amplitude_window_outside_fails():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.zeros(101), 100e3, 0, 1)


def test_butterworth_corner_known():
    for corner in (520e3, 600e3, 655e3):
        gain_low = 3 * butterworth(100e3, corner)
        gain_high = 3 * butterworth(600e3, corner)
        assert measure.butterworth_corner(100e3, gain_low, 600e3, gain_high) == pytest.approx(corner, rel=1e-6)


def test_butterworth_corner_swapped_tones_fail():
    with pytest.raises(MeasureError):
        measure.butterworth_corner(600e3, 1.0, 100e3, 3.0)
    with pytest.raises(MeasureError):
        measure.butterworth_corner(100e3, 1.0, 600e3, 1.5)


def test_butterworth_corner_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.butterworth_corner(100e3, float("nan"), 600e3, 1.0)
    with pytest.raises(MeasureError):
        measure.butterworth_corner(100e3, None, 600e3, 1.0)


def test_corner_from_tones_known():
    time, source, output = two_tones(590e3, 10 ** (10 / 20))
    corner, gain_db, _ = measure.corner_from_tones(time, output, source, (100e3, 600e3), 20e-6, 2)
    assert corner == pytest.approx(590e3, rel=2e-3)
    assert gain_db == pytest.approx(10, abs=0.01)


def test_corner_from_tones_factor_two():
    time, source, output = two_tones(590e3, 2 * 10 ** (10 / 20))
    _, gain_db, _ = measure.corner_from_tones(time, output, source, (100e3, 600e3), 20e-6, 2)
    assert gain_db == pytest.approx(10 + 6.02, abs=0.02)


def test_corner_from_tones_missing_input_fails():
    time, source, output = two_tones(590e3, 3.0)
    with pytest.raises(MeasureError):
        measure.corner_from_tones(time, output, np.zeros_like(source), (100e3, 600e3), 20e-6, 2)
    with pytest.raises(MeasureError):
        measure.corner_from_tones(time[:10], output, source, (100e3, 600e3), 20e-6, 2)


def test_thd_known():
    time = np.linspace(0, 40e-6, 40001)
    signal = 0.2 * np.sin(2 * np.pi * 100e3 * time) + 0.002 * np.sin(4 * np.pi * 100e3 * time)
    value, fundamental = measure.thd(time, signal, 100e3, 10e-6, 2)
    assert value == pytest.approx(-40, abs=0.05)
    assert fundamental == pytest.approx(0.2, rel=1e-3)


def test_code_at_known_and_order():
    time = np.array([0.0, 1.0])
    vdd = 1.8
    bits = [np.full(2, vdd * int(b)) for b in format(59, "07b")]
    assert measure.code_at(time, bits, 0.5, vdd) == 59
    assert measure.code_at(time, bits[::-1], 0.5, vdd) == int(format(59, "07b")[::-1], 2)


def test_code_at_mid_level_fails():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 0.9)] + [np.zeros(2)] * 6
    with pytest.raises(MeasureError):
        measure.code_at(time, bits, 0.5, 1.8)


def test_first_crossing_and_edge():
    time = np.linspace(0, 1, 101)
    ramp = time.copy()
    assert measure.first_crossing(time, ramp, 0.25) == pytest.approx(0.25)
    assert measure.first_crossing(time, 1 - ramp, 0.25, rising=False) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, 1 - ramp, 0.25, rising=True)


def test_settled_time_known():
    time = np.linspace(0, 10e-6, 1001)
    first = np.where(time < 4e-6, 0.0, 1.0)
    second = np.where(time < 6e-6, 0.0, 1.0)
    assert measure.settled_time(time, [first, second], 0.9, 1.1, 1e-6) == pytest.approx(5e-6, abs=2e-8)
    assert measure.settled_time(time, [second, first], 0.9, 1.1, 1e-6) == pytest.approx(5e-6, abs=2e-8)
    with pytest.raises(MeasureError):
        measure.settled_time(time, [np.zeros_like(time)], 0.9, 1.1, 1e-6)


def test_corner_3db_known():
    frequency = np.logspace(4, 7, 301)
    gain = 20 * np.log10(3 * butterworth(frequency, 610e3))
    assert measure.corner_3db(frequency, gain) == pytest.approx(610e3, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.corner_3db(frequency[::-1], gain[::-1])


def test_loop_phase_margin_known():
    frequency = np.logspace(3, 10, 2001)
    s = 2j * np.pi * frequency
    p1, p2 = 2 * np.pi * 1e4, 2 * np.pi * 100e6
    loop = 1e4 / ((1 + s / p1) * (1 + s / p2))
    # crossover near 100 MHz gain-bandwidth, second pole there: about 52 degrees
    margin, crossing = measure.loop_phase_margin(frequency, loop)
    w = np.abs(loop)
    index = np.argmin(np.abs(w - 1))
    expected = 180 + math.degrees(np.angle(loop[index]))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60
    with pytest.raises(MeasureError):
        measure.loop_phase_margin(frequency, loop / 1e5)


def test_worst_both_orders():
    assert measure.worst({"a": 61.0, "b": 48.0}) == ("b", 48.0)
    assert measure.worst({"b": 48.0, "a": 61.0}) == ("b", 48.0)
    assert measure.worst({"a": 1.0, "b": 2.0}, lowest=False) == ("b", 2.0)
    assert measure.worst({"b": 2.0, "a": 1.0}, lowest=False) == ("b", 2.0)
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan")})


def test_loop_gain_two_injections():
    from lpf.benches.stability import current_gain, loop_gain
    # an amplifier -K driving Rs into Cs, broken ahead of a gate of Cg parallel to Rg
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    gain, rs, cs, cg, rg = 100.0, 10e3, 1e-12, 0.5e-12, 1e6
    source_admittance = 1 / rs + s * cs
    load_admittance = 1 / rg + s * cg

    # voltage run: v_load - v_source = 1, the same current leaves the source side
    # node a: (-K vb - va)/rs - va s cs = i_b = vb yl, with vb = va + 1
    va = -(gain / rs + load_admittance) / (source_admittance + gain / rs + load_admittance)
    vb = va + 1
    voltage_ratio = -va / vb

    # current run: 1 A into the joined node; split into each side
    v = 1 / (source_admittance + gain / rs + load_admittance)
    into_source = v * source_admittance + gain * v / rs
    into_load = v * load_admittance
    current_ratio = current_gain(into_source, into_load)

    zs = 1 / source_admittance
    zl = 1 / load_admittance
    expected = gain / (1 + s * rs * cs) * zl / (zl + zs)
    assert np.allclose(loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9)
    # a swapped sign of the current ratio must not give the same answer
    assert not np.allclose(loop_gain(voltage_ratio, -current_ratio), expected, rtol=1e-3)


def test_loop_phase_margin_integrator_loop():
    # a dominant pole far below the sweep starts the phase near -90 degrees
    frequency = np.logspace(4, 10, 601)
    s = 2j * np.pi * frequency
    loop = 1e5 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 30e6)))
    margin, _ = measure.loop_phase_margin(frequency, loop)
    assert margin == pytest.approx(90 - math.degrees(math.atan(9.53 / 30)), abs=0.5)


def test_unity_crossing_known():
    frequency = np.logspace(4, 9, 501)
    gain = 1e3 / np.sqrt(1 + (frequency / 3e4) ** 2)
    assert measure.unity_crossing(frequency, gain) == pytest.approx(3e7, rel=1e-3)


def test_unity_crossing_refuses_bad_curves():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(MeasureError):
        measure.unity_crossing(frequency, np.full(51, 10.0))
    with pytest.raises(MeasureError):
        measure.unity_crossing(frequency, np.full(51, 0.5))
    with pytest.raises(MeasureError):
        measure.unity_crossing(frequency[::-1], np.linspace(10, 0.1, 51))
    gain = np.linspace(10, 0.1, 51)
    gain[3] = np.nan
    with pytest.raises(MeasureError):
        measure.unity_crossing(frequency, gain)
