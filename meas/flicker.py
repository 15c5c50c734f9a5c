"""Baseband flicker corner of the whole mixer, an estimate from .noise at frozen LO phases."""

import datetime
import os
import re
import sys

import numpy as np

from . import flickermath, tone
from .netlist import leaf_instances, netlist_kind, frozen_netlist
from .rawfile import read_raw
from .running import require_running
from .simulator import FAILURES, TRANSIENT_GMIN, TRANSIENT_SOLVES, environment, ngspice
from .waveform import NUMBER, MeasureError, log_figures, one_figure, read_table, report, run_dir

F_LO = 2.44e9
PERIOD = 1 / F_LO
# At typical the LO at the quad bases is steady within 5 ns of the start, and
# the supply current within 0.1 percent after 10 ns.
SETTLE = 10e-9
BASES = ["loi_p", "loi_n", "loq_p", "loq_n"]
OUTPUTS = {"i": ("i_p", "i_n"), "q": ("q_p", "q_n")}
RF_PINS = ("rf_p", "rf_n")
FLICKER_SWEEP = "dec 4 100 100meg"
FLOOR_SWEEP = "dec 4 1meg 10meg"
FLOOR_BAND = (1e6, 1e7)
# Each frozen point must draw the running circuit's supply current and load
# drop within this fraction. A dead path or reference is far outside it.
FROZEN_TOLERANCE = 0.05
# Devices without a sign keep a plus sign, which bounds them from above. All
# of them together may move the corner by no more than this between that
# bound and leaving them out.
SIGN_TOLERANCE_DB = 0.1
# instants at which the RF divider is measured
DIVIDER_INSTANTS = 8
# How each frozen operating point is found: an option line and the optran
# command (first iteration, gmin stepping, source stepping, step, stop, ramp).
# Gmin stepping ran into NaN at most frozen points at slow_hot and fast_hot
# once the undervoltage detector was in: during the steps the detector trips,
# hold falls and the LO feed pull-ups drive the quad bases to vdd. A transient
# from zero, the way the circuit powers up, finds those points, and the same
# supply current as gmin stepping to 5 ppm where both converge. Without a
# larger gmin it stopped on a singular matrix at the zero-bias dummies in 8 of
# 336 solves at typical; 100 pS across each junction, under 0.1 nA at the
# operating point, cleared that. A point that fails is solved once more with a
# finer transient, in a deck of its own, and a point that fails there too
# stops the bench.
FIRST_SOLVE = (TRANSIENT_GMIN, TRANSIENT_SOLVES[0])
RETRY_SOLVE = (TRANSIENT_GMIN, TRANSIENT_SOLVES[1])
# A bridge across each RF coupling capacitor: a DC source that holds the
# frozen point's voltage across it, in series with a noiseless resistor that
# is 1e15 ohm in the flicker runs and 1 mohm in the floor runs. A 1 F bridge
# would be the same in DC, but the transient that finds the operating point
# cannot charge it.
BRIDGE_OPEN = 1e15
BRIDGE_SHORT = 1e-3
SIGN_PROBE = "sgn"
# bench parts that belong to the next stage, not to the mixer
EXCLUDED = ("rvga",)
# the RF source's own resistors in the bench
SOURCE = ("rrf_p", "rrf_n")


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


def load_drop(vdd, positive, negative):
    """Drop across a path's loads, from the supply to the common mode of its outputs."""
    return vdd - (positive + negative) / 2


def lo_cycle(directory):
    """Base voltages of both quads over the last of two LO cycles after settling,
    the cycle mean of every net, to start the frozen operating points from, and
    the running circuit's supply current and load drops."""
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
    means, amplitudes, running = running_state(data, window, nets)
    return data, window, means, amplitudes, running


