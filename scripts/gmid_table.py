#!/usr/bin/env python3
"""gm/Id tables of the kit's devices"""
import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"
DEVICES = {
    "nfet_01v8": "n", "nfet_01v8_lvt": "n",
    "pfet_01v8": "p", "pfet_01v8_lvt": "p",
}


def header(corner, temp):
    # inline the corner section instead of .lib, which is much slower to read
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 mismatch_factor=1 corner_factor=1 process_mc_factor=1"]
    for name in ["parameters_fet_%s" % corner, "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet"]:
        lines.append(".include %s/continuous/%s.spice" % (COMBINED, name))
    lines.append(".include %s/corners/%s.spice" % (COMBINED, corner))
    lines.append(".temp %g" % temp)
    return "\n".join(lines)


def sweep(device, length, width, vds, vsb, corner, temp):
    polarity = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    deck = f"""gm/Id sweep
{header(corner, temp)}
Vd d 0 {sign * vds}
Vg g 0 0
Vs s 0 0
Vb b 0 {-sign * vsb}
X1 d g s b sky130_fd_pr__{device} w={width} l={length} ad={width * 0.29} as={width * 0.29} pd={2 * width + 0.58} ps={2 * width + 0.58}
.control
set wr_singlescale
set wr_vecnames
save all @m.x1.msky130_fd_pr__{device}[gm] @m.x1.msky130_fd_pr__{device}[gds] @m.x1.msky130_fd_pr__{device}[cgg]
dc Vg 0 {sign * 1.8} {sign * 0.01}
let id = abs(i(Vd))
let gm = abs(@m.x1.msky130_fd_pr__{device}[gm])
let gds = abs(@m.x1.msky130_fd_pr__{device}[gds])
let cgg = abs(@m.x1.msky130_fd_pr__{device}[cgg])
let vgs = abs(v(g))
wrdata {{out}} vgs id gm gds cgg
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        out = pathlib.Path(work) / "sweep.txt"
        deck_path = pathlib.Path(work) / "sweep.sp"
        deck_path.write_text(deck.replace("{out}", str(out)))
        result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=work)
        if result.returncode != 0 or not out.exists():
            sys.exit("ngspice failed for %s L=%g:\n%s" % (device, length, result.stdout[-2000:]))
        data = np.loadtxt(out, skiprows=1)
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--length", type=float, action="append", help="um")
    parser.add_argument("--width", type=float, default=10.0, help="um")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--gmid", type=float, action="append", help="rows to print")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    devices = args.device or sorted(DEVICES)
    lengths = args.length or [0.15, 0.5, 1.0, 2.0, 4.0]
    targets = args.gmid or [8, 12, 16, 20, 24]
    outdir = pathlib.Path(args.out)
    outdir.mkdir(parents=True, exist_ok=True)

    for device in devices:
        for length in lengths:
            if device.endswith("lvt") and length < 0.35:
                continue
            print("sweeping %s L=%g um" % (device, length), file=sys.stderr)
            vgs, drain, gm, gds, cgg = sweep(device, length, args.width, args.vds, args.vsb,
                                             args.corner, args.temp).T[1:6]
            name = "%s_L%g_%s_%gC" % (device, length, args.corner, args.temp)
            np.savetxt(outdir / (name + ".txt"), np.column_stack([vgs, drain, gm, gds, cgg]),
                       header="vgs id gm gds cgg (W=%g um, Vds=%g V)" % (args.width, args.vds))

            # interpolate the design rows on the falling part of gm/Id
            ratio = gm / np.maximum(drain, 1e-15)
            keep = (drain > 1e-9) & (vgs > 0.1)
            peak = np.argmax(np.where(keep, ratio, 0))
            keep &= np.arange(len(vgs)) >= peak
            print("%-14s L=%-4g  gm/Id  Vgs[V]  Id/W[uA/um]  gm/gds  fT[MHz]" % (device, length))
            for target in targets:
                index = np.where(keep & (ratio <= target))[0]
                if len(index) == 0:
                    continue
                i = index[0]
                print("%30g  %6.3f  %10.3f  %6.1f  %8.0f" % (
                    target, vgs[i], drain[i] / args.width * 1e6, gm[i] / gds[i],
                    gm[i] / (2 * np.pi * cgg[i]) / 1e6))


if __name__ == "__main__":
    main()
