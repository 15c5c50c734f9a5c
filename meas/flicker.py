"""Baseband flicker corner of the whole mixer, an estimate from .noise at frozen LO phases."""

import os
import re
import subprocess
import sys

import numpy as np

from . import flickermath, tone
from .netlist import leaf_instances
from .rawfile import read_raw
from .running import require_running
from .waveform import MeasureError, read_table, report, run_dir

F_LO = 2.44e9
PERIOD = 1 / F_LO
SETTLE = 50e-9
BASES = ["loi_p", "loi_n", "loq_p", "loq_n"]
OUTPUTS = {"i": "v(i_p,i_n)", "q": "v(q_p,q_n)"}
FLICKER_SWEEP = "dec 4 100 100meg"
FLOOR_SWEEP = "dec 4 1meg 10meg"
# Signs are taken in rounds for the largest contributors. The rest keep a plus
# sign, which bounds their share from above, and the printed unsigned share
# says how much of the estimate that is. Each .tf costs an operating point.
SIGNED_SHARE = 0.99
BOUNDED_SHARE = 0.1
MOST_SIGNED = 24
SIGN_ROUNDS = 3
# bench parts that belong to the next stage, not to the mixer
EXCLUDED = ("rvga",)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def ngspice(directory, deck, log):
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
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck}")
    # a singular first step that gmin stepping then gets past is only a warning;
    # the supply current read at every operating point shows the outcome
    for pattern in ("aborted", "Error", "error:", "Too many iterations"):
        if pattern in both:
            line = next(line for line in both.splitlines() if pattern in line)
            raise MeasureError(f"{deck}: {line.strip()}")
    return text


NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)$"


def deck_head(title, top, lo_on):
    root = os.getcwd()
    return [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".param f_lo = {F_LO:g}",
        f".param f_rf = {F_LO + 20e6:g}",
        ".param lo_dbm = 0",
        ".param rf_dbm = -40",
        ".param rf_on = 0",
        f".param lo_on = {lo_on}",
        f".include {top}",
        f".include {os.path.join(root, 'benches', 'common', 'fixture.spice')}",
        "vdd vdd 0 {vdd}",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
    ]


