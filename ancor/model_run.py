"""Runs of the real-number model with the logic, and the figures taken from them."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ancor import char_level, char_tia, lane, measure
from ancor.characterise import read_params, write_params
from ancor.pattern import QUIET_CURRENT, UI

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_tb"

# the models' fixed step
MODEL_STEP = 16e-12
# resting run: UIs of start-up ahead of the release, and model steps between trace lines
REST_START_UI = 64
REST_TRACE_EVERY = 10

# The flow bounds the logic's delay from lclk to burst_rst, and the benches run at both ends.
# Runs that do not time burst_rst take the late end.
BURST_RST_DELAYS_PS = {"min_delay": 200.0, "max_delay": 2200.0}
LATE_BURST_RST_PS = BURST_RST_DELAYS_PS["max_delay"]

# burst_rst at the front end must rise at least 1 UI after a burst's last bit and fall 0 to
# 4 UI after the next burst's first bit
RST_RISE_MIN_UI = 1.0
RST_FALL_MAX_UI = 4.0

RESULT_COLUMNS = ["index", "power_uapp", "valid_ui", "payload_errors", "g_low",
                  "settled_margin_mv", "comparison_mv", "rst_rise_ui", "rst_fall_ui"]

# The TIA model accepts no noise below 1 nA rms, which is 1e-5 of the trip level and so
# stands in for no noise at all.
NOISE_FLOOR = 1e-9


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class BurstResult:
    index: int
    power_uapp: float
    valid_ui: int
    payload_errors: int
    g_low: int
    settled_margin_mv: float
    comparison_mv: float
    rst_rise_ui: float
    rst_fall_ui: float


# running the testbench

def parse_figures(text):
    """The bench's `name = value` lines as {name: float}; other lines are the simulator's own."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"bench printed {name} = {text_value!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"bench printed {name} = {text_value}")
        if name in figures:
            raise ModelError(f"bench printed {name} twice")
        figures[name] = value
    return figures


def run_bench(params, folder, name, plusargs, binary=BINARY, required=()):
    """Run the model testbench once; a failed run or a missing figure raises ModelError."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"model testbench {binary} is missing (make model builds it)")
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"parameter file {params} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the bench runs in folder, so paths go to it whole
    values = {key: value.resolve() if isinstance(value, Path) else value
              for key, value in plusargs.items()}
    arguments = [str(binary), f"+params={params}"] + [f"+{key}={value}" for key, value in values.items()]
    result = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(" ".join(arguments) + "\n" + result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-12:])
        raise ModelError(f"model run {name} failed (exit {result.returncode}):\n{tail}")
    figures = parse_figures(result.stdout)
    missing = [figure for figure in required if figure not in figures]
    if missing:
        raise ModelError(f"model run {name} printed no " + ", ".join(missing))
    return figures


def read_results(path):
    """Per-burst lines of a bursts run, in burst order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"results file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != RESULT_COLUMNS:
        raise ModelError(f"{path}: header is not '# {' '.join(RESULT_COLUMNS)}'")
    results = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(RESULT_COLUMNS):
            raise ModelError(f"{path}:{number}: expected {len(RESULT_COLUMNS)} fields, got {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: not finite: {line!r}")
        record = BurstResult(int(values[0]), values[1], int(values[2]), int(values[3]),
                             int(values[4]), values[5], values[6], values[7], values[8])
        if record.index != len(results):
            raise ModelError(f"{path}:{number}: burst {record.index} out of order")
        results.append(record)
    if not results:
        raise ModelError(f"{path} holds no burst")
    return results


# clock placement

def eye_centre_delay(delays, errors):
    """Middle of the longest run of error-free sample delays of a sweep in increasing order.

    The run must lie inside the sweep, with errors at both of its ends.
    """
    delays = np.asarray(delays, dtype=float)
    errors = np.asarray(errors)
    if delays.ndim != 1 or delays.size == 0 or delays.size != errors.size:
        raise ModelError("sweep needs equal, non-empty lists of delays and error counts")
    if np.any(np.diff(delays) <= 0):
        raise ModelError("sweep delays must increase")
    if np.any(errors < 0):
        raise ModelError("error counts must not be negative")
    best = (0, 0)
    start = None
    for index, count in enumerate(list(errors) + [1]):
        if count == 0 and start is None:
            start = index
        elif count != 0 and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best[1] == best[0]:
        raise ModelError("no sample delay of the sweep gave an error-free payload")
    if best[0] == 0 or best[1] == delays.size:
        raise ModelError("the error-free delays reach the end of the sweep, so its centre is unknown")
    return float((delays[best[0]] + delays[best[1] - 1]) / 2)


