"""Figures of the whole-filter transient"""
import os
import pathlib
import sys

from lpf import measure
from lpf.spice import figure, read_table

WINDOW_START = 68e-6
DONE_BY = 63e-6
TONES = (100e3, 600e3)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = ["v(code%d)" % index for index in range(6, -1, -1)]
    columns = ["time", "v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)", "v(cal_done)", "supply"] + bits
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

    window = (time >= WINDOW_START) & (time <= WINDOW_START + 10e-6)
    current = table["supply"][window]
    power = vdd * float(sum(current[1:] * (time[window][1:] - time[window][:-1]))) / (
        time[window][-1] - time[window][0])

    figure("code", code)
    figure("cal_done_us", done_at * 1e6)
    figure("fc_khz", corner / 1e3)
    figure("gain_db", gain_db)
    figure("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print("main: %s" % error, file=sys.stderr)
        sys.exit(1)
