"""Comparator offset left after the two calibration searches"""
import pathlib
import re
import sys

from lpf.spice import SimulationError, environment, figure, run

# replica timing, 16 reset cycles then 12 integrating cycles of the 16 MHz clock
RESET_END = 4e-6
POSITIVE_LATCH = 4.75e-6
NEGATIVE_START = 6e-6
NEGATIVE_LATCH = 6.75e-6
# ends of the code range, between which every calibrated code lies
CODES = (0, 127)
WINDOW = 0.015
BISECTIONS = 12
RESULT = re.compile(r"^result (\S+) (\S+)", re.MULTILINE)


# the replica's source impedances at the comparator's inputs and references
REPLICA_SOURCES = [
    "Rinp inp_source inp 100",
    "Rinn inn_source inn 100",
    "Rrefp refp_source refp 14.3k",
    "Rrefn refn_source refn 14.3k",
    "Crefp refp 0 10f",
    "Crefn refn 0 10f",
]


def progress(text):
    print(text, file=sys.stderr, flush=True)


def results(text):
    """Named numbers that a deck echoed as 'result NAME VALUE'"""
    found = {}
    for name, value in RESULT.findall(text):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise SimulationError("result %s is not a number: %s" % (name, value)) from error
    return found


def replica_deck(settings):
    """Common modes and reference step at the comparator inputs, at both ends of the code range"""
    replica = (pathlib.Path(settings["root"]) / "cells" / "lpf_replica.spice").read_text()
    sources = ["Vcode%d code%d 0 0" % (index, index) for index in range(7)]
    lines = [
        "Replica levels at the comparator inputs",
        ".include %s" % settings["header"],
        ".include %s" % settings["netlist"],
        replica,
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias",
        "Xreplica vdd 0 vdd reset step negative 0 decision vcmsense",
        "+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_replica",
        "Vreset reset 0 PWL(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
            RESET_END, RESET_END + 1e-9, POSITIVE_LATCH, POSITIVE_LATCH + 1e-9,
            NEGATIVE_START, NEGATIVE_START + 1e-9),
        "Vstep step 0 PWL(0 0 %g 0 %g {vdd} %g {vdd} %g 0 %g 0 %g {vdd})" % (
            RESET_END, RESET_END + 1e-9, POSITIVE_LATCH, POSITIVE_LATCH + 1e-9,
            NEGATIVE_START, NEGATIVE_START + 1e-9),
        "Vnegative negative 0 PWL(0 0 5u 0 5.001u {vdd})",
    ] + sources + [
        ".control",
        "save v(xreplica.outp) v(xreplica.outn) v(xreplica.refp) v(xreplica.refn)",
        "let supply = @vdd[dc]",
        "let level = 0",
    ]
    for code in CODES:
        level = "$&supply" if code else "0"
        lines += ["alter vcode%d dc = %s" % (index, level) for index in range(7)]
        lines += [
            "tran 5n %g" % NEGATIVE_LATCH,
            "let cm_in = 0.5 * (v(xreplica.outp) + v(xreplica.outn))",
            "let cm_ref = 0.5 * (v(xreplica.refp) + v(xreplica.refn))",
            "let step_ref = v(xreplica.refp) - v(xreplica.refn)",
        ]
        for polarity, time in (("positive", POSITIVE_LATCH), ("negative", NEGATIVE_LATCH)):
            for name in ("cm_in", "cm_ref", "step_ref"):
                lines += [
                    "meas tran level find %s at=%g" % (name, time),
                    "echo result %s_%s_%d $&level" % (name, polarity, code),
                ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisection(case, cm_in, cm_ref, reference):
    """Control lines that bracket and then halve the trip point of one search"""
    lines = [
        "alter vcmin dc = %.6g" % cm_in,
        "alter vcmref dc = %.6g" % cm_ref,
        "alter vref dc = %.6g" % reference,
        "let low = %.6g" % (reference - WINDOW),
        "let high = %.6g" % (reference + WINDOW),
    ]

    # check that the window holds the trip point
    for end, expected in (("low", 0), ("high", 1)):
        lines += [
            "alter vdiff dc = $&%s" % end,
            "tran 0.1n 40n",
            "let decision = v(out)[length(v(out)) - 1] gt 0.5 * supply",
            "destroy all",
            "if decision ne %d" % expected,
            "  echo result unbracketed_%s 1" % case,
            "end",
        ]

    # halve the bracket a fixed number of times
    lines += [
        "let count = 0",
        "while count < %d" % BISECTIONS,
        "  let middle = 0.5 * (low + high)",
        "  alter vdiff dc = $&middle",
        "  tran 0.1n 40n",
        "  let decision = v(out)[length(v(out)) - 1] gt 0.5 * supply",
        "  destroy all",
        "  if decision eq 1",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let count = count + 1",
        "end",
        "let trip = 0.5 * (low + high)",
        "echo result trip_%s $&trip" % case,
    ]
    return lines


def comparator_deck(settings, levels):
    """Trip points of the comparator alone at the levels that the replica gives it

    The replica's source impedances are kept: its followers drive the inputs, and the
    reference comes from the middle of a four-segment divider of about 19 kOhm a segment.
    Each decision is a fresh run from the operating point, read 35 ns after the strobe, which
    is earlier than the logic samples it. Steps of 0.1 ns at most, because at 0.5 ns the
    latch resolved the wrong way 30 uV from its trip point.
    """
    lines = [
        "Comparator trip points in the two searches",
        ".include %s" % settings["header"],
        ".include %s" % settings["netlist"],
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vdd vdd vdd vdd 0 vbn vbp vbota vcmref_bias vcmsense ready lpf_bias",
        "Vcmin cmin 0 0",
        "Vcmref cmref 0 0",
        "Vdiff diff 0 0",
        "Vref ref 0 0",
        "Binp inp_source 0 v=v(cmin)+0.5*v(diff)",
        "Binn inn_source 0 v=v(cmin)-0.5*v(diff)",
        "Brefp refp_source 0 v=v(cmref)+0.5*v(ref)",
        "Brefn refn_source 0 v=v(cmref)-0.5*v(ref)",
    ] + REPLICA_SOURCES + [
        "Vstrobe strobe 0 PULSE(0 {vdd} 5n 0.3n 0.3n 62.5n 1)",
        "Xdut vdd 0 vdd strobe inp inn refp refn out vbn vbp lpf_comparator",
        ".control",
        "save v(out)",
        "* declare every vector in the constant plot, which outlives each run's own plot",
        "let supply = @vdd[dc]",
    ] + ["let %s = 0" % name for name in ("low", "high", "middle", "decision", "count", "trip")]
    for code in CODES:
        for polarity in ("positive", "negative"):
            suffix = "%s_%d" % (polarity, code)
            lines += bisection(suffix, levels["cm_in_" + suffix], levels["cm_ref_" + suffix],
                               levels["step_ref_" + suffix])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    settings = environment()

    # levels of the replica at the corner
    progress("replica levels at codes %s" % " and ".join(str(code) for code in CODES))
    levels = results(run(replica_deck(settings), "replica", settings["dir"]))
    for code in CODES:
        for polarity in ("positive", "negative"):
            suffix = "%s_%d" % (polarity, code)
            missing = [name for name in ("cm_in", "cm_ref", "step_ref") if name + "_" + suffix not in levels]
            if missing:
                raise SimulationError("replica run left no %s" % ", ".join(missing))
            progress("code %d, %s step: input common mode %.3f V, reference %.3f V, half step %.1f mV" % (
                code, polarity, levels["cm_in_" + suffix], levels["cm_ref_" + suffix],
                1e3 * levels["step_ref_" + suffix]))

    # trip points of both searches
    progress("bisecting the trip points")
    trips = results(run(comparator_deck(settings, levels), "comparator", settings["dir"]))
    unbracketed = [name[12:] for name in trips if name.startswith("unbracketed_")]
    if unbracketed:
        raise SimulationError("trip point outside %g mV of the reference: %s" % (
            1e3 * WINDOW, ", ".join(unbracketed)))

    # residual of each code end, positive offset lengthening the measured step
    residuals = []
    offsets = []
    for code in CODES:
        shift = {}
        for polarity in ("positive", "negative"):
            suffix = "%s_%d" % (polarity, code)
            if "trip_" + suffix not in trips:
                raise SimulationError("comparator run left no trip point for %s" % suffix)
            shift[polarity] = trips["trip_" + suffix] - levels["step_ref_" + suffix]
        residual = 0.5 * (shift["positive"] - shift["negative"])
        step = levels["step_ref_positive_%d" % code] - levels["step_ref_negative_%d" % code]
        progress("code %d: offset %.3f mV in the positive search, %.3f mV in the negative, "
                 "residual %.3f mV of a %.1f mV step" % (
                     code, 1e3 * shift["positive"], 1e3 * shift["negative"], 1e3 * residual, 1e3 * step))
        residuals.append((abs(residual), residual, residual / step))
        offsets.append(max(abs(shift["positive"]), abs(shift["negative"])))

    worst = max(residuals)
    figure("residual_mv", 1e3 * worst[0])
    figure("residual_signed_mv", 1e3 * worst[1])
    figure("residual_step_percent", 100 * abs(worst[2]))
    figure("offset_mv", 1e3 * max(offsets))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError) as error:
        print("comparator: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
