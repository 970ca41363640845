"""Resistor widths and capacitor sizes that the kit draws"""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
CAPACITOR_SIDE_MAX = 30.0


def lines_of(path):
    """Instance lines with continuation lines joined"""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line for line in joined if line[:1] in ("X", "x")]


def parameter(line, name):
    match = re.search(r"\b%s=([0-9.eE+-]+)" % name, line)
    if not match:
        raise ValueError("no %s= in: %s" % (name, line))
    return float(match.group(1))


def violations(path):
    found = []
    for line in lines_of(path):
        if "sky130_fd_pr__res_high_po" in line:
            width = parameter(line, "w")
            if not any(abs(width - allowed) < 1e-6 for allowed in RESISTOR_WIDTHS):
                found.append("%s: resistor %g um wide" % (line.split()[0], width))
        if "sky130_fd_pr__cap_mim_m3_1" in line:
            for name in ("w", "l"):
                if parameter(line, name) > CAPACITOR_SIDE_MAX:
                    found.append("%s: capacitor side %g um" % (line.split()[0], parameter(line, name)))
    return found


def test_planted_case_is_caught():
    found = violations(ROOT / "tests" / "cases" / "resistor_off_grid.spice")
    assert found == ["XRbad: resistor 1 um wide", "XCbig: capacitor side 31.47 um",
                     "XCbig: capacitor side 31.47 um"]


def test_missing_width_fails():
    with pytest.raises(ValueError):
        parameter("XR a b vss sky130_fd_pr__res_high_po l=10", "w")


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.name)
def test_cells_use_kit_geometry(path):
    print("checking %s" % path.name)
    assert violations(path) == []
