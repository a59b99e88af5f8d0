# ---------------------------------------------------------------------------
# plot_curves.py  datasheet curves and model records from a run
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense import model  # noqa: E402
from boltsense.measure import MeasurementError, read_prints  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
VDD = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_cold": 1.98}
NA = 1e-9

# Rows of the offset bench's 40 samples, and the corners that they cover.
# The other corners take the spread from the calibration rows' samples.
OFFSET_ROWS = {"tt": "offset_sigma_tt", "ff_cold": "offset_sigma_ff_cold"}
OFFSET_SAMPLES = 40
CALIB_SAMPLES = 8

# One DAC unit is a pfet of 7 um2 in weak inversion; its current mismatch is
# 3.8 % sigma by the kit's matching constant (1.3 % at 60 um2, scaled by area).
UNIT_MISMATCH = 0.038

DRAWS = 20000
SEED = 7
RESIDUAL_LIMIT = 25 * NA
BEYOND_TARGET = 0.01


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


def read_values(path, row, corner):
    """A row's values at a corner in values.csv: each sample's, and the statistic of a spread row."""
    try:
        with path.open(encoding="utf-8", newline="") as handle:
            lines = list(csv.DictReader(handle))
    except (OSError, csv.Error) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if lines and not {"row", "where", "value"} <= set(lines[0]):
        raise MeasurementError(f"{path} has no row, where and value columns")

    samples, statistic = {}, None
    for line in lines:
        if line["row"] != row:
            continue
        where = line["where"] or ""
        sample = re.fullmatch(r"(\w+) sample (\d+)", where)
        spread = re.fullmatch(r"(\w+), sigma of (\d+) samples", where)
        if not sample and not spread:
            raise MeasurementError(f"{path}: unparsed place {where!r} of {row}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: {row} at {where} is {line['value']!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {row} at {where} is {line['value']!r}")
        if sample and sample.group(1) == corner:
            number = int(sample.group(2))
            if samples.setdefault(number, value) != value:
                raise MeasurementError(f"{path}: {row} gives sample {number} twice")
        elif spread and spread.group(1) == corner:
            statistic = (int(spread.group(2)), value)
    return [samples[k] * NA for k in sorted(samples)], statistic


def offset_samples(run, corner):
    """The offset bench's samples at a corner, A, and where they were read.

    A spread row leaves only its sigma in values.csv, so the samples are then
    read from the bench's own logs and checked against that sigma.
    """
    row = OFFSET_ROWS[corner]
    values = run / "spec" / "values.csv"
    offsets, statistic = read_values(values, row, corner) if values.is_file() else ([], None)
    source = f"values.csv, row {row}"
    if not offsets:
        folders = {}
        for path in (run / "spec" / "offset").glob(f"{corner}_sample_*"):
            match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
            if match and path.is_dir():
                folders[int(match.group(1))] = path
        offsets = [figures(folders[k])["offset_na"] * NA for k in sorted(folders)]
        source = f"offset bench logs, {corner}_sample_*"
    if len(offsets) != OFFSET_SAMPLES:
        raise MeasurementError(f"{len(offsets)} samples of the offset bench at {corner} in {run}, "
                               f"expected {OFFSET_SAMPLES} in values.csv (row {row}) or in spec/offset")

    if statistic is None:
        source += ", no sigma in values.csv to check against"
    else:
        count, sigma = statistic
        _, found = model.offset_spread(offsets)
        if count != len(offsets) or not math.isclose(found, sigma * NA, rel_tol=1e-4):
            raise MeasurementError(f"{row}: values.csv gives sigma {sigma:.2f} nA of {count} samples, "
                                   f"the logs {found / NA:.2f} nA of {len(offsets)}")
        source += f", sigma {sigma:.2f} nA as in values.csv"
    return offsets, source


