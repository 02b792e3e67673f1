#!/usr/bin/env python3
"""Payload errors and the eye at the LA input against burst power, on the model with its noise."""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ancor import characterise, lane, measure, model_run  # noqa: E402
from ancor.pattern import GUARD, PREAMBLE, QUIET_PAYLOAD, UI, Burst, Pattern  # noqa: E402
from ancor.prbs import prbs7  # noqa: E402

LOW = 20e-6
SENSITIVITY_POWER = 40e-6
POINTS = 20
BURSTS = 32
EYE_BURSTS = 4
SEED = 1
# the binary is single-threaded, and the machine is shared
WORKERS = 3
# points either side of the trip level, where the eye is largest at high gain and smallest at low
TRIP_SIDES = (0.98, 1.02)

LEAD = 24
TAIL = 24
RUN_LOG = "command.log"


class ScanError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    power_uapp: float
    bursts: int
    payload_errors: int
    payload_bits: int
    eye_mv: float
    g_low_bursts: int
    valid_ui_worst: int
    settled_margin_mv_min: float
    os_code: int


COLUMNS = [field.name for field in fields(Point)]


class ScanPattern:
    """count bursts of one power on a dark line, each a preamble and a PRBS7 payload."""

    burst_rst_times = Pattern.burst_rst_times

    def __init__(self, current, count, lead=LEAD, tail=TAIL, ui=UI):
        if count < 1:
            raise ScanError(f"the eye pattern needs at least one burst, got {count}")
        self.ui = ui
        self.bits = [0] * lead
        self.currents = [0.0] * lead
        self.bursts = []
        preamble = [1 - k % 2 for k in range(PREAMBLE)]
        payload = prbs7(count * QUIET_PAYLOAD)
        for index in range(count):
            data = payload[index * QUIET_PAYLOAD:(index + 1) * QUIET_PAYLOAD]
            if index:
                self.bits += [0] * GUARD
                self.currents += [0.0] * GUARD
            first = len(self.bits)
            self.bits += preamble + data
            self.currents += [current * bit for bit in preamble + data]
            self.bursts.append(Burst(f"burst{index}", first, current,
                                     range(first + PREAMBLE, len(self.bits))))
        self.bits += [0] * tail
        self.currents += [0.0] * tail

    def __len__(self):
        return len(self.bits)


# inputs

def scan_powers(low, high, count, extra=()):
    """count log-spaced powers from low to high, with the extra ones that lie inside."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ScanError(f"a scan needs at least two points, got {count!r}")
    if not 0 < low < high:
        raise ScanError(f"need 0 < low < high, got {low!r} and {high!r}")
    powers = list(np.geomspace(low, high, count))
    powers[-1] = high
    powers += [value for value in extra if low < value < high]
    return sorted(set(powers))


def read_run_log(path):
    """sample_delay_ps and, where the run reached it, trip_level_uapp of a model bench's log."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: the model run's log is missing")
    try:
        figures = model_run.parse_figures(path.read_text())
    except model_run.ModelError as error:
        raise ScanError(f"{path}: {error}") from None
    if "sample_delay_ps" not in figures:
        raise ScanError(f"{path}: no sample_delay_ps, so the model run did not find its eye centre")
    return {name: figures[name] for name in ("sample_delay_ps", "trip_level_uapp") if name in figures}


def noisy_params(path):
    """The parameter file's values; every noise figure must be above the model's floor."""
    try:
        params = characterise.read_params(path)
    except (OSError, characterise.CharacterisationError) as error:
        raise ScanError(str(error)) from None
    noise = {name: value for name, value in params.items() if "noise" in name}
    if not noise:
        raise ScanError(f"{path} holds no noise parameter")
    quiet = [name for name, value in noise.items() if value <= model_run.NOISE_FLOOR]
    if quiet:
        raise ScanError(f"{path}: {', '.join(quiet)} at the floor, but the scan needs the noise on")
    if "tia_current_max" not in params:
        raise ScanError(f"{path} has no tia_current_max")
    return params


# one power

def worst_eye(t, la, bits, bursts):
    """Smallest inner eye (V) of la over the bursts' payloads, each at its own eye centre."""
    if not bursts:
        raise ScanError("no burst to take an eye from")
    return min(model_run.la_eye(t, la, bits, burst.payload.start, burst.payload.stop,
                                burst_first=burst.first)
               for burst in bursts)