def running_state(data, window, nets):
    """Cycle means of the nets, the LO at both quads and the supply current and
    load drops of the running circuit, once every path is shown running."""
    time = data["time"]
    idd = -1e3 * tone.mean(time, data["i(vdd)"], *window)
    amplitudes = []
    for positive, negative in (("loi_p", "loi_n"), ("loq_p", "loq_n")):
        wave = data[f"v(xdut.{positive})"] - data[f"v(xdut.{negative})"]
        amplitudes.append(abs(tone.phasor(time, wave, F_LO, *window)))
    means = {net: tone.mean(time, data[f"v({net})"], *window) for net in nets}
    running = {"idd": idd}
    for output, (positive, negative) in OUTPUTS.items():
        running[output] = load_drop(means["vdd"], means[positive], means[negative])
    require_running(idd, amplitudes, [running[output] for output in OUTPUTS])
    return means, amplitudes, running


def nodesets(means):
    """Start every frozen operating point near the running state.

    A self-biased reference has a second, dead solution, and an operating
    point from zero finds it.
    """
    return [f".nodeset v({net})={value:.6f}" for net, value in means.items() if not net.startswith(("rfs_", "los_"))]


def held_top(directory):
    """The top level with a DC source in series with each quad base.

    Each source's positive end is the core's side, so that the core's base
    sits at the LO net plus the source's value.
    """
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
    holds = [f"vhold_{base} {base}_held {base} dc 0" for base in BASES]
    lines[ends[-1] : ends[-1]] = holds
    held = os.path.join(directory, "held_iqmixer.spice")
    with open(held, "w") as handle:
        handle.write("\n".join(lines))
    return held


def coupling_bridges(deck):
    """Gate nets behind the RF coupling capacitors: (transconductor, net from rf_p, net from rf_n).

    A coupling capacitor is any cap_cmim with one end on an rf pin, and the
    capacitors of one subcircuit instance form one transconductor.
    """
    found = {}
    for name, cell, nets in leaf_instances(deck):
        if cell != "cap_cmim" or not set(nets[:2]) & set(RF_PINS):
            continue
        pin, gate = (nets[0], nets[1]) if nets[0] in RF_PINS else (nets[1], nets[0])
        group = name.rsplit(".", 1)[0]
        found.setdefault(group, {}).setdefault(pin, []).append(gate)
    groups = []
    for group, pins in sorted(found.items()):
        if any(len(pins.get(pin, [])) != 1 for pin in RF_PINS):
            raise MeasureError(f"{group} does not couple each rf pin through one capacitor")
        groups.append((group, pins["rf_p"][0], pins["rf_n"][0]))
    if not groups:
        raise MeasureError("no RF coupling capacitors found")
    return groups


def flicker_source(cell):
    """How .noise names a kit device's flicker source (its first letter) and the
    terminals across which the source sits, or None for a cell without one."""
    if cell.startswith(("sg13_hv_", "sg13_lv_")) and cell.endswith(("nmos", "pmos")):
        return "n", (0, 2)
    if cell.startswith("npn13g2"):
        return "q", (1, 2)
    if cell in ("rppd", "rsil", "rhigh"):
        return "n", (0, 1)
    return None


def device_key(device):
    """Kind letter and instance path of a device as .noise names it:
    q.xdut.x1.qnpn13g2 is ("q", "xdut.x1"), and a device at the top has None."""
    parts = device.split(".")
    return (parts[0], ".".join(parts[1:-1])) if len(parts) > 2 else None


def flicker_pairs(deck):
    """Pairs of nets across the flicker sources, and the pair of each device.

    Devices in parallel share their terminals, and so the transfer from a
    probe across them, so one pair serves them all. The order of a pair's nets
    flips a device's sign at every instant alike, which the square of its
    average does not see.
    """
    across = {}
    for name, cell, nets in leaf_instances(deck):
        source = flicker_source(cell)
        if source is None:
            continue
        letter, terminals = source
        pair = tuple(sorted(nets[index] for index in terminals))
        if pair[0] != pair[1]:
            across[(letter, name)] = pair
    pairs = sorted(set(across.values()))
    return pairs, {key: pairs.index(pair) for key, pair in across.items()}


