"""Phase averages and the corner of the frozen-phase flicker estimate."""

import functools
import statistics

import numpy as np

from .waveform import MeasureError

# share of the largest device's output power below which a device's own
# sources need not add up to its total
NEGLIGIBLE = 1e-9

# Noise sources by the names that ngspice prints for the kit's device models:
# PSP 103 (sg13_hv and sg13_lv MOS), VBIC (npn13G2), r3_cmc (rppd, rsil,
# rhigh) and the plain SPICE resistor. A source of any other name stops the
# estimate, because guessing its kind could move the corner either way.
FLICKER_SOURCES = frozenset(["flicker", "1overfbe", "1overfbep", "body 1/f noise", "1overf"])
WHITE_SOURCES = frozenset(
    [
        "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs",
        "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell",
        "ib", "ibep", "ic", "iccp", "rb", "rbi", "rbp", "rc", "rci", "re", "rs",
        "body thermal noise",
        "end 1 parasitic shot noise", "end 1 resistance thermal noise",
        "end 2 parasitic shot noise", "end 2 resistance thermal noise",
        "thermal",
    ]
)


def source_kind(source):
    """'flicker' or 'white' for a noise source name, and MeasureError for any other."""
    if source in FLICKER_SOURCES:
        return "flicker"
    if source in WHITE_SOURCES:
        return "white"
    raise MeasureError(f"noise source '{source}' is of no known kind, so it cannot be counted as flicker or white")


@functools.lru_cache(maxsize=4)
def _layout(names):
    """Devices in order, the column of each device's total, and for each kind of
    source its columns and the devices that they belong to."""
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    unique = set(noise)
    owners = {}
    totals = []
    for name in noise:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and name[:index] in unique]
        if cuts:
            owner = name[: max(cuts)]
            owners[name] = (owner, source_kind(name[len(owner) + 1 :]))
        elif name not in totals:
            totals.append(name)
    position = {name: index for index, name in enumerate(totals)}
    kinds = {"flicker": ([], []), "white": ([], [])}
    for column, name in enumerate(names):
        if name in owners:
            owner, kind = owners[name]
            kinds[kind][0].append(column)
            kinds[kind][1].append(position[owner])
    listed = {owner for owner, _ in owners.values()}
    for name in totals:
        if name not in listed:
            raise MeasureError(f"device {name[len('onoise_'):]} lists no noise sources, so its flicker cannot be told from its white noise")
    columns = [names.index(name) for name in totals]
    sums = {kind: (np.array(found[0], dtype=int), np.array(found[1], dtype=int)) for kind, found in kinds.items()}
    return [name[len("onoise_") :] for name in totals], columns, sums


def split_devices(vectors):
    """Flicker amplitude and white power density of each device, from one noise plot.

    `vectors` is the (name, values) list of a spectral noise plot. Each device
    has a vector onoise_DEVICE and one vector onoise_DEVICE_SOURCE for each of
    its sources. A device without sources, or a source of unknown kind, raises
    MeasureError, and so do sources that do not add up to the device's total.
    """
    devices, columns, sums = _layout(tuple(name for name, _ in vectors))
    power = np.column_stack([values for _, values in vectors]) ** 2
    by_kind = {}
    for kind, (source_columns, owners) in sums.items():
        summed = np.zeros((len(devices), power.shape[0]))
        np.add.at(summed, owners, power[:, source_columns].T)
        by_kind[kind] = summed
    total = power[:, columns].T
    # VBIC's total differs from the sum of its sources by parts per million.
    # An output clamp at zero bias lists sources ten times its total, at
    # 1e-12 of the largest device's power; a device under NEGLIGIBLE of the
    # largest at every frequency cannot move the estimate, so it may differ.
    largest = np.max(total, axis=0)
    summed = by_kind["flicker"] + by_kind["white"]
    wrong = ~np.all(np.abs(summed - total) <= 1e-3 * total + NEGLIGIBLE * largest, axis=1)
    if np.any(wrong):
        raise MeasureError(f"the noise sources of {devices[int(np.argmax(wrong))]} do not add up to its total")
    flicker = np.sqrt(by_kind["flicker"])
    return {device: (flicker[index], by_kind["white"][index]) for index, device in enumerate(devices)}