def run_point(params, folder, power, bursts, delay_ps, seed, binary=model_run.BINARY,
              eye_bursts=EYE_BURSTS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # payload errors through the logic, calibration included
    burst_list = folder / "bursts.txt"
    results = folder / "results.txt"
    model_run.write_bursts([power] * bursts, burst_list)
    figures = model_run.run_bench(params, folder, "bursts",
                                  {"mode": "bursts", "bursts": burst_list, "results": results,
                                   "sample_delay_ps": f"{delay_ps:.1f}",
                                   "burst_rst_delay_ps": model_run.LATE_BURST_RST_PS, "seed": seed},
                                  binary=binary,
                                  required=("os_code", "cal_fail", "bursts_run", "window_violations"))
    if figures["cal_fail"]:
        raise ScanError(f"{power * 1e6:.2f} uApp: the logic's calibration failed")
    if figures["window_violations"]:
        raise ScanError(f"{power * 1e6:.2f} uApp: g_low moved after the arming window had closed")
    records = model_run.read_results(results)
    if len(records) != bursts:
        raise ScanError(f"{power * 1e6:.2f} uApp: {len(records)} results for {bursts} bursts")
    code = int(figures["os_code"])

    # eye at the LA input on the same power, with the calibration's code
    pattern = ScanPattern(power, eye_bursts)
    bits, amplitudes, levels = model_run.pattern_inputs(pattern)
    stimulus = folder / "eye_pattern.txt"
    trace = folder / "eye_la.txt"
    model_run.write_pattern(bits, amplitudes, levels, stimulus)
    figures = model_run.run_bench(params, folder, "eye",
                                  {"mode": "pattern", "pattern": stimulus, "la_trace": trace,
                                   "os_code": code, "sample_delay_ps": f"{delay_ps:.1f}",
                                   "burst_rst_delay_ps": model_run.LATE_BURST_RST_PS, "seed": seed},
                                  binary=binary, required=("uis", "window_violations"))
    if figures["window_violations"]:
        raise ScanError(f"{power * 1e6:.2f} uApp: g_low moved after the arming window in the eye run")
    t, la = model_run.read_la_trace(trace)
    try:
        eye = worst_eye(t, la, bits, pattern.bursts)
    except (lane.LaneError, measure.MeasureError) as error:
        # a closed eye has no centre to sample at, which the plot shows as a gap
        print(f"no eye at {power * 1e6:.2f} uApp: {error}")
        eye = math.nan

    return Point(power_uapp=power * 1e6, bursts=bursts,
                 payload_errors=sum(record.payload_errors for record in records),
                 payload_bits=QUIET_PAYLOAD * bursts, eye_mv=eye * 1e3,
                 g_low_bursts=sum(record.g_low for record in records),
                 valid_ui_worst=max(record.valid_ui for record in records),
                 settled_margin_mv_min=min(record.settled_margin_mv for record in records),
                 os_code=code)


def scan(params, folder, powers, bursts, delay_ps, seed, binary=model_run.BINARY, workers=WORKERS):
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        pending = [pool.submit(run_point, params, folder / f"p{index:02d}_{power * 1e6:.1f}uA", power,
                               bursts, delay_ps, seed + index, binary)
                   for index, power in enumerate(powers)]
        return [job.result() for job in pending]


# results

def write_csv(points, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow([f"{value:.4f}" if isinstance(value, float) else value
                             for value in astuple(point)])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: no scan results")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ScanError(f"{path}: header is not {','.join(COLUMNS)}")
    points = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ScanError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            values = [kind(text) for kind, text in zip(
                [float, int, int, int, float, int, int, float, int], row)]
        except ValueError:
            raise ScanError(f"{path}:{number}: unreadable row {row}") from None
        points.append(Point(*values))
    if not points:
        raise ScanError(f"{path}: no points")
    return points


def error_free_span(points):
    """Lowest and highest power (uApp) of the longest run of error-free points, by power."""
    ordered = sorted(points, key=lambda point: point.power_uapp)
    best, start = None, None
    for index, point in enumerate(ordered + [None]):
        if point is not None and point.payload_errors == 0:
            start = index if start is None else start
            continue
        if start is not None and (best is None or index - start > best[1] - best[0]):
            best = (start, index)
        start = None
    if best is None:
        return None
    return ordered[best[0]].power_uapp, ordered[best[1] - 1].power_uapp


def point_at(points, power_uapp):
    for point in points:
        if math.isclose(point.power_uapp, power_uapp, rel_tol=1e-3):
            return point
    raise ScanError(f"the scan has no point at {power_uapp:g} uApp")


def plot(points, png, corner, trip_uapp, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    ordered = sorted(points, key=lambda point: point.power_uapp)
    power = np.array([point.power_uapp for point in ordered])
    errors = np.array([point.payload_errors for point in ordered])
    eye = np.array([point.eye_mv for point in ordered])
    low_gain = np.array([point.g_low_bursts > point.bursts / 2 for point in ordered])
    bits = ordered[0].payload_bits

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                gridspec_kw={"height_ratios": [1, 2]})
    axes[0].plot(power, errors, "o-", color="tab:red", markersize=4)
    axes[0].set_ylabel(f"errors\n(of {bits} bits)")
    axes[0].set_ylim(-0.5, max(3, errors.max() * 1.2))
    if not errors.any():
        axes[0].text(0.99, 0.9, f"no payload errors in {bits * len(ordered)} bits", fontsize=8,
                     ha="right", va="top", transform=axes[0].transAxes)
    axes[1].plot(power, eye, "-", color="0.6", linewidth=0.8)
    axes[1].plot(power[~low_gain], eye[~low_gain], "o", color="tab:blue", markersize=4,
                 label="high gain")
    axes[1].plot(power[low_gain], eye[low_gain], "s", color="tab:orange", markersize=4,
                 label="low gain")
    axes[1].set_ylabel("eye at LA input (mV)")
    axes[1].set_xlabel("burst power (µApp)")
    axes[1].set_xscale("log")
    axes[1].set_ylim(bottom=0)
    ticks = [value for value in (20, 50, 100, 200, 500, 1000, 2000) if power[0] <= value <= power[-1]]
    axes[1].set_xticks(ticks, [f"{value:g}" for value in ticks])
    axes[1].xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())

    sensitivity = point_at(points, SENSITIVITY_POWER * 1e6)
    for axis in axes:
        axis.axvline(SENSITIVITY_POWER * 1e6, color="tab:green", linewidth=0.8, linestyle="--")
        if trip_uapp is not None:
            axis.axvline(trip_uapp, color="tab:purple", linewidth=0.8, linestyle=":")
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].annotate(f"{sensitivity.eye_mv:.1f} mV at 40 µApp",
                     (SENSITIVITY_POWER * 1e6, sensitivity.eye_mv), textcoords="offset points",
                     xytext=(6, -14), fontsize=8, color="tab:green")
    if trip_uapp is not None:
        axes[1].text(trip_uapp * 1.05, 0.92, f"trip {trip_uapp:.1f} µApp", fontsize=8,
                     color="tab:purple", transform=axes[1].get_xaxis_transform())
    axes[1].legend(loc="upper left", fontsize=8)
    axes[0].set_title(f"Model margin scan, {corner}, noise on, {ordered[0].bursts} bursts a point")
    figure.text(0.99, 0.005, f"generated by tools/margin_scan.py from {source}", fontsize=6,
                color="0.5", ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(png, dpi=100, metadata={"Software": "tools/margin_scan.py", "Source": str(source)})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="params.txt of a model run, beside its command.log")
    parser.add_argument("out", type=Path, help="folder for the runs and the CSV")
    parser.add_argument("--png", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--bursts", type=int, default=BURSTS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--binary", type=Path, default=model_run.BINARY)
    options = parser.parse_args(arguments)
    png = options.png or ROOT / "doc" / "img" / f"margin_scan_{options.corner}.png"

    print(f"margin scan: reading model run {options.params.parent}")
    try:
        params = noisy_params(options.params)
        run = read_run_log(options.params.parent / RUN_LOG)
        trip = run.get("trip_level_uapp")
        extra = [SENSITIVITY_POWER] + ([trip * 1e-6 * side for side in TRIP_SIDES] if trip else [])
        powers = scan_powers(LOW, params["tia_current_max"], options.points, extra)
        print(f"{len(powers)} powers from {powers[0] * 1e6:.1f} to {powers[-1] * 1e6:.1f} uApp, "
              f"{options.bursts} bursts each, sample delay {run['sample_delay_ps']:.1f} ps, "
              f"noise seeds from {options.seed}")
        points = scan(options.params, options.out, powers, options.bursts, run["sample_delay_ps"],
                      options.seed, options.binary, options.workers)
        options.out.mkdir(parents=True, exist_ok=True)
        table = options.out / f"margin_scan_{options.corner}.csv"
        write_csv(points, table)

        span = error_free_span(points)
        sensitivity = point_at(points, SENSITIVITY_POWER * 1e6)
        print(f"payload_errors = {sum(point.payload_errors for point in points)}")
        print(f"payload_bits = {sum(point.payload_bits for point in points)}")
        if span:
            print(f"error_free_low_uapp = {span[0]:.2f}")
            print(f"error_free_high_uapp = {span[1]:.2f}")
        print(f"eye_40uapp_mv = {sensitivity.eye_mv:.2f}")
        closed = [point.power_uapp for point in points if not math.isfinite(point.eye_mv)]
        if closed:
            print("no eye at " + ", ".join(f"{value:.1f}" for value in closed) + " uApp")
        finite = [point for point in points if math.isfinite(point.eye_mv)]
        if finite:
            smallest = min(finite, key=lambda point: point.eye_mv)
            print(f"eye_min_mv = {smallest.eye_mv:.2f} at {smallest.power_uapp:.1f} uApp")
        png.parent.mkdir(parents=True, exist_ok=True)
        plot(points, png, options.corner, trip, options.params.parent)
    except (ScanError, model_run.ModelError, ValueError, OSError) as error:
        print(f"margin scan failed: {error}", file=sys.stderr)
        return 1
    print(f"margin scan: {table}, {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
