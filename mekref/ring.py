"""Band figures of the ring bench, from the files its deck writes."""

import os
import sys

import numpy as np

from mekref import edges

COLUMNS = ["out", "frac", "vdd", "idd", "temp", "sel0", "sel1"]
BANDS = 4
DRIFT_RUNS = 7
TARGET = 320e6
SETTLE = 3e-9
STEPS_PER_PERIOD = 50
LEAST_PERIODS = 1
WIDE = (0.30, 0.70)
NARROW = (0.40, 0.60)
GAP = 0.10


class BenchError(Exception):
    pass


def levels(data):
    """Frequency and mean supply current of every flat stretch of frac."""
    time, frac = data["time"], data["frac"]
    vdd = data["vdd"][0]
    rising = edges.crossings(time, data["out"], vdd / 2, "rise")

    flat = np.abs(np.diff(frac)) < 1e-9
    result = {}
    index = 0
    while index < flat.size:
        if not flat[index]:
            index += 1
            continue
        end = index
        while end < flat.size and flat[end]:
            end += 1
        start_time, stop_time = time[index], time[end]
        value = round(float(frac[index]), 3)
        index = end

        inside = edges.window(rising, start_time + SETTLE, stop_time)
        try:
            frequency = edges.frequency(inside, least=LEAST_PERIODS)
        except edges.MeasurementError as error:
            raise BenchError(f"level {value} of vdd: {error}") from error

        span = (time >= inside[0]) & (time <= inside[-1])
        step = np.max(np.diff(time[span]))
        if step * STEPS_PER_PERIOD * frequency > 1.0 + 1e-6:
            raise BenchError(
                f"level {value} of vdd: time step {step:.3g} s is under "
                f"{STEPS_PER_PERIOD} steps a period")

        current = -edges.time_average(time, data["idd"], inside[0], inside[-1])
        result[value] = (frequency, current)
    return result


def read(name):
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    columns = edges.read_wrdata(path, COLUMNS, single_scale=True)
    if columns["time"].size < 1000:
        raise BenchError(f"{path} holds only {columns['time'].size} rows")
    if np.any(np.diff(columns["time"]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return columns


def need(table, value, where):
    if value not in table:
        raise BenchError(f"{where} has no level at {value} of vdd")
    return table[value][0]


def crossing(table, where):
    """Fraction of vdd where the frequency passes the target, linear between levels."""
    points = sorted((value, frequency) for value, (frequency, _) in table.items() if value > 0)
    for (x0, f0), (x1, f1) in zip(points[:-1], points[1:]):
        if f0 <= TARGET <= f1 and f1 > f0:
            return x0 + (TARGET - f0) * (x1 - x0) / (f1 - f0), (f1 - f0) / (x1 - x0)
    raise BenchError(
        f"{where}: 320 MHz lies outside {points[0][1] / 1e6:.0f} to "
        f"{points[-1][1] / 1e6:.0f} MHz over the swept vc")


def drift_margin(fractions, vdd):
    """Narrow-to-wide gap less the spread of the lock voltage, in mV at the corner's vdd.

    The window's thresholds are fractions of the supply, so the lock voltage is
    taken as a fraction of each run's own vdd, not in volts.
    """
    if len(fractions) < 2:
        raise BenchError("the drift margin needs at least two drift runs")
    return 1000 * vdd * (GAP - (max(fractions) - min(fractions)))


def plot(bands, vdd, temp, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for code, table in enumerate(bands):
        values = sorted(table)
        axes.plot([v * vdd for v in values], [table[v][0] / 1e6 for v in values],
                  marker="o", markersize=3, label=f"band {code}")
    for fraction, style in ((WIDE[0], "--"), (WIDE[1], "--"), (NARROW[0], ":"), (NARROW[1], ":")):
        axes.axvline(fraction * vdd, color="grey", linestyle=style, linewidth=0.8)
    axes.axhline(TARGET / 1e6, color="black", linewidth=0.8)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("ring frequency (MHz)")
    title = f"{temp:.0f} C, {vdd:.2f} V"
    axes.set_title(f"ring tuning, {corner} ({title})" if corner else f"ring tuning, {title}",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")

    bands = []
    for code in range(BANDS):
        data = read(f"ring_band{code}")
        if round(data["sel0"][0]) != code % 2 or round(data["sel1"][0]) != code // 2:
            raise BenchError(f"ring_band{code} was run with another band code")
        bands.append(levels(data))
        if code == 0:
            vdd = float(data["vdd"][0])
            temp = float(data["temp"][0])

    low = [need(t, WIDE[0], f"band {c}") for c, t in enumerate(bands)]
    high = [need(t, WIDE[1], f"band {c}") for c, t in enumerate(bands)]
    narrow_low = [need(t, NARROW[0], f"band {c}") for c, t in enumerate(bands)]
    narrow_high = [need(t, NARROW[1], f"band {c}") for c, t in enumerate(bands)]
    start = [need(t, 0.0, f"band {c}") for c, t in enumerate(bands)]

    band_span = max(h / l for h, l in zip(high, low))
    band_overlap = min(100 * (high[k] / low[k + 1] - 1) for k in range(BANDS - 1))
    narrow_overlap = min(100 * (narrow_high[k] / narrow_low[k + 1] - 1) for k in range(BANDS - 1))
    margins = [100 * min(h / TARGET - 1, 1 - l / TARGET) for h, l in zip(high, low)]
    holding = int(np.argmax(margins))

    _, slope = crossing(bands[holding], f"band {holding}")
    kvco = slope / vdd / 1e6

    fractions = []
    temperatures = []
    for run in range(DRIFT_RUNS):
        data = read(f"ring_drift{run}")
        code = round(data["sel0"][0]) + 2 * round(data["sel1"][0])
        if code != holding:
            raise BenchError(
                f"ring_drift{run} swept band {code}, but band {holding} holds 320 MHz")
        fraction, _ = crossing(levels(data), f"drift run {run}")
        fractions.append(fraction)
        temperatures.append(float(data["temp"][0]))
    if not any(abs(t - temp) < 0.5 for t in temperatures):
        raise BenchError("no drift run at the corner temperature")
    drift = drift_margin(fractions, vdd)

    print(f"band_span = {band_span:.4f}")
    print(f"band_overlap_pct = {band_overlap:.3f}")
    print(f"target_margin_pct = {max(margins):.3f}")
    print(f"narrow_overlap_pct = {narrow_overlap:.3f}")
    print(f"drift_margin_mv = {drift:.2f}")
    print(f"vc0_mhz = {min(start) / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")

    plot(bands, vdd, temp, os.path.join(os.environ["SIGNOFF_DIR"], "ring_tuning.png"))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
