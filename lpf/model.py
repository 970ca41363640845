"""Model of the calibrated filter"""
import math
import re
from dataclasses import dataclass, field

import numpy as np

CODES = 128
BITS = 7
CLOCK_HZ = 16e6
INTEGRATE_CYCLES = 12
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_OHM = 1e3
NOISE_HZ = 100e3
PASSBAND_HZ = 10e3
TARGET_HZ = 600e3
Q_A = 1 / (2 * math.cos(math.pi / 8))
Q_B = 1 / (2 * math.cos(3 * math.pi / 8))


class ModelError(ValueError):
    """Block results that are missing, garbled or out of their physical range"""


# Filter topology, one half of the differential circuit
# Each resistor runs from an attenuator to an integrator's virtual ground. A crossed one is
# driven by the attenuator of the other side, which closes the biquad's loop negative.
BRANCHES = [
    ("a.rin", "input", "a1", False),
    ("a.r1", "a1", "a1", False),
    ("a.r2", "a1", "a2", False),
    ("a.r3", "a2", "a1", True),
    ("b.rin", "a2", "b1", False),
    ("b.r1", "b1", "b1", False),
    ("b.r2", "b1", "b2", False),
    ("b.r3", "b2", "b1", True),
]
INTEGRATORS = {"a1": "a.c1", "a2": "a.c2", "b1": "b.c1", "b2": "b.c2"}
ATTENUATORS = ["input", "a1", "a2", "b1", "b2"]
OUTPUT = "b2"

# noise contributors, grouped as the transistor noise bench groups them
NOISE_GROUPS = {
    "ota_a1": ["ota.a1"],
    "ota_a2": ["ota.a2"],
    "ota_b": ["ota.b1", "ota.b2"],
    "r1_r2_a": ["a.r1", "a.r2", "ladder.a1"],
    "rin_a": ["a.rin", "ladder.input"],
    "r3_a": ["a.r3", "ladder.a2"],
    "resistors_b": ["b.rin", "b.r1", "b.r2", "b.r3", "ladder.b1", "ladder.b2"],
    "source": ["source"],
}


def ideal_alpha(code):
    return 0.45 + code / 256


# Element values, read from the cells

@dataclass
class Elements:
    """Resistor strings as segment lengths in um, capacitors as unit counts, one side each"""
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)

    def string(self, name):
        if name not in self.resistors:
            raise ModelError("no resistor %s in the cells" % name)
        return self.resistors[name]

    def units(self, name):
        if name not in self.capacitors:
            raise ModelError("no capacitor %s in the cells" % name)
        return self.capacitors[name]


SEGMENT = re.compile(r"^X(\w+?)_(\d+|t)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)",
                     re.IGNORECASE)