def sign_probes(pairs):
    """Two sign probes for each pair of nets, noise sources whose output powers give the sign of the transfer.

    Each probe is a 1 ohm resistor shorted by a 0 V source. Current-controlled
    sources copy its noise current across the pair and, with the probe's sign,
    across both outputs, so the two powers differ by four times the cross term
    of the pair's transfer and the outputs' own. No DC flows in any of them,
    and they load no node.
    """
    lines = []
    for number, (first, second) in enumerate(pairs):
        for tag, ends in (("p", ("n", "p")), ("m", ("p", "n"))):
            name = f"{SIGN_PROBE}{tag}{number}"
            lines += [f"r{name} {name} 0 1", f"v{name} {name} 0 dc 0", f"f{name}x {first} {second} v{name} 1"]
            lines += [f"f{name}{output} {output}_{ends[0]} {output}_{ends[1]} v{name} 1" for output in OUTPUTS]
    return lines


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


def frozen_state(instant, bridges):
    lines = ["op", "let frozen_idd = -i(vdd)", "let frozen_vdd = v(vdd)"]
    for index, (pin, gate) in enumerate(bridges):
        lines += [f"let across{index} = v({pin}) - v({gate})", f'set across_{instant}_{index} = "$&across{index}"']
    lines += [f"let frozen_{net} = v({net})" for pins in OUTPUTS.values() for net in pins]
    values = " ".join(f"$&frozen_{net}" for net in ["idd", "vdd", *(net for pins in OUTPUTS.values() for net in pins)])
    return lines + [f'echo "frozen {instant} {values}"', "destroy all"]


def divider(variant, instant, groups):
    """Power gain from the RF source to each transconductor's differential gate."""
    sweep = f"lin 1 {F_LO:g} {F_LO:g}" if variant == "flicker" else FLOOR_SWEEP
    lines = [f"ac {sweep}"]
    for number, (_, positive, negative) in enumerate(groups):
        lines += [
            f"let gate_{number} = mag(v({positive}) - v({negative}))",
            f"let power_{number} = mean(gate_{number} * gate_{number})",
            f'echo "divider {variant} {instant} {number} $&power_{number}"',
        ]
    return lines + ["destroy all"]


