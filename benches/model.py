#!/usr/bin/env python3
"""Model bench: 1,000 bursts of random power through the real-number model and the logic."""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ancor import char_tia, characterise, environment, lane, measure, model_run  # noqa: E402
from ancor.pattern import UI  # noqa: E402

LOW = 40e-6
HIGH = 1.6e-3
BURSTS = 1000
POWER_SEED = 20261221
NOISE_SEED = 1

# eye-centre sweep on a quiet burst, delay from a pad bit's start to its sampling instant
SWEEP_PS = np.arange(0.0, 3200.0, 50.0)

# fixed cases around the trip level, each after a loud and after a quiet burst
TRIP_CASES = [("trip_plus", 1 + 1e-4, 0), ("trip_minus", 1 - 1e-4, 0),
              ("trip_1sigma", 1, 1), ("trip_2sigma", 1, 2), ("trip_3sigma", 1, 3)]
TRACE_BURSTS = 6

# Model runs that need no result of another go side by side, each a single-threaded process:
# the eye-centre sweep, then the settling, resting, trip and random runs, then the fixed cases.
WORKERS = 4

# g_low rises inside the arming window and g_low edges after it, over every bursts run,
# added up from the runs' threads under the lock
window = {"g_low_rises": 0, "violations": 0}
window_lock = threading.Lock()


def bursts_run(params, folder, name, amplitudes, delay, extra=None,
               burst_rst_delay=model_run.LATE_BURST_RST_PS, check_rst=True):
    path = folder / f"{name}_bursts.txt"
    results = folder / f"{name}_results.txt"
    model_run.write_bursts(amplitudes, path)
    plusargs = {"mode": "bursts", "bursts": path, "results": results,
                "sample_delay_ps": f"{delay:.1f}", "burst_rst_delay_ps": f"{burst_rst_delay:.1f}",
                "seed": NOISE_SEED}
    plusargs.update(extra or {})
    figures = model_run.run_bench(params, folder, name, plusargs,
                                  required=("os_code", "cal_fail", "bursts_run", "comparison_noise_v",
                                            "prbs_checker_errors", "prbs_checker_bits",
                                            "window_g_low_rises", "window_violations"))
    with window_lock:
        window["g_low_rises"] += int(figures["window_g_low_rises"])
        window["violations"] += int(figures["window_violations"])
    if figures["cal_fail"]:
        raise model_run.ModelError(f"{name}: the logic's calibration failed "
                                   f"(os_code {figures['os_code']:.0f})")
    records = model_run.read_results(results)
    if len(records) != len(amplitudes) or int(figures["bursts_run"]) != len(amplitudes):
        raise model_run.ModelError(f"{name}: {len(records)} results for {len(amplitudes)} bursts")
    late = model_run.rst_violations(records) if check_rst else []
    if late:
        first = late[0]
        raise model_run.ModelError(
            f"{name}: burst_rst misses its window at {len(late)} bursts, the first burst "
            f"{first.index}: rise {first.rst_rise_ui:.2f} UI into the guard, fall "
            f"{first.rst_fall_ui:.2f} UI after the first bit")
    return figures, records


def find_eye_centre(params, folder, pool):
    # Away from the eye centre burst_rst reaches the front end outside its window, which the
    # sweep leaves unjudged. Each delay's run has files of its own in the sweep folder.
    sweep = folder / "sweep"
    sweep.mkdir(exist_ok=True)

    def errors_at(delay):
        _, records = bursts_run(params, sweep, f"delay_{delay:.0f}ps", [LOW], delay,
                                check_rst=False)
        return records[0].payload_errors

    errors = list(pool.map(errors_at, SWEEP_PS))
    return model_run.eye_centre_delay(SWEEP_PS, errors), errors


def hold_rest(params_path, quiet, folder):
    """The model's resting error and drift on the level characterisation's resting run, as
    lines to print."""
    params = characterise.read_params(params_path)
    transistors = [params.get(name) for name in ("level_rest_error", "level_drift")]
    if None in transistors:
        raise model_run.ModelError(f"{params_path} has no level_rest_error or level_drift")
    model = model_run.hold_rest(quiet, folder)
    lines = []
    for name, simulated, measured in zip(("rest_error", "drift"), model, transistors):
        lines.append(f"{name}_model_mv = {simulated * 1e3:.4f}")
        lines.append(f"{name}_tran_mv = {measured * 1e3:.4f}")
    return lines


def find_trip_level(quiet, folder, delay):
    """Smallest amplitude that sets low gain, by bisection in the model with noise at its floor."""
    def tripped(amplitude):
        _, records = bursts_run(quiet, folder, "trip", [amplitude], delay)
        return records[0].g_low == 1

    return model_run.bisect_trip(tripped, LOW, HIGH)


