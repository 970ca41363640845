#!/usr/bin/env python3
"""Model records: calibration error with mismatch, corner over supply and temperature"""
import argparse
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lpf import model  # noqa: E402
from lpf.benches.model import read_elements  # noqa: E402

CONFIG = "records/lpf_records.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 16
DRAWS = 1000
SEED = 20261224
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
LOW_HZ, HIGH_HZ = 570e3, 630e3

# local matching of the kit's passives, per unit of this design
# res_high_po: 2.06 %um over the square root of its area, 1.41 by 34.28 um
# cap_mim_m3_1: 2.8 %um over the square root of its area, 19.85 um a side
RESISTOR_UNIT_SIGMA = 0.0206 / math.sqrt(1.41 * 34.28)
CAPACITOR_UNIT_SIGMA = 0.028 / 19.85


def progress(text):
    print(text, file=sys.stderr, flush=True)


def simulate(out, arguments, reuse):
    """One signoff sim of the model's block simulations, or the exit status of the last one"""
    command = ["signoff", "sim", CONFIG, "model_blocks", "--out", str(out)] + arguments
    status = ROOT / out / "records.status"
    if reuse:
        if not status.exists():
            raise SystemExit("no earlier run in %s to reuse" % out)
        progress("reusing the runs of %s" % " ".join(command))
        return " ".join(command), int(status.read_text())
    progress("running %s" % " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "records.log").write_text(result.stdout + result.stderr)
    status.write_text("%d\n" % result.returncode)
    return " ".join(command), result.returncode


def runs(out):
    """Blocks of every run under out, keyed by corner, temperature, supply and sample"""
    found = {}
    for path in sorted((ROOT / out / "spec" / "model_blocks").glob("*/model_blocks.json")):
        match = None
        for corner in CORNERS:
            if path.parent.name == corner or path.parent.name.startswith(corner + "_"):
                rest = path.parent.name[len(corner):]
                match = re.fullmatch(r"(_temp_(?P<temp>[-\d.]+))?(_vdd_(?P<vdd>[\d.]+))?(_sample_(?P<sample>\d+))?",
                                     rest)
                break
        if match is None:
            raise SystemExit("unread run folder %s" % path.parent)
        data = json.loads(path.read_text())
        key = (corner, match.group("temp"), match.group("vdd"), int(match.group("sample") or 0))
        found[key] = model.Blocks(**data).check()
    return found


def filter_sigma(elements):
    """Relative spread of the filter's own time constants from its passives' local matching

    Each pole frequency follows a product of conductances and capacitances of many units, so
    its spread is that of the mean over the units; this estimate takes all of the filter's units.
    """
    resistor_units = sum(len(segments) for name, segments in elements.resistors.items()
                         if not name.startswith("replica."))
    capacitor_units = sum(units for name, units in elements.capacitors.items() if not name.startswith("replica."))
    # both sides of the circuit count
    return math.sqrt(RESISTOR_UNIT_SIGMA ** 2 / (2 * resistor_units) + CAPACITOR_UNIT_SIGMA ** 2 / (2 * capacitor_units))


def search_offsets(nominal, samples, elements):
    """Each sample's shift of both searches' crossings from the nominal, at the nominal code"""
    code = model.calibrate(nominal, elements).code

    def early(blocks):
        calibration = model.calibrate(blocks, elements)
        return [calibration.fits[name][0] + calibration.fits[name][1] * model.replica_tau(blocks, elements, code)
                for name in ("positive", "negative")]
    reference = np.array(early(nominal))
    return np.array([np.array(early(blocks)) - reference for blocks in samples])


def mismatch_record(out, elements, rows):
    found = runs(out)
    generator = np.random.default_rng(SEED)
    spread = filter_sigma(elements)
    for corner in CORNERS:
        nominal = found.get((corner, None, None, 0))
        samples = [blocks for key, blocks in found.items() if key[0] == corner and key[3] > 0]
        if nominal is None or len(samples) < SAMPLES:
            raise SystemExit("%s: the nominal run or some of the %d samples are missing" % (corner, SAMPLES))

        # offsets of the two searches, drawn with the covariance of the samples
        shifts = search_offsets(nominal, samples, elements)
        covariance = np.cov(shifts.T)
        draws = generator.multivariate_normal(np.zeros(2), covariance, size=DRAWS)
        factors = 1 + spread * generator.standard_normal(DRAWS)
        corners_by_code = {}
        codes = []
        frequencies = []
        for (positive, negative), factor in zip(draws, factors):
            calibration = model.calibrate(nominal, elements, positive, negative)
            code = calibration.code
            if code not in corners_by_code:
                corners_by_code[code] = model.corner(nominal, elements, code)[0]
            codes.append(code)
            frequencies.append(corners_by_code[code] * factor)
        frequencies = np.array(frequencies)
        mean, sigma = frequencies.mean(), frequencies.std(ddof=1)
        outside = int(np.sum((frequencies < LOW_HZ) | (frequencies > HIGH_HZ)))
        rows.append((corner, model.calibrate(nominal, elements).code, min(codes), max(codes),
                     1e9 * math.sqrt(covariance[0, 0]), 1e9 * math.sqrt(covariance[1, 1]),
                     mean / 1e3, frequencies.min() / 1e3, frequencies.max() / 1e3,
                     (mean - 3 * sigma) / 1e3, (mean + 3 * sigma) / 1e3, outside))
        progress("%s: corner %.1f kHz mean, %.1f to %.1f worst, 3 sigma %.1f to %.1f, %d of %d outside" % (
            corner, mean / 1e3, frequencies.min() / 1e3, frequencies.max() / 1e3, (mean - 3 * sigma) / 1e3,
            (mean + 3 * sigma) / 1e3, outside, DRAWS))


def range_record(out, elements, rows):
    found = runs(out)
    for (corner, temp, vdd, sample), blocks in sorted(found.items(), key=lambda item: (
            item[0][0], float(item[0][1] or 0), float(item[0][2] or 0))):
        if sample:
            continue
        calibration = model.calibrate(blocks, elements)
        fc, gain_db = model.corner(blocks, elements, calibration.code)
        rows.append((corner, vdd, temp, calibration.positive, calibration.negative, calibration.code,
                     fc / 1e3, gain_db))
        progress("%s, %s V, %s C: code %d, corner %.1f kHz" % (corner, vdd, temp, calibration.code, fc / 1e3))
    expected = len(CORNERS) * len(SUPPLIES) * len(TEMPERATURES)
    if len(rows) != expected:
        raise SystemExit("the range record holds %d runs, not %d" % (len(rows), expected))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="doc/model_records.md")
    parser.add_argument("--cores", default="8")
    parser.add_argument("--reuse", action="store_true", help="read the runs of the last record again")
    args = parser.parse_args()
    elements = read_elements(ROOT)
    failures = []

    progress("mismatch: %d samples at each corner" % SAMPLES)
    mismatch_command, status = simulate("build/records/mismatch", [
        "--corner", ",".join(CORNERS), "--samples", str(SAMPLES), "-j", args.cores], args.reuse)
    if status != 0:
        failures.append("mismatch runs: signoff sim exited %d (build/records/mismatch/records.log)" % status)
    mismatch = []
    mismatch_record("build/records/mismatch", elements, mismatch)

    progress("supply and temperature range")
    range_command, status = simulate("build/records/range", [
        "--corner", ",".join(CORNERS), "--samples", "0", "-j", args.cores,
        "--at", "vdd=" + ",".join("%g" % value for value in SUPPLIES),
        "--at", "temp=" + ",".join("%g" % value for value in TEMPERATURES)], args.reuse)
    if status != 0:
        failures.append("range runs: signoff sim exited %d (build/records/range/records.log)" % status)
    spread = []
    range_record("build/records/range", elements, spread)

    # write the record
    lines = [
        "# Model records",
        "",
        "Generated by `make model-records` (scripts/model_records.py) on %s; do not edit." % datetime.date.today(),
        "Every figure here comes from the model, fed by the block simulations of the extracted integrator",
        "and the schematic of the other blocks.",
        "",
        "## Calibrated corner with mismatch",
        "",
        "The offsets of both searches are drawn %d times at each corner, with the covariance of %d" % (DRAWS, SAMPLES),
        "mismatch samples of the replica and comparator runs, and the filter's own passives add a spread of",
        "%.3f %% from the kit's matching of its units. The mean of the two searches runs in every draw." % (
            100 * filter_sigma(elements)),
        "",
        "Command: `%s`" % mismatch_command,
        "",
        "| Corner | Nominal code | Codes drawn | Sigma positive (ns) | Sigma negative (ns) | Mean (kHz) |"
        " Worst low | Worst high | -3 sigma | +3 sigma | Outside 570 to 630 |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| %s | %d | %d to %d | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %d of %d |" % (row + (DRAWS,))
              for row in mismatch]
    lines += [
        "",
        "## Calibrated corner over supply and temperature",
        "",
        "Command: `%s`" % range_command,
        "",
        "| Corner | Supply (V) | Temperature (C) | Positive search | Negative search | Code | Corner (kHz) | Gain (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| %s | %s | %s | %d | %d | %d | %.1f | %.2f |" % row for row in spread]
    misses = [row for row in spread if not LOW_HZ / 1e3 <= row[6] <= HIGH_HZ / 1e3]
    lines += ["", "## Failures", ""]
    lines += ["- %s" % failure for failure in failures]
    lines += ["- %s at %s V, %s C: corner %.1f kHz, outside 570 to 630 kHz" % (row[0], row[1], row[2], row[6])
              for row in misses]
    lines += ["- %s: %d of %d draws outside 570 to 630 kHz" % (row[0], row[-1], DRAWS) for row in mismatch if row[-1]]
    if not failures and not misses and not any(row[-1] for row in mismatch):
        lines.append("None.")
    (ROOT / args.record).write_text("\n".join(lines) + "\n")
    progress("wrote %s" % args.record)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
