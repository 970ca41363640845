"""Figures of the whole-filter transient"""
import json
import os
import pathlib
import sys

from lpf import measure
from lpf.benches.common import SEARCH_FIGURES, search_results
from lpf.spice import figure, read_table

WINDOW_START = 68e-6
DONE_BY = 63e-6
TONES = (100e3, 600e3)
BLOCKS = ("bias", "input", "biquad_a", "biquad_b", "replica")


def logic_power(root):
    """Logic power after cal_done, in W, from the routed logic's record of the stock flow

    The co-simulated logic draws no supply current, so its part comes from the power that
    scripts/flow.py reports for the routed logic with its clock gated, recorded in
    lpf/logic_power.json by `make flow-record`.
    """
    path = root / "lpf" / "logic_power.json"
    try:
        value = float(json.loads(path.read_text())["logic_power_uw"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError("no logic power in %s: %s" % (path, error)) from error
    if not 0 < value < 1e3:
        raise measure.MeasureError("the logic power record holds %g uW" % value)
    return value * 1e-6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = ["v(code%d)" % index for index in range(6, -1, -1)]
    columns = ["time", "v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)", "v(cal_done)", "supply"] + bits + \
        ["supply_" + block for block in BLOCKS]
    table = read_table(folder / "main.txt", columns)
    time = table["time"]

    # calibration must be over before the window
    done_at = measure.first_crossing(time, table["v(cal_done)"], 0.5 * vdd)
    if done_at > DONE_BY:
        raise measure.MeasureError("cal_done rose at %.1f us, after %.1f us" % (done_at * 1e6, DONE_BY * 1e6))
    code = measure.code_at(time, [table[bit] for bit in bits], WINDOW_START, vdd)

    output = table["v(outp)"] - table["v(outn)"]
    source = table["v(sourcep)"] - table["v(sourcen)"]
    corner, gain_db, _ = measure.corner_from_tones(time, output, source, TONES, WINDOW_START, 1)

    # mean supply power over 10 us after calibration, in total and by block
    window = (time >= WINDOW_START) & (time <= WINDOW_START + 10e-6)

    def mean_power(current):
        current = current[window]
        span = time[window]
        return vdd * float(sum(current[1:] * (span[1:] - span[:-1]))) / (span[-1] - span[0])

    power = mean_power(table["supply"])
    parts = {block: mean_power(table["supply_" + block]) for block in BLOCKS}
    print("main: %.3g mW of the supply is outside the sensed blocks" % ((power - sum(parts.values())) * 1e3),
          file=sys.stderr)

    # searches and cycle count, as the co-simulated logic printed them into the run's log
    calibration = search_results((folder / "run.log").read_text())

    figure("code", code)
    for name in SEARCH_FIGURES:
        figure(name, calibration[name])
    figure("cal_done_us", done_at * 1e6)
    figure("fc_khz", corner / 1e3)
    figure("gain_db", gain_db)
    for block, value in parts.items():
        figure("power_%s_mw" % block, value * 1e3)
    logic = logic_power(pathlib.Path(__file__).resolve().parents[2])
    figure("power_logic_mw", logic * 1e3)
    figure("power_analog_mw", power * 1e3)
    figure("power_mw", (power + logic) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print("main: %s" % error, file=sys.stderr)
        sys.exit(1)
