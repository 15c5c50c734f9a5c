"""Batch runs of ngspice on decks that the measurements write."""

import os
import subprocess

from .waveform import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


# Operating points from a transient from zero (ngspice's optran: first
# iteration, gmin stepping, source stepping, step, stop, ramp), each finer
# than the last, for decks whose gmin stepping runs into NaN. Each goes with
# 100 pS across every junction.
TRANSIENT_GMIN = ".option noopiter gmin=1e-10"
TRANSIENT_SOLVES = ("optran 0 0 0 20n 1.5u 0", "optran 0 0 0 5n 1u 0", "optran 0 0 0 2n 1u 0")


# lines of an ngspice log that void a run
FAILURES = ("aborted", "Error", "error:", "Too many iterations")


def ngspice(directory, deck, log, failures=FAILURES, exit_codes=(0,)):
    """Run one deck in batch mode and return what it printed.

    The simulator's notes and warnings go to a file of their own, so that
    they cannot split the result lines.
    """
    out_path = os.path.join(directory, log)
    err_path = out_path + ".err"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=out, stderr=err)
    with open(out_path) as handle:
        text = handle.read()
    with open(err_path) as handle:
        both = text + handle.read()
    if result.returncode not in exit_codes:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck}")
    # A singular first step that gmin stepping then gets past is only a warning,
    # so warnings pass. The flicker bench holds each frozen operating point to
    # the running circuit's currents instead.
    for pattern in failures:
        if pattern in both:
            line = next(line for line in both.splitlines() if pattern in line)
            raise MeasureError(f"{deck}: {line.strip()}")
    return text
