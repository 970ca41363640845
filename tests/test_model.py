"""Tests of the filter model"""
import math

import numpy as np
import pytest

from lpf import model
from lpf.benches.model import crossing

F0 = 600e3
CODE = 64
UNITS = 10
UNIT_FARAD = 1e-12
LOAD_OHM = 10e3
RO_OHM = 1e-3
OHM_PER_UM = 100.0


def ideal_elements(f0=F0, code=CODE):
    """Tow-Thomas biquads that give a Butterworth response at f0 with ideal parts at code

    Resistances are written as lengths of a resistor of 100 Ohm/um with no contact part.
    """
    alpha = model.ideal_alpha(code)
    omega = 2 * math.pi * f0
    c = UNITS * UNIT_FARAD
    elements = model.Elements()
    for name, q in (("a", model.Q_A), ("b", model.Q_B)):
        g = omega * c
        for resistor, conductance in (("rin", g), ("r1", g / q), ("r2", g), ("r3", g)):
            elements.resistors["%s.%s" % (name, resistor)] = [alpha / conductance / OHM_PER_UM]
        elements.capacitors[name + ".c1"] = UNITS
        elements.capacitors[name + ".c2"] = UNITS

    # replica whose crossing of half its step meets the latch at code
    tau = model.INTEGRATE_CYCLES / model.CLOCK_HZ / math.log(2)
    elements.resistors["replica.rf"] = [tau * alpha / c / OHM_PER_UM]
    elements.resistors["replica.rdf"] = [1e12]
    elements.capacitors["replica.c"] = UNITS
    return elements


def ideal_blocks(**changes):
    codes = np.arange(model.CODES)
    ladder = model.ideal_alpha(codes)
    fields = dict(
        temp=27.0, head_ohm=0.0, ohm_per_um=OHM_PER_UM, unit_farad=UNIT_FARAD,
        ladder_gain=ladder, follower_gain=np.ones(model.CODES),
        loaded_gain=ladder * LOAD_OHM / (LOAD_OHM + RO_OHM), load_ohm=LOAD_OHM,
        ota_gm=0.1, ota_output_siemens=0.0, ota_output_farad=0.0, ota_second_pole_hz=1e12, ota_noise=1e-8,
        replica_codes=[0, 64, 127], replica_positive=None, replica_negative=None,
        aperture_positive_s=0.0, aperture_negative_s=0.0)
    fields.update(changes)
    blocks = model.Blocks(**fields)
    return blocks


def with_crossings(blocks, elements, delay=0.0):
    """Replica crossings of half the step, as an ideal lossy integrator gives them"""
    times = [delay + math.log(2) * model.replica_tau(blocks, elements, code) for code in blocks.replica_codes]
    blocks.replica_positive = list(times)
    blocks.replica_negative = list(times)
    return blocks.check()


@pytest.fixture
def ideal():
    elements = ideal_elements()
    return with_crossings(ideal_blocks(), elements), elements


def test_butterworth_gives_its_own_corner(ideal):
    blocks, elements = ideal
    fc, gain_db = model.corner(blocks, elements, CODE, ideal_ota=True)
    assert fc == pytest.approx(F0, rel=1e-4)
    assert gain_db == pytest.approx(0.0, abs=1e-3)


def test_each_biquad_has_its_own_q(ideal):
    blocks, elements = ideal
    for name, q in (("a", model.Q_A), ("b", model.Q_B)):
        f0, fitted = model.biquad_poles(blocks, elements, CODE, name, ideal_ota=True)
        assert f0 == pytest.approx(F0, rel=1e-3)
        assert fitted == pytest.approx(q, rel=1e-3)


def test_twice_the_time_constant_halves_the_corner(ideal):
    blocks, elements = ideal
    slow = ideal_blocks(unit_farad=2 * UNIT_FARAD)
    fc, _ = model.corner(slow, elements, CODE, ideal_ota=True)
    assert fc == pytest.approx(F0 / 2, rel=1e-4)


def test_twice_the_attenuation_doubles_the_corner(ideal):
    blocks, elements = ideal
    ladder = 2 * model.ideal_alpha(np.arange(model.CODES))
    fast = ideal_blocks(ladder_gain=ladder, loaded_gain=ladder * LOAD_OHM / (LOAD_OHM + RO_OHM))
    fc, _ = model.corner(fast, elements, CODE, ideal_ota=True)
    assert fc == pytest.approx(2 * F0, rel=1e-4)


def test_a_slow_ota_lowers_the_corner(ideal):
    blocks, elements = ideal
    fast, _ = model.corner(blocks, elements, CODE)
    slow_blocks = ideal_blocks(ota_gm=2e-4)
    slow, _ = model.corner(slow_blocks, elements, CODE)
    assert fast == pytest.approx(F0, rel=1e-3)
    assert slow < 0.97 * F0


def test_search_keeps_the_highest_code_that_does_not_pass():
    for threshold in (0, 1, 63, 64, 65, 126, 127):
        assert model.search(lambda code, threshold=threshold: code > threshold) == threshold
    assert model.search(lambda code: True) == 0
    assert model.search(lambda code: False) == 127


def test_calibration_lands_on_the_design_code(ideal):
    blocks, elements = ideal
    calibration = model.calibrate(blocks, elements)
    assert calibration.continuous == pytest.approx(CODE, abs=0.01)
    assert calibration.code in (CODE - 1, CODE)
    assert calibration.positive == calibration.negative == calibration.code


