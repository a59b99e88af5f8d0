# ---------------------------------------------------------------------------
# model.py  offset, trim, noise and regeneration model of bolt-sense
# ---------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass, field

import numpy as np

BITS = 6
START_CODE = 1 << (BITS - 1)
VOTES = 8
MAJORITY = 5
PERIOD = 4e-9

# Idle cycles of the search before the votes of bits 5 to 0
SETTLE = (2, 10, 8, 6, 5, 4)


class ModelError(Exception):
    pass


def _real(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{name} is {value!r}, not positive")
    return float(value)


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 1 << BITS:
        raise ModelError(f"code {code!r} is not a {BITS}-bit code")
    return int(code)


def _phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


# ---------------------------------------------------------------------------
# Offset before trim
# ---------------------------------------------------------------------------

def offset_spread(offsets, centre=None):
    """Mean and sigma of the offsets before trim, A; about a known centre if one is given."""
    try:
        values = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"offsets are not numeric ({error})") from error
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("need at least two finite offsets")
    if centre is None:
        return float(np.mean(values)), float(np.std(values, ddof=1))
    centre = _real("centre", centre)
    return centre, float(np.sqrt(np.mean((values - centre) ** 2)))


# ---------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------

@dataclass
class Trim:
    """Binary steering DAC: bit k sends 2^k Iu (1 + error_k) to AIN when set, else to AREF."""

    unit: float
    errors: tuple = field(default=(0.0,) * BITS)

    def __post_init__(self):
        self.unit = _real("unit", self.unit, positive=True)
        if len(self.errors) != BITS:
            raise ModelError(f"{len(self.errors)} bit errors, expected {BITS}")
        self.errors = tuple(_real(f"error of bit {k}", e) for k, e in enumerate(self.errors))

    def bit_current(self, bit):
        return self.unit * (1 << bit) * (1 + self.errors[bit])

    def current(self, code, park):
        """Trim current into AIN less that into AREF; the half-step unit sits on AREF in PARK."""
        code = _code(code)
        steered = sum(self.bit_current(k) * (1 if code >> k & 1 else -1) for k in range(BITS))
        return steered - (self.unit if park else 0.0)

    def range(self):
        """Trim range up and down from the untrimmed point, A."""
        return self.current((1 << BITS) - 1, False), -self.current(0, False)


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

def vote_correlation(bandwidth, period=PERIOD):
    """Correlation of first-order noise of the given bandwidth between decisions a period apart."""
    bandwidth = _real("bandwidth", bandwidth, positive=True)
    return math.exp(-2 * math.pi * bandwidth * _real("period", period, positive=True))


class Comparator:
    """Decides AIN larger when IIN - IREF + trim - offset + noise > 0.

    The noise is a first-order process sampled once a clock period: successive
    decisions see noise correlated by `correlation`, and idle cycles let it decay.
    """

    def __init__(self, offset, trim, noise_rms=0.0, rng=None, correlation=0.0):
        self.offset = _real("offset", offset)
        self.trim = trim
        self.noise_rms = _real("noise_rms", noise_rms)
        if self.noise_rms < 0:
            raise ModelError(f"noise_rms {noise_rms!r} is negative")
        if self.noise_rms > 0 and rng is None:
            raise ModelError("a noisy comparator needs a seeded generator")
        self.correlation = _real("correlation", correlation)
        if not 0 <= self.correlation <= 1:
            raise ModelError(f"correlation {correlation!r} lies outside 0 to 1")
        self.rng = rng
        self.state = None
        self.idle = 0

    def wait(self, cycles):
        """Let clock cycles pass with no decision that counts."""
        if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 0:
            raise ModelError(f"{cycles!r} is not a number of cycles")
        self.idle += int(cycles)

    def noise(self):
        """Noise at the next decision, one period after the last plus the idle cycles."""
        if self.noise_rms == 0:
            self.idle = 0
            return 0.0

        # One draw a decision, so that zero correlation repeats independent votes
        fresh = self.rng.normal(0.0, self.noise_rms)
        if self.state is None:
            self.state = fresh
        else:
            kept = self.correlation ** (self.idle + 1)
            self.state = kept * self.state + math.sqrt(1 - kept * kept) * fresh
        self.idle = 0
        return self.state

    def margin(self, difference, code, park):
        return _real("difference", difference) + self.trim.current(code, park) - self.offset

    def decide(self, difference, code, park):
        return self.margin(difference, code, park) + self.noise() > 0

    def probability(self, difference, code, park):
        """Probability of a single decision for AIN larger."""
        margin = self.margin(difference, code, park)
        if self.noise_rms == 0:
            return float(margin > 0)
        return _phi(margin / self.noise_rms)

    def residual(self, code):
        """Input-referred offset left at the final code: the trip point of IIN - IREF."""
        return self.offset - self.trim.current(code, False)


