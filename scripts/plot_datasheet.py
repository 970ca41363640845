#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""
import argparse
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lpf import measure  # noqa: E402
from lpf.benches.calibrated import NOISE_GROUPS, device_totals, integrator_blocks, placed  # noqa: E402
from lpf.spice import read_ascii_raw, read_table  # noqa: E402

CORNERS = [("tt", "typical, 1.8 V, 27 C"), ("ss_cold", "ss, 1.62 V, -40 C, high R and C"),
           ("ff_hot", "ff, 1.98 V, 85 C, low R and C")]
NOISE_RUN = "ff_hot_temp_85"
LARGEST = 4
DPI = 100
SIZE = (6.4, 3.6)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit("no run folder %s: run `make signoff` first" % path)
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > 200e3:
        raise SystemExit("%s is %d kB, over 200 kB" % (path, size // 1000))
    progress("wrote %s (%d kB)" % (path, size // 1000))


# Magnitude response after calibration

def response(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS:
        table = read_table(folder(run, "tune", corner) / "tune.txt", ["hertz", "gain"])
        fc = measure.corner_3db(table["hertz"], table["gain"])
        axes.semilogx(table["hertz"], table["gain"], label="%s: %.0f kHz" % (label, fc / 1e3))
    axes.axvline(600e3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(10e3, 10e6)
    axes.set_ylim(-70, 15)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "response.png")


# Input noise density and its largest contributors

def noise(run, out):
    path = folder(run, "noise", NOISE_RUN)
    vectors = read_ascii_raw(path / "noise_contributors.raw")
    hertz = vectors["frequency"]
    blocks = integrator_blocks(path / "cells.spice")
    referral = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
    power = {name: np.zeros_like(hertz) for name, _ in NOISE_GROUPS}
    for name in device_totals(vectors):
        for group, pattern in NOISE_GROUPS:
            if re.search(pattern, placed(name, blocks)):
                power[group] += (vectors[name] * referral) ** 2
                break
    at = int(np.argmin(np.abs(np.log(hertz / 100e3))))
    largest = sorted(power, key=lambda group: -power[group][at])[:LARGEST]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(hertz, vectors["inoise_spectrum"] * 1e9, color="black", label="total")
    for group in largest:
        axes.loglog(hertz, np.sqrt(power[group]) * 1e9, label=group.replace("_", " "))
    axes.axhline(80, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.set_title("ff, 1.98 V, 85 C, calibrated", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "noise.png")


# Calibration transient

def calibration(run, out):
    path = folder(run, "tune", "tt")
    bits = ["v(code%d)" % index for index in range(6, -1, -1)]
    table = read_table(path / "calibration.txt", ["time", "v(cal_done)"] + bits)
    time = table["time"]
    vdd = 1.8
    code = sum((table[bit] > 0.5 * vdd).astype(int) << (6 - index) for index, bit in enumerate(bits))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.step(time * 1e6, code, where="post")
    top.set_ylabel("code")
    top.set_ylim(0, 128)
    top.grid(True, linewidth=0.3)
    bottom.plot(time * 1e6, table["v(cal_done)"])
    bottom.set_ylabel("cal_done (V)")
    bottom.set_xlabel("Time (us), en rising at 1 us")
    bottom.grid(True, linewidth=0.3)
    top.set_title("typical, 1.8 V, 27 C", fontsize=9)
    save(figure, out / "calibration.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/lpf", help="folder of a signoff run of signoff/lpf.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = ROOT / args.run, ROOT / args.out
    response(run, out)
    noise(run, out)
    calibration(run, out)


if __name__ == "__main__":
    main()