def test_replica_capacitor_sets_the_code(ideal):
    _, elements = ideal
    # a tenth more capacitance asks for a tenth more alpha
    elements.capacitors["replica.c"] = 11
    blocks = with_crossings(ideal_blocks(), elements)
    alpha = 1.1 * model.ideal_alpha(CODE)
    assert model.calibrate(blocks, elements).continuous == pytest.approx((alpha - 0.45) * 256, abs=0.01)

    # twice the capacitance asks for twice alpha, out of range, so the search ends at the top
    elements.capacitors["replica.c"] = 2 * UNITS
    blocks = with_crossings(ideal_blocks(), elements)
    assert model.calibrate(blocks, elements).code == 127


def test_opposite_offsets_cancel_in_the_mean(ideal):
    blocks, elements = ideal
    shift = 20e-9
    calibration = model.calibrate(blocks, elements, shift_positive=shift, shift_negative=-shift)
    # a later crossing reads as a longer tau, which asks for a higher code
    assert calibration.positive > CODE + 2
    assert calibration.negative < CODE - 2
    assert abs(calibration.code - CODE) <= 1
    # the same shift in both searches is a delay, which the mean keeps
    delayed = model.calibrate(blocks, elements, shift_positive=shift, shift_negative=shift)
    assert delayed.code > CODE + 2


def test_a_later_latch_calibrates_lower(ideal):
    blocks, elements = ideal
    late = with_crossings(ideal_blocks(aperture_positive_s=20e-9, aperture_negative_s=20e-9), elements)
    assert model.calibrate(late, elements).code < model.calibrate(blocks, elements).code - 2


def test_noise_of_the_source_and_the_ota(ideal):
    blocks, elements = ideal
    groups, total = model.noise(blocks, elements, CODE)
    kelvin = 27 + model.KELVIN
    assert groups["source"] == pytest.approx(math.sqrt(8 * model.BOLTZMANN * kelvin * 1e3), rel=1e-9)
    louder = ideal_blocks(ota_noise=2e-8)
    louder_groups, louder_total = model.noise(louder, elements, CODE)
    for name in ("ota_a1", "ota_a2", "ota_b"):
        assert louder_groups[name] == pytest.approx(2 * groups[name], rel=1e-9)
    assert louder_total > total
    assert total ** 2 == pytest.approx(sum(value ** 2 for value in groups.values()), rel=1e-9)


def test_resistor_noise_follows_temperature(ideal):
    blocks, elements = ideal
    cold, _ = model.noise(ideal_blocks(temp=-40.0), elements, CODE)
    hot, _ = model.noise(ideal_blocks(temp=85.0), elements, CODE)
    ratio = math.sqrt((85 + model.KELVIN) / (-40 + model.KELVIN))
    assert hot["resistors_b"] / cold["resistors_b"] == pytest.approx(ratio, rel=1e-9)


# Missing or garbled block results

@pytest.mark.parametrize("change", [
    {"ota_gm": float("nan")},
    {"unit_farad": None},
    {"ladder_gain": np.ones(100) * 0.6},
    {"ladder_gain": model.ideal_alpha(np.arange(model.CODES))[::-1].copy()},
    {"loaded_gain": model.ideal_alpha(np.arange(model.CODES)) * 1.01},
    {"follower_gain": np.full(model.CODES, np.inf)},
    {"aperture_positive_s": 1e-6},
    {"aperture_negative_s": -1e-6},
    {"replica_codes": [0]},
    {"replica_codes": [0, 0, 127]},
])
def test_garbled_blocks_fail(ideal, change):
    blocks, elements = ideal
    fields = dict(vars(blocks))
    fields.update(change)
    with pytest.raises(model.ModelError):
        model.Blocks(**fields).check()


def test_a_replica_crossing_out_of_range_fails(ideal):
    blocks, elements = ideal
    blocks.replica_negative = [1e-3] * 3
    with pytest.raises(model.ModelError):
        blocks.check()


def test_missing_elements_fail():
    with pytest.raises(model.ModelError):
        model.read_elements({"lpf_biquad_a": "", "lpf_biquad_b": ""})
    with pytest.raises(model.ModelError):
        model.read_cell("* no elements here\n.end\n", "a.", model.Elements())
    with pytest.raises(model.ModelError):
        model.Elements().string("a.rin")


def test_cell_strings_are_read_per_side():
    text = "\n".join([
        "XRinp_1 inp rinp_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28",
        "XRinp_t rinp_1 an vss sky130_fd_pr__res_high_po w=1.41 l=6.5",
        "XRinn_1 inn rinn_1 vss sky130_fd_pr__res_high_po w=1.41 l=99",
        "XC1p_1 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85",
        "XC1p_2 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85",
        "XCp10 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85",
    ])
    elements = model.read_cell(text, "a.", model.Elements())
    assert elements.resistors == {"a.rin": [34.28, 6.5]}
    assert elements.capacitors == {"a.c1": 2, "a.c": 1}


# Replica crossing measurement

def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 2e-6, 2001)
    difference = np.where(time < 1e-6, -0.1, -0.1 + 0.2 * (time - 1e-6) / 1e-6)
    at, slope = crossing(time, difference, 1e-6, 2e-6, rising=True)
    assert at == pytest.approx(0.5e-6, rel=1e-6)
    assert slope == pytest.approx(0.2e6, rel=1e-6)
    falling, _ = crossing(time, -difference, 1e-6, 2e-6, rising=False)
    assert falling == pytest.approx(0.5e-6, rel=1e-6)


def test_crossing_in_the_wrong_sense_or_never_fails():
    time = np.linspace(0, 2e-6, 2001)
    difference = np.where(time < 1e-6, -0.1, -0.1 + 0.2 * (time - 1e-6) / 1e-6)
    from lpf.measure import MeasureError
    with pytest.raises(MeasureError):
        crossing(time, difference, 1e-6, 2e-6, rising=False)
    with pytest.raises(MeasureError):
        crossing(time, np.full(time.shape, -0.1), 1e-6, 2e-6, rising=True)
