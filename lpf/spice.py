"""Running ngspice from command benches"""
import os
import pathlib
import subprocess
import sys

import numpy as np

from .measure import MeasureError


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result"""


def environment():
    """Corner settings that signoff passes to a command bench"""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    settings["root"] = os.getcwd()
    return settings


def run(deck_text, name, folder, minutes=20):
    """Write a deck, run ngspice in batch mode, return its log"""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(deck_text)
    print("running %s" % deck, file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError("%s timed out after %d minutes" % (deck, minutes)) from error
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exited %d, see %s" % (deck, result.returncode, log))
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or \
                "doanalyses" in lowered or "timestep too small" in lowered or \
                "unable to open" in lowered or "could not find a valid" in lowered:
            raise SimulationError("%s: %s" % (deck, line.strip()))
    return text


def read_table(path, columns):
    """Read a wrdata file written with wr_vecnames and wr_singlescale"""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError("%s is missing" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError("%s holds no data" % path)
    names = lines[0].split()
    for column in columns:
        if column not in names:
            raise MeasureError("%s has no column %s" % (path, column))
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError("%s holds a line that is not numbers" % path) from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError("%s has rows of unequal length" % path)
    return {column: data[:, names.index(column)] for column in columns}


def figure(name, value):
    """Print one figure for signoff"""
    print("%s = %.6g" % (name, value), flush=True)


def read_ascii_raw(path):
    """Vectors of the first plot of an ascii rawfile, real parts only"""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError("%s is missing" % path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError("%s is not an ascii rawfile" % path) from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError("%s has a garbled variable line" % path)
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        text = fields[-1].split(",")[0]
        try:
            numbers.append(float(text))
        except ValueError as error:
            raise MeasureError("%s holds a value that is not a number: %s" % (path, text)) from error
    if len(numbers) != count * points or points == 0:
        raise MeasureError("%s holds %d values, not %d" % (path, len(numbers), count * points))
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}
