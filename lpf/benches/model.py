"""Model of the filter fed by block simulations, against the transistors"""
import argparse
import json
import math
import pathlib
import sys

import numpy as np

from lpf import measure, model
from lpf.benches.calibrated import input_common_mode, response
from lpf.benches.common import calibrate
from lpf.benches.comparator import REPLICA_SOURCES, progress, results
from lpf.benches.ota import deck as ota_deck
from lpf.spice import SimulationError, environment, figure, read_table, run

# replica runs: reset, a positive step, reset, a negative step
REPLICA_CODES = (0, 43, 85, 127)
POSITIVE_RELEASE = 4e-6
POSITIVE_END = 6.5e-6
NEGATIVE_RELEASE = 8.5e-6
NEGATIVE_END = 11e-6
# comparator runs: strobe edge, and the bracket of the input's crossing time about it
STROBE = 160e-9
BRACKET = 150e-9
BISECTIONS = 14
SETTLED = 50e-9
UNIT_LENGTHS = (34.28, 10.0)
UNIT_SIDE = 19.85
PROBE_FARAD = 4e-12


def needed(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("%s left no %s" % (what, ", ".join(missing)))
    return [found[name] for name in names]


def header(settings, title):
    return "%s\n.include %s\n.include %s\n" % (title, settings["header"], settings["netlist"])


def root_file(settings, path):
    return (pathlib.Path(settings["root"]) / path).read_text()


# Resistor and capacitor units

def units(settings):
    """res_high_po 1.41 um wide at two lengths, and one MIM unit"""
    lines = [header(settings, "Resistor and capacitor units")]
    for index, length in enumerate(UNIT_LENGTHS):
        lines += ["Vr%d r%d 0 0.1" % (index, index),
                  "XR%d r%d 0 0 sky130_fd_pr__res_high_po w=1.41 l=%g" % (index, index, length)]
    lines += ["Vc c 0 dc 0 ac 1",
              "XC c 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (UNIT_SIDE, UNIT_SIDE),
              ".control", "op"]
    for index in range(len(UNIT_LENGTHS)):
        lines += ["let ohm = 0.1 / abs(i(vr%d))" % index, "echo result ohm_%d $&ohm" % index]
    lines += ["ac lin 1 1meg 1meg", "let farad = mag(i(vc)) / (2 * pi * 1e6)", "echo result farad $&farad",
              ".endc", ".end"]
    found = results(run("\n".join(lines) + "\n", "units", settings["dir"]))
    long, short, farad = needed(found, ["ohm_0", "ohm_1", "farad"], "the unit run")
    per_um = (long - short) / (UNIT_LENGTHS[0] - UNIT_LENGTHS[1])
    return {"head_ohm": long - per_um * UNIT_LENGTHS[0], "ohm_per_um": per_um, "unit_farad": farad}


# Attenuator over every code

def attenuator(settings, blocks):
    """The attenuator bench's deck: ladder gain open and into the replica's load"""
    deck = root_file(settings, "benches/attenuator.sp")
    body = deck.split("\n", 1)[1]
    run(header(settings, "Attenuated gain of one buffer pair at every code") + body, "attenuator", settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / "attenuator.txt", ["codes", "attenuated", "follower", "loaded"])
    if not np.array_equal(table["codes"], np.arange(model.CODES)):
        raise measure.MeasureError("the sweep does not cover codes 0 to %d in order" % (model.CODES - 1))

    # the deck's load on each ladder: the input string in parallel with the dummy
    elements = model.read_cell(deck, "bench.", model.Elements())
    string = model.resistance(blocks, elements.string("bench.rin"))
    dummy = model.resistance(blocks, elements.string("bench.rdi"))
    return {"ladder_gain": table["attenuated"], "follower_gain": table["follower"],
            "loaded_gain": table["loaded"], "load_ohm": string * dummy / (string + dummy)}


# OTA open loop and noise

def open_loop(settings, deck, name):
    run(deck, name, settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / (name + ".txt"), ["hertz", "gain", "phase"])
    unity = measure.unity_crossing(table["hertz"], table["gain"])
    phase = float(np.interp(math.log(unity), np.log(table["hertz"]), table["phase"]))
    return table, unity, phase


def amplifier(settings, code, blocks, elements):
    """The ota bench's deck at one code, then with a known capacitor added on each output

    The two unity crossings give the transconductance and the OTA's own output load. The
    first run also takes the input noise at 100 kHz.
    """
    deck = ota_deck(settings, code).replace("wrdata ota_%d.txt" % code, "wrdata ota.txt")
    noise = "\n".join(["noise v(bp, bn) Vac dec 10 10k 1meg",
                       "setplot noise1",
                       "let hertz = real(frequency)",
                       "wrdata ota_noise.txt hertz inoise_spectrum",
                       ".endc"])
    table, unity, phase = open_loop(settings, deck.replace(".endc", noise, 1), "ota")
    probe = "Cprobep bp 0 %g\nCproben bn 0 %g\n.control" % (PROBE_FARAD, PROBE_FARAD)
    _, loaded, _ = open_loop(settings, deck.replace("wrdata ota.txt", "wrdata ota_probe.txt")
                             .replace(".control", probe, 1), "ota_probe")
    if loaded >= unity:
        raise measure.MeasureError("the added load did not lower the unity crossing")

    # unity at gm / (2 pi C): two loads give gm and the bench's whole load
    gm = 2 * math.pi * PROBE_FARAD / (1 / loaded - 1 / unity)
    total = gm / (2 * math.pi * unity)
    # the ota bench loads each output with biquad A's larger capacitor
    own = total - model.capacitance(blocks, elements, "a.c2")
    low = 2 * math.pi * table["hertz"][0]
    output = math.sqrt(max((gm / table["gain"][0]) ** 2 - (low * total) ** 2, 0.0))
    excess = math.radians(-90 - phase)
    if not 0 < excess < math.pi / 2:
        raise measure.MeasureError("the open loop's phase at unity is %.1f degrees" % phase)
    progress("OTA: gm %.3f mS, own load %.0f fF, unity %.2f MHz with %.1f degrees of excess phase" % (
        gm * 1e3, own * 1e15, unity / 1e6, math.degrees(excess)))

    spectrum = read_table(pathlib.Path(settings["dir"]) / "ota_noise.txt", ["hertz", "inoise_spectrum"])
    at = int(np.argmin(np.abs(np.log(spectrum["hertz"] / model.NOISE_HZ))))
    if abs(math.log(spectrum["hertz"][at] / model.NOISE_HZ)) > 1e-6:
        raise measure.MeasureError("the OTA noise run has no point at 100 kHz")
    return {"ota_gm": gm, "ota_output_siemens": output, "ota_output_farad": own,
            "ota_second_pole_hz": unity / math.tan(excess),
            "ota_noise": float(spectrum["inoise_spectrum"][at])}


# Replica steps

def replica_deck(settings):
    replica = root_file(settings, "cells/lpf_replica.spice")
    release = (POSITIVE_RELEASE, POSITIVE_END, NEGATIVE_RELEASE, NEGATIVE_END)
    reset = "PWL(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        release[0], release[0] + 1e-9, release[1], release[1] + 1e-9, release[2], release[2] + 1e-9)
    negative = 0.5 * (POSITIVE_END + NEGATIVE_RELEASE)
    lines = [
        header(settings, "Replica steps at several codes"),
        replica,
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias",
        "Xreplica vdd 0 vdd reset reset_step negative 0 decision vcmsense",
        "+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_replica",
        "* the step is applied with the release and removed with the reset",
        "Vreset reset 0 %s" % reset,
        "Binvert reset_step 0 v={vdd}-v(reset)",
        "Vnegative negative 0 PWL(0 0 %g 0 %g {vdd})" % (negative, negative + 1e-9),
    ] + ["Vcode%d code%d 0 0" % (index, index) for index in range(7)] + [
        ".control",
        "save v(xreplica.outp) v(xreplica.outn) v(xreplica.refp) v(xreplica.refn)",
        "let supply = @vdd[dc]",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in REPLICA_CODES:
        lines += ["alter vcode%d dc = %s" % (index, "$&supply" if code >> index & 1 else "0") for index in range(7)]
        lines += [
            "tran 2n %g 0 5n" % NEGATIVE_END,
            "let output = v(xreplica.outn) - v(xreplica.outp)",
            "let reference = v(xreplica.refp) - v(xreplica.refn)",
            "let common = 0.5 * (v(xreplica.outp) + v(xreplica.outn))",
            "let common_reference = 0.5 * (v(xreplica.refp) + v(xreplica.refn))",
            "wrdata replica_%d.txt output reference common common_reference" % code,
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, difference, start, end, rising):
    """First time after start at which difference crosses zero in the given sense"""
    # the reference itself settles over the first tens of ns after the release
    window = (time >= start + SETTLED) & (time <= end)
    t, d = time[window], difference[window] if rising else -difference[window]
    if t.size < 2 or d[0] >= 0:
        raise measure.MeasureError("the replica output starts past its reference at %.2f us" % (start * 1e6))
    above = np.where(d >= 0)[0]
    if above.size == 0:
        raise measure.MeasureError("the replica output never reaches its reference after %.2f us" % (start * 1e6))
    index = above[0]
    fraction = -d[index - 1] / (d[index] - d[index - 1])
    at = t[index - 1] + fraction * (t[index] - t[index - 1])
    slope = (d[index] - d[index - 1]) / (t[index] - t[index - 1])
    return at - start, slope


def replica(settings):
    """Release to reference crossing in both searches at each code, with the levels at the crossing"""
    run(replica_deck(settings), "replica", settings["dir"])
    found = {"replica_codes": list(REPLICA_CODES), "replica_positive": [], "replica_negative": [], "levels": {}}
    for code in REPLICA_CODES:
        table = read_table(pathlib.Path(settings["dir"]) / ("replica_%d.txt" % code),
                           ["time", "output", "reference", "common", "common_reference"])
        difference = table["output"] - table["reference"]
        for polarity, start, end, rising in (("positive", POSITIVE_RELEASE, POSITIVE_END, True),
                                             ("negative", NEGATIVE_RELEASE, NEGATIVE_END, False)):
            delay, slope = crossing(table["time"], difference, start, end, rising)
            found["replica_" + polarity].append(delay)
            at = start + delay
            found["levels"][(code, polarity)] = {
                "slope": slope,
                "common": float(np.interp(at, table["time"], table["common"])),
                "common_reference": float(np.interp(at, table["time"], table["common_reference"])),
                "reference": float(np.interp(at, table["time"], table["reference"]))}
            progress("replica code %d, %s step: crosses its reference %.1f ns after the release, at %.2f mV/us" % (
                code, polarity, delay * 1e9, slope * 1e-3))
    return found


# Comparator decision instant

def comparator_deck(settings, levels):
    """Input ramps through the reference at a bisected time about the strobe, in both senses

    The replica's source impedances are kept, as in the comparator bench.
    """
    lines = [
        header(settings, "Comparator decision instant"),
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vdd vdd vdd vdd 0 vbn vbp vbota vcmref_bias vcmsense ready lpf_bias",
        "Vcross cross 0 0",
        "Vsense sense 0 1",
        "Binp inp_source 0 v=%.6g+0.5*v(sense)*(%.6g+%.6g*(time-v(cross)))" % (
            levels["common"], abs(levels["reference"]), abs(levels["slope"])),
        "Binn inn_source 0 v=%.6g-0.5*v(sense)*(%.6g+%.6g*(time-v(cross)))" % (
            levels["common"], abs(levels["reference"]), abs(levels["slope"])),
        "Brefp refp_source 0 v=%.6g+0.5*v(sense)*%.6g" % (levels["common_reference"], abs(levels["reference"])),
        "Brefn refn_source 0 v=%.6g-0.5*v(sense)*%.6g" % (levels["common_reference"], abs(levels["reference"])),
    ] + REPLICA_SOURCES + [
        "Vstrobe strobe 0 PULSE(0 {vdd} %g 0.3n 0.3n 62.5n 1)" % STROBE,
        "Xdut vdd 0 vdd strobe inp inn refp refn out vbn vbp lpf_comparator",
        ".control",
        "save v(out)",
        "let supply = @vdd[dc]",
    ] + ["let %s = 0" % name for name in ("early", "late", "middle", "decision", "count", "flip")]
    for polarity, sense in (("positive", 1), ("negative", -1)):
        # a positive step passes when the comparator reads 1, a negative one when it reads 0
        passing = 1 if sense > 0 else 0
        lines += [
            "alter vsense dc = %d" % sense,
            "let early = %g" % (STROBE - BRACKET),
            "let late = %g" % (STROBE + BRACKET),
        ]
        for end, expected in (("early", passing), ("late", 1 - passing)):
            lines += [
                "alter vcross dc = $&%s" % end,
                "tran 0.1n %g" % (STROBE + 35e-9),
                "let decision = v(out)[length(v(out)) - 1] gt 0.5 * supply",
                "destroy all",
                "if decision ne %d" % expected,
                "  echo result unbracketed_%s 1" % polarity,
                "end",
            ]
        lines += [
            "let count = 0",
            "while count < %d" % BISECTIONS,
            "  let middle = 0.5 * (early + late)",
            "  alter vcross dc = $&middle",
            "  tran 0.1n %g" % (STROBE + 35e-9),
            "  let decision = v(out)[length(v(out)) - 1] gt 0.5 * supply",
            "  destroy all",
            "  if decision eq %d" % passing,
            "    let early = middle",
            "  else",
            "    let late = middle",
            "  end",
            "  let count = count + 1",
            "end",
            "let flip = 0.5 * (early + late) - %g" % STROBE,
            "echo result aperture_%s $&flip" % polarity,
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator(settings, levels):
    found = results(run(comparator_deck(settings, levels), "comparator", settings["dir"]))
    unbracketed = [name[12:] for name in found if name.startswith("unbracketed_")]
    if unbracketed:
        raise SimulationError("the comparator's decision lies outside %g ns of its strobe: %s" % (
            BRACKET * 1e9, ", ".join(unbracketed)))
    positive, negative = needed(found, ["aperture_positive", "aperture_negative"], "the comparator run")
    return {"aperture_positive_s": positive, "aperture_negative_s": negative}


# Whole set of blocks

def read_elements(root):
    cells = {name: (pathlib.Path(root) / "cells" / (name + ".spice")).read_text()
             for name in ("lpf_biquad_a", "lpf_biquad_b", "lpf_replica")}
    return model.read_elements(cells)


def blocks_at_corner(settings, elements):
    """Every block simulation that the model needs, at the corner of this run"""
    progress("resistor and capacitor units")
    found = {"temp": settings["temp"]}
    found.update(units(settings))

    progress("attenuator at every code")
    partial = model.Blocks(**{**dict.fromkeys(model.Blocks.__dataclass_fields__), **found})
    found.update(attenuator(settings, partial))

    progress("replica steps at codes %s" % ", ".join(str(code) for code in REPLICA_CODES))
    steps = replica(settings)
    levels = steps.pop("levels")
    found.update(steps)

    # the comparator sees the replica's levels at the code nearest the crossing of the latch
    nearest = min(REPLICA_CODES, key=lambda code: abs(
        steps["replica_positive"][REPLICA_CODES.index(code)] - model.INTEGRATE_CYCLES / model.CLOCK_HZ))
    progress("comparator decision instant with the replica's levels at code %d" % nearest)
    found.update(comparator(settings, levels[(nearest, "positive")]))

    # the OTA's bias follows the code, so it is taken at the code that the model calibrates to
    trial = model.Blocks(**{**found, "ota_gm": 1e-3, "ota_output_siemens": 0.0, "ota_output_farad": 0.0,
                            "ota_second_pole_hz": 1e9, "ota_noise": 1e-8}).check()
    code = model.calibrate(trial, elements).code
    progress("OTA open loop and noise at code %d" % code)
    found.update(amplifier(settings, code, partial, elements))
    return model.Blocks(**found).check()


def report(evaluation):
    calibration = evaluation["calibration"]
    for name, (early, multiple, residual) in calibration.fits.items():
        progress("%s search: crossing %.1f ns from the latch plus %.4f tau, fit within %.2f ns" % (
            name, early * 1e9, multiple, residual * 1e9))
    progress("model: searches %d and %d, code %d (continuous %.2f), corner %.1f kHz, %.1f kHz with ideal OTAs" % (
        calibration.positive, calibration.negative, evaluation["code"], calibration.continuous,
        evaluation["fc"] / 1e3, evaluation["fc_ideal_ota"] / 1e3))
    progress("model: Q %.4f and %.4f against %.4f and %.4f" % (evaluation["q_a"], evaluation["q_b"],
                                                                 model.Q_A, model.Q_B))
    for name, value in sorted(evaluation["noise_groups"].items(), key=lambda item: -item[1]):
        progress("model noise %-12s %7.2f nV/rtHz" % (name, value * 1e9))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true",
                        help="block simulations and the model alone, without the transistor calibration")
    args = parser.parse_args()
    settings = environment()
    elements = read_elements(settings["root"])
    blocks = blocks_at_corner(settings, elements)
    (pathlib.Path(settings["dir"]) / "model_blocks.json").write_text(json.dumps(
        {name: (value.tolist() if isinstance(value, np.ndarray) else value)
         for name, value in vars(blocks).items()}, indent=1))
    evaluation = model.evaluate(blocks, elements)
    report(evaluation)
    calibration = evaluation["calibration"]

    figure("code", evaluation["code"])
    figure("search_positive", calibration.positive)
    figure("search_negative", calibration.negative)
    figure("fc_khz", evaluation["fc"] / 1e3)
    figure("fc_target_error_pct", 100 * (evaluation["fc"] / model.TARGET_HZ - 1))
    figure("quantization_pct", 100 * (evaluation["fc"] / evaluation["fc_continuous"] - 1))
    figure("ota_shift_pct", 100 * (evaluation["fc"] / evaluation["fc_ideal_ota"] - 1))
    figure("gain_db", evaluation["gain_db"])
    figure("q_error_a_pct", 100 * (evaluation["q_a"] / model.Q_A - 1))
    figure("q_error_b_pct", 100 * (evaluation["q_b"] / model.Q_B - 1))
    figure("vn_100khz_nv", evaluation["noise"] * 1e9)
    for name, value in evaluation["noise_groups"].items():
        figure("share_%s_nv" % name, value * 1e9)
    if args.blocks:
        return

    # transistors: calibration, then the response at the code found
    transistors = calibrate(settings)
    progress("transistors: searches %d and %d, code %d, %d cycles" % (
        transistors["search_positive"], transistors["search_negative"], transistors["code"],
        transistors["ready_to_done_cycles"]))
    figure("code_transistors", transistors["code"])
    frequency, gain = response(settings, transistors["code"], input_common_mode(), "tune")
    measured = measure.corner_3db(frequency, gain)
    at_code, _ = model.corner(blocks, elements, transistors["code"])
    progress("transistors: code %d, corner %.1f kHz; the model gives %.1f kHz at that code" % (
        transistors["code"], measured / 1e3, at_code / 1e3))
    figure("fc_transistors_khz", measured / 1e3)
    figure("fc_model_at_transistor_code_khz", at_code / 1e3)
    figure("fc_error_signed_pct", 100 * (evaluation["fc"] / measured - 1))
    figure("fc_error_pct", 100 * abs(evaluation["fc"] / measured - 1))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
