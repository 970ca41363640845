"""Benches on lpf_core at the code that calibration found"""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from lpf import measure
from lpf.benches.common import calibrate, code_sources, core_instance, preamble, report_calibration
from lpf.spice import SimulationError, environment, figure, read_ascii_raw, read_table, run

DIFFERENTIAL_INPUT = """
Vinp sp cm dc 0 ac 0.5
Vinn cm sn dc 0 ac 0.5
Rsp sp inp 1k
Rsn sn inn 1k
"""


# the input common mode at either end of its port range, measured after the same calibration,
# which no input level reaches
PORT_RANGE = (0.9, 1.1)


def input_common_mode():
    return float(os.environ.get("SIGNOFF_VCM", "1.0"))


def suffix(vcm):
    return "" if vcm is None else "_%s" % ("%g" % vcm).replace(".", "v")


def response(settings, code, vcm, name):
    """Differential gain of the core in dB from 10 kHz to 10 MHz"""
    deck = preamble(settings, "Response of the core at the calibrated code") + code_sources(code) + \
        core_instance(vcm) + DIFFERENTIAL_INPUT + """
.control
ac dec 100 10k 10meg
let gain = db(v(outp)-v(outn))
let hertz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata %s.txt hertz gain
.endc
.end
""" % name
    run(deck, name, settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / (name + ".txt"), ["hertz", "gain"])
    return table["hertz"], table["gain"]


def tune(settings, code, vcm=None):
    frequency, gain = response(settings, code, input_common_mode() if vcm is None else vcm, "tune" + suffix(vcm))
    if vcm is not None:
        return gain[0]
    corner = measure.corner_3db(frequency, gain)
    reject = gain[0] - float(np.interp(math.log(2e6), np.log(frequency), gain))
    figure("fc_khz", corner / 1e3)
    figure("gain_db", gain[0])
    figure("reject_2mhz_db", reject)
    gains = [tune(settings, code, level) for level in PORT_RANGE]
    figure("gain_input_cm_low_db", min(gains))
    figure("gain_input_cm_high_db", max(gains))


# contributors grouped as in the noise budget, first match wins
NOISE_GROUPS = [
    ("ota_a1", r"\.xbiquad_a\.xfirst\.xota\."),
    ("ota_a2", r"\.xbiquad_a\.xsecond\.xota\."),
    ("ota_b", r"\.xbiquad_b\.x(first|second)\.xota\."),
    ("r1_r2_a", r"\.xbiquad_a\.(xr[12][pn]_|xfirst\.xbuffer\.xatt)"),
    ("rin_a", r"(\.xbiquad_a\.xrin[pn]_|\.xinput\.xatt)"),
    ("r3_a", r"\.xbiquad_a\.(xr3[pn]_|xsecond\.xbuffer\.xatt)"),
    ("resistors_b", r"\.xbiquad_b\.(xr|x(first|second)\.xbuffer\.xatt)"),
    ("followers", r"\.xfollow[pn]\."),
    ("source", r"^onoise_rs[pn]$"),
    ("other", r""),
]


# a drawn integrator's extraction is flat: its devices are placed in their blocks by the
# nets that they touch, an inner net (x1/n extracted as x1_n) or a port that one block owns
BLOCK_NETS = [
    ("xota", ("xota_",), ("inp", "inn", "cmsense", "vcmsense", "vbota")),
    ("xbuffer.xfollowp", ("xbuffer_xfollowp_",), ("drainp", "gatep")),
    ("xbuffer.xfollown", ("xbuffer_xfollown_",), ("drainn", "gaten")),
    ("xbuffer.xattp", ("xbuffer_xattp_",), ()),
    ("xbuffer.xattn", ("xbuffer_xattn_",), ()),
]


def integrator_blocks(netlist):
    """Block of each device of an extracted lpf_integrator, by instance name; empty for the
    schematic, whose instance names already carry their blocks"""
    text = pathlib.Path(netlist).read_text().lower()
    match = re.search(r"^\.subckt lpf_integrator .*?^\.ends", text, re.M | re.S)
    if not match or "\nxota " in match.group(0):
        return {}
    blocks = {}
    for line in match.group(0).replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0][0] != "x":
            continue
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        # the ladders' series strings lose their inner names in the match
        blocks[fields[0]] = "xbuffer.xatt" if "res_high_po" in fields[-2] + fields[-1] else "other"
        for block, prefixes, ports in BLOCK_NETS:
            if any(net.startswith(prefixes) or net in ports for net in nets):
                blocks[fields[0]] = block
                break
    return blocks


def placed(name, blocks):
    """A noise vector's name with an extracted device's block put in, as in the schematic"""
    if not blocks:
        return name
    return re.sub(r"\.(x(?:first|second|integrator))\.(x[a-z]*\d+)([._])",
                  lambda m: ".%s.%s.%s%s" % (m.group(1), blocks.get(m.group(2), "other"), m.group(2), m.group(3)),
                  name)