UNIT = re.compile(r"^X(\w+?)_?(\d+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


def read_cell(text, prefix, elements):
    """Add the p-side strings and capacitor arrays of one cell under prefix"""
    found = 0
    for line in text.splitlines():
        segment = SEGMENT.match(line)
        if segment and segment.group(1).lower().endswith("p"):
            name = prefix + segment.group(1)[:-1].lower()
            elements.resistors.setdefault(name, []).append(float(segment.group(4)))
            found += 1
        unit = UNIT.match(line)
        if unit and unit.group(1).lower().endswith("p"):
            name = prefix + unit.group(1)[:-1].lower()
            elements.capacitors[name] = elements.capacitors.get(name, 0) + 1
            found += 1
    if not found:
        raise ModelError("the cell for %s holds no resistor or capacitor" % prefix.rstrip("."))
    return elements


def read_elements(cells):
    """Elements of biquads A and B and of the replica from the text of their cells"""
    elements = Elements()
    for prefix, key in (("a.", "lpf_biquad_a"), ("b.", "lpf_biquad_b"), ("replica.", "lpf_replica")):
        if key not in cells:
            raise ModelError("no text of %s" % key)
        read_cell(cells[key], prefix, elements)
    return elements


# Block results at one corner

@dataclass
class Blocks:
    """Figures of the block simulations at one corner"""
    temp: float
    head_ohm: float              # res_high_po 1.41 um wide, contact part
    ohm_per_um: float            # and body
    unit_farad: float            # one cap_mim_m3_1 unit
    ladder_gain: np.ndarray      # open ladder ratio times follower gain, every code
    follower_gain: np.ndarray    # follower gain, every code
    loaded_gain: np.ndarray      # ladder into the replica's load, every code
    load_ohm: float              # that load, one side
    ota_gm: float                # OTA transconductance, one side, S
    ota_output_siemens: float    # its output conductance
    ota_output_farad: float      # its own output load: drains, follower input and wire
    ota_second_pole_hz: float    # the pole that gives its excess phase
    ota_noise: float             # differential input noise at 100 kHz, V/rtHz
    replica_codes: list          # codes of the replica's step runs
    replica_positive: list       # release to reference crossing, positive step, s
    replica_negative: list       # the same with the negative step, s
    aperture_positive_s: float   # comparator decision instant after its strobe, rising input
    aperture_negative_s: float   # and falling input, its offset included in both

    def check(self):
        """Refuse results that no working block can give"""
        scalars = {"temp": (-60, 150), "head_ohm": (0, 2e3), "ohm_per_um": (50, 1e3),
                   "unit_farad": (0.2e-12, 3e-12), "load_ohm": (1e3, 1e6), "ota_gm": (1e-5, 1e-1),
                   "ota_output_siemens": (0, 1e-3), "ota_output_farad": (0, 20e-12),
                   "ota_second_pole_hz": (1e6, 1e12), "ota_noise": (1e-10, 1e-6),
                   "aperture_positive_s": (-200e-9, 200e-9), "aperture_negative_s": (-200e-9, 200e-9)}
        for name, (low, high) in scalars.items():
            value = getattr(self, name)
            if value is None or not np.isfinite(value) or not low <= value <= high:
                raise ModelError("%s is %r, outside %g to %g" % (name, value, low, high))
        for name in ("ladder_gain", "follower_gain", "loaded_gain"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (CODES,) or not np.all(np.isfinite(values)):
                raise ModelError("%s holds %d finite values, not %d" % (name, np.isfinite(values).sum(), CODES))
            if np.any(values <= 0.3) or np.any(values > 1.05):
                raise ModelError("%s leaves 0.3 to 1.05" % name)
            setattr(self, name, values)
        if np.any(self.loaded_gain >= self.ladder_gain):
            raise ModelError("the loaded ladder gains as much as the open one")
        if np.any(np.diff(self.ladder_gain) <= 0):
            raise ModelError("the ladder gain does not rise with the code")
        runs = (self.replica_codes, self.replica_positive, self.replica_negative)
        if len({len(run) for run in runs}) != 1 or len(self.replica_codes) < 2:
            raise ModelError("the replica runs hold unequal or too few codes")
        if len(set(self.replica_codes)) != len(self.replica_codes):
            raise ModelError("a replica code repeats")
        for run in runs[1:]:
            if not all(np.isfinite(value) and 50e-9 < value < 5e-6 for value in run):
                raise ModelError("a replica crossing lies outside 50 ns to 5 us")
        return self


def resistance(blocks, lengths):
    """A string of res_high_po segments"""
    return sum(blocks.head_ohm + blocks.ohm_per_um * length for length in lengths)


def capacitance(blocks, elements, name):
    return elements.units(name) * blocks.unit_farad


def output_resistance(blocks):
    """Ladder output resistance at every code, from its gain open and into a known load"""
    return blocks.load_ohm * (blocks.ladder_gain / blocks.loaded_gain - 1)


# Replica and search

def replica_load(blocks, elements):
    """Resistors on each replica attenuator: the string and the dummy, in parallel"""
    string = resistance(blocks, elements.string("replica.rf"))
    dummy = resistance(blocks, elements.string("replica.rdf"))
    return string, string * dummy / (string + dummy)


def replica_tau(blocks, elements, code):
    """Time constant of the lossy replica integrator: C over the attenuated feedback conductance"""
    string, load = replica_load(blocks, elements)
    ro = output_resistance(blocks)[code]
    conductance = blocks.ladder_gain[code] / string * load / (load + ro)
    return capacitance(blocks, elements, "replica.c") / conductance


def fit_crossings(blocks, elements, crossings):
    """Crossing time as a delay plus a multiple of tau, fitted over the replica runs"""
    taus = np.array([replica_tau(blocks, elements, code) for code in blocks.replica_codes])
    times = np.asarray(crossings, dtype=float)
    matrix = np.vstack([np.ones_like(taus), taus]).T
    (delay, multiple), *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = float(np.max(np.abs(matrix @ np.array([delay, multiple]) - times)))
    return delay, multiple, residual


def latch_time(blocks, polarity):
    """Release of the replica to the comparator's decision instant in one search"""
    return INTEGRATE_CYCLES / CLOCK_HZ + getattr(blocks, "aperture_%s_s" % polarity)


def search(passes):
    """SAR search from the MSB: a pass means tau is too short, so the trial bit is cleared"""
    result = 0
    for bit in range(BITS - 1, -1, -1):
        trial = result | 1 << bit
        if not passes(trial):
            result = trial
    return result


@dataclass
class Calibration:
    code: int
    positive: int
    negative: int
    continuous: float            # code at which the crossing meets the latch exactly
    fits: dict


def calibrate(blocks, elements, shift_positive=0.0, shift_negative=0.0):
    """Both searches and their mean, rounded half up

    A shift delays a search's crossing, as a replica or comparator offset does. The offsets
    change sign between the searches, so they cancel in the mean to first order.
    """
    fits = {}
    results = {}
    for name, crossings, shift in (("positive", blocks.replica_positive, shift_positive),
                                   ("negative", blocks.replica_negative, shift_negative)):
        delay, multiple, residual = fit_crossings(blocks, elements, crossings)
        fits[name] = (delay + shift - latch_time(blocks, name), multiple, residual)

        def passes(code, early=fits[name][0], multiple=multiple):
            return early + multiple * replica_tau(blocks, elements, code) < 0
        results[name] = search(passes)

    # code where the mean crossing meets the latch, between whole codes
    def crossing(code):
        return np.mean([fits[name][0] + fits[name][1] * replica_tau(blocks, elements, code) for name in fits])
    times = np.array([crossing(code) for code in range(CODES)])
    continuous = float(np.interp(0.0, -times, np.arange(CODES)))
    code = (results["positive"] + results["negative"] + 1) // 2
    return Calibration(code, results["positive"], results["negative"], continuous, fits)


# Filter

def transconductance(blocks, s):
    """OTA transconductance with the second pole of its excess phase"""
    return blocks.ota_gm / (1 + s / (2 * math.pi * blocks.ota_second_pole_hz))


def ladder_source(blocks, code):
    """Open ladder gain and output resistance at a code, interpolated between whole codes"""
    codes = np.arange(CODES)
    return (float(np.interp(code, codes, blocks.ladder_gain)),
            float(np.interp(code, codes, output_resistance(blocks))))


def network(blocks, elements, code, hertz, ideal_ota=False):
    """Nodal matrix of the filter's half circuit at each frequency

    Unknowns: the five attenuator outputs, then each integrator's virtual ground, then its
    output. Returns the matrices and the unknowns' index.
    """
    gain, ro = ladder_source(blocks, code)
    names = ["att." + name for name in ATTENUATORS] + ["x." + name for name in INTEGRATORS] + \
        ["out." + name for name in INTEGRATORS]
    index = {name: position for position, name in enumerate(names)}
    s = 2j * math.pi * np.atleast_1d(np.asarray(hertz, dtype=float))
    matrix = np.zeros((s.size, len(names), len(names)), dtype=complex)

    # each attenuator: Thevenin source of its follower's output, loaded by its resistors
    for attenuator in ATTENUATORS:
        row = index["att." + attenuator]
        matrix[:, row, row] += 1 / ro
        if attenuator != "input":
            matrix[:, row, index["out." + attenuator]] -= gain / ro

    # each resistor between an attenuator and a virtual ground
    for name, attenuator, integrator, crossed in BRANCHES:
        conductance = 1 / resistance(blocks, elements.string(name))
        sign = -1 if crossed else 1
        source, ground = index["att." + attenuator], index["x." + integrator]
        matrix[:, source, source] += conductance
        matrix[:, source, ground] -= sign * conductance
        matrix[:, ground, ground] += conductance
        matrix[:, ground, source] -= sign * conductance

    # each integrator: capacitor from its output to its virtual ground, and the OTA
    # The output row is the output node's current over gm, so an ideal OTA holds its virtual
    # ground at zero. The capacitor's current into the output is the OTA's right-half-plane zero.
    gm = np.full(s.shape, np.inf) if ideal_ota else transconductance(blocks, s)
    load = blocks.ota_output_siemens + s * blocks.ota_output_farad
    for integrator, capacitor in INTEGRATORS.items():
        c = capacitance(blocks, elements, capacitor)
        ground, output = index["x." + integrator], index["out." + integrator]
        matrix[:, ground, ground] += s * c
        matrix[:, ground, output] -= s * c
        matrix[:, output, ground] += 1 - s * c / gm
        matrix[:, output, output] += (s * c + load) / gm
    return matrix, index


def input_vector(blocks, code, index, size, points):
    """Drive of the input attenuator by the input follower, per volt at the input"""
    gain, ro = ladder_source(blocks, code)
    vector = np.zeros((points, size), dtype=complex)
    vector[:, index["att.input"]] = gain / ro
    return vector


def output_gain(blocks, code):
    """The output is the last integrator's follower, not attenuated"""
    return float(np.interp(code, np.arange(CODES), blocks.follower_gain))


def response(blocks, elements, code, hertz, ideal_ota=False):
    """Differential output over differential input"""
    matrix, index = network(blocks, elements, code, hertz, ideal_ota)
    drive = input_vector(blocks, code, index, matrix.shape[1], matrix.shape[0])
    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return solution[:, index["out." + OUTPUT]] * output_gain(blocks, code)


def corner(blocks, elements, code, ideal_ota=False):
    """The -3 dB corner below the gain at 10 kHz"""
    passband = abs(response(blocks, elements, code, PASSBAND_HZ, ideal_ota)[0])
    target = passband / math.sqrt(2)
    low, high = 50e3, 5e6
    if abs(response(blocks, elements, code, high, ideal_ota)[0]) > target:
        raise ModelError("the response does not fall 3 dB by %g Hz" % high)
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(blocks, elements, code, middle, ideal_ota)[0]) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), 20 * math.log10(passband)


