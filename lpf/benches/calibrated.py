"""Benches on lpf_core at the code that calibration found"""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from lpf import measure
from lpf.benches.common import calibrate, code_sources, core_instance, preamble
from lpf.spice import SimulationError, environment, figure, read_table, run

DIFFERENTIAL_INPUT = """
Vinp sp cm dc 0 ac 0.5
Vinn cm sn dc 0 ac 0.5
Rsp sp inp 1k
Rsn sn inn 1k
"""


def input_common_mode():
    return float(os.environ.get("SIGNOFF_VCM", "1.0"))


def tune(settings, code):
    deck = preamble(settings, "Response of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode()) + DIFFERENTIAL_INPUT + """
.control
ac dec 100 10k 10meg
let gain = db(v(outp)-v(outn))
let hertz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata tune.txt hertz gain
.endc
.end
"""
    run(deck, "tune", settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / "tune.txt", ["hertz", "gain"])
    frequency, gain = table["hertz"], table["gain"]
    corner = measure.corner_3db(frequency, gain)
    reject = gain[0] - float(np.interp(math.log(2e6), np.log(frequency), gain))
    figure("fc_khz", corner / 1e3)
    figure("gain_db", gain[0])
    figure("reject_2mhz_db", reject)


def noise(settings, code):
    deck = preamble(settings, "Noise of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode()) + """
Vinp sp cm dc 0 ac 1
Rsp sp inp 1k
Rsn cm inn 1k
.control
noise v(outp,outn) Vinp dec 10 10k 1meg
setplot noise1
let hertz = real(frequency)
let input = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt hertz input
setplot noise2
print all
.endc
.end
"""
    run(deck, "noise", settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / "noise.txt", ["hertz", "input"])
    value = float(np.interp(math.log(100e3), np.log(table["hertz"]), table["input"]))
    figure("vn_100khz_nv", value * 1e9)


def thd(settings, code):
    # 126 mVpp differential input gives 400 mVpp at the output with 10 dB of gain
    amplitude = 0.2 / 10 ** (10 / 20) / 2
    deck = preamble(settings, "Distortion of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode()) + f"""
Vinp sp cm SIN(0 {amplitude:.6f} 100k)
Vinn sn cm SIN(0 {-amplitude:.6f} 100k)
Rsp sp inp 1k
Rsn sn inn 1k
.control
save v(outp) v(outn)
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn)
.endc
.end
"""
    run(deck, "thd", settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / "thd.txt", ["time", "v(outp)", "v(outn)"])
    value, fundamental = measure.thd(table["time"], table["v(outp)"] - table["v(outn)"], 100e3, 20e-6, 2)
    figure("thd_dbc", value)
    figure("output_vpp", 2 * fundamental)


def psrr(settings, code):
    deck = preamble(settings, "Supply rejection of the core at the calibrated code") + code_sources(code) + \
        core_instance(input_common_mode(), source_ac="ac 1") + """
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
wrdata psrr.txt hertz rejection
.endc
.end
"""
    run(deck, "psrr", settings["dir"])
    table = read_table(pathlib.Path(settings["dir"]) / "psrr.txt", ["hertz", "rejection"])
    figure("psrr_1mhz_db", float(table["rejection"][0]))


BENCHES = {"tune": tune, "noise": noise, "thd": thd, "psrr": psrr}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--code", type=int, help="skip calibration and use this code")
    args = parser.parse_args()
    settings = environment()
    code = args.code if args.code is not None else calibrate(settings)
    print("calibrated code %d" % code, file=sys.stderr, flush=True)
    figure("code", code)
    BENCHES[args.bench](settings, code)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print("%s" % error, file=sys.stderr)
        sys.exit(1)
