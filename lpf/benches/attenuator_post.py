"""Steps of the attenuated gain over every code"""
import os
import pathlib
import sys

import numpy as np

from lpf import measure
from lpf.spice import figure, read_table

CODES = 128
LSB = 1 / 256


def steps(gains):
    """Step of the gain from each code to the next, in LSB of the ideal 1/256"""
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (CODES,) or not np.all(np.isfinite(gains)):
        raise measure.MeasureError("the sweep holds %d finite gains, not %d" % (np.isfinite(gains).sum(), CODES))
    return np.diff(gains) / LSB


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "attenuator.txt", ["codes", "attenuated", "follower", "loaded"])
    if not np.array_equal(table["codes"], np.arange(CODES)):
        raise measure.MeasureError("the sweep does not cover codes 0 to %d in order" % (CODES - 1))
    attenuated = table["attenuated"]
    follower = table["follower"]
    loaded = table["loaded"]
    step = steps(attenuated)

    # log the whole sweep
    print("code  alpha*A_f  A_f      loaded   step (LSB)", file=sys.stderr)
    for code in range(CODES):
        after = "%7.3f" % step[code] if code < CODES - 1 else ""
        print("%4d  %.5f    %.5f  %.5f  %s" % (code, attenuated[code], follower[code], loaded[code], after),
              file=sys.stderr)
    worst = int(np.argmax(step))
    least = int(np.argmin(step))
    print("largest step %d to %d, smallest step %d to %d" % (worst, worst + 1, least, least + 1),
          file=sys.stderr)

    figure("alpha_af_code0", attenuated[0])
    figure("alpha_af_code127", attenuated[-1])
    figure("follower_gain_spread_pct", 100 * (follower.max() - follower.min()) / follower.mean())
    figure("step_max_lsb", step[worst])
    figure("step_min_lsb", step[least])


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print("attenuator: %s" % error, file=sys.stderr)
        sys.exit(1)