def lo_cycle(directory):
    """Base voltages of both quads over the last of two LO cycles after settling,
    and the cycle mean of every net, to start the frozen operating points from."""
    top = os.path.join(os.getcwd(), "circuits", "iqmixer.spice")
    lines = deck_head("flicker: LO at the quad bases over one steady cycle", top, 1)
    deck = os.path.join(directory, "lo_cycle.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    nets = sorted({net for _, _, terminals in leaf_instances(deck) for net in terminals if net != "0"})
    stop = SETTLE + 2 * PERIOD
    end = SETTLE + 2.2 * PERIOD
    lines += [f".save v({net})" for net in nets]
    lines += [
        ".save i(vdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {end:.6e} {SETTLE - 1e-9:.6e} 2p",
        "wrdata lo_cycle.txt all",
        ".endc",
        ".end",
    ]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    ngspice(directory, "lo_cycle.sp", "lo_cycle.log")
    data = read_table(os.path.join(directory, "lo_cycle.txt"), [f"v({net})" for net in nets] + ["i(vdd)"])
    window = (stop - PERIOD, stop)
    time = data["time"]
    idd = -1e3 * tone.mean(time, data["i(vdd)"], *window)
    amplitudes = []
    for positive, negative in (("loi_p", "loi_n"), ("loq_p", "loq_n")):
        wave = data[f"v(xdut.{positive})"] - data[f"v(xdut.{negative})"]
        amplitudes.append(abs(tone.phasor(time, wave, F_LO, *window)))
    require_running(idd, amplitudes)
    means = {net: tone.mean(time, data[f"v({net})"], *window) for net in nets}
    return data, window, means, amplitudes


def nodesets(means):
    """Start every frozen operating point near the running state.

    A self-biased reference has a second, dead solution, and an operating
    point from zero finds it.
    """
    return [f".nodeset v({net})={value:.6f}" for net, value in means.items() if not net.startswith(("rfs_", "los_"))]


def held_top(directory):
    """The top level with a DC source in series with each quad base."""
    path = os.path.join(os.getcwd(), "circuits", "iqmixer.spice")
    with open(path) as handle:
        text = handle.read()
    lines = text.split("\n")
    core = [index for index, line in enumerate(lines) if line.split()[-1:] == ["mixer_core"]]
    if len(core) != 1:
        raise MeasureError(f"{path}: expected one mixer_core instance, found {len(core)}")
    words = lines[core[0]].split()
    for base in BASES:
        if words.count(base) != 1:
            raise MeasureError(f"{path}: mixer_core instance does not take {base} once")
        words[words.index(base)] = base + "_held"
    lines[core[0]] = " ".join(words)
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    holds = [f"vhold_{base} {base} {base}_held dc 0" for base in BASES]
    lines[ends[-1] : ends[-1]] = holds
    held = os.path.join(directory, "held_iqmixer.spice")
    with open(held, "w") as handle:
        handle.write("\n".join(lines))
    return held


def coupling_bridges(deck):
    """Nets across each cap_cmim that joins an rf pin to the inside of a transconductor."""
    pairs = []
    for name, cell, nets in leaf_instances(deck):
        if cell == "cap_cmim" and name.startswith("xdut.xgm"):
            if nets[0] in ("rf_p", "rf_n"):
                pairs.append((nets[0], nets[1]))
            elif nets[1] in ("rf_p", "rf_n"):
                pairs.append((nets[1], nets[0]))
    if len(pairs) != 4:
        raise MeasureError(f"expected four RF coupling capacitors, found {len(pairs)}")
    return pairs


def flicker_probes(deck):
    """(device name in .noise, positive net, negative net) across each flicker source."""
    probes = []
    for name, cell, nets in leaf_instances(deck):
        if cell in ("sg13_hv_nmos", "sg13_hv_pmos"):
            probes.append((f"n.{name}.n{cell}", nets[0], nets[2]))
        elif cell.startswith("npn13g2"):
            probes.append((f"q.{name}.q{cell}", nets[1], nets[2]))
        elif cell == "rppd":
            probes.append((f"n.{name}.nr1", nets[0], nets[1]))
    return probes


def hold_values(data, window, count, shift):
    """Offsets from the cycle mean of each base at each instant: [instant][base]."""
    time = data["time"]
    moments = window[0] + flickermath.instants(PERIOD, count, shift)
    values = []
    for base in BASES:
        wave = data[f"v(xdut.{base})"]
        values.append(np.interp(moments, time, wave) - tone.mean(time, wave, *window))
    return np.array(values).T


def alter_holds(row):
    return [f"alter @v.xdut.vhold_{base}[dc] = {value:.9e}" for base, value in zip(BASES, row)]


def noise_pass(directory, held, holds, bridges, starts):
    lines = deck_head("flicker: frozen-phase noise", held, 0) + starts
    lines += [f"cbridge{index} {rf} {gate} 1e-18" for index, (rf, gate) in enumerate(bridges)]
    lines += [".control", "set filetype=ascii", "alter @vrf_p[acmag] = 1"]
    for variant, sweep in (("flicker", FLICKER_SWEEP), ("floor", FLOOR_SWEEP)):
        if variant == "floor":
            lines += [f"alter cbridge{index} = 1" for index in range(len(bridges))]
        for instant, row in enumerate(holds):
            lines += alter_holds(row)
            lines += ["op", "let idd_now = -i(vdd)", f'echo "idd {variant} {instant} $&idd_now"']
            for output, expression in OUTPUTS.items():
                lines += [
                    f"noise {expression} vrf_p {sweep} 1",
                    "setplot previous",
                    f"write noise_{variant}_{output}_{instant}.raw",
                    "destroy all",
                ]
    lines += [".endc", ".end"]
    with open(os.path.join(directory, "frozen_noise.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    text = ngspice(directory, "frozen_noise.sp", "frozen_noise.log")
    return [1e3 * float(value) for value in re.findall(r"^idd \w+ \d+ " + NUMBER, text, re.MULTILINE)]


def read_noise(directory, variant, output, instant):
    path = os.path.join(directory, f"noise_{variant}_{output}_{instant}.raw")
    plot, vectors = read_raw(path)
    if "Spectral" not in plot:
        raise MeasureError(f"{path}: holds '{plot}', not the noise spectra")
    os.remove(path)
    frequency = dict(vectors).get("frequency")
    if frequency is None:
        raise MeasureError(f"{path}: no frequency")
    devices = {
        name: values
        for name, values in flickermath.split_devices(vectors).items()
        if not name.startswith(EXCLUDED)
    }
    return frequency, devices


def sign_pass(directory, held, holds, probes, plan, round_number):
    """Sign of each planned (output, probe index) transfer at every instant.

    Devices in parallel share their terminals, and so the transfer from a
    probe across them, so one .tf serves each pair of nets. This deck has no
    .nodeset, because ngspice 45 crashes in tf when one is given. The supply
    current read at each instant shows the mixer running.
    """
    pairs = sorted({(positive, negative) for _, positive, negative in probes})
    pair_of = {index: pairs.index((positive, negative)) for index, (_, positive, negative) in enumerate(probes)}
    runs = sorted({(output, pair_of[index]) for output, index in plan})
    lines = deck_head("flicker: transfer signs at frozen phases", held, 0) + [".option noopiter"]
    lines += [f"iprobe{number} {positive} {negative} dc 0" for number, (positive, negative) in enumerate(pairs)]
    lines += [".control"]
    for instant, row in enumerate(holds):
        lines += alter_holds(row)
        lines += ["op", "let idd_now = -i(vdd)", f'echo "idd signs {instant} $&idd_now"', "destroy all"]
        for output, number in runs:
            lines += [
                f"tf {OUTPUTS[output]} iprobe{number}",
                f'echo "sign {instant} {output} {number} $&transfer_function"',
                "destroy all",
            ]
    lines += [".endc", ".end"]
    deck = f"frozen_signs_{round_number}.sp"
    with open(os.path.join(directory, deck), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    text = ngspice(directory, deck, f"frozen_signs_{round_number}.log")
    by_pair = {}
    for instant, output, number, value in re.findall(r"^sign (\d+) (\w) (\d+) " + NUMBER, text, re.MULTILINE):
        by_pair[(output, int(number), int(instant))] = 1.0 if float(value) >= 0 else -1.0
    expected = len(runs) * len(holds)
    if len(by_pair) != expected:
        raise MeasureError(f"{len(by_pair)} transfer signs read, {expected} expected")
    idd = [1e3 * float(value) for value in re.findall(r"^idd signs \d+ " + NUMBER, text, re.MULTILINE)]
    if len(idd) != len(holds):
        raise MeasureError(f"{len(idd)} operating points read in the sign runs, {len(holds)} expected")
    require_running(min(idd))
    return {
        (output, index, instant): by_pair[(output, pair_of[index], instant)]
        for output, index in plan
        for instant in range(len(holds))
    }


def device_signs(signs, output, index, count):
    """Signs of one device's transfer over the instants, plus where it was not taken."""
    if (output, index, 0) not in signs:
        return np.ones(count)
    return np.array([signs[(output, index, instant)] for instant in range(count)])


def estimate(flicker, signs, index_of, count):
    """Flicker density of each output, and the part of it at the lowest
    frequency that comes from devices whose signs were not taken."""
    psd = {}
    bounded = {}
    for output, devices in flicker.items():
        psd[output] = 0.0
        bounded[output] = 0.0
        for name, rows in devices.items():
            index = index_of.get(name)
            average = flickermath.signed_average(rows, device_signs(signs, output, index, count))
            psd[output] = psd[output] + average**2
            if (output, index, 0) not in signs:
                bounded[output] += average[0] ** 2
    return psd, bounded


def next_signs(flicker, signs, index_of, bounded, psd, first):
    """The next devices to take signs for, largest unsigned contribution first.

    The first round covers most of the unsigned flicker. Later rounds run
    only where unsigned devices still make over a tenth of the estimate, and
    cover most of that part.
    """
    plan = []
    for output, devices in flicker.items():
        unsigned = {
            name: np.mean(rows[:, 0]) ** 2
            for name, rows in devices.items()
            if (output, index_of.get(name), 0) not in signs
        }
        if first:
            target = SIGNED_SHARE * sum(unsigned.values())
            if target <= 0:
                raise MeasureError(f"no flicker noise reaches output {output}")
        elif bounded[output] > BOUNDED_SHARE * psd[output][0]:
            target = SIGNED_SHARE * bounded[output]
        else:
            continue
        covered = 0.0
        for name in sorted(unsigned, key=unsigned.get, reverse=True)[:MOST_SIGNED]:
            if covered >= target:
                break
            if name not in index_of:
                raise MeasureError(f"flicker source {name} has no probe")
            plan.append((output, index_of[name]))
            covered += unsigned[name]
    return plan


def main():
    directory = run_dir()
    shift = float(os.environ.get("FLICKER_SHIFT", "0"))
    data, window, means, amplitudes = lo_cycle(directory)
    count = flickermath.instant_count(max(amplitudes), float(environment("SIGNOFF_TEMP")))
    holds = hold_values(data, window, count, shift)

    held = held_top(directory)
    probe_deck = os.path.join(directory, "probe_netlist.sp")
    with open(probe_deck, "w") as handle:
        handle.write("\n".join(deck_head("netlist for the probes", held, 0)) + "\n.end\n")
    bridges = coupling_bridges(probe_deck)
    probes = flicker_probes(probe_deck)

    starts = nodesets(means)
    idd_frozen = noise_pass(directory, held, holds, bridges, starts)
    if len(idd_frozen) != 2 * count:
        raise MeasureError(f"{len(idd_frozen)} operating points read, {2 * count} expected")
    require_running(min(idd_frozen))

    flicker = {}
    floors = {}
    unbridged = {}
    frequency = None
    for output in OUTPUTS:
        amplitudes_by_device = {}
        white_sum = 0.0
        open_sum = 0.0
        for instant in range(count):
            frequency, devices = read_noise(directory, "flicker", output, instant)
            for name, (amplitude, white) in devices.items():
                amplitudes_by_device.setdefault(name, []).append(amplitude)
                open_sum = open_sum + white
            _, devices = read_noise(directory, "floor", output, instant)
            white_sum = white_sum + sum(white for _, white in devices.values())
        floors[output] = float(np.mean(white_sum / count))
        band = (frequency >= 1e6) & (frequency <= 1e7)
        unbridged[output] = float(np.mean(open_sum[band] / count))
        flicker[output] = {name: np.array(rows) for name, rows in amplitudes_by_device.items()}

    index_of = {name: index for index, (name, _, _) in enumerate(probes)}
    signs = {}
    for round_number in range(SIGN_ROUNDS):
        psd, bounded = estimate(flicker, signs, index_of, count)
        plan = next_signs(flicker, signs, index_of, bounded, psd, first=round_number == 0)
        if not plan:
            break
        signs.update(sign_pass(directory, held, holds, probes, plan, round_number))
    psd, bounded = estimate(flicker, signs, index_of, count)

    for output in OUTPUTS:
        corner = flickermath.corner(frequency, psd[output], floors[output])
        report("corner_khz", corner / 1e3, 2)
        report(f"floor_{output}_nv", 1e9 * np.sqrt(floors[output]), 2)
        report(f"floor_unbridged_{output}_nv", 1e9 * np.sqrt(unbridged[output]), 2)
        report(f"flicker_{output}_100hz_nv", 1e9 * np.sqrt(psd[output][0]), 1)
        report(f"unsigned_share_{output}_pct", 100 * bounded[output] / psd[output][0], 1)

    listing = []
    for output, devices in flicker.items():
        for name, rows in devices.items():
            average = flickermath.signed_average(rows, device_signs(signs, output, index_of.get(name), count))
            listing.append((output, name, float(average[0] ** 2), float(np.mean(rows[:, 0]) ** 2)))
    report("instants", count, 0)
    report("signed_devices", len({key[:2] for key in signs}), 0)
    with open(os.path.join(directory, "flicker_devices.txt"), "w") as handle:
        handle.write("output device signed_V2_per_Hz_at_100Hz unsigned_V2_per_Hz_at_100Hz\n")
        for row in sorted(listing, key=lambda entry: -entry[2]):
            handle.write(f"{row[0]} {row[1]} {row[2]:.4e} {row[3]:.4e}\n")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flicker: {error}")