def biquad_poles(blocks, elements, code, biquad, ideal_ota=False):
    """Pole frequency and Q of one biquad, from a quadratic fitted to its inverse response

    The biquad is driven at its own input attenuator, so the other stage does not load
    the fit; an ideal biquad's inverse response is exactly a0 + a1 s + a2 s^2.
    """
    second = biquad + "2"
    hertz = np.geomspace(30e3, 400e3, 12)
    matrix, index = network(blocks, elements, code, hertz, ideal_ota)
    feeding = "input" if biquad == "a" else "a2"
    gain, ro = ladder_source(blocks, code)
    drive = np.zeros(matrix.shape[:2], dtype=complex)
    drive[:, index["att." + feeding]] = gain / ro
    # break the other biquad off, so the drive acts on this one alone
    if biquad == "b":
        matrix[:, index["att.a2"], index["out.a2"]] = 0
    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    transfer = solution[:, index["out." + second]]
    s = 2j * math.pi * hertz
    design = np.vstack([np.ones_like(s), s, s * s]).T
    (a0, a1, a2), *_ = np.linalg.lstsq(design, 1 / transfer, rcond=None)
    omega = math.sqrt(abs(a0 / a2))
    q = math.sqrt(abs(a0 * a2)) / abs(a1)
    return omega / (2 * math.pi), q