def device_totals(vectors):
    """Names of each device's own noise vector, leaving out its per-source parts"""
    names = {name for name in vectors if name.startswith("onoise")} - {"onoise_spectrum", "onoise_total"}
    totals = []
    for name in sorted(names):
        # a part carries its device's name and one more suffix (.id, .1overf, _thermal)
        parents = [name[:name.rfind(mark)] for mark in "._" if name.rfind(mark) > 0]
        if not any(parent in names for parent in parents):
            totals.append(name)
    return totals


def noise_shares(vectors, frequency, blocks=None):
    """Input-referred share of each contributor group at one frequency, in V/rtHz"""
    hertz = vectors.get("frequency")
    if hertz is None or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise measure.MeasureError("the noise plot lacks frequency or the total spectra")
    index = int(np.argmin(np.abs(np.log(hertz / frequency))))
    if abs(math.log(hertz[index] / frequency)) > 1e-6:
        raise measure.MeasureError("the noise sweep has no point at %g Hz" % frequency)
    referral = vectors["inoise_spectrum"][index] / vectors["onoise_spectrum"][index]
    power = {name: 0.0 for name, _ in NOISE_GROUPS}
    total = 0.0
    for name in device_totals(vectors):
        share = (vectors[name][index] * referral) ** 2
        total += share
        for group, pattern in NOISE_GROUPS:
            if re.search(pattern, placed(name, blocks or {})):
                power[group] += share
                break
    if total <= 0:
        raise measure.MeasureError("the noise plot holds no device contributions")
    summed = math.sqrt(total)
    quoted = vectors["inoise_spectrum"][index]
    if abs(summed - quoted) > 0.02 * quoted:
        raise measure.MeasureError("the contributions sum to %.3g, the total is %.3g" % (summed, quoted))
    return {name: math.sqrt(value) for name, value in power.items()}, quoted


def noise(settings, code):
    deck = preamble(settings, "Noise of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode()) + """
Vinp sp cm dc 0 ac 1
Rsp sp inp 1k
Rsn cm inn 1k
.control
noise v(outp,outn) Vinp dec 10 10k 1meg 1
setplot noise1
set filetype=ascii
write noise_contributors.raw all
.endc
.end
"""
    run(deck, "noise", settings["dir"])
    vectors = read_ascii_raw(pathlib.Path(settings["dir"]) / "noise_contributors.raw")
    shares, total = noise_shares(vectors, 100e3, integrator_blocks(settings["netlist"]))
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        print("noise share %-12s %7.2f nV/rtHz" % (name, value * 1e9), file=sys.stderr, flush=True)
    for name, value in shares.items():
        figure("share_%s_nv" % name, value * 1e9)
    figure("vn_100khz_nv", total * 1e9)


def thd(settings, code, vcm=None):
    name = "thd" + suffix(vcm)
    # 126 mVpp differential input gives 400 mVpp at the output with 10 dB of gain
    amplitude = 0.2 / 10 ** (10 / 20) / 2
    deck = preamble(settings, "Distortion of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode() if vcm is None else vcm) + f"""
Vinp sp cm SIN(0 {amplitude:.6f} 100k)
Vinn sn cm SIN(0 {-amplitude:.6f} 100k)
Rsp sp inp 1k
Rsn sn inn 1k
.options klu
.control
save v(outp) v(outn)
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata %s.txt v(outp) v(outn)
.endc
.end
""" % name
    run(deck, name, settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / (name + ".txt"), ["time", "v(outp)", "v(outn)"])
    value, fundamental = measure.thd(table["time"], table["v(outp)"] - table["v(outn)"], 100e3, 20e-6, 2)
    if vcm is not None:
        return value
    figure("thd_dbc", value)
    figure("output_vpp", 2 * fundamental)
    figure("thd_input_cm_dbc", max(thd(settings, code, level) for level in PORT_RANGE))


def psrr(settings, code, vcm=None):
    name = "psrr" + suffix(vcm)
    deck = preamble(settings, "Supply rejection of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode() if vcm is None else vcm, source_ac="ac 1") + """
Rsp cm inp 1k
Rsn cm inn 1k
.control
ac lin 1 1meg 1meg
let ripple = mag(v(outp)-v(outn))
echo "psrr_ripple = $&ripple"
let rejection = -db(v(outp)-v(outn))
print rejection
let hertz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata %s.txt hertz rejection
.endc
.end
""" % name
    run(deck, name, settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / (name + ".txt"), ["hertz", "rejection"])
    if vcm is not None:
        return float(table["rejection"][0])
    figure("psrr_1mhz_db", float(table["rejection"][0]))
    figure("psrr_input_cm_db", min(psrr(settings, code, level) for level in PORT_RANGE))


BENCHES = {"tune": tune, "noise": noise, "thd": thd, "psrr": psrr}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--code", type=int, help="skip calibration and use this code")
    args = parser.parse_args()
    settings = environment()
    if args.code is None:
        calibration = calibrate(settings)
        report_calibration(calibration)
        code = calibration["code"]
    else:
        code = args.code
        figure("code", code)
    BENCHES[args.bench](settings, code)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print("%s" % error, file=sys.stderr)
        sys.exit(1)
