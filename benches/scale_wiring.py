# ---------------------------------------------------------------------------
# scale_wiring.py  extracted wiring capacitance scaled by one factor
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class WiringError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"capacitance {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"capacitance {text!r} is not a finite positive value")
    return value


def scale_netlist(text, factor):
    """The netlist with every capacitor multiplied by factor, and the totals before and after."""
    if not math.isfinite(factor) or factor <= 0:
        raise WiringError(f"factor {factor} is not a positive number")

    lines, before, count = [], 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise WiringError(f"line {number}: capacitor with {len(fields)} fields: {line.strip()!r}")
            value = spice_value(fields[3])
            before += value
            count += 1
            line = f"{fields[0]} {fields[1]} {fields[2]} {value * factor:.6e}"
        lines.append(line)

    if count == 0:
        raise WiringError("the netlist holds no capacitor")
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise WiringError("the netlist holds no complete subcircuit")
    return "\n".join(lines) + "\n", count, before, before * factor


def main():
    parser = argparse.ArgumentParser(description="Scale the wiring capacitors of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("factor", type=float)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()

    try:
        text = args.source.read_text(encoding="utf-8")
        scaled, count, before, after = scale_netlist(text, args.factor)
    except (OSError, UnicodeDecodeError, WiringError) as error:
        sys.exit(f"scale_wiring: {error}")

    header = (f"* {args.source.name} with its {count} wiring capacitors scaled by {args.factor}, "
              f"written by benches/scale_wiring.py\n")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(header + scaled, encoding="utf-8")
    print(f"{args.target}: {count} capacitors, {before * 1e15:.1f} fF scaled to {after * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
