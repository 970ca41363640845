"""Worst follower figures over the lowest and the highest code"""
import os
import pathlib
import sys

import numpy as np

from lpf import measure
from lpf.spice import figure, read_table

COLUMNS = ["codes", "gain", "rout_100k", "rout_1meg", "headroom", "shunt", "sink", "supply"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "follower.txt", COLUMNS)
    if not np.array_equal(table["codes"], [0, 127]):
        raise measure.MeasureError("the runs are not at codes 0 and 127")
    for name in COLUMNS[1:]:
        if not np.all(np.isfinite(table[name])):
            raise measure.MeasureError("%s holds a value that is not finite" % name)
    for name in ("gain", "rout_100k", "rout_1meg", "sink", "supply"):
        if not np.all(table[name] > 0):
            raise measure.MeasureError("%s holds a value that is not positive" % name)

    # log each code
    for index, code in enumerate(table["codes"]):
        print("code %3d: gain %.4f, rout %.1f Ohm at 100 kHz and %.1f at 1 MHz, sink margin %.0f mV, "
              "shunt %.1f uA at the negative peak, sink %.1f uA, supply %.1f uA a follower"
              % (code, table["gain"][index], table["rout_100k"][index], table["rout_1meg"][index],
                 1e3 * table["headroom"][index], 1e6 * table["shunt"][index], 1e6 * table["sink"][index],
                 1e6 * table["supply"][index]),
              file=sys.stderr)

    figure("gain", table["gain"].min())
    figure("rout_100k_ohm", table["rout_100k"].max())
    figure("rout_ohm", table["rout_1meg"].max())
    figure("sink_margin_v", table["headroom"].min())
    figure("shunt_min_ua", 1e6 * table["shunt"].min())
    figure("sink_ua", 1e6 * table["sink"].mean())
    figure("supply_ua", 1e6 * table["supply"].max())


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print("follower: %s" % error, file=sys.stderr)
        sys.exit(1)
