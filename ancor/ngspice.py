"""Runs ngspice in batch mode and refuses a run whose log shows a failed solution."""

import re
import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


# ngspice that fails gmin and source stepping falls back to a transient operating point,
# prints a value and exits 0, so the log is read as well as the exit code
FAILURES = [
    (re.compile(r"transient op (started|finished|failed)", re.IGNORECASE), "transient operating point"),
    (re.compile(r"singular", re.IGNORECASE), "singular matrix"),
    (re.compile(r"aborted", re.IGNORECASE), "aborted analysis"),
    (re.compile(r"timestep too small", re.IGNORECASE), "time step too small"),
    (re.compile(r"iteration limit", re.IGNORECASE), "iteration limit"),
    (re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE), "error"),
    (re.compile(r"fatal", re.IGNORECASE), "fatal error"),
    (re.compile(r"could not find a valid modelname", re.IGNORECASE), "missing model bin"),
]


# ngspice tries dynamic gmin, true gmin and then source stepping in turn, so a failed
# step is a failure only when no later one of the same operating point completes
STEPPING = re.compile(r"(gmin|source) stepping (failed|completed)", re.IGNORECASE)
OPERATING_POINT_END = re.compile(r"initial transient solution|transient op started|"
                                 r"starting dynamic gmin stepping|^doing analysis",
                                 re.IGNORECASE)


def stepping_failures(log):
    found = []
    failed = None
    for line in log.splitlines():
        if OPERATING_POINT_END.search(line) and failed:
            found.append(failed)
            failed = None
        match = STEPPING.search(line)
        if match:
            failed = f"failed {match.group(1).lower()} stepping" if match.group(2).lower() == "failed" else None
    if failed:
        found.append(failed)
    return found


def failures(log):
    """Names of the failures that a log shows: stepping first, then in the order of FAILURES."""
    found = list(dict.fromkeys(stepping_failures(log)))
    return found + [name for pattern, name in FAILURES if pattern.search(log)]


def run(deck_text, name, folder):
    """Write NAME.sp in folder, run it, and return the log; a failed run raises NgspiceError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if not log.is_file():
        raise NgspiceError(f"ngspice wrote no log for {deck.name} (exit {result.returncode}):\n"
                           f"{result.stdout[-2000:]}")
    text = log.read_text(errors="replace")
    found = failures(text + "\n" + result.stdout)
    if result.returncode != 0 or found:
        tail = "\n".join(text.splitlines()[-15:])
        why = ", ".join(found) if found else "no failure named in the log"
        raise NgspiceError(f"ngspice failed on {deck.name} (exit {result.returncode}; {why}):\n{tail}")
    return text
