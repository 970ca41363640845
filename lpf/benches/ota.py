"""Open-loop bandwidth of the integrator amplifier at the calibrated code"""
import argparse
import math
import pathlib
import sys

import numpy as np

from lpf import measure
from lpf.benches.common import calibrate, code_sources, report_calibration
from lpf.spice import SimulationError, environment, figure, read_table, run


def elements(root, prefixes, nodes):
    """Element lines of biquad A whose names start with prefixes, with nodes renamed

    A node not named in nodes (the inside of a resistor string) gets a prefix of its own, and
    the resistor bodies on vss go to ground.
    """
    text = (pathlib.Path(root) / "cells" / "lpf_biquad_a.spice").read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not any(fields[0].startswith(prefix) for prefix in prefixes):
            continue
        ends = [nodes.get(node, "load_" + node) for node in fields[1:3]]
        rest = ["0" if field == "vss" else field for field in fields[3:]]
        lines.append(" ".join([fields[0]] + ends + rest))
    if not lines:
        raise SimulationError("lpf_biquad_a holds no element named %s" % ", ".join(prefixes))
    return lines


def deck(settings, code):
    root = settings["root"]
    # the attenuator drives R1 and R2 of biquad A, whose far ends sit at a virtual ground
    loads = elements(root, ("XR1p_", "XR2p_"), {"fattp": "attp", "an": "dgnd", "cn": "dgnd"})
    loads += elements(root, ("XR1n_", "XR2n_"), {"fattn": "attn", "ap": "dgnd", "cp": "dgnd"})
    # the larger capacitor of biquad A, to ground
    capacitors = elements(root, ("XC2p_",), {"dp": "bp", "cn": "0"})
    capacitors += elements(root, ("XC2n_",), {"dn": "bn", "cp": "0"})
    return "\n".join([
        "Integrator amplifier open loop at code %d" % code,
        ".include %s" % settings["header"],
        ".include %s" % settings["netlist"],
        "Vdd vdd 0 {vdd}",
        code_sources(code),
        "Xbias vdd 0 vdd code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias",
        "Xdut vdd 0 ap an bp bn fp fn attp attn dgnd dgnd shuntp shuntp shuntn shuntn vcmsense",
        "+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_integrator",
        "* p-well to deep n-well junctions of the followers, which the extraction does not produce",
        "Cwellp fp vdd 37f",
        "Cwelln fn vdd 37f",
        "* dc loop through the damping path only, so the inputs sit where the filter puts them",
        "Rfp attp fbp 20k",
        "Rfn attn fbn 20k",
        "Lfp fbp an 1g",
        "Lfn fbn ap 1g",
        "* ac drive through large capacitors",
        "Vac sp sn dc 0 ac 1",
        "Rmid sn 0 1g",
        "Cinp sp ap 1",
        "Cinn sn an 1",
    ] + loads + capacitors + [
        ".control",
        "ac dec 40 1k 1g",
        "let gain = mag(v(bp)-v(bn))/mag(v(ap)-v(an))",
        "let phase = 180/pi*cph((v(bp)-v(bn))/(v(ap)-v(an)))",
        "let hertz = real(frequency)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ota_%d.txt hertz gain phase" % code,
        ".endc",
        ".end",
    ]) + "\n"


def bandwidth(settings, code):
    run(deck(settings, code), "ota_%d" % code, settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / ("ota_%d.txt" % code), ["hertz", "gain", "phase"])
    unity = measure.unity_crossing(table["hertz"], table["gain"])
    phase = np.interp(math.log(unity), np.log(table["hertz"]), table["phase"])
    print("code %d: gain %.1f dB at %.0f Hz, unity at %.2f MHz with phase %.1f deg" % (
        code, 20 * math.log10(table["gain"][0]), table["hertz"][0], unity / 1e6, phase),
        file=sys.stderr, flush=True)
    return unity, phase


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, action="append",
                        help="measure at this code instead of calibrating (design sweeps only)")
    args = parser.parse_args()
    settings = environment()
    if args.code:
        codes = args.code
    else:
        calibration = calibrate(settings)
        report_calibration(calibration)
        codes = [calibration["code"]]

    # the reference switches every four codes, so the top of the step is measured too
    figures = {}
    phases = []
    for code in codes:
        figures[("code", code)], phase = bandwidth(settings, code)
        phases.append(phase)
        if code | 3 != code:
            figures[("top", code | 3)], phase = bandwidth(settings, code | 3)
            phases.append(phase)
    figure("gbw_code_mhz", min(value for key, value in figures.items() if key[0] == "code") / 1e6)
    figure("gbw_top_mhz", min(value for key, value in figures.items() if key[0] == "top" or
                              (key[0] == "code" and key[1] | 3 == key[1])) / 1e6)
    figure("gbw_mhz", min(figures.values()) / 1e6)
    figure("unity_phase_deg", min(phases))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print("%s" % error, file=sys.stderr)
        sys.exit(1)