def noise_pass(directory, held, holds, groups, starts, pairs, instants, solve, name):
    """One deck: at each of the instants, the open RF coupling for the flicker
    and the bridged coupling for the white floor, each with its operating
    point. Returns what ngspice printed, without judging it."""
    head = deck_head("flicker: frozen-phase noise", held, 0)
    signoff_netlist = f".include {environment('SIGNOFF_NETLIST')}"
    if head.count(signoff_netlist) != 1:
        raise MeasureError("the frozen deck's head does not include the run's netlist once")
    netlist = os.path.join(directory, "frozen_cells.spice")
    lines = [f".include {netlist}" if line == signoff_netlist else line for line in head] + starts
    option, steps = solve
    lines += [option]
    bridges = [(pin, gate) for _, *gates in groups for pin, gate in zip(RF_PINS, gates)]
    for index, (pin, gate) in enumerate(bridges):
        lines += [f"vbridge{index} {pin} bridge{index} dc 0", f"rbridge{index} bridge{index} {gate} {BRIDGE_OPEN:g} noisy=0"]
    lines += sign_probes(pairs)
    lines += [".control", steps, "set filetype=binary", "alter @vrf_p[acmag] = 1"]
    step = max(1, len(holds) // DIVIDER_INSTANTS)
    for variant, sweep in (("flicker", FLICKER_SWEEP), ("floor", FLOOR_SWEEP)):
        if variant == "floor":
            lines += [f"alter rbridge{index} = {BRIDGE_SHORT:g}" for index in range(len(bridges))]
        for instant in instants:
            lines += alter_holds(holds[instant])
            if variant == "flicker":
                lines += frozen_state(instant, bridges)
            else:
                # each bridge holds the flicker run's DC voltage, so the floor runs find the same point
                lines += [f"alter @vbridge{index}[dc] = $across_{instant}_{index}" for index in range(len(bridges))]
            if instant % step == 0:
                lines += divider(variant, instant, groups)
            for output, (positive, negative) in OUTPUTS.items():
                lines += [
                    f"noise v({positive},{negative}) vrf_p {sweep} 1",
                    "setplot previous",
                    f"write {noise_file(variant, output, instant)}",
                    "destroy all",
                ]
    lines += [".endc", ".end"]
    with open(os.path.join(directory, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    # ngspice exits with 1 once an analysis has failed, which the caller judges
    return ngspice(directory, f"{name}.sp", f"{name}.log", failures=(), exit_codes=(0, 1))


def noise_file(variant, output, instant):
    return f"noise_{variant}_{output}_{instant}.raw"


def plot_name(path):
    """The plot name in a raw file's header, or None for a missing or unreadable file."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(4096)
    except OSError:
        return None
    match = re.search(rb"^Plotname: (.*)$", head, re.MULTILINE)
    return match.group(1).decode("ascii", "replace").strip() if match else None


def failed_instants(directory, text, instants):
    """Instants whose frozen operating point or any noise run gave nothing."""
    width = 2 + 2 * len(OUTPUTS)
    pattern = r"^frozen (\d+)" + f" {NUMBER}" * width + "$"
    solved = {int(match.group(1)) for match in re.finditer(pattern, text, re.MULTILINE)}
    failed = []
    for instant in instants:
        files = [os.path.join(directory, noise_file(variant, output, instant)) for variant in ("flicker", "floor") for output in OUTPUTS]
        names = [plot_name(path) for path in files]
        if instant not in solved or not all(name and "Spectral" in name for name in names):
            failed.append(instant)
    return failed


def without_instants(text, instants):
    """The printed lines of a deck, less the frozen and divider lines of the instants."""
    dropped = {str(instant) for instant in instants}
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["frozen"] and words[1:2] and words[1] in dropped:
            continue
        if words[:1] == ["divider"] and len(words) > 2 and words[2] in dropped:
            continue
        kept.append(line)
    return "\n".join(kept)


def frozen_noise(directory, held, holds, groups, starts, pairs):
    """Every instant's frozen point and noise runs, with the instants whose
    first solve failed solved once more with the retry's steps. Returns the
    printed lines of both decks and the retried instants, and fails if any
    instant fails twice or a deck fails on anything but its instants."""
    frozen_netlist(environment("SIGNOFF_NETLIST"), os.path.join(directory, "frozen_cells.spice"))
    everything = list(range(len(holds)))
    first = noise_pass(directory, held, holds, groups, starts, pairs, everything, FIRST_SOLVE, "frozen_noise")
    failed = failed_instants(directory, first, everything)
    text = first
    if failed:
        retry = noise_pass(directory, held, holds, groups, starts, pairs, failed, RETRY_SOLVE, "frozen_retry")
        again = failed_instants(directory, retry, failed)
        if again:
            raise MeasureError(f"frozen points {again} failed with transients of 20 ns and 5 ns steps; see frozen_retry.log")
        judge_log(directory, "frozen_retry.log", retry)
        text = without_instants(first, failed) + "\n" + retry
    else:
        judge_log(directory, "frozen_noise.log", first)
    return text, failed


def judge_log(directory, log, text):
    """Fail on any failure line of a deck's log and its error file, as the runner does."""
    path = os.path.join(directory, log)
    with open(path + ".err") as handle:
        both = text + handle.read()
    for pattern in FAILURES:
        if pattern in both:
            line = next(line for line in both.splitlines() if pattern in line)
            raise MeasureError(f"{log}: {line.strip()}")


def check_frozen(text, count, running):
    """Hold every frozen operating point to the running circuit's supply current
    and to each path's load drop."""
    width = 2 + 2 * len(OUTPUTS)
    pattern = r"^frozen (\d+)" + f" {NUMBER}" * width + "$"
    states = {int(instant): [float(value) for value in values] for instant, *values in re.findall(pattern, text, re.MULTILINE)}
    if sorted(states) != list(range(count)):
        raise MeasureError(f"{len(states)} frozen operating points read, {count} expected")
    for instant, (idd, vdd, *outputs) in sorted(states.items()):
        where = f"frozen point at instant {instant}"
        require_running(1e3 * idd)
        checks = [("supply current", 1e3 * idd, running["idd"], "mA")]
        for index, output in enumerate(OUTPUTS):
            drop = load_drop(vdd, outputs[2 * index], outputs[2 * index + 1])
            checks.append((f"{output} load drop", drop, running[output], "V"))
        for label, frozen, run, unit in checks:
            if not abs(frozen - run) <= FROZEN_TOLERANCE * abs(run):
                raise MeasureError(
                    f"{where}: {label} {frozen:.4g} {unit} against {run:.4g} {unit} running, "
                    f"more than {100 * FROZEN_TOLERANCE:g} percent apart"
                )


def source_scale(text, count, groups):
    """How much less of the RF source's noise the gates see at the LO than at the floor's
    frequencies with the coupling bridged, averaged over the transconductors."""
    powers = {}
    for variant, instant, number, value in re.findall(r"^divider (\w+) (\d+) (\d+) " + NUMBER + "$", text, re.MULTILINE):
        powers.setdefault((variant, int(number)), []).append(float(value))
    step = max(1, count // DIVIDER_INSTANTS)
    expected = len(range(0, count, step))
    ratios = []
    for number, (group, _, _) in enumerate(groups):
        at_lo = powers.get(("flicker", number), [])
        bridged = powers.get(("floor", number), [])
        if len(at_lo) != expected or len(bridged) != expected:
            raise MeasureError(f"{group}: {len(at_lo)} and {len(bridged)} divider readings, {expected} expected of each")
        if not (min(at_lo) > 0 and min(bridged) > 0):
            raise MeasureError(f"{group}: the RF source does not reach the gates")
        ratios.append(np.mean(at_lo) / np.mean(bridged))
    return float(np.mean(ratios))


def read_noise(directory, variant, output, instant):
    """Frequencies, the mixer's devices, and the output power of each sign probe at the lowest frequency."""
    path = os.path.join(directory, noise_file(variant, output, instant))
    plot, vectors = read_raw(path)
    if "Spectral" not in plot:
        raise MeasureError(f"{path}: holds '{plot}', not the noise spectra")
    os.remove(path)
    frequency = dict(vectors).get("frequency")
    if frequency is None:
        raise MeasureError(f"{path}: no frequency")
    devices = {}
    probes = {}
    for name, (amplitude, white) in flickermath.split_devices(vectors).items():
        if name.startswith("r" + SIGN_PROBE):
            probes[name[1:]] = amplitude[0] ** 2 + white[0]
        elif not name.startswith(EXCLUDED):
            devices[name] = (amplitude, white)
    return frequency, devices, probes


def probe_signs(probes, count):
    """Sign of each pair's transfer from the powers of its two sign probes."""
    signs = []
    for number in range(count):
        plus, minus = probes.get(f"{SIGN_PROBE}p{number}"), probes.get(f"{SIGN_PROBE}m{number}")
        if plus is None or minus is None:
            raise MeasureError(f"the sign probes of pair {number} are missing from the noise output")
        signs.append(flickermath.probe_sign(plus, minus))
    return signs


def estimate(flicker, signs, pair_of):
    """Flicker density of each output from the devices with a sign, and the bound of those without.

    flicker[output][device] holds [instant, frequency] amplitudes, and
    signs[output] holds [instant, pair] signs. A device without a pair keeps
    a plus sign at every instant.
    """
    psd = {}
    bounded = {}
    for output, devices in flicker.items():
        psd[output] = 0.0
        bounded[output] = 0.0
        for name, rows in devices.items():
            pair = pair_of.get(device_key(name))
            if pair is None:
                bounded[output] = bounded[output] + np.mean(rows, axis=0) ** 2
            else:
                average = flickermath.signed_average(rows, np.asarray(signs[output])[:, pair])
                psd[output] = psd[output] + average**2
        width = np.zeros(next(iter(devices.values())).shape[1])
        psd[output] = psd[output] + width
        bounded[output] = bounded[output] + width
    return psd, bounded


def bounded_corner(frequency, psd, bounded, floor, devices, pair_of):
    """Corner with the devices that have no sign at their bound.

    MeasureError names the largest of them where together they could move
    the corner by more than SIGN_TOLERANCE_DB.
    """
    moved = flickermath.bound_shift_db(frequency, psd, bounded, floor)
    if moved > SIGN_TOLERANCE_DB:
        bounds = {name: float(np.mean(rows[:, 0]) ** 2) for name, rows in devices.items() if pair_of.get(device_key(name)) is None}
        largest = max(bounds, key=bounds.get)
        raise MeasureError(
            f"devices without a sign could move the corner by {moved:.2f} dB, more than {SIGN_TOLERANCE_DB} dB; "
            f"the largest is {largest}, which has no probe"
        )
    return flickermath.corner(frequency, psd + bounded, floor)


def main():
    directory = run_dir()
    shift = float(os.environ.get("FLICKER_SHIFT", "0"))
    data, window, means, amplitudes, running = lo_cycle(directory)
    temp_c = float(environment("SIGNOFF_TEMP"))
    count = flickermath.instant_count(max(amplitudes), temp_c)
    holds = hold_values(data, window, count, shift)

    held = held_top(directory)
    probe_deck = os.path.join(directory, "probe_netlist.sp")
    with open(probe_deck, "w") as handle:
        handle.write("\n".join(deck_head("netlist for the probes", held, 0)) + "\n.end\n")
    groups = coupling_bridges(probe_deck)
    pairs, pair_of = flicker_pairs(probe_deck)

    text, retried = frozen_noise(directory, held, holds, groups, nodesets(means), pairs)
    check_frozen(text, count, running)
    scale = source_scale(text, count, groups)

    flicker = {}
    signs = {}
    floors = {}
    unbridged = {}
    frequency = None
    for output in OUTPUTS:
        amplitudes_by_device = {}
        signs[output] = []
        white_sum = 0.0
        open_sum = 0.0
        for instant in range(count):
            frequency, devices, probes = read_noise(directory, "flicker", output, instant)
            signs[output].append(probe_signs(probes, len(pairs)))
            for name, (amplitude, white) in devices.items():
                amplitudes_by_device.setdefault(name, []).append(amplitude)
                open_sum = open_sum + white
            floor_frequency, devices, _ = read_noise(directory, "floor", output, instant)
            for name, (_, white) in devices.items():
                white_sum = white_sum + (scale * white if name in SOURCE else white)
        floor_band = (floor_frequency >= FLOOR_BAND[0]) & (floor_frequency <= FLOOR_BAND[1])
        floors[output] = float(np.mean(white_sum[floor_band] / count))
        band = (frequency >= FLOOR_BAND[0]) & (frequency <= FLOOR_BAND[1])
        unbridged[output] = float(np.mean(open_sum[band] / count))
        flicker[output] = {name: np.array(rows) for name, rows in amplitudes_by_device.items()}

    psd, bounded = estimate(flicker, signs, pair_of)
    corners = {}
    for output in OUTPUTS:
        corners[output] = bounded_corner(frequency, psd[output], bounded[output], floors[output], flicker[output], pair_of)
        total = psd[output] + bounded[output]
        report("corner_khz", corners[output] / 1e3, 2)
        report(f"floor_{output}_nv", 1e9 * np.sqrt(floors[output]), 2)
        report(f"floor_unbridged_{output}_nv", 1e9 * np.sqrt(unbridged[output]), 2)
        report(f"flicker_{output}_100hz_nv", 1e9 * np.sqrt(total[0]), 1)
        report(f"unsigned_share_{output}_pct", 100 * bounded[output][0] / total[0], 1)
    for output in OUTPUTS:
        report(f"corner_{output}_khz", corners[output] / 1e3, 3)
    report("source_noise_scale", scale, 3)
    report("instants", count, 0)
    report("retried_instants", len(retried), 0)
    report("signed_pairs", len(pairs), 0)

    # flicker density of each output and both floors, in V^2/Hz
    with open(os.path.join(directory, "flicker_spectrum.txt"), "w") as handle:
        handle.write(" ".join(["frequency"] + [f"flicker_{output}" for output in OUTPUTS] + [f"floor_{output}" for output in OUTPUTS]) + "\n")
        for index, value in enumerate(frequency):
            densities = [psd[output][index] + bounded[output][index] for output in OUTPUTS] + [floors[output] for output in OUTPUTS]
            handle.write(" ".join(f"{number:.10e}" for number in [value, *densities]) + "\n")

    listing = []
    for output, devices in flicker.items():
        for name, rows in devices.items():
            pair = pair_of.get(device_key(name))
            chosen = np.ones(count) if pair is None else np.asarray(signs[output])[:, pair]
            average = flickermath.signed_average(rows, chosen)
            listing.append((output, name, float(average[0] ** 2), float(np.mean(rows[:, 0]) ** 2)))
    with open(os.path.join(directory, "flicker_devices.txt"), "w") as handle:
        handle.write("output device signed_V2_per_Hz_at_100Hz unsigned_V2_per_Hz_at_100Hz\n")
        for row in sorted(listing, key=lambda entry: -entry[2]):
            handle.write(f"{row[0]} {row[1]} {row[2]:.4e} {row[3]:.4e}\n")


def figures(folder):
    """Figures that one run of the bench printed, from its command.log: name to list of values."""
    return log_figures(os.path.join(folder, "command.log"))


def compare_shift(plain, shifted, most_db=0.5):
    """Both runs' corners, and MeasureError unless each path's agree within `most_db`."""
    apart = []
    for output in OUTPUTS:
        name = f"corner_{output}_khz"
        first = one_figure(figures(plain), name, plain)
        second = one_figure(figures(shifted), name, shifted)
        moved = flickermath.corner_db(second, first)
        print(f"{output} corner {first:.3f} kHz, with the half-step shift {second:.3f} kHz, {moved:+.2f} dB")
        if not abs(moved) < most_db:
            apart.append(output)
    if apart:
        raise MeasureError(f"the half-step shift moves the {' and '.join(apart)} corner by {most_db} dB or more")


def sample_runs(out, corner, samples):
    """(seed, figures or the reason for none) of each sample of a signoff sim run folder."""
    runs = []
    for seed in range(1, samples + 1):
        folder = os.path.join(out, "spec", "flicker", f"{corner}_sample_{seed}")
        try:
            found = figures(folder)
            runs.append((seed, {output: one_figure(found, f"corner_{output}_khz", folder) for output in OUTPUTS}))
        except MeasureError as error:
            runs.append((seed, last_line(os.path.join(folder, "command.log")) or str(error)))
    return runs


def plain_run(out, corner):
    """Both corners of the run without mismatch beside the samples, or the reason for none."""
    folder = os.path.join(out, "spec", "flicker", corner)
    try:
        found = figures(folder)
        return {output: one_figure(found, f"corner_{output}_khz", folder) for output in OUTPUTS}
    except MeasureError as error:
        return last_line(os.path.join(folder, "command.log")) or str(error)


def last_line(path):
    if not os.path.isfile(path):
        return ""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    return lines[-1] if lines else ""


def run_netlist(out, corner):
    """Schematic or extracted core, from the cells file of the run at `corner` without mismatch."""
    return netlist_kind(os.path.join(out, "spec", "flicker", corner, "cells.spice"))


def seeds_summary(samples, runs_by_corner, plain, kinds, commands, day):
    """The results file of the mismatch seeds, as reStructuredText.

    runs_by_corner holds each corner's (seed, corners or the reason for none),
    and plain each corner's run without mismatch in the same form.
    """
    limits = (("limit", 100.0), ("stretch", 30.0))
    sources = {"schematic": "the schematic of every block", "extracted core": "the extracted core and the other blocks as schematics"}
    netlist = " and ".join(sorted({sources[kind] for kind in kinds}))
    lines = ["Flicker corner over mismatch seeds", "=" * 34, ""]
    lines += [
        f"Made by ``make flicker-seeds`` on {day}, from {netlist},",
        f"with the kit's mismatch drawn in {samples} seeds at each corner. The",
        "commands were",
        "",
    ]
    lines += [f"    {command}" for command in commands]
    lines += [
        "",
        "Each figure is the frozen-phase estimate of the baseband flicker corner.",
        "The mean plus three standard deviations is held to the specification's",
        "100 kHz and to the stretch goal of 30 kHz. The highest seed is shown",
        "beside it, since the spread of a corner is far from normal.",
        "",
    ]
    failures = []
    summary = []
    for corner, runs in runs_by_corner.items():
        lines += [corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", "", "   * - Seed", "     - I corner (kHz)", "     - Q corner (kHz)"]
        for seed, result in runs:
            if isinstance(result, dict):
                lines += [f"   * - {seed}", f"     - {result['i']:.3f}", f"     - {result['q']:.3f}"]
            else:
                lines += [f"   * - {seed}", "     - no value", "     - no value"]
                failures.append(f"{corner} seed {seed}: {result}")
        lines.append("")
        without = plain.get(corner)
        if isinstance(without, dict):
            lines += [f"Without mismatch the same run gave {without['i']:.3f} kHz for I and {without['q']:.3f} kHz for Q.", ""]
        else:
            failures.append(f"{corner} without mismatch: {without}")
        for output in OUTPUTS:
            values = [result[output] for _, result in runs if isinstance(result, dict)]
            if len(values) < 2:
                summary.append((corner, output, None))
                continue
            summary.append((corner, output, (*flickermath.spread(values), max(values))))
    lines += ["Spread", "------", "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Corner", "     - Path", "     - Seeds", "     - Mean (kHz)", "     - Sigma (kHz)", "     - Mean + 3 sigma (kHz)", "     - Highest seed (kHz)"]
    lines += [f"     - {name.capitalize()} {bar:g} kHz" for name, bar in limits]
    for corner, output, spread in summary:
        count = sum(isinstance(result, dict) for _, result in runs_by_corner[corner])
        lines += [f"   * - {corner}", f"     - {output.upper()}", f"     - {count}"]
        if spread is None:
            lines += ["     - no value"] * (4 + len(limits))
            continue
        mean, sigma, high, highest = spread
        lines += [f"     - {mean:.2f}", f"     - {sigma:.2f}", f"     - {high:.2f}", f"     - {highest:.2f}"]
        lines += [f"     - {'met' if high <= bar else 'missed'}" for _, bar in limits]
    lines.append("")
    if failures:
        lines += ["Failed runs", "-----------", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every seed gave both corners.", ""]
    return "\n".join(lines), failures


def write_seeds(path, samples, command, folders):
    """Summarise the sample runs of `command` at each CORNER=FOLDER into `path`."""
    runs_by_corner = {}
    plain = {}
    kinds = []
    commands = []
    for corner_and_out in folders:
        corner, _, out = corner_and_out.partition("=")
        runs_by_corner[corner] = sample_runs(out, corner, samples)
        plain[corner] = plain_run(out, corner)
        kinds.append(run_netlist(out, corner))
        commands.append(f"{command} --corner {corner} --out {out}")
    text, failures = seeds_summary(samples, runs_by_corner, plain, kinds, commands, datetime.date.today().isoformat())
    with open(path, "w") as handle:
        handle.write(text)
    print(text)
    if failures:
        raise MeasureError(f"{len(failures)} runs gave no corner; they are listed in {path}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["shift"] and len(sys.argv) == 4:
            compare_shift(sys.argv[2], sys.argv[3])
        elif sys.argv[1:2] == ["seeds"] and len(sys.argv) >= 6:
            write_seeds(sys.argv[2], int(sys.argv[3]), sys.argv[4], sys.argv[5:])
        elif len(sys.argv) == 1:
            main()
        else:
            raise MeasureError("usage: meas.flicker [shift PLAIN SHIFTED | seeds FILE SAMPLES COMMAND CORNER=FOLDER ...]")
    except MeasureError as error:
        sys.exit(f"flicker: {error}")
