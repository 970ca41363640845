"""Figures from simulated waveforms"""
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for"""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("%s is empty or not one-dimensional" % name)
    if not np.all(np.isfinite(array)):
        raise MeasureError("%s holds a value that is not finite" % name)
    return array


def tone_amplitude(time, signal, frequency, start, periods):
    """Amplitude of one tone over a whole number of its periods, from start"""
    time = _finite("time", time)
    signal = _finite("signal", signal)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("window %.3g to %.3g s lies outside the waveform" % (start, stop))

    # resample evenly, then correlate with the tone
    count = max(64 * periods, 4096)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    cosine = 2 * np.mean(samples * np.cos(phase))
    sine = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(cosine, sine)


def butterworth_corner(frequency_low, gain_low, frequency_high, gain_high, order=4):
    """Corner of a Butterworth low-pass from its gain at two frequencies"""
    for name, value in (("frequency_low", frequency_low), ("gain_low", gain_low),
                        ("frequency_high", frequency_high), ("gain_high", gain_high)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError("%s must be a positive number" % name)
    if frequency_high <= frequency_low:
        raise MeasureError("the second tone must be the higher one")
    ratio = gain_low / gain_high
    if ratio <= 1:
        raise MeasureError("the higher tone is not attenuated, so no corner follows")

    # |H|^2 = G^2 / (1 + (f/fc)^2n), solved by fixed point from a low tone in the passband
    corner = frequency_high
    for _ in range(100):
        low_term = (frequency_low / corner) ** (2 * order)
        value = ratio ** 2 * (1 + low_term) - 1
        if value <= 0:
            raise MeasureError("the two gains fit no Butterworth corner")
        updated = frequency_high / value ** (1 / (2 * order))
        if abs(updated - corner) < 1e-9 * corner:
            return updated
        corner = updated
    raise MeasureError("the corner did not converge")


def corner_from_tones(time, output, input_signal, frequencies, start, periods_low):
    """Corner, gain and the two tone gains of a filter driven by two tones at once"""
    low, high = frequencies
    periods_high = int(round(periods_low * high / low))
    if abs(periods_high * low - periods_low * high) > 1e-6 * high:
        raise MeasureError("the high tone has no whole number of periods in the window")
    gains = []
    for frequency, periods in ((low, periods_low), (high, periods_high)):
        source = tone_amplitude(time, input_signal, frequency, start, periods)
        if source <= 0:
            raise MeasureError("the input holds no tone at %g Hz" % frequency)
        gains.append(tone_amplitude(time, output, frequency, start, periods) / source)
    corner = butterworth_corner(low, gains[0], high, gains[1])
    passband = gains[0] * math.sqrt(1 + (low / corner) ** 8)
    return corner, 20 * math.log10(passband), gains


def thd(time, signal, frequency, start, periods, harmonics=5):
    """Total harmonic distortion in dBc and the fundamental's amplitude"""
    fundamental = tone_amplitude(time, signal, frequency, start, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental at %g Hz" % frequency)
    power = sum(tone_amplitude(time, signal, k * frequency, start, k * periods) ** 2
                for k in range(2, harmonics + 1))
    if power <= 0:
        return -math.inf, fundamental
    return 10 * math.log10(power / fundamental ** 2), fundamental


def code_at(time, bits, at, vdd):
    """The code read from bit waveforms (MSB first) at one time"""
    time = _finite("time", time)
    if not bits:
        raise MeasureError("no code bits")
    if at < time[0] or at > time[-1]:
        raise MeasureError("time %.3g s lies outside the waveform" % at)
    code = 0
    for index, bit in enumerate(bits):
        level = float(np.interp(at, time, _finite("bit %d" % index, bit)))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError("bit %d sits between the logic levels (%.3f V)" % (index, level))
        code = code * 2 + (1 if level >= 0.5 * vdd else 0)
    return code


def first_crossing(time, signal, level, rising=True, after=None):
    """Time of the first crossing of a level, interpolated"""
    time = _finite("time", time)
    signal = _finite("signal", signal)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    above = signal >= level if rising else signal <= level
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), time.size):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            s0, s1 = signal[index - 1], signal[index]
            return float(t0 + (level - s0) * (t1 - t0) / (s1 - s0))
    raise MeasureError("the signal never crosses %g" % level)


def settled_time(time, signals, low, high, after):
    """Time from which every signal stays inside low..high, counted from after"""
    time = _finite("time", time)
    if not signals:
        raise MeasureError("no signals")
    inside = np.ones(time.size, dtype=bool)
    for index, signal in enumerate(signals):
        signal = _finite("signal %d" % index, signal)
        if signal.size != time.size:
            raise MeasureError("signal %d differs in length from time" % index)
        inside &= (signal >= low) & (signal <= high)
    window = time >= after
    if not np.any(window):
        raise MeasureError("no samples after %.3g s" % after)
    if not inside[-1]:
        raise MeasureError("a signal is outside %g..%g V at the end" % (low, high))
    outside = np.where(window & ~inside)[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - after)


def corner_3db(frequency, gain_db):
    """The -3 dB corner below the passband gain, taken at the lowest frequency"""
    frequency = _finite("frequency", frequency)
    gain_db = _finite("gain", gain_db)
    if frequency.size != gain_db.size or frequency.size < 2:
        raise MeasureError("frequency and gain differ in length or are too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    target = gain_db[0] - 3.0103
    below = np.where(gain_db < target)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own passband")
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return math.exp(f0 + (target - g0) * (f1 - f0) / (g1 - g0))


def unity_crossing(frequency, gain):
    """Frequency at which a falling magnitude first crosses 1, interpolated on log axes"""
    frequency = _finite("frequency", frequency)
    gain = _finite("gain", gain)
    if frequency.size != gain.size or frequency.size < 2:
        raise MeasureError("frequency and gain differ in length or are too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if np.any(gain <= 0):
        raise MeasureError("gain holds a magnitude that is not positive")
    if gain[0] <= 1:
        raise MeasureError("the gain starts at or below unity")
    below = np.where(gain < 1)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls below unity")
    index = below[0]
    g0, g1 = math.log(gain[index - 1]), math.log(gain[index])
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(f0 + (0 - g0) * (f1 - f0) / (g1 - g0))


def loop_phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T (complex), at its first unity crossing"""
    frequency = _finite("frequency", frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError("frequency and loop gain differ in length")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain holds a value that is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts below unity")
    below = np.where(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity")
    index = below[0]
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = (0 - m0) / (m1 - m0)
    phase = np.unwrap(np.angle(loop_gain))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    # the margin is the distance of the phase at crossover from -180 degrees, whichever
    # turn it lies on, because a loop broken inside a biquad starts on another turn
    margin = (math.degrees(crossing) + 360) % 360 - 180
    return float(margin), float(
        math.exp(math.log(frequency[index - 1]) + share * (
            math.log(frequency[index]) - math.log(frequency[index - 1]))))


def worst(figures, lowest=True):
    """The worst of named figures: the lowest, or the highest with lowest=False"""
    if not figures:
        raise MeasureError("no figures to pick from")
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError("%s is not a finite number" % name)
    pick = min if lowest else max
    name = pick(figures, key=figures.get)
    return name, figures[name]