def parameters(run):
    """The model's parameters at each corner, from the run's block benches."""
    spec = run / "spec"
    result = {}
    for corner in CORNERS:
        (fit,) = [figures(path) for path in corner_runs(spec, "model", corner)]
        (trim,) = [figures(path) for path in corner_runs(spec, "trim", corner)]
        if corner in OFFSET_ROWS:
            offsets, source = offset_samples(run, corner)
        else:
            offsets = [figures(path)["pretrim_na"] * NA for path in corner_runs(spec, "calib", corner)]
            source = "calib, pretrim_na"
            if len(offsets) != CALIB_SAMPLES:
                raise MeasurementError(f"{len(offsets)} calib runs at {corner}, expected {CALIB_SAMPLES} samples")

        # The samples share their seeds over the corners, so their mean is
        # not the circuit's. The nominal offset, from the trim bench's trip
        # point at code 32 without mismatch, is the centre instead.
        nominal = (trim["trip_code32_na"] + trim["iu_na"]) * NA
        mean, sigma = model.offset_spread(offsets, centre=nominal)
        band = fit["frontend_bw_mhz"] * 1e6
        result[corner] = {
            "fit": fit, "trim": trim, "offset_mean": mean, "offset_sigma": sigma, "samples": len(offsets),
            "source": source, "unit": fit["iu_na"] * NA, "noise": fit["noise_rms_na"] * NA,
            "gain": fit["gain_kohm"] * 1e3, "band": band, "correlation": model.vote_correlation(band),
        }
    return result


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def calibrated(p, correlation, rng):
    """Offsets before trim and residuals after a noisy calibration, DRAWS of each."""
    offsets = rng.normal(p["offset_mean"], p["offset_sigma"], DRAWS)
    found = np.empty(DRAWS)
    for k, offset in enumerate(offsets):
        errors = tuple(rng.normal(0.0, UNIT_MISMATCH / math.sqrt(1 << bit)) for bit in range(model.BITS))
        comparator = model.Comparator(offset, model.Trim(p["unit"], errors), p["noise"], rng, correlation)
        found[k] = comparator.residual(model.calibrate(comparator))
    return offsets, found


def outside_range(offsets, unit):
    up, down = model.Trim(unit).range()
    return float(np.mean((offsets > up) | (offsets < -down)))


def beyond_limit(found, offsets=None, unit=None):
    """Fraction of parts left beyond 25 nA; of those inside the trim range too, given the offsets."""
    beyond = np.abs(found) > RESIDUAL_LIMIT
    if offsets is not None:
        up, down = model.Trim(unit).range()
        beyond &= (offsets <= up) & (offsets >= -down)
    return float(np.mean(beyond))


def target_note(beyond):
    if beyond <= BEYOND_TARGET:
        return "met"
    return f"missed by {100 * (beyond - BEYOND_TARGET):.2f} points"


