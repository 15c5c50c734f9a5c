"""Phase averages and the corner of the frozen-phase flicker estimate."""

import numpy as np

from .waveform import MeasureError

FLICKER_TAGS = ("1overf", "flicker", "1/f")


def is_flicker(source):
    source = source.lower()
    return any(tag in source for tag in FLICKER_TAGS)


def split_devices(vectors):
    """Flicker amplitude and white power density of each device, from one noise plot.

    `vectors` is the (name, values) list of a spectral noise plot. Each device
    has a vector onoise_DEVICE and, where it has several sources, one vector
    onoise_DEVICE_SOURCE for each. A device without source vectors is white.
    """
    noise = [(name, values) for name, values in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    unique = {name for name, _ in noise}
    sources = {}
    totals = {}
    for name, values in noise:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and name[:index] in unique]
        if cuts:
            owner = name[: max(cuts)]
            entry = sources.setdefault(owner, [0.0, 0.0])
            entry[0 if is_flicker(name[len(owner) + 1 :]) else 1] += values**2
        else:
            totals[name] = values
    devices = {}
    for name, values in totals.items():
        flicker, white = sources.get(name, (0.0, values**2))
        devices[name[len("onoise_") :]] = (np.sqrt(flicker) + 0 * values, white + 0 * values)
    return devices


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

    The corner moves by twice this, so 0.25 dB here keeps it under 0.5 dB.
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
