# ---------------------------------------------------------------------------
# symmetry.py  systematic offset of the core's wiring, by symmetrised extraction
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from tripbench import TripBench, environment
from boltsense.measure import MeasurementError, search_trip, worst

# Nets of the A side (Wilson stage A, VA, LP and the upper half of the latch)
# and their mirror images on the B side, as the extraction names them
MIRROR = [
    ("AIN", "AREF"), ("va", "vb"), ("lp", "ln"), ("xlat_p", "xlat_q"),
    ("xlat_xn", "xlat_xp"), ("xlat_xnb", "xlat_xpb"), ("xlat_sn", "xlat_sp"),
    ("xlat_sa", "xlat_sb"), ("QP", "QN"),
    ("xwa_x", "xwb_x"), ("xwa_g", "xwb_g"), ("xwa_gr", "xwb_gr"), ("xwa_dr", "xwb_dr"),
    ("xwa_t", "xwb_t"),
]

CELL = "bs_core"
CODE = 32

# Trip search: the drawn core over a wide bracket, the symmetrised ones
# about it, to 0.05 nA
RESOLUTION = 0.05e-9
WIDE = 64e-9
NEAR = 16e-9
STEPS = 12
WIDENINGS = 3

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def mirror_of(net):
    for a, b in MIRROR:
        if net == a:
            return b
        if net == b:
            return a
    return net


def rank(pair, source):
    """Orders the two members of a mirror orbit; the higher one is copied."""
    sides = {a: 0 for a, _ in MIRROR} | {b: 1 for _, b in MIRROR}
    order = {name: k for k, names in enumerate(MIRROR) for name in names}
    score = sum(1 if sides.get(net) == source else -1 if net in sides else 0 for net in pair)

    # Pairs with one net of each side score alike, and the one whose own
    # source-side net comes first in MIRROR is copied.
    first = min((order[net] for net in pair if sides.get(net) == source), default=math.inf)
    return score, -first


def symmetrise(text, source):
    """The netlist with the core's wiring capacitances mirrored from one side.

    source is "A" or "B": every capacitance is set to that of its mirror
    image on the source side, so the core's wiring becomes symmetric.
    """
    side = {"A": 0, "B": 1}[source]
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{CELL}\b", line, re.I))
        end = next(k for k in range(start, len(lines)) if re.match(r"^\.ends\b", lines[k], re.I))
    except StopIteration:
        raise MeasurementError(f"no subcircuit {CELL} in the netlist") from None

    capacitance, kept = {}, []
    for line in lines[start + 1:end]:
        if not line[:1].upper() == "C":
            kept.append(line)
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MeasurementError(f"unparsed capacitor line {line!r}")
        _, a, b, value = match.groups()
        try:
            farads = float(value)
        except ValueError:
            raise MeasurementError(f"unparsed capacitance in {line!r}") from None
        if not math.isfinite(farads) or farads < 0:
            raise MeasurementError(f"capacitance {value} in {line!r}")
        pair = tuple(sorted((a, b)))
        capacitance[pair] = capacitance.get(pair, 0.0) + farads
    if not capacitance:
        raise MeasurementError(f"{CELL} holds no wiring capacitance")

    mirrored = {}
    for pair in set(capacitance) | {tuple(sorted(map(mirror_of, pair))) for pair in capacitance}:
        image = tuple(sorted(map(mirror_of, pair)))
        chosen = max((pair, image), key=lambda p: rank(p, side))
        mirrored[pair] = capacitance.get(chosen, 0.0)

    caps = [f"Cs{k} {a} {b} {value:.6e}" for k, ((a, b), value) in enumerate(sorted(mirrored.items())) if value > 0]
    return "\n".join(lines[:start + 1] + kept + caps + lines[end:]) + "\n"


def largest(shifts):
    """The larger magnitude of the trip point's shifts."""
    _, value = worst({name: abs(shift) for name, shift in shifts.items()})
    return value


def trip(env, netlist, name, centre, half_width):
    bench = TripBench({**env, "netlist": str(netlist)}, f"{name}.log")
    try:
        point, _ = search_trip(lambda difference: bench.decide(CODE, difference),
                               centre - half_width, centre + half_width, RESOLUTION, STEPS, WIDENINGS)
    finally:
        bench.close()
    return point


def main():
    env = environment()
    folder = Path(env["dir"])
    text = Path(env["netlist"]).read_text()
    drawn = trip(env, env["netlist"], "drawn", 0.0, WIDE)

    shifts = {}
    for source, name in (("A", "b_from_a"), ("B", "a_from_b")):
        netlist = folder / f"cells_{name}.spice"
        netlist.write_text(symmetrise(text, source))
        point = trip(env, netlist, name, drawn, NEAR)
        shifts[name] = drawn - point
        print(f"trip_{name}_na = {point * 1e9:.2f}")

    print(f"trip_drawn_na = {drawn * 1e9:.2f}")
    for name, shift in shifts.items():
        print(f"offset_{name}_na = {shift * 1e9:.2f}")
    print(f"offset_na = {largest(shifts) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"symmetry: {error}")
