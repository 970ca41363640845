"""Corner list and result parsing of the crossing runs"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

OUTPUT = """tune ss_low_rc_cold temp=-40.0 vcm=1.0: code=14, fc_khz=597.85, gain_db=8.7
row fc, met on the schematic: 597.853 kHz (at least 570, at most 630) at ss_low_rc_cold temp=-40.0 vcm=1.0
row gain, missed on the schematic: 8.7 dB (at least 9, at most 11) at ss_low_rc_cold temp=-40.0 vcm=1.0
Not a sign-off. Schematic of lpf_bias, lpf_integrator; runs in build/crossings/tune-ss_low_rc_cold/spec
"""

def test_crossing_corners_leave_out_the_locked_ones():
    print("reading the crossing corners")
    corners = dict(crossings.crossing_corners(crossings.CONFIG))
    assert corners == {"ss_1v62_cold": -40, "ff_1v62_hot": 85, "ff_high_rc_hot": 85, "ss_low_rc_cold": -40}


def test_crossing_corners_sit_at_low_supply():
    print("checking the supply of every crossing")
    for corner in crossings.entries(crossings.CONFIG, "corner"):
        if corner["name"] in dict(crossings.crossing_corners(crossings.CONFIG)):
            assert corner["vdd"] == 1.62


def test_command_pins_temperature_and_swept_parameters():
    print("building a signoff sim command")
    words = crossings.command("c.toml", "tune", "ff_1v62_hot", 85, pathlib.Path("out"), ["vcm"])
    assert words[:4] == ["signoff", "sim", "c.toml", "tune"]
    assert words[words.index("--corner") + 1] == "ff_1v62_hot"
    assert words[words.index("--samples") + 1] == "0"
    assert "temp=85" in words and "vcm=1" in words
    assert not any(word.startswith("vcm") for word in crossings.command("c.toml", "ota", "x", 85, "out"))


def test_unknown_swept_parameter_stops():
    print("sweeping a parameter without a nominal value")
    with pytest.raises(SystemExit):
        crossings.command("c.toml", "tune", "x", 85, "out", ["cload"])


def test_swept_parameters_come_from_the_rows():
    print("finding the parameters that rows sweep")
    assert crossings.swept(crossings.CONFIG, "tune") == ["vcm"]
    assert crossings.swept(crossings.CONFIG, "ota") == []


def test_figures_line_is_the_bench_line_only():
    print("reading the figures of a run")
    assert crossings.figures_line(OUTPUT, "tune") == "code=14, fc_khz=597.85, gain_db=8.7"
    assert crossings.figures_line(OUTPUT, "ota") == ""
    assert crossings.figures_line("", "tune") == ""


def test_judged_rows_and_verdict():
    print("judging a run from its rows")
    rows = crossings.judged_rows(OUTPUT)
    assert [(name, status) for name, status, _ in rows] == [("fc", "met on the schematic"),
                                                             ("gain", "missed on the schematic")]
    assert rows[0][2].startswith("597.853 kHz")
    assert crossings.verdict(0, "fc_khz=597.85", rows) == "FAIL"
    assert crossings.verdict(0, "fc_khz=597.85", rows[:1]) == "pass"
    assert crossings.verdict(0, "fc_khz=597.85", []) == "pass"
    assert crossings.verdict(1, "fc_khz=597.85", []) == "FAIL"
    assert crossings.verdict(0, "the command of bench tune exited with 1", []) == "FAIL"
    assert crossings.judged_rows("") == []
