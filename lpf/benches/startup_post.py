"""Start-up time of every amplifier's output common mode"""
import os
import pathlib
import sys

from lpf import measure
from lpf.spice import figure, read_table

AMPLIFIERS = [("xbiquad_a", "b"), ("xbiquad_a", "d"), ("xbiquad_b", "b"), ("xbiquad_b", "d"),
              ("xreplica", "b")]
# dead start from 0 s, enable toggle from 35 us; each window ends 5 us before the next event
EVENTS = [(0.0, 30e-6), (35e-6, 65e-6)]
LOW, HIGH = 0.85, 1.15


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = ["time", "v(en)"]
    for block, net in AMPLIFIERS:
        for side in "pn":
            columns.append("v(xdut.xcore.%s.%s%s)" % (block, net, side))
    table = read_table(folder / "startup.txt", columns)
    time = table["time"]
    modes = []
    for block, net in AMPLIFIERS:
        positive = table["v(xdut.xcore.%s.%sp)" % (block, net)]
        negative = table["v(xdut.xcore.%s.%sn)" % (block, net)]
        modes.append((positive + negative) / 2)

    times = {}
    for index, (start, stop) in enumerate(EVENTS):
        window = time <= stop
        times["event%d" % index] = measure.settled_time(
            time[window], [mode[window] for mode in modes], LOW, HIGH, start)
    name, value = measure.worst(times, lowest=False)
    figure("dead_start_us", times["event0"] * 1e6)
    figure("toggle_us", times["event1"] * 1e6)
    figure("ready_us", value * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print("startup: %s" % error, file=sys.stderr)
        sys.exit(1)