# bursts

def burst_powers(count, low, high, seed):
    """count amplitudes, log-uniform between low and high, in a seeded random order."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelError(f"burst count must be a positive integer, got {count!r}")
    if not 0 < low < high:
        raise ModelError(f"need 0 < low < high, got {low!r} and {high!r}")
    generator = np.random.default_rng(seed)
    return list(np.exp(generator.uniform(math.log(low), math.log(high), count)))


def write_bursts(amplitudes, path):
    if not len(amplitudes) or any(not 0 < value < 2.5e-3 for value in amplitudes):
        raise ModelError("burst amplitudes must lie between 0 and 2.5 mA")
    Path(path).write_text("".join(f"{value:.9g}\n" for value in amplitudes))


def worst_burst(results):
    """The burst that is valid last; of equal ones, the first."""
    if not results:
        raise ModelError("no burst to judge")
    return max(results, key=lambda record: (record.valid_ui, -record.index))


def rst_violations(results):
    """Bursts whose burst_rst edges at the front end miss their window."""
    return [record for record in results
            if record.rst_rise_ui < RST_RISE_MIN_UI
            or not 0 <= record.rst_fall_ui <= RST_FALL_MAX_UI]


def rst_extremes(results):
    """Earliest rise of burst_rst into a guard and latest fall after a first bit (UI)."""
    if not results:
        raise ModelError("no burst to take burst_rst's edges from")
    return (min(record.rst_rise_ui for record in results),
            max(record.rst_fall_ui for record in results))


def differing_bursts(first, second):
    """Bursts whose valid_ui, payload errors or gain differ between two runs of one burst list."""
    if len(first) != len(second) or not first:
        raise ModelError(f"runs of {len(first)} and {len(second)} bursts do not compare")
    if any(a.index != b.index or a.power_uapp != b.power_uapp for a, b in zip(first, second)):
        raise ModelError("the two runs hold other bursts")
    return sum((a.valid_ui, a.payload_errors, a.g_low) != (b.valid_ui, b.payload_errors, b.g_low)
               for a, b in zip(first, second))


def comparison_slope(results):
    """Slope (V/A) of td_f - hold at the end of the preamble against amplitude, at high gain.

    A least-squares line through the bursts that stayed at high gain; its intercept takes
    the hold's static error and droop.
    """
    high = [record for record in results if record.g_low == 0]
    powers = np.array([record.power_uapp * 1e-6 for record in high])
    if len(high) < 2 or np.ptp(powers) <= 0:
        raise ModelError("the slope needs two high-gain bursts of different power")
    comparison = np.array([record.comparison_mv * 1e-3 for record in high])
    slope = float(np.polyfit(powers, comparison, 1)[0])
    if not slope > 0:
        raise ModelError(f"td_f - hold falls with the amplitude (slope {slope:.4g} V/A)")
    return slope


def bisect_trip(tripped, low, high, relative=1e-5):
    """Smallest amplitude for which tripped(amplitude) holds, to a relative tolerance.

    tripped(low) must be false and tripped(high) true.
    """
    if not 0 < low < high:
        raise ModelError(f"need 0 < low < high, got {low!r} and {high!r}")
    if tripped(low):
        raise ModelError(f"the gain trips already at {low:.4g} A")
    if not tripped(high):
        raise ModelError(f"the gain does not trip at {high:.4g} A")
    while high - low > relative * high:
        middle = math.sqrt(low * high)
        if tripped(middle):
            high = middle
        else:
            low = middle
    return high


def noiseless_params(source, path, floor=NOISE_FLOOR):
    """A copy of a parameter file with every noise figure at floor; returns their names."""
    params = read_params(source)
    names = sorted(name for name in params if "noise" in name)
    if not names:
        raise ModelError(f"{source} holds no noise parameter")
    for name in names:
        params[name] = floor
    write_params(params, path, f"parameters of {source} with {', '.join(names)} at {floor:g}")
    return names


# settling after a gain switch

def write_switching(current, g_low, path):
    """One line a model step: photocurrent (A) and g_low."""
    current = np.asarray(current, dtype=float)
    g_low = np.asarray(g_low)
    if current.ndim != 1 or current.size == 0 or current.size != g_low.size:
        raise ModelError("switching stimulus needs equal, non-empty lists of current and g_low")
    if not np.all(np.isfinite(current)) or np.any((current < 0) | (current >= 2.5e-3)):
        raise ModelError("switching currents must lie between 0 and 2.5 mA")
    if np.any((g_low != 0) & (g_low != 1)):
        raise ModelError("g_low must be 0 or 1")
    Path(path).write_text("".join(f"{value:.9e} {int(level)}\n" for value, level in zip(current, g_low)))


def read_switch_trace(path, steps):
    """ta of each step of a switching run; the trace must hold exactly steps lines of ta and td."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"switching trace {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable switching trace ({error})") from None
    if data.shape != (steps, 2) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {steps} lines of ta and td, got {data.shape}")
    return data[:, 0]


def switch_settling(params, folder, edges=None, binary=BINARY):
    """Settling (s) after the switch to low gain and back, of the model's TIA alone.

    The stimulus is the TIA characterisation's switching run on the model's step, with g_low's
    edges at edges (char_tia.switching_stimulus), and the rule is the same,
    char_tia.switch_settling.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    t, current, g_low = char_tia.switching_stimulus(MODEL_STEP, edges)
    stimulus = folder / "model_switch_stimulus.txt"
    trace = folder / "model_switch_trace.txt"
    write_switching(current, g_low, stimulus)
    run_bench(params, folder, "model_switch",
              {"mode": "switch", "switch": stimulus, "switch_trace": trace,
               "sample_delay_ps": "800", "burst_rst_delay_ps": LATE_BURST_RST_PS},
              binary=binary, required=("switch_steps",))
    ta = read_switch_trace(trace, t.size)
    vdd = read_params(params).get("tia_supply")
    if vdd is None:
        raise ModelError(f"{params} has no tia_supply")
    try:
        return char_tia.switch_settling(t, ta, g_low * vdd, vdd)
    except char_tia.TiaCharError as error:
        raise ModelError(f"model switching run: {error}") from None


def settle_error_ui(model, transistors):
    """Larger |model - transistors| of the two switches' settling, in UI.

    Each argument is (to_low, to_high) in seconds.
    """
    if len(model) != 2 or len(transistors) != 2:
        raise ModelError("settling needs (to_low, to_high) for the model and the transistors")
    values = [float(value) for value in (*model, *transistors)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError(f"settling times must be positive numbers, got {values}")
    return max(abs(m - t) for m, t in zip(values[:2], values[2:])) / UI


# the closed hold at rest

def rest_pattern():
    """Light, amplitude and front-end burst_rst of every UI of the level characterisation's
    resting run: start-up with burst_rst high, its fall in the dark, then a steady "1"."""
    release = REST_START_UI
    light = release + char_level.REST_LIGHT_UI - char_level.REST_RELEASE_UI
    total = release + int(round(char_level.REST_LAST / UI)) + 10
    bits = [1 if n >= light else 0 for n in range(total)]
    amplitudes = [QUIET_CURRENT] * total
    burst_rst = [1 if n < release else 0 for n in range(total)]
    return bits, amplitudes, burst_rst


def read_hold_trace(path):
    """Time (s), burst_rst at the front end, ta, held and threshold of a hold trace."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"hold trace {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable hold trace ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected five columns of time, burst_rst, ta, held and threshold")
    return data[:, 0] * 1e-12, data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def hold_rest(params, folder, binary=BINARY):
    """Resting error and drift (V) of the model's hold, by the level characterisation's rule."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits, amplitudes, burst_rst = rest_pattern()
    pattern = folder / "model_rest_pattern.txt"
    trace = folder / "model_rest_trace.txt"
    write_pattern(bits, amplitudes, burst_rst, pattern)
    figures = run_bench(params, folder, "model_rest",
                        {"mode": "pattern", "pattern": pattern, "hold_trace": trace,
                         "hold_trace_every": REST_TRACE_EVERY, "os_code": 32,
                         "sample_delay_ps": "800", "burst_rst_delay_ps": LATE_BURST_RST_PS},
                        binary=binary, required=("uis", "window_violations"))
    if figures["window_violations"]:
        raise ModelError("g_low moved after the arming window had closed in the resting run")
    t, rst, ta, held, threshold = read_hold_trace(trace)
    try:
        return char_level.resting(t, rst, ta, held, threshold, 0.5)
    except (char_level.LevelError, measure.MeasureError) as error:
        raise ModelError(f"model resting run: {error}") from None


# calibration and the eye for the lane

def calibrate(params, folder, offset_inject=0.0, sample_delay_ps=800.0, binary=BINARY,
              burst_rst_delay_ps=LATE_BURST_RST_PS):
    """os_code and cal_fail of the logic's power-up calibration on the model."""
    figures = run_bench(params, folder, "model_cal",
                        {"mode": "cal", "sample_delay_ps": f"{sample_delay_ps:.1f}",
                         "offset_inject": f"{offset_inject:.6g}",
                         "burst_rst_delay_ps": f"{burst_rst_delay_ps:.1f}"},
                        binary=binary, required=("os_code", "cal_fail"))
    return int(figures["os_code"]), int(figures["cal_fail"])


def write_pattern(bits, amplitudes, burst_rst, path):
    """One line a UI: light, amplitude (A) and burst_rst at the front end."""
    if not (len(bits) == len(amplitudes) == len(burst_rst)) or not bits:
        raise ModelError("pattern needs equal, non-empty lists of bits, amplitudes and burst_rst")
    if any(bit not in (0, 1) for bit in bits) or any(level not in (0, 1) for level in burst_rst):
        raise ModelError("pattern bits and burst_rst levels must be 0 or 1")
    if any(not 0 <= value < 2.5e-3 for value in amplitudes):
        raise ModelError("pattern amplitudes must lie between 0 and 2.5 mA")
    Path(path).write_text("".join(f"{bit} {value:.9g} {level}\n"
                                  for bit, value, level in zip(bits, amplitudes, burst_rst)))


def pattern_inputs(pattern, rise_after_last_ui=2, fall_after_first_ui=2):
    """Light, amplitude and front-end burst_rst of every UI of a lane Pattern.

    burst_rst is high from the start and moves on the lane's own edges, which lie on
    the UI grid.
    """
    rises, falls = pattern.burst_rst_times(rise_after_last_ui, fall_after_first_ui, t0=0.0)
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    levels = []
    level = 1
    for index in range(len(pattern)):
        while edges and edges[0][0] <= index * pattern.ui * (1 + 1e-9):
            level = edges.pop(0)[1]
        levels.append(level)
    return list(pattern.bits), list(pattern.currents), levels


def read_la_trace(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"la trace {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable la trace ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ModelError(f"{path}: expected two columns of time and la")
    return data[:, 0] * 1e-12, data[:, 1]


def la_eye(t, la, bits, first, stop, burst_first=None):
    """Vertical eye of la on pad bits first .. stop - 1, sampled at la's own eye centre.

    The centre comes from la's crossings about its middle from burst_first on (first unless
    given), as on the transistors (lane.sampling_phase_about_middle), and the eye is
    measure.eye_height with a "1" low.
    """
    burst_first = first if burst_first is None else burst_first
    if not 0 <= burst_first <= first < stop <= len(bits):
        raise ModelError(f"bit range {burst_first}, {first} .. {stop} lies outside the pattern")
    delay = lane.sampling_phase_about_middle(t, la, [bool(bit) for bit in bits], burst_first, stop,
                                             t0=0.0, ui=UI)
    samples = measure.sample(t, la, [index * UI + delay for index in range(first, stop)])
    return measure.eye_height(samples, list(bits[first:stop]), one_low=True)


def model_eye(params, folder, bits, amplitudes, burst_rst, os_code, first, stop,
              burst_first=None, binary=BINARY, seed=1):
    """Vertical eye (V) at the LA input of the model on a bit range of a pattern.

    burst_rst holds the level at the front end for every UI, os_code the code in use, and
    the eye centre comes from la's crossings from burst_first on, as in la_eye.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pattern = folder / "model_pattern.txt"
    trace = folder / "model_la.txt"
    write_pattern(bits, amplitudes, burst_rst, pattern)
    if not 0 <= os_code < 64:
        raise ModelError(f"os_code {os_code} out of range")
    figures = run_bench(params, folder, "model_pattern",
                        {"mode": "pattern", "pattern": pattern, "la_trace": trace,
                         "os_code": os_code, "sample_delay_ps": "800",
                         "burst_rst_delay_ps": LATE_BURST_RST_PS, "seed": seed},
                        binary=binary, required=("uis", "window_violations"))
    if figures["window_violations"]:
        raise ModelError(f"g_low moved {figures['window_violations']:.0f} times after the arming "
                         "window had closed")
    t, la = read_la_trace(trace)
    return la_eye(t, la, bits, first, stop, burst_first)
