"""Figures that the model bench draws from block simulations, and its comparison."""

import math
import re

DISAGREE_DB = 99.0


class FitError(Exception):
    pass


def interpolate(xs, ys, x):
    """Linear in x, held at the ends."""
    if len(xs) != len(ys) or not xs:
        raise FitError("interpolation table is empty or uneven")
    if x <= xs[0]:
        return ys[0]
    for k in range(1, len(xs)):
        if x <= xs[k]:
            weight = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + weight * (ys[k] - ys[k - 1])
    return ys[-1]


def _crossing(frequency, magnitude, level, start, step):
    """Frequency where magnitude crosses level, walking from index start by step, log-interpolated."""
    k = start
    while 0 <= k + step < len(frequency):
        a, b = magnitude[k], magnitude[k + step]
        if (a - level) * (b - level) <= 0 and a != b:
            weight = (math.log(level) - math.log(a)) / (math.log(b) - math.log(a))
            f1, f2 = math.log(frequency[k]), math.log(frequency[k + step])
            return math.exp(f1 + weight * (f2 - f1))
        k += step
    raise FitError("no -3 dB crossing in the swept range")


def _check(frequency, response):
    if len(frequency) < 3 or len(frequency) != len(response):
        raise FitError("frequency response too short or uneven")
    if any(not math.isfinite(abs(h)) for h in response):
        raise FitError("frequency response holds a non-finite value")


def low_pass_corner(frequency, response):
    """-3 dB frequency of a response that is flat from the lowest frequency."""
    _check(frequency, response)
    magnitude = [abs(h) for h in response]
    return _crossing(frequency, magnitude, magnitude[0] / math.sqrt(2), 0, 1)


def high_pass_corner(frequency, response):
    """-3 dB frequency below the pass band's peak."""
    _check(frequency, response)
    magnitude = [abs(h) for h in response]
    peak = max(range(len(magnitude)), key=magnitude.__getitem__)
    return _crossing(frequency, magnitude, magnitude[peak] / math.sqrt(2), peak, -1)


def band_pass(frequency, response):
    """Gain, low and high corners of G (jf/fl) / (1 + jf/fl) / (1 + jf/fh).

    Its inverse is (1 + fl/fh) / G + j (f/fh - fl/f) / G, so over the pass band the real part
    of 1/H is a constant c and the imaginary part is a f - b / f. A least-squares fit of a and
    b and the mean of c give the three exactly, where the -3 dB points of the magnitude would
    read the gain low and the corners apart once they come within a decade or two.
    """
    _check(frequency, response)
    magnitude = [abs(h) for h in response]
    peak = max(range(len(magnitude)), key=magnitude.__getitem__)
    if response[peak].real < 0:
        raise FitError("the stage inverts, and the model takes every stage as non-inverting")
    band = [k for k in range(len(frequency)) if magnitude[k] >= magnitude[peak] / 2]
    if band[0] == 0 or band[-1] == len(frequency) - 1 or len(band) < 3:
        raise FitError("the pass band reaches the end of the swept range")
    inverse = [1 / response[k] for k in band]
    c = sum(h.real for h in inverse) / len(inverse)
    # normal equations of a f - b / f
    ff = sum(frequency[k] ** 2 for k in band)
    gg = sum(frequency[k] ** -2 for k in band)
    fy = sum(frequency[k] * h.imag for k, h in zip(band, inverse))
    gy = sum(h.imag / frequency[k] for k, h in zip(band, inverse))
    determinant = ff * gg - len(band) ** 2
    a = (fy * gg - gy * len(band)) / determinant
    b = (fy * len(band) - gy * ff) / determinant
    discriminant = c * c - 4 * a * b
    if not (a > 0 and b > 0 and c > 0 and discriminant >= 0):
        raise FitError("the response is no first-order band pass")
    gain = (c - math.sqrt(discriminant)) / (2 * a * b)
    return gain, b * gain, 1 / (a * gain)