def switch_settling(params_path, quiet, folder):
    """The model's settling after each switch beside the transistors', and the larger error,
    as lines to print."""
    transistors = [characterise.read_params(params_path).get(f"tia_settle_{name}")
                   for name in ("to_low", "to_high")]
    if None in transistors:
        raise model_run.ModelError(f"{params_path} has no tia_settle_to_low or tia_settle_to_high")
    # g_low switches where it did on the transistors
    vdd = characterise.read_params(params_path).get("tia_supply")
    if vdd is None:
        raise model_run.ModelError(f"{params_path} has no tia_supply")
    try:
        edges = char_tia.measured_switches(folder, vdd)
    except char_tia.TiaCharError as error:
        raise model_run.ModelError(f"the TIA's switching run: {error}") from None
    model = model_run.switch_settling(quiet, folder, edges)
    lines = []
    for name, simulated, measured in zip(("to_low", "to_high"), model, transistors):
        lines.append(f"settle_{name}_model_ui = {simulated / UI:.4f}")
        lines.append(f"settle_{name}_tran_ui = {measured / UI:.4f}")
    lines.append(f"settle_error_ui = {model_run.settle_error_ui(model, transistors):.4f}")
    return lines


def trip_cases(trip, sigma):
    cases = []
    for name, factor, sigmas in TRIP_CASES:
        amplitude = trip * factor - sigmas * sigma
        if amplitude <= 0:
            raise model_run.ModelError(f"{name}: amplitude {amplitude:.3g} A is not positive")
        cases.append((name, amplitude))
    return cases