def error_curve(differences, found, noise):
    """Wrong decisions at each |IIN - IREF|, both signs, over the residuals drawn."""
    rates = []
    for difference in differences:
        wrong = [0.5 * (model.error_rate(difference, r, noise) + model.error_rate(-difference, r, noise))
                 for r in found[::20]]
        rates.append(float(np.mean(wrong)))
    return np.array(rates)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def pyplot():
    """matplotlib, imported only to draw, so that the records' tests run without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def finish(figure, axes, run, path):
    figure.text(0.99, 0.01, f"run {run.resolve().name}", ha="right", va="bottom", fontsize=6, color="grey")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)


def plot_delay(params, run, path):
    figure, axes = pyplot().subplots(figsize=(6.4, 4.0))
    overdrives = np.logspace(math.log10(0.02e-6), math.log10(0.5e-6), 60)
    for corner, p in params.items():
        fit, swing = p["fit"], VDD[corner] / 2

        # the slower direction at 0.1 uA, which the delay row judges
        direction = max(("rise", "fall"), key=lambda d: fit[f"delay_{d}_100na_ns"])
        labels = sorted({int(name.split("_")[2][:-2]) for name in fit if name.startswith(f"delay_{direction}_")})
        points = {n: (fit[f"overdrive_{direction}_{n}na_na"] * NA, fit[f"delay_{direction}_{n}na_ns"]) for n in labels}
        checked = [n for n in labels if f"model_{direction}_{n}na_ns" in fit]
        fitted = [n for n in labels if n not in checked]
        t0, tau = fit[f"t0_{direction}_ps"] * 1e-12, fit[f"tau_{direction}_ps"] * 1e-12
        curve = [model.delay(d, t0, tau, p["gain"], swing) * 1e9 for d in overdrives]

        colour = COLOURS[corner]
        axes.plot(overdrives * 1e6, curve, color=colour, label=f"{corner} model ({direction})")
        axes.plot([points[n][0] * 1e6 for n in fitted], [points[n][1] for n in fitted], "o", color=colour)
        axes.plot([points[n][0] * 1e6 for n in checked], [points[n][1] for n in checked], "s", mfc="none",
                  color=colour)
    axes.set_xscale("log")
    ticks = [0.02, 0.05, 0.1, 0.2, 0.5]
    axes.set_xticks(ticks, [f"{t:g}" for t in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("Overdrive |IIN - IREF| (uA)")
    axes.set_ylabel("Clock to OUTP (ns)")
    axes.set_title("Delay, extracted core against the model (dots: fitted, squares: checked)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, axes, run, path)


def plot_offsets(draws, run, path):
    figure, axes = pyplot().subplots(figsize=(6.4, 4.0))
    bins = np.linspace(-60, 60, 121)
    for corner, (_, found) in draws.items():
        axes.hist(found / NA, bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    for limit in (-RESIDUAL_LIMIT, RESIDUAL_LIMIT):
        axes.axvline(limit / NA, color="grey", linestyle="--")
    axes.set_xlabel("Residual offset after calibration (nA)")
    axes.set_ylabel(f"Draws of {DRAWS}")
    axes.set_title("Model, correlated noisy votes, DAC mismatch", fontsize=9)
    finish(figure, axes, run, path)


def plot_errors(params, draws, run, path):
    figure, axes = pyplot().subplots(figsize=(6.4, 4.0))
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
    finish(figure, axes, run, path)
    return differences, curves


def plot_trim(params, run, path):
    figure, axes = pyplot().subplots(figsize=(6.4, 4.0))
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
    finish(figure, axes, run, path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet curves and model records from a sign-off run folder")
    parser.add_argument("run", type=Path, help="folder of a signoff run, or of signoff sim runs")
    parser.add_argument("plots", type=Path, help="folder for the pictures")
    arguments = parser.parse_args()
    run = arguments.run
    arguments.plots.mkdir(parents=True, exist_ok=True)

    params = parameters(run)
    print(f"run {run}")
    for corner, p in params.items():
        print(f"{corner:<9} offset spread from {p['samples']} samples, {p['source']}")

    rng = np.random.default_rng(SEED)
    draws = {corner: calibrated(p, p["correlation"], rng) for corner, p in params.items()}

    # The same draws again with independent votes, to show what the
    # correlation costs
    rng = np.random.default_rng(SEED)
    independent = {corner: calibrated(p, 0.0, rng)[1] for corner, p in params.items()}

    plot_delay(params, run, arguments.plots / "delay_overdrive.png")
    plot_trim(params, run, arguments.plots / "trim_transfer.png")
    plot_offsets(draws, run, arguments.plots / "residual_distribution.png")
    differences, curves = plot_errors(params, draws, run, arguments.plots / "error_rate.png")

    print(f"{'corner':<9} {'Iu nA':>7} {'noise nA':>9} {'bw MHz':>7} {'rho':>6} {'centre':>7} {'sigma':>7} "
          f"{'range':>7} {'outside':>8} {'res 3sd':>8} {'res max':>8} {'> 25 nA':>8} {'inside':>8} "
          f"{'indep.':>8} {'err 0.1 uA':>11}  target 1 %")
    for corner, p in params.items():
        offsets, found = draws[corner]
        beyond = beyond_limit(found)
        at_100 = float(np.interp(100 * NA, differences, curves[corner]))
        up, _ = model.Trim(p["unit"]).range()
        print(f"{corner:<9} {p['unit'] / NA:7.3f} {p['noise'] / NA:9.2f} {p['band'] / 1e6:7.2f} "
              f"{p['correlation']:6.3f} {p['offset_mean'] / NA:7.1f} {p['offset_sigma'] / NA:7.1f} {up / NA:7.1f} "
              f"{outside_range(offsets, p['unit']):8.4f} {3 * np.std(found) / NA:8.2f} "
              f"{np.max(np.abs(found)) / NA:8.2f} {beyond:8.4f} {beyond_limit(found, offsets, p['unit']):8.4f} "
              f"{beyond_limit(independent[corner]):8.4f} "
              f"{at_100:11.2e}  {target_note(beyond)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"plot_curves: {error}")