def probe_sign(plus, minus):
    """Sign of a transfer from the output powers of its two sign probes.

    One probe injects the same noise current across the probed nets and into
    the output, the other across the probed nets and out of the output, so the
    difference of their powers is four times the cross term.
    """
    if not (np.isfinite(plus) and np.isfinite(minus)) or plus < 0 or minus < 0:
        raise MeasureError(f"sign probe powers {plus} and {minus} are not two powers")
    return 1.0 if plus >= minus else -1.0


def signed_average(amplitudes, signs):
    """Average over instants of sign times amplitude; amplitudes are [instant, frequency]."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if amplitudes.ndim != 2 or signs.shape != (amplitudes.shape[0],):
        raise MeasureError("one sign is needed for each instant")
    if np.any(np.abs(signs) != 1):
        raise MeasureError("a sign must be +1 or -1")
    return np.mean(signs[:, None] * amplitudes, axis=0)


def corner(frequency, flicker_psd, floor):
    """Frequency where the flicker density falls to the white floor, interpolated in log-log.

    Below the lowest point the first segment's slope is extended. A flicker
    density still above the floor at the highest point has no corner here.
    """
    frequency = np.asarray(frequency, dtype=float)
    flicker_psd = np.asarray(flicker_psd, dtype=float)
    if frequency.size < 2 or frequency.shape != flicker_psd.shape:
        raise MeasureError("a corner needs two or more frequencies with one density each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if not floor > 0 or np.any(flicker_psd <= 0) or not np.all(np.isfinite(flicker_psd)):
        raise MeasureError("densities must be positive numbers")
    ratio = np.log(flicker_psd / floor)
    log_f = np.log(frequency)
    below = np.nonzero(ratio <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"flicker stays above the white floor up to {frequency[-1]:g} Hz")
    index = max(below[0], 1)
    f0, f1 = log_f[index - 1], log_f[index]
    r0, r1 = ratio[index - 1], ratio[index]
    if r1 == r0:
        raise MeasureError("flicker density is flat where it meets the floor")
    return float(np.exp(f0 + (f1 - f0) * r0 / (r0 - r1)))


def corner_db(first, second):
    """How far apart two corners are, in dB of frequency (10 log10 of their ratio)."""
    if not (first > 0 and second > 0):
        raise MeasureError(f"corners {first} and {second} are not both positive")
    return float(10 * np.log10(first / second))


def bound_shift_db(frequency, signed_psd, bounded_psd, floor):
    """How far the corner moves between counting the unsigned devices in full and leaving them out.

    Their true share lies between the two, whatever their signs, so this bounds
    the error of leaving their signs untaken.
    """
    bounded_psd = np.asarray(bounded_psd, dtype=float)
    if not np.any(bounded_psd > 0):
        return 0.0
    return corner_db(corner(frequency, np.asarray(signed_psd) + bounded_psd, floor), corner(frequency, signed_psd, floor))


def instants(period, count, shift=0.0):
    """Frozen instants over one LO period, `shift` in steps."""
    if count < 1:
        raise MeasureError("at least one instant is needed")
    return (np.arange(count) + shift) * period / count


def _sech_squared(x):
    decay = np.exp(-2 * np.abs(x))
    return 4 * decay / (1 + decay) ** 2


def instant_count(lo_amplitude, temp_c, least=64, most=256, tolerance_db=0.25):
    """Fewest instants, doubling from `least`, at which a half-step shift moves the
    phase average of a bipolar pair's tanh transfer by under `tolerance_db`.

    The density moves by as many dB as this amplitude average, and a 1/f
    corner with it, so 0.25 dB here keeps the corner well under 0.5 dB.
    """
    thermal_voltage = 8.617333e-5 * (temp_c + 273.15)
    count = least
    while count <= most:
        averages = [
            np.mean(_sech_squared(lo_amplitude * np.sin(2 * np.pi * instants(1.0, count, shift)) / (2 * thermal_voltage)))
            for shift in (0.0, 0.5)
        ]
        if min(averages) > 0 and abs(20 * np.log10(averages[1] / averages[0])) < tolerance_db:
            return count
        count *= 2
    raise MeasureError(f"{most} instants do not resolve the zero crossing of a {lo_amplitude:.3g} V LO")


def spread(values):
    """Mean, sample standard deviation, and mean plus three of them."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean + 3 * sigma
