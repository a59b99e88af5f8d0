# ---------------------------------------------------------------------------
# measure.py  delay, trip point and noise figures from waveforms
# ---------------------------------------------------------------------------
import math
import numbers
import re

import numpy as np


class MeasurementError(Exception):
    pass


class TripOutOfRange(MeasurementError):
    pass


EDGES = ("rise", "fall", "either")


def _series(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from error
    if array.ndim != 1 or len(array) < 2:
        raise MeasurementError(f"{name}: need a 1-D series of at least two points")
    if length is not None and len(array) != length:
        raise MeasurementError(f"{name}: {len(array)} points, expected {length}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite value")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: not strictly increasing")


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasurementError(f"{name} is {value!r}, not a finite number")
    return float(value)


# ---------------------------------------------------------------------------
# Crossings and delay
# ---------------------------------------------------------------------------

def crossings(time, signal, level, edge):
    if edge not in EDGES:
        raise MeasurementError(f"edge {edge!r} is not one of {EDGES}")
    time = _series("time", time)
    signal = _series("signal", signal, len(time))
    _increasing("time", time)
    level = _real("level", level)

    offset = signal - level
    before, after = offset[:-1], offset[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    chosen = {"rise": rising, "fall": falling, "either": rising | falling}[edge]

    i = np.flatnonzero(chosen)
    return time[i] + (time[i + 1] - time[i]) * before[i] / (before[i] - after[i])


def clock_to_output(time, clock, output, level, after):
    after = _real("after", after)

    clock_edges = crossings(time, clock, level, "rise")
    clock_edges = clock_edges[clock_edges > after]
    if len(clock_edges) == 0:
        raise MeasurementError(f"no rising clock crossing of {level} after {after} s")
    clock_edge = clock_edges[0]

    changes = crossings(time, output, level, "either")
    changes = changes[changes > clock_edge]
    if len(changes) == 0:
        raise MeasurementError(f"output does not cross {level} after the clock edge at "
                               f"{clock_edge} s")
    return float(changes[0] - clock_edge)


def worst(figures):
    if not figures:
        raise MeasurementError("no figures to compare")
    values = {name: _real(f"figure {name}", value) for name, value in figures.items()}
    name = max(values, key=values.get)
    return name, values[name]


# ---------------------------------------------------------------------------
# Trip point
# ---------------------------------------------------------------------------

def search_trip(decide, low, high, resolution, max_steps, widenings):
    """Where decide turns True, bisected from low..high; a missed bracket is widened."""
    low, high = _real("low", low), _real("high", high)
    resolution = _real("resolution", resolution)
    if not low < high or resolution <= 0 or high - low <= resolution:
        raise MeasurementError(f"bad bracket {low}..{high} or resolution {resolution}")
    if isinstance(widenings, bool) or not isinstance(widenings, int) or widenings < 0:
        raise MeasurementError(f"widenings {widenings!r} is not a count")

    # An end carried over from a missed bracket has decided already
    low_decided = high_decided = False
    steps = []
    for _ in range(widenings + 1):
        # low..high is rounded, and a bracket of exactly 2^n resolutions must
        # not cost an extra step
        needed = 0
        width = high - low
        while width > resolution * (1 + 1e-9):
            width /= 2
            needed += 1
        if needed > max_steps:
            raise MeasurementError(f"{needed} steps needed to reach {resolution} over "
                                   f"{low}..{high}, limit {max_steps}")

        # halve the bracket
        below, above = low, high
        seen_false, seen_true = low_decided, high_decided
        for _ in range(needed):
            x = (below + above) / 2
            decision = decide(x)
            if not isinstance(decision, (bool, np.bool_)):
                raise MeasurementError(f"decision at {x} is {decision!r}, not a bool")
            steps.append((x, bool(decision)))
            if decision:
                above, seen_true = x, True
            else:
                below, seen_false = x, True
        if seen_false and seen_true:
            return (below + above) / 2, steps

        # Missed: twice as wide, beyond the end that decided
        width = high - low
        if seen_true:
            low, high = above - 2 * width, above
            low_decided, high_decided = False, True
        else:
            low, high = below, below + 2 * width
            low_decided, high_decided = True, False
    raise TripOutOfRange(f"trip point not inside {low}..{high} after {widenings} widenings")


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def _psd_at(freq, psd, f):
    i = int(np.searchsorted(freq, f))
    if freq[i] == f:
        return psd[i]
    f0, f1, s0, s1 = freq[i - 1], freq[i], psd[i - 1], psd[i]
    if s0 > 0 and s1 > 0:
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        return s0 * (f / f0) ** slope
    return s0 + (s1 - s0) * (f - f0) / (f1 - f0)


def integrated_rms(freq, density, f_low, f_high):
    freq = _series("frequency", freq)
    density = _series("density", density, len(freq))
    _increasing("frequency", freq)
    f_low, f_high = _real("f_low", f_low), _real("f_high", f_high)
    if freq[0] <= 0:
        raise MeasurementError(f"frequency {freq[0]} Hz is not positive")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if not f_low < f_high:
        raise MeasurementError(f"empty band {f_low}..{f_high} Hz")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasurementError(f"band {f_low}..{f_high} Hz not covered by data "
                               f"{freq[0]}..{freq[-1]} Hz")

    # band edges in log-log
    psd = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    s = np.concatenate(([_psd_at(freq, psd, f_low)], psd[inside], [_psd_at(freq, psd, f_high)]))

    power = np.sum((s[1:] + s[:-1]) / 2 * np.diff(f))
    return math.sqrt(power)


def input_referred_rms(freq, output_density, gain, f_low=1e3, f_high=1e9):
    magnitude = abs(gain) if isinstance(gain, numbers.Number) else math.nan
    if not math.isfinite(magnitude) or magnitude == 0:
        raise MeasurementError(f"gain {gain!r} cannot refer noise to the input")
    return integrated_rms(freq, output_density, f_low, f_high) / magnitude


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def _response(freq, response):
    freq = _series("frequency", freq)
    _increasing("frequency", freq)
    if freq[0] <= 0:
        raise MeasurementError(f"frequency {freq[0]} Hz is not positive")
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"response: not numeric ({error})") from error
    if response.shape != freq.shape:
        raise MeasurementError(f"response: {response.shape} points, expected {freq.shape}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("response: zero, NaN or infinite value")
    return freq, response


def bandwidth(freq, response):
    freq, response = _response(freq, response)
    level = np.abs(response) / abs(response[0])
    under = np.flatnonzero(level < 1 / math.sqrt(2))
    if len(under) == 0:
        raise MeasurementError(f"response does not fall 3 dB by {freq[-1]} Hz")

    # half power, between the two points in log-log
    i = under[0]
    x0, x1 = math.log(freq[i - 1]), math.log(freq[i])
    y0, y1 = math.log(level[i - 1]), math.log(level[i])
    return math.exp(x0 + (x1 - x0) * (math.log(1 / math.sqrt(2)) - y0) / (y1 - y0))


def group_delay(freq, response):
    freq, response = _response(freq, response)
    phase = np.unwrap(np.angle(response))
    if np.any(np.abs(np.diff(phase)) > math.pi / 2):
        raise MeasurementError("phase moves by more than 90 deg between two points, too few points a decade")
    return -np.gradient(phase, 2 * math.pi * freq)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    if not names or len(set(names)) != len(names) or "x" in names:
        raise MeasurementError(f"bad vector names {names!r}")
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()!r}") from error
        if len(row) != columns:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, need at least two")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    # one shared scale
    x = table[:, 0]
    if np.any(table[:, 0::2] != x[:, None]):
        raise MeasurementError(f"{path}: scale columns differ between vectors")

    vectors = {"x": x}
    for k, name in enumerate(names):
        vectors[name] = table[:, 2 * k + 1]
    return vectors


class Figures(dict):

    def __missing__(self, name):
        raise MeasurementError(f"no figure {name} was printed")


PRINT_HEAD = re.compile(r"^\s*([A-Za-z_][\w.#:()\[\]]*)\s*=")
PRINT_LINE = re.compile(r"^\s*([A-Za-z_][\w.#:()\[\]]*)\s*=\s*(\S+)(?:\s+[A-Za-z]+=\s*\S+)*\s*$")


def read_prints(text):
    figures = Figures()
    for line in text.splitlines():
        if not PRINT_HEAD.match(line):
            continue
        match = PRINT_LINE.match(line)
        if not match:
            raise MeasurementError(f"unparsed print line {line.strip()!r}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"unparsed print line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{name} printed as {value}")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"{name} printed as {figures[name]} and as {value}")
        figures[name] = value
    return figures


# ---------------------------------------------------------------------------
# Noise by block
# ---------------------------------------------------------------------------

_DEVICE_TOTAL = re.compile(r"^onoise_total\.(\S+) = (\S+)$")
_NOISE_SOURCE = re.compile(r"\.(1overf|id|igb|igd|igs|rb\w+|rd|rg|rs)$")


def noise_shares(text, blocks):
    """Share of the integrated output noise power of each block, by instance path.

    text is ngspice's print of the noise2 plot; blocks maps a name to a path
    prefix such as "xdut.xcore.xwa". Devices under no prefix go to "other".
    """
    total = None
    power = dict.fromkeys([*blocks, "other"], 0.0)
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("onoise_total = "):
            try:
                total = _real("onoise_total", float(line.split("=")[1]))
            except ValueError as error:
                raise MeasurementError(f"unparsed noise line: {line!r}") from error
            continue
        if not line.startswith("onoise_total.") or _NOISE_SOURCE.search(line.split(" =")[0]):
            continue
        match = _DEVICE_TOTAL.match(line)
        if match is None:
            raise MeasurementError(f"unparsed noise line: {line!r}")
        # A MOSFET inside a kit subcircuit reads m.PATH.mMODEL, anything else its own name
        name = match.group(1)
        device = re.match(r"^m\.(\S+?)\.m[^.]+$", name)
        path = device.group(1) if device else name
        try:
            value = _real(name, float(match.group(2)))
        except ValueError as error:
            raise MeasurementError(f"unparsed noise line: {line!r}") from error
        owner = next((name for name, prefix in blocks.items()
                      if path == prefix or path.startswith(prefix + ".")), "other")
        power[owner] += value ** 2
    if total is None or total <= 0:
        raise MeasurementError("no onoise_total in the noise summary")
    summed = sum(power.values())
    if abs(summed - total ** 2) > 1e-3 * total ** 2:
        raise MeasurementError(f"device noise sums to {summed ** 0.5:.4e}, total is {total:.4e}")
    return {name: value / summed for name, value in power.items()}