def noise_process(frequency, density, high_pass_hz, at=1e6):
    """rms and corner of a first-order noise process that stands for a .noise spectrum.

    Only noise above the latch coupling reaches a decision, so the spectrum is weighted by
    that first-order high-pass before it is integrated. A first-order process of variance s^2
    and corner fc has a plateau of 2 s^2 / (pi fc) V^2/Hz, so fc follows from the weighted
    total and the density at 1 MHz.
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise FitError("noise spectrum too short or uneven")
    if any(not d >= 0 for d in density) or any(not f > 0 for f in frequency):
        raise FitError("noise spectrum holds a negative or non-finite value")
    variance = 0.0
    for k in range(1, len(frequency)):
        weights = [f * f / (f * f + high_pass_hz ** 2) for f in (frequency[k - 1], frequency[k])]
        variance += 0.5 * (density[k - 1] ** 2 * weights[0] + density[k] ** 2 * weights[1]) \
            * (frequency[k] - frequency[k - 1])
    if not variance > 0:
        raise FitError("noise total is not positive")
    spot = math.exp(interpolate([math.log(f) for f in frequency],
                                [math.log(max(d, 1e-30)) for d in density], math.log(at)))
    rms = math.sqrt(variance)
    return rms, 2 * variance / (math.pi * spot ** 2)


def mid_bit_samples(text):
    """bb1 in volts at each mid-bit, from the model's sample lines, in order."""
    samples = []
    for match in re.finditer(r"^sample (\d+) bit ([01]) bb1_mv (\S+) lat_mv (\S+)$", text, re.M):
        if int(match.group(1)) != len(samples):
            raise FitError("model samples out of order")
        samples.append(float(match.group(3)) / 1000)
    if not samples:
        raise FitError("no model samples")
    return samples


def agreement_db(model, transistor):
    """Worst difference in dB between the two, and its bit. Opposite signs disagree outright."""
    if not model or len(model) != len(transistor):
        raise FitError("model and transistor samples differ in number")
    worst, worst_bit = -1.0, -1
    for k, (m, t) in enumerate(zip(model, transistor)):
        if m == 0 or t == 0:
            raise FitError(f"bit {k} has a zero sample")
        difference = DISAGREE_DB if (m > 0) != (t > 0) else abs(20 * math.log10(m / t))
        if difference > worst:
            worst, worst_bit = difference, k
    return worst, worst_bit


def level_errors(text, dbm):
    """(bits, errors) of the model sweep's one line at dbm."""
    found = [(int(bits), int(errors)) for level, bits, errors in
             re.findall(r"^sweep pin_dbm (-?\d+(?:\.\d+)?) bits (\d+) errors (\d+)$", text, re.M)
             if abs(float(level) - dbm) < 1e-6]
    if len(found) != 1:
        raise FitError(f"the model printed {len(found)} sweep lines at {dbm:g} dBm")
    bits, errors = found[0]
    if bits == 0 or errors > bits:
        raise FitError(f"impossible counts at {dbm:g} dBm: {errors} errors of {bits} bits")
    return bits, errors


def worse_errors(first, second):
    """Bits and the larger error count of two runs of equal length."""
    if first[0] != second[0]:
        raise FitError(f"runs of {first[0]} and {second[0]} bits cannot be compared")
    return first[0], max(first[1], second[1])


def printed_count(text, name):
    found = re.findall(rf"^{name} = (\d+)(?: \(.*\))?$", text, re.M)
    if len(found) != 1:
        raise FitError(f"the model printed {len(found)} lines of {name}")
    return int(found[0])


class Parameters:
    """Named model parameters, written one "name value" pair a line."""

    def __init__(self):
        self.values = {}

    def set(self, name, value):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise FitError(f"bad parameter name {name}")
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        self.values[name] = value

    def write(self, path, source):
        lines = [f"# Model parameters from the {source}. Generated by scripts/model_bench.py."]
        lines += [f"{name} {value:.9g}" for name, value in self.values.items()]
        with open(path, "w") as out:
            out.write("\n".join(lines) + "\n")
