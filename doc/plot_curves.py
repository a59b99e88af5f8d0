# ---------------------------------------------------------------------------
# plot_curves.py  datasheet curves from a whole sign-off run
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense import model  # noqa: E402
from boltsense.measure import MeasurementError, read_prints  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
NA = 1e-9

# One DAC unit is a pfet of 60 um2; its current mismatch is 1.3 % sigma at
# 8.6 nA by the kit's matching constant (the unit's own sizing note).
UNIT_MISMATCH = 0.013

DRAWS = 20000
SEED = 7
RESIDUAL_LIMIT = 25 * NA


# ---------------------------------------------------------------------------
# Figures of the run
# ---------------------------------------------------------------------------

def figures(folder):
    log = folder / "command.log"
    try:
        return read_prints(log.read_text(encoding="utf-8"))
    except OSError as error:
        raise MeasurementError(f"cannot read {log}: {error}") from error


def corner_runs(spec, bench, corner):
    """Every run folder of a bench at a corner, samples included, crossings excluded."""
    runs = [path for path in sorted((spec / bench).glob(f"{corner}*"))
            if path.is_dir() and "_temp_" not in path.name and "_fclk_" not in path.name
            and path.name.replace(corner, "", 1)[:1] in ("", "_", "-", "s")]
    if not runs:
        raise MeasurementError(f"no {bench} run at {corner} under {spec}")
    return runs