def training_plot(trace_path, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(trace_path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 10:
        raise model_run.ModelError(f"{trace_path}: expected ten columns of trace")
    t = data[:, 0] * 1e-3
    power = np.where(data[:, 7] > 0, data[:, 7], np.nan)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(9, 7.5),
                                gridspec_kw={"height_ratios": [0.8, 1, 0.5, 2]})
    axes[0].step(t, power, where="post", color="tab:green")
    axes[0].set_yscale("log")
    axes[0].set_ylim(20, 3000)
    axes[0].set_ylabel("burst (µApp)")
    axes[1].step(t, data[:, 1], where="post", color="tab:purple")
    axes[1].set_ylabel("os_code")
    axes[2].step(t, data[:, 2], where="post", color="tab:red")
    axes[2].set_ylabel("g_low")
    axes[2].set_yticks([0, 1])
    # ta and td as the hold sees them, after the level detector's followers
    axes[3].plot(t, data[:, 8], color="0.75", linewidth=0.6, label="ta, followed")
    axes[3].plot(t, data[:, 9], color="0.3", linewidth=0.8, linestyle="--", label="td_f")
    axes[3].plot(t, data[:, 3], color="tab:blue", label="hold")
    axes[3].plot(t, data[:, 4], color="tab:orange", label="threshold")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (ns)")
    axes[3].legend(loc="lower left", fontsize=8)
    axes[0].set_title(f"Model: power-up calibration and the first bursts, {corner}")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main():
    setup = environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # parameters from block runs at this corner
    params_path = setup.folder / "params.txt"
    params = characterise.characterise(setup)
    characterise.write_params(params, params_path, f"model parameters from block runs at {corner}")
    return run(params_path, setup.folder, corner)


def run(params_path, folder, corner):
    """Every model figure of the bench from one parameter file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return figures_from_runs(params_path, folder, corner, pool)


def figures_from_runs(params_path, folder, corner, pool):
    # eye centre on a quiet burst
    delay, sweep_errors = find_eye_centre(params_path, folder, pool)
    print("eye-centre sweep, payload errors by delay (ps): "
          + ", ".join(f"{d:.0f}:{e}" for d, e in zip(SWEEP_PS, sweep_errors)))
    print(f"sample_delay_ps = {delay:.1f}")

    # settling after a switch, the hold at rest and the trip level, with the noise at its
    # floor, beside the random bursts at both ends of the logic's burst_rst delay, the late
    # end traced
    quiet = folder / "params_noiseless.txt"
    silenced = model_run.noiseless_params(params_path, quiet)
    settling = pool.submit(switch_settling, params_path, quiet, folder)
    resting = pool.submit(hold_rest, params_path, quiet, folder)
    tripping = pool.submit(find_trip_level, quiet, folder, delay)
    amplitudes = model_run.burst_powers(BURSTS, LOW, HIGH, POWER_SEED)
    trace = {"trace": folder / "training_trace.txt", "trace_bursts": TRACE_BURSTS}
    pending = {end: pool.submit(bursts_run, params_path, folder, f"random_{end}", amplitudes,
                                delay, trace if end == "max_delay" else None,
                                burst_rst_delay=routed)
               for end, routed in model_run.BURST_RST_DELAYS_PS.items()}
    print(f"with {', '.join(silenced)} at {model_run.NOISE_FLOOR:g}: settling after a switch "
          f"on the TIA characterisation's switching run, the hold at rest on the level "
          f"characterisation's resting run, and the trip level by bisection")
    for line in settling.result() + resting.result():
        print(line)
    trip = tripping.result()
    print(f"trip_level_uapp = {trip * 1e6:.4f}")
    random = {end: run.result() for end, run in pending.items()}
    figures, records = random["max_delay"]

    # the fixed cases, with sigma turned into amplitude, at both ends
    slope = model_run.comparison_slope(records)
    sigma = figures["comparison_noise_v"] / slope
    print("sigma: rms of td_f - hold in the dark with the hold tracking ta, divided by the "
          "slope of td_f - hold against amplitude at high gain over the random bursts")
    print(f"comparison_noise_mv = {figures['comparison_noise_v'] * 1e3:.4f}")
    print(f"comparison_slope_kohm = {slope * 1e-3:.4f}")
    print(f"trip_sigma_uapp = {sigma * 1e6:.4f}")
    cases = trip_cases(trip, sigma)
    fixed_amplitudes = []
    for _, amplitude in cases:
        fixed_amplitudes += [HIGH, amplitude, LOW, amplitude]
    pending = {end: pool.submit(bursts_run, params_path, folder, f"fixed_{end}",
                                fixed_amplitudes, delay, burst_rst_delay=routed)
               for end, routed in model_run.BURST_RST_DELAYS_PS.items()}
    fixed = {end: run.result() for end, run in pending.items()}

    # figures at each end
    ends = {end: random[end][1] + fixed[end][1] for end in model_run.BURST_RST_DELAYS_PS}
    print("burst_rst delay from lclk in the logic: " + ", ".join(
        f"{end} {routed:.0f} ps" for end, routed in model_run.BURST_RST_DELAYS_PS.items()))
    for end, both in ends.items():
        rise, fall = model_run.rst_extremes(both)
        print(f"valid_ui_{end} = {model_run.worst_burst(both).valid_ui}")
        print(f"payload_errors_{end} = {sum(record.payload_errors for record in both)}")
        print(f"bursts_low_gain_{end} = {sum(record.g_low for record in random[end][1])}")
        print(f"rst_rise_guard_ui_{end} = {rise:.3f}")
        print(f"rst_fall_first_ui_{end} = {fall:.3f}")
    differing = model_run.differing_bursts(ends["min_delay"], ends["max_delay"])
    print(f"bursts_differing_between_ends = {differing}")

    # figures over both ends, but the trip cases' gain at the late end
    everything = ends["min_delay"] + ends["max_delay"]
    worst = model_run.worst_burst(everything)
    print(f"os_code = {figures['os_code']:.0f}")
    print(f"valid_ui = {worst.valid_ui}")
    print(f"valid_worst_power_uapp = {worst.power_uapp:.4f}")
    randoms = [record for run in random.values() for record in run[1]]
    print(f"valid_ui_random = {model_run.worst_burst(randoms).valid_ui}")
    print(f"bursts = {min(len(run[1]) for run in random.values())}")
    print(f"bursts_low_gain = {sum(record.g_low for record in records)}")
    print(f"payload_errors = {sum(record.payload_errors for record in everything)}")
    print(f"payload_bits = {64 * len(everything)}")
    for position, (name, amplitude) in enumerate(cases):
        pairs = {end: run[1][4 * position:4 * position + 4][1::2] for end, run in fixed.items()}
        slowest = max(record.valid_ui for pair in pairs.values() for record in pair)
        print(f"{name}_uapp = {amplitude * 1e6:.4f}")
        print(f"valid_ui_{name} = {slowest}")
        print(f"g_low_{name} = {sum(record.g_low for record in pairs['max_delay'])}")
    runs = [*random.values(), *fixed.values()]
    for name in ("prbs_checker_errors", "prbs_checker_bits"):
        print(f"{name} = {sum(run[0][name] for run in runs):.0f}")
    rise, fall = model_run.rst_extremes(everything)
    print(f"rst_rise_min_ui = {rise:.3f}")
    print(f"rst_fall_max_ui = {fall:.3f}")
    print("arming window: g_low edges over every bursts run, counted in ck_e rises from "
          "burst_rst's fall at the front end by the testbench")
    print(f"window_g_low_rises = {window['g_low_rises']}")
    print(f"window_violations = {window['violations']}")

    if corner == "tt":
        png = folder / "training_trace.png"
        training_plot(folder / "training_trace.txt", png, corner)
        print(f"training trace plot: {png}")
    if window["violations"]:
        raise model_run.ModelError(f"g_low moved {window['violations']} times after the arming "
                                   "window had closed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lane.LaneError, characterise.CharacterisationError, model_run.ModelError,
            measure.MeasureError, ValueError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
