"""Start-up after supply ramps of 100 us and 1 ms, and the voltages across every npn13G2 on the way."""

import csv
import os
import re
import sys

import numpy as np

from . import startup, stress, tran
from .flicker import last_line
from .iip3_page import commit, table
from .netlist import netlist_kind
from .waveform import NUMBER, MeasureError, log_figures, one_figure, report

# label, record and ramp length of each run in benches/slow_ramps.sp
RAMPS = [("100 us", "slow_ramps_100us.txt", 100e-6), ("1 ms", "slow_ramps_1ms.txt", 1e-3)]
# vdd counts as arrived once within 0.1 percent of its last value
ARRIVED = 0.999
NETLISTS = {
    "schematic": "the schematic of every block",
    "extracted core": "the schematic of every block except the core, which is simulated from its extraction",
}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ATTEMPTS = os.path.join(ROOT, "doc", "data", "slow_ramps_attempts.csv")
ATTEMPT_COLUMNS = ["attempt", "settings", "corner", "netlist", "ramp_100us", "ramp_1ms", "cpu_s", "run"]


def check_ramp(data, ramp):
    """Refuse a record whose supply does not arrive at the ramp's end, as the deck and RAMPS must agree."""
    vdd = data[tran.VDD]
    arrived = data["time"][np.argmax(vdd >= ARRIVED * vdd[-1])]
    if not (1 - 2 * (1 - ARRIVED)) * ramp <= arrived <= ramp:
        raise MeasureError(f"vdd arrives at {arrived:g} s, but the ramp ends at {ramp:g} s")


def main():
    devices = stress.devices()
    report("npn_count", len(devices), 0)
    for label, name, ramp in RAMPS:
        data = stress.load(name, devices, startup.COLUMNS)
        check_ramp(data, ramp)
        delay, running = startup.settled(data, ramp)
        report("delay_ns", delay * 1e9, 1)
        report("idd_settled_ma", running)
        whole = (0.0, data["time"][-1])
        stress.report_worst(stress.device_peaks(data, devices, whole), f"{label} supply ramp")


# the page of make slow-ramps


def last_error(path):
    """The last line of an ngspice log that reports an error, else its last line."""
    if not os.path.isfile(path):
        return ""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    # ngspice -b closes every deck run from .control with these two, pass or fail
    trailer = ("Error: incomplete or empty netlist", "or no \".plot\"", "no simulations run")
    errors = [
        line
        for line in lines
        if re.search(r"(?i)error|too small|singular|\bnan\b", line) and not line.startswith(trailer)
    ]
    return errors[-1] if errors else (lines[-1] if lines else "")


def corner_run(folder):
    """Figures, worst devices, CPU and netlist of one corner's run; MeasureError with the reason if it gave none."""
    log = os.path.join(folder, "post.log")
    try:
        found = log_figures(log)
        run = {"npn_count": one_figure(found, "npn_count", log)}
        for name in ("delay_ns", "idd_settled_ma", "vce_peak_v"):
            values = found.get(name, [])
            if len(values) != len(RAMPS):
                raise MeasureError(f"{log}: {name} printed {len(values)} times, {len(RAMPS)} expected")
            run[name] = values
        with open(log) as handle:
            text = handle.read()
        run["worst"] = []
        for label, _, _ in RAMPS:
            match = re.search(rf"^{label} supply ramp: worst collector-emitter in (\S+)$", text, re.MULTILINE)
            if not match:
                raise MeasureError(f"{log}: no worst device for the {label} ramp")
            run["worst"].append(match.group(1))
    except MeasureError as error:
        # with no post.log the deck itself failed, and run.log says why
        reason = last_line(log) or last_error(os.path.join(folder, "run.log"))
        raise MeasureError(reason or str(error)) from None
    run["cpu_s"] = ramp_cpu(os.path.join(folder, "run.log"))
    run["netlist"] = netlist_kind(os.path.join(folder, "cells.spice"))
    return run


def ramp_cpu(path):
    """CPU seconds of each ramp's transient run, which the deck's rusage prints into run.log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        found = re.findall(r"^Transient analysis time = " + NUMBER, handle.read(), re.MULTILINE)
    if len(found) != len(RAMPS):
        raise MeasureError(f"{path}: {len(found)} transient run times, {len(RAMPS)} expected")
    return [float(value) for value in found]


def run_options(folder):
    """The .option lines of the deck that a run simulated, the configuration's and the bench's."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        return []
    with open(path) as handle:
        return [" ".join(line.split()[1:]) for line in handle if line.lower().startswith(".option")]