def parameters(spec):
    """The model's parameters at each corner, from the run's block benches."""
    result = {}
    for corner in CORNERS:
        (fit,) = [figures(path) for path in corner_runs(spec, "model", corner)]
        calib = [figures(path) for path in corner_runs(spec, "calib", corner)]
        (trim,) = [figures(path) for path in corner_runs(spec, "trim", corner)]
        # The samples share their seeds over the corners, so their mean is
        # not the circuit's. The nominal offset, from the trim bench's trip
        # point at code 32 without mismatch, is the centre instead.
        nominal = (trim["trip_code32_na"] + trim["iu_na"]) * NA
        mean, sigma = model.offset_spread([c["pretrim_na"] * NA for c in calib], centre=nominal)
        result[corner] = {
            "fit": fit, "trim": trim, "offset_mean": mean, "offset_sigma": sigma,
            "samples": len(calib), "unit": fit["iu_na"] * NA, "noise": fit["noise_rms_na"] * NA,
            "gain": fit["gain_kohm"] * 1e3,
        }
    return result


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def plot_delay(params, vdd, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    overdrives = np.logspace(math.log10(0.05e-6), math.log10(5e-6), 60)
    for corner, p in params.items():
        fit, swing = p["fit"], vdd[corner] / 2
        # the slower direction at 0.1 uA, which the delay row judges
        direction = max(("rise", "fall"), key=lambda d: fit[f"delay_{d}_100na_ns"])
        points = [(fit[f"overdrive_{direction}_{n}na_na"] * NA, fit[f"delay_{direction}_{n}na_ns"])
                  for n in (100, 300, 1000, 3000)]
        t0, tau = fit[f"t0_{direction}_ps"] * 1e-12, fit[f"tau_{direction}_ps"] * 1e-12
        curve = [model.delay(d, t0, tau, p["gain"], swing) * 1e9 for d in overdrives]
        axes.plot(overdrives * 1e6, curve, color=COLOURS[corner], label=f"{corner} model ({direction})")
        axes.plot([d * 1e6 for d, _ in points[1:]], [t for _, t in points[1:]], "o", color=COLOURS[corner])
        axes.plot([points[0][0] * 1e6], [points[0][1]], "s", mfc="none", color=COLOURS[corner])
    axes.set_xscale("log")
    axes.set_xlabel("Overdrive |IIN - IREF| (uA)")
    axes.set_ylabel("Clock to OUTP (ns)")
    axes.set_title("Delay, extracted core (dots: fit points, squares: 0.1 uA)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def calibrated(p, rng):
    """Offsets before trim and residuals after a noisy calibration, DRAWS of each."""
    offsets = rng.normal(p["offset_mean"], p["offset_sigma"], DRAWS)
    found = np.empty(DRAWS)
    for k, offset in enumerate(offsets):
        errors = tuple(rng.normal(0.0, UNIT_MISMATCH / math.sqrt(1 << bit)) for bit in range(model.BITS))
        comparator = model.Comparator(offset, model.Trim(p["unit"], errors), p["noise"], rng)
        found[k] = comparator.residual(model.calibrate(comparator))
    return offsets, found


def plot_offsets(params, draws, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    bins = np.linspace(-60, 60, 121)
    for corner, (_, found) in draws.items():
        axes.hist(found / NA, bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    for limit in (-RESIDUAL_LIMIT, RESIDUAL_LIMIT):
        axes.axvline(limit / NA, color="grey", linestyle="--")
    axes.set_xlabel("Residual offset after calibration (nA)")
    axes.set_ylabel(f"Draws of {DRAWS}")
    axes.set_title("Model, noisy votes, DAC mismatch", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def error_curve(differences, found, noise):
    """Wrong decisions at each |IIN - IREF|, both signs, over the residuals drawn."""
    rates = []
    for difference in differences:
        wrong = [0.5 * (model.error_rate(difference, r, noise) + model.error_rate(-difference, r, noise))
                 for r in found[::20]]
        rates.append(float(np.mean(wrong)))
    return np.array(rates)


def plot_errors(params, draws, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    differences = np.linspace(2 * NA, 300 * NA, 75)
    curves = {}
    for corner, (_, found) in draws.items():
        curves[corner] = error_curve(differences, found, params[corner]["noise"])
        axes.semilogy(differences / NA, curves[corner], color=COLOURS[corner], label=corner)
    axes.axvline(100, color="grey", linestyle="--")
    axes.set_ylim(1e-12, 1)
    axes.set_xlabel("|IIN - IREF| (nA)")
    axes.set_ylabel("Probability of a wrong decision")
    axes.set_title("Model, noise and calibrated residual included", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return differences, curves


def plot_trim(params, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    codes = np.arange(64)
    for corner, p in params.items():
        trim = p["trim"]
        unit = trim["iu_na"] * NA
        # trip(c) = offset - (2c - 63) Iu, through the measured trip at code 32
        offset = trim["trip_code32_na"] * NA + unit
        axes.plot(codes, [(offset - (2 * c - 63) * unit) / NA for c in codes], color=COLOURS[corner],
                  label=f"{corner}, Iu {trim['iu_na']:.2f} nA")
        axes.plot([0, 32, 63], [trim[f"trip_code{c}_na"] for c in (0, 32, 63)], "o", color=COLOURS[corner])
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Trip point IIN - IREF (nA)")
    axes.set_title("Trim transfer, extracted core (dots: bisected trip points)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run folder")
    parser.add_argument("run", type=Path, help="folder of signoff run signoff/boltsense.toml")
    parser.add_argument("plots", type=Path, help="folder for the pictures")
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    arguments.plots.mkdir(parents=True, exist_ok=True)

    vdd = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_cold": 1.98}
    params = parameters(spec)
    rng = np.random.default_rng(SEED)
    draws = {corner: calibrated(p, rng) for corner, p in params.items()}

    plot_delay(params, vdd, arguments.plots / "delay_overdrive.png")
    plot_trim(params, arguments.plots / "trim_transfer.png")
    plot_offsets(params, draws, arguments.plots / "residual_distribution.png")
    differences, curves = plot_errors(params, draws, arguments.plots / "error_rate.png")

    print(f"{'corner':<9} {'Iu nA':>7} {'noise nA':>9} {'offset mean':>12} {'sigma':>7} {'samples':>8} "
          f"{'range':>7} {'outside':>8} {'res 3sd':>8} {'res max':>8} {'> 25 nA':>8} {'err 0.1 uA':>11}")
    for corner, p in params.items():
        offsets, found = draws[corner]
        beyond = np.mean(np.abs(found) > RESIDUAL_LIMIT)
        at_100 = float(np.interp(100 * NA, differences, curves[corner]))
        up, down = model.Trim(p["unit"]).range()
        outside = np.mean((offsets > up) | (offsets < -down))
        print(f"{corner:<9} {p['unit'] / NA:7.3f} {p['noise'] / NA:9.2f} {p['offset_mean'] / NA:12.1f} "
              f"{p['offset_sigma'] / NA:7.1f} {p['samples']:8d} {up / NA:7.1f} {outside:8.4f} {3 * np.std(found) / NA:8.2f} "
              f"{np.max(np.abs(found)) / NA:8.2f} {beyond:8.4f} {at_100:11.2e}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"plot_curves: {error}")
