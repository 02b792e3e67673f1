#!/usr/bin/env python3
"""Logic bench: the reset test in Icarus, then ancor_logic around the model in Verilator."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
VERILATED = BUILD / "Vlogic_tb"
RESET_TEST = BUILD / "logic_reset_tb.vvp"
TOOLS = ("make", "verilator", "iverilog", "vvp")

# ck_e and ck_o sample every UI, so one UI of clock phase covers the eye
SCAN_DELAYS_PS = range(0, 800, 50)
SEED = 1

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^case (\w+) (passed|failed)$")
FAILED = re.compile(r"^failed case: (\w+)$")


class LogicBenchError(RuntimeError):
    pass


def figures(text, names):
    """The integer figures `names` from "name = value" lines; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicBenchError(f"{name} printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise LogicBenchError(f"{name} = {value!r} is not an integer") from None
        if found[name] < 0:
            raise LogicBenchError(f"{name} = {found[name]} is negative")
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicBenchError("output lacks " + ", ".join(missing))
    return found


def bench_result(text):
    """failures, cases and the failed case names of one bench run, checked against each other."""
    values = figures(text, ("failures", "cases"))
    outcomes = {}
    failed_listed = []
    for line in text.splitlines():
        match = CASE.match(line.strip())
        if match:
            if match.group(1) in outcomes:
                raise LogicBenchError(f"case {match.group(1)} reported twice")
            outcomes[match.group(1)] = match.group(2)
        match = FAILED.match(line.strip())
        if match:
            failed_listed.append(match.group(1))
    failed = [name for name, outcome in outcomes.items() if outcome == "failed"]
    if len(outcomes) != values["cases"]:
        raise LogicBenchError(f"cases = {values['cases']} but {len(outcomes)} cases reported")
    if sorted(failed) != sorted(failed_listed):
        raise LogicBenchError(f"failed cases {failed} but listed {failed_listed}")
    if bool(failed) != bool(values["failures"]):
        raise LogicBenchError(f"failures = {values['failures']} with failed cases {failed}")
    return values["failures"], values["cases"], failed


def eye_centre(errors_by_delay, period=800):
    """The middle of the longest run of error-free clock delays, the scan wrapping at one UI.

    errors_by_delay maps delay (ps, evenly spaced) to payload errors. When every delay is
    error-free any of them serves, and the first is taken. When none is, we take the one
    with the fewest errors, so that the bench runs on and its cases report the fault.
    """
    if not errors_by_delay:
        raise LogicBenchError("no eye scan results")
    delays = sorted(errors_by_delay)
    clean = [errors_by_delay[delay] == 0 for delay in delays]
    if not any(clean):
        return min(delays, key=lambda delay: errors_by_delay[delay])
    if all(clean):
        return delays[0]
    count = len(delays)
    step = period / count
    if any(abs(delay - (delays[0] + k * step)) > 1e-9 for k, delay in enumerate(delays)):
        raise LogicBenchError(f"scan delays {delays} do not cover one period evenly")
    best_start, best_length = 0, 0
    for start in range(count):
        if not clean[start] or clean[start - 1]:
            continue
        length = 0
        while length < count and clean[(start + length) % count]:
            length += 1
        if length > best_length:
            best_start, best_length = start, length
    middle = (best_start + (best_length - 1) / 2) % count
    return int(round(delays[0] + middle * step)) % period


def run(command, what):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        raise LogicBenchError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def reset_test():
    run(["make", "-s", "logic-reset"], "Icarus build of the reset test")
    output = run(["vvp", "-n", str(RESET_TEST)], "reset test")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    values = figures(output, ("x_outputs", "reset_failures"))
    return values["x_outputs"], values["reset_failures"]


def bench(params, delay, scan=False):
    command = [str(VERILATED), f"+params={params}", f"+seed={SEED}", f"+sample_delay_ps={delay}"]
    if scan:
        command.append("+scan")
    return run(command, f"logic bench at sample delay {delay} ps")


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicBenchError("missing tools: " + ", ".join(missing))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicBenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    x_outputs, reset_failures = reset_test()

    # model parameters from this corner's block runs
    params = folder / "logic_params.txt"
    run([sys.executable, "-m", "ancor.characterise", str(params)], "characterisation")
    if not params.is_file():
        raise LogicBenchError(f"characterisation wrote no {params}")

    run(["make", "-s", "logic-bench"], "Verilator build of the logic bench")

    # clock phase at the eye centre, from a quiet burst after calibration
    scan = {}
    for delay in SCAN_DELAYS_PS:
        scan[delay] = figures(bench(params, delay, scan=True), ("scan_errors",))["scan_errors"]
    delay = eye_centre(scan)
    print("eye scan: " + ", ".join(f"{d} ps {e}" for d, e in scan.items()))
    print(f"sample_delay_ps = {delay}")

    output = bench(params, delay)
    (folder / "logic_bench.log").write_text(output)
    failures, cases, failed = bench_result(output)
    for line in output.splitlines():
        if line.startswith(("FAIL", "case ", "os_code", "pad_to_word_ui")):
            print(line)

    # the reset test is a case of its own
    cases += 1
    if reset_failures or x_outputs:
        failures += reset_failures + (1 if x_outputs else 0)
        failed.append("reset_test")
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicBenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