# Noise

def noise(blocks, elements, code, hertz=NOISE_HZ):
    """Input-referred noise density of each contributor at one frequency, V/rtHz

    Sources on one side of the circuit count twice in power, because the other side holds an
    equal one; the OTA's noise is already differential.
    """
    matrix, index = network(blocks, elements, code, hertz)
    gain, ro = ladder_source(blocks, code)
    size = matrix.shape[1]
    kt4 = 4 * BOLTZMANN * (blocks.temp + KELVIN)
    signal = abs(response(blocks, elements, code, hertz)[0]) / output_gain(blocks, code)

    def transfer(vector):
        solution = np.linalg.solve(matrix[0], vector)
        return abs(solution[index["out." + OUTPUT]])

    shares = {}
    # resistor noise as a series voltage, entering both of its nodes as a current
    for name, attenuator, integrator, crossed in BRANCHES:
        value = resistance(blocks, elements.string(name))
        vector = np.zeros(size, dtype=complex)
        vector[index["att." + attenuator]] = 1 / value
        vector[index["x." + integrator]] = -(-1 if crossed else 1) / value
        shares[name] = math.sqrt(2 * kt4 * value) * transfer(vector) / signal

    # ladder noise as a voltage in series with its output resistance
    for attenuator in ATTENUATORS:
        vector = np.zeros(size, dtype=complex)
        vector[index["att." + attenuator]] = 1 / ro
        shares["ladder." + attenuator] = math.sqrt(2 * kt4 * ro) * transfer(vector) / signal

    # OTA noise in series with each input, half on each side and opposite in sign
    for integrator in INTEGRATORS:
        vector = np.zeros(size, dtype=complex)
        vector[index["out." + integrator]] = 0.5
        shares["ota." + integrator] = 2 * blocks.ota_noise * transfer(vector) / signal

    # the 1 kOhm source on each side reaches the input unchanged
    shares["source"] = math.sqrt(2 * kt4 * SOURCE_OHM)
    groups = {group: math.sqrt(sum(shares[name] ** 2 for name in names)) for group, names in NOISE_GROUPS.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return groups, total


# Whole model at one corner

def evaluate(blocks, elements, code=None):
    """Calibration, corner, gain, Q of each biquad and noise; at the model's own code unless given"""
    blocks.check()
    calibration = calibrate(blocks, elements)
    used = calibration.code if code is None else code
    fc, gain_db = corner(blocks, elements, used)
    fc_ideal_ota, _ = corner(blocks, elements, used, ideal_ota=True)
    fc_continuous, _ = corner(blocks, elements, calibration.continuous)
    poles = {name: biquad_poles(blocks, elements, used, name) for name in ("a", "b")}
    groups, total = noise(blocks, elements, used)
    return {
        "calibration": calibration,
        "code": used,
        "fc": fc,
        "gain_db": gain_db,
        "fc_ideal_ota": fc_ideal_ota,
        "fc_continuous": fc_continuous,
        "q_a": poles["a"][1],
        "q_b": poles["b"][1],
        "f0_a": poles["a"][0],
        "f0_b": poles["b"][0],
        "noise_groups": groups,
        "noise": total,
    }