# ---------------------------------------------------------------------------
# Calibration search
# ---------------------------------------------------------------------------

def majority(comparator, difference, code, park, votes=VOTES, needed=MAJORITY):
    """A vote of consecutive decisions: AIN larger when `needed` or more of them say so."""
    return sum(comparator.decide(difference, code, park) for _ in range(votes)) >= needed


def calibrate(comparator, votes=VOTES, needed=MAJORITY, settle=SETTLE):
    """Successive approximation from code 100000, PARK asserted, inputs equal."""
    if len(settle) != BITS:
        raise ModelError(f"{len(settle)} settling counts, expected {BITS}")
    code = START_CODE
    for bit, cycles in zip(range(BITS - 1, -1, -1), settle):
        code |= 1 << bit
        comparator.wait(cycles)
        if majority(comparator, 0.0, code, True, votes, needed):
            code &= ~(1 << bit)
    return code


def residuals(offsets, trim, noise_rms, rng, correlation=0.0):
    """Residual after calibration for each offset before trim, noise acting on the votes."""
    result = []
    for offset in offsets:
        comparator = Comparator(offset, trim, noise_rms, rng, correlation)
        result.append(comparator.residual(calibrate(comparator)))
    return np.array(result)


# ---------------------------------------------------------------------------
# Decisions after calibration
# ---------------------------------------------------------------------------

def error_rate(difference, residual, noise_rms):
    """Probability of a wrong decision for IIN - IREF = difference, at a trip point of residual."""
    difference = _real("difference", difference)
    residual = _real("residual", residual)
    noise_rms = _real("noise_rms", noise_rms, positive=True)
    if difference == 0:
        raise ModelError("no decision is wrong at a difference of zero")
    margin = (difference - residual) if difference > 0 else (residual - difference)
    return _phi(-margin / noise_rms)


# ---------------------------------------------------------------------------
# Regeneration
# ---------------------------------------------------------------------------

def delay(overdrive, t0, tau, gain, swing):
    """t = t0 + tau ln(V1 / (A dI)): the latch regenerates A dI up to V1."""
    overdrive = _real("overdrive", overdrive, positive=True)
    gain = _real("gain", gain, positive=True)
    swing = _real("swing", swing, positive=True)
    return _real("t0", t0) + _real("tau", tau, positive=True) * math.log(swing / (gain * overdrive))


def fit_regeneration(overdrives, delays, gain, swing):
    """Least-squares t0 and tau from delays at two or more overdrives."""
    gain = _real("gain", gain, positive=True)
    swing = _real("swing", swing, positive=True)
    if len(overdrives) != len(delays) or len(overdrives) < 2:
        raise ModelError(f"{len(overdrives)} overdrives against {len(delays)} delays, need two or more of each")
    x = np.array([math.log(swing / (gain * _real("overdrive", d, positive=True))) for d in overdrives])
    t = np.array([_real("delay", d, positive=True) for d in delays])
    if np.ptp(x) == 0:
        raise ModelError("the overdrives are all equal")
    tau, t0 = np.polyfit(x, t, 1)
    if tau <= 0:
        raise ModelError(f"delay does not fall with overdrive (tau {tau:.3e} s)")
    return float(t0), float(tau)


def signed_error_pct(model, transistors):
    """The model's error against the transistors, %, positive where the model reads slow."""
    transistors = _real("transistors", transistors, positive=True)
    return 100 * (_real("model", model) - transistors) / transistors


def error_pct(model, transistors):
    """Magnitude of the model's error against the transistors, %."""
    return abs(signed_error_pct(model, transistors))


def largest_error_pct(models, transistors):
    """Largest magnitude of the model's errors over paired points, %."""
    try:
        pairs = list(zip(models, transistors, strict=True))
    except (TypeError, ValueError) as error:
        raise ModelError(f"model and transistor figures do not pair ({error})") from error
    if not pairs:
        raise ModelError("no points to compare")
    return max(error_pct(model, transistor) for model, transistor in pairs)