def cpu_seconds(path):
    """User plus system seconds that /usr/bin/time -f '%U %S' wrote, or None."""
    try:
        with open(path) as handle:
            return sum(float(field) for field in handle.read().split()[-2:])
    except (OSError, ValueError):
        return None


def read_attempts(path=ATTEMPTS):
    """Rows of the record of simulator settings tried on the bench, in the order tried."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or list(rows[0]) != ATTEMPT_COLUMNS:
        raise MeasureError(f"{path}: not a record of attempts")
    return rows


def page(corners, runs, options, attempts, command, day, revision, cpu):
    """The page's text and the list of failed runs.

    runs holds each corner's corner_run or the reason for none, options the
    .option lines of the runs' decks, and attempts the record of settings tried.
    """
    failures = []
    for corner, run in runs.items():
        if isinstance(run, str):
            tried = [row["attempt"] for row in attempts if row["corner"] == corner]
            also = f" (attempts at {corner}: {', '.join(tried)})" if tried else ""
            failures.append(f"{corner}: {run}{also}")
    good = {corner: run for corner, run in runs.items() if not isinstance(run, str)}
    netlists = sorted({run["netlist"] for run in good.values()})
    counts = sorted({int(run["npn_count"]) for run in good.values()})

    title = "Start-up on slow supply ramps"
    lines = [f".. Generated by meas/slow_ramps.py for make slow-ramps on {day} from commit {revision}.", ""]
    lines += [title, "=" * len(title), ""]
    lines += [
        "The PTAT reference must start the mixer however slowly the supply comes up.",
        "The startup bench holds it to ramps of 100 ns and 10 us, and here the same",
        "check is carried to ramps of 100 us and 1 ms from zero at every corner. As",
        "in the startup bench, en follows vdd through 1 kohm and the LO and RF",
        "sources are idle. The delay runs from the ramp's end until the supply",
        "current stays within 2 percent of its mean over 2 to 3 us after the ramp's",
        "end, and a run whose current or load drops show a stopped path gives no",
        "delay. A delay of zero means that the current was already settled when the",
        "ramp ended. The peak collector-emitter voltage is the highest over every",
        "npn13G2 of the simulated netlist over the whole run, ramp included.",
        "",
        "How it was made",
        "---------------",
        "",
        f"``make slow-ramps`` ran ``{command}``",
        f"on {day} at commit {revision}, and then wrote this page",
        "from the runs' logs. Each run takes both ramps in benches/slow_ramps.sp,",
        "and meas/slow_ramps.py measures them.",
    ]
    if netlists:
        lines.append(f"The figures come from {' and '.join(NETLISTS[kind] for kind in netlists)}.")
    if counts:
        lines.append(f"The runs found {' or '.join(str(count) for count in counts)} npn13G2 in that netlist.")
    if cpu is not None:
        lines.append(f"The simulations took {cpu / 60:.1f} CPU-minutes in all.")
    lines.append("")

    lines += ["Results", "-------", ""]
    rows = []
    for corner in corners:
        run = runs[corner]
        for index, (label, _, _) in enumerate(RAMPS):
            if isinstance(run, str):
                rows.append([corner, label, "failed", "", "", "", ""])
                continue
            rows.append([
                corner, label, f"{run['delay_ns'][index]:.1f}", f"{run['idd_settled_ma'][index]:.3f}",
                f"{run['vce_peak_v'][index]:.3f}", run["worst"][index], f"{run['cpu_s'][index]:.0f}",
            ])
    lines += table(
        ["Corner", "Ramp", "Delay (ns)", "Settled supply (mA)", "Peak V_CE (V)", "Worst device", "CPU (s)"], rows
    )
    if good:
        corner, index = max(
            ((corner, index) for corner in good for index in range(len(RAMPS))),
            key=lambda key: good[key[0]]["vce_peak_v"][key[1]],
        )
        run = good[corner]
        lines += [
            f"The highest collector-emitter voltage is {run['vce_peak_v'][index]:.3f} V, in "
            f"{run['worst'][index]} on the {RAMPS[index][0]} ramp at {corner}, against the 1.4 V limit.",
            "The CPU column is ngspice's own count for each ramp.",
            "",
        ]

    lines += ["Simulator settings", "------------------", ""]
    lines += [
        "A 1 ms ramp had stopped ngspice with 'Timestep too small' in a quad switch,",
        "after 'The temperature limiting function received NaN' from the VBIC",
        "thermal node. The bench steps at most a thousandth of the ramp, and a",
        "breakpoint every 2 ns from the ramp's end holds the steps near 1 ns there.",
        "The settings below were tried on it in the order given, each in one",
        "``signoff sim`` run of the bench at one corner, or from attempt 13 on in",
        "one ngspice run of a copy of the deck that ``signoff sim`` had written",
        "for that corner, with the one change named. CPU seconds are user and",
        "system time of the whole run, both ramps, from /usr/bin/time. The",
        "reference gained its undervoltage detector, then the detector's en",
        "switches, and the drawn core four more npn13G2 while the attempts were",
        "made, so the netlist column says which circuit each one ran.",
        "",
        "With the configuration's second-order gear, both ramps stopped below 0.9 V",
        "of supply, where the reference wakes up, and neither more iterations nor a",
        "larger gmin moved the stop. Backward Euler (maxord=1) took the 100 us ramp",
        "through, but the 1 ms ramp stopped near 1.25 V, with the KLU solver as well.",
        "Between about 0.9 and 1.3 V the steps fall to a nanosecond or less, which",
        "is where most of the CPU of the 1 ms ramp goes. With up to 100 iterations a",
        "time point (itl4=100) as well, both ramps passed at every corner, though",
        "maxord=1 alone later passed at typical on the newer netlist. Once the",
        "detector had its en switches, the 100 us ramp at fast_hot stopped again",
        "near 0.93 V, in an output clamp. A looser reltol and more iterations did",
        "not help, and a ramp from 0.3 V got through 100 us but stopped the 1 ms",
        "ramp. A gmin of 1e-10 S, 100 pS across each junction against the",
        "microamperes that the reference starts with, took both through, so the",
        "bench keeps all three settings.",
        "",
    ]
    lines += table(
        ["Attempt", "Options added", "Corner", "Netlist", "100 us ramp", "1 ms ramp", "CPU (s)", "Run"],
        [[row[column] for column in ATTEMPT_COLUMNS] for row in attempts],
    )
    if options:
        lines += ["The runs on this page were simulated with these options:", ""]
        lines += [f"- ``{option}``" for option in options]
        lines.append("")

    lines += ["Failed runs", "-----------", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["Every run gave its figures."]
    lines.append("")
    return "\n".join(lines), failures


def run_revision(out):
    """The commit that the runs were made at, as make slow-ramps recorded it before them."""
    path = os.path.join(out, "revision.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing, so the page cannot say which commit ran")
    with open(path) as handle:
        revision = handle.read().strip()
    if not revision:
        raise MeasureError(f"{path} is empty")
    return revision


def write_page(out, rst, day, command, corners):
    """Read the runs of make slow-ramps under `out`, write the page, and list the failures."""
    runs, options = {}, []
    for corner in corners:
        folder = os.path.join(out, "runs", "spec", "slow_ramps", corner)
        try:
            runs[corner] = corner_run(folder)
        except MeasureError as error:
            runs[corner] = str(error)
        options += [option for option in run_options(folder) if option not in options]
    cpu = cpu_seconds(os.path.join(out, "cpu.txt"))
    text, failures = page(corners, runs, options, read_attempts(), command, day, run_revision(out), cpu)
    with open(rst, "w") as handle:
        handle.write(text)
    return failures


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["revision"]:
            with open(os.path.join(sys.argv[2], "revision.txt"), "w") as handle:
                handle.write(commit() + "\n")
        elif sys.argv[1:2] == ["page"]:
            if len(sys.argv) < 7:
                raise MeasureError("usage: meas.slow_ramps page OUT RST DAY COMMAND CORNER...")
            failed = write_page(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5], sys.argv[6:])
            if failed:
                raise MeasureError(f"{len(failed)} of {len(sys.argv) - 6} runs failed, as {sys.argv[3]} lists")
        else:
            main()
    except MeasureError as error:
        sys.exit(f"slow_ramps: {error}")
