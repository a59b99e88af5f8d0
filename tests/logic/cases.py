# ---------------------------------------------------------------------------
# cases.py  offsets, timing and check names of the logic bench
# ---------------------------------------------------------------------------
import math

# ---------------------------------------------------------------------------
# Clock, DAC and comparator
# ---------------------------------------------------------------------------
PERIOD_NS          = 4.0
CLOCK_TO_OUTPUT_NS = 1.0
UNIT               = 8.3e-9      # Iu, A, near the smallest over corners
NOISE_RMS          = 33e-9       # input-referred, schematic
NOISE_SEED         = 1729
FROZEN_SEED        = 4104

# ---------------------------------------------------------------------------
# Search timing, in rising edges after the release of rst_n
# ---------------------------------------------------------------------------
SYNC       = 2
START      = 2
SETTLE     = {5: 2, 4: 10, 3: 8, 2: 6, 1: 5, 0: 4}
VOTES      = 8
MAJORITY   = 5
DONE_DELAY = 10
DONE_EDGE  = 97
START_CODE = 0b100000
EDGE_LIMIT = DONE_EDGE + 20


def vote_edges(bit):
    """Edges at which dec is counted for a bit; the last one decides it."""
    first = SYNC + START + sum(SETTLE[b] for b in range(5, bit - 1, -1)) + VOTES * (5 - bit) + 1
    return range(first, first + VOTES)


def settle_edges(bit):
    first = vote_edges(bit)[0]
    return range(first - SETTLE[bit], first)


# ---------------------------------------------------------------------------
# Noise tolerance
# ---------------------------------------------------------------------------
# The final code leaves a residual of at most Iu plus the largest margin of any
# wrong decision, because the trial of its lowest set bit is the final code and
# the trial of its lowest clear bit is the code above. A clear goes wrong when 4
# of the 8 votes do (a tie keeps) and a keep when 5 do, each vote with
# probability Phi(-|m| / sigma) at a margin m. The tolerance takes the margin at
# which a clear goes wrong once in 1e5, so the noisy cases of a correct search
# miss at most about once in a thousand seeds.
NOISE_RISK = 1e-5


def _phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def wrong_decision(margin, noise_rms):
    """Probability that the majority of the votes goes against the sign of the margin."""
    wrong = _phi(-abs(margin) / noise_rms)
    needed = VOTES - MAJORITY + 1 if margin > 0 else MAJORITY
    return sum(math.comb(VOTES, k) * wrong**k * (1 - wrong)**(VOTES - k) for k in range(needed, VOTES + 1))


def noise_margin(noise_rms=NOISE_RMS, risk=NOISE_RISK):
    low, high = 0.0, 20 * noise_rms
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if wrong_decision(middle, noise_rms) > risk else (low, middle)
    return high


NOISE_TOLERANCE = UNIT + noise_margin()

# Offsets on a step edge leave exactly one unit, so a part in 1e9 covers rounding
ROUNDING = 1 + 1e-9

# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------
# With PARK on AREF the trials sit at (2c - 64) Iu, so offsets from -64 Iu to
# 64 Iu leave one unit at most and those beyond stop the code at 0 or 63.
REACH = 64 * UNIT

STEP_OFFSETS  = [n * 2 * UNIT + delta * 1e-9
                 for n in range(-31, 32) for delta in (0, 1, -1, 9, -9, 17, -17)]
BIT4_OFFSETS  = [side * 32 * UNIT + past * 1e-11 for side in (1, -1) for past in (1, -1)]
END_OFFSETS   = [side * size for side in (1, -1) for size in (REACH + 1e-9, 600e-9, 2e-6)]
NOISE_OFFSETS = [step * 60e-9 for step in range(-8, 9)]

# Interrupted and repeated searches end far apart
FIRST_OFFSET  = -300e-9
SECOND_OFFSET = 200e-9
TIMING_OFFSET = 123.4e-9

RESET_EDGES   = (10, 40, 90)
FROZEN_CYCLES = 400
FROZEN_VOTES  = ("random", "low", "high")
SCRIPTED_ONES = (3, 4, 5, 6)


def offset_name(group, offset):
    return f"{group} {offset * 1e9:+.3f} nA"


# ---------------------------------------------------------------------------
# Check names, in the order the bench runs them
# ---------------------------------------------------------------------------
def check_names():
    names = [offset_name("step", offset) for offset in STEP_OFFSETS]
    names += [offset_name("bit4", offset) for offset in BIT4_OFFSETS]
    names += [offset_name("end", offset) for offset in END_OFFSETS]
    names += [offset_name("noise", offset) for offset in NOISE_OFFSETS]
    for edge in RESET_EDGES:
        names += [f"reset at edge {edge} {part}" for part in ("outputs", "restart", "result")]
    names += [f"reset after done {part}" for part in ("outputs", "restart", "result")]
    names += ["done edge", "park edge"]
    names += [f"frozen dec {votes}" for votes in FROZEN_VOTES]
    names += ["park without clock"]
    names += [f"votes bit {bit} {ones} of 8" for bit in range(5, -1, -1) for ones in SCRIPTED_ONES]
    return names
