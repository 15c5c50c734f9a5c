import numpy as np
import pytest

from meas import flickermath
from meas.waveform import MeasureError

THERMAL_VOLTAGE = 0.02585


def test_corner_of_one_over_f():
    frequency = np.logspace(2, 8, 61)
    floor = (20e-9) ** 2
    flicker = floor * 45e3 / frequency
    assert flickermath.corner(frequency, flicker, floor) == pytest.approx(45e3, rel=1e-6)


def test_corner_a_factor_of_two_in_flicker_doubles_it():
    frequency = np.logspace(2, 8, 61)
    floor = 1e-16
    low = flickermath.corner(frequency, floor * 30e3 / frequency, floor)
    high = flickermath.corner(frequency, 2 * floor * 30e3 / frequency, floor)
    assert high / low == pytest.approx(2.0, rel=1e-6)


def test_corner_below_the_lowest_point_is_extended():
    frequency = np.logspace(2, 8, 61)
    assert flickermath.corner(frequency, 1e-16 * 20 / frequency, 1e-16) == pytest.approx(20, rel=1e-6)


def test_flicker_that_never_meets_the_floor_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="above the white floor"):
        flickermath.corner(frequency, 1e-16 * 1e9 / frequency, 1e-16)


def test_garbled_density_fails():
    frequency = np.logspace(2, 5, 4)
    with pytest.raises(MeasureError):
        flickermath.corner(frequency, [1.0, np.nan, 0.5, 0.2], 0.3)


def switch_pair_gain(lo_amplitude, phase):
    """Small-signal gain of a bipolar pair to a base offset, against its tanh, at LO phase."""
    return 1 / np.cosh(lo_amplitude * np.sin(phase) / (2 * THERMAL_VOLTAGE)) ** 2


@pytest.mark.parametrize("lo_amplitude", [0.3, 0.45])
def test_phase_average_matches_closed_form(lo_amplitude):
    phase = 2 * np.pi * flickermath.instants(1.0, 64)
    gains = switch_pair_gain(lo_amplitude, phase)[:, None]
    average = flickermath.signed_average(gains, np.ones(64))[0]
    assert average == pytest.approx(4 * THERMAL_VOLTAGE / (np.pi * lo_amplitude), rel=0.03)


@pytest.mark.parametrize("lo_amplitude", [0.3, 0.45])
def test_half_step_shift_moves_the_corner_under_half_a_db(lo_amplitude):
    averages = []
    for shift in (0.0, 0.5):
        phase = 2 * np.pi * flickermath.instants(1.0, 64, shift)
        averages.append(np.mean(switch_pair_gain(lo_amplitude, phase)))
    assert abs(20 * np.log10(averages[1] / averages[0])) < 0.5


def test_sign_that_follows_the_lo_cancels():
    phase = 2 * np.pi * flickermath.instants(1.0, 64)
    amplitudes = np.ones((64, 3))
    signs = np.sign(np.cos(phase + 0.01))
    assert np.allclose(flickermath.signed_average(amplitudes, signs), 0.0, atol=1e-12)
    assert np.allclose(flickermath.signed_average(amplitudes, np.ones(64)), 1.0)


def test_bad_signs_fail():
    with pytest.raises(MeasureError):
        flickermath.signed_average(np.ones((4, 2)), [1, 0, 1, -1])
    with pytest.raises(MeasureError):
        flickermath.signed_average(np.ones((4, 2)), [1, 1])


def test_split_devices_sorts_flicker_from_white():
    frequency = np.array([1e2, 1e6])
    vectors = [
        ("frequency", frequency),
        ("onoise_spectrum", np.array([5.0, 1.0])),
        ("onoise_n.x1.nsg13_hv_nmos", np.array([3.0, 1.0])),
        ("onoise_n.x1.nsg13_hv_nmos_flicker", np.array([2.0, 0.0])),
        ("onoise_n.x1.nsg13_hv_nmos_flicker", np.array([2.0, 0.0])),
        ("onoise_n.x1.nsg13_hv_nmos_idid", np.array([1.0, 1.0])),
        ("onoise_q.x2.qnpn13g2", np.array([np.sqrt(2.5), 0.5])),
        ("onoise_q.x2.qnpn13g2_1overfbe", np.array([1.5, 0.0])),
        ("onoise_q.x2.qnpn13g2_ib", np.array([0.5, 0.5])),
        ("onoise_rsource", np.array([0.3, 0.3])),
        ("onoise_rsource_thermal", np.array([0.3, 0.3])),
        ("onoise_rsource_1overf", np.array([0.0, 0.0])),
    ]
    devices = flickermath.split_devices(vectors)
    assert set(devices) == {"n.x1.nsg13_hv_nmos", "q.x2.qnpn13g2", "rsource"}
    flicker, white = devices["n.x1.nsg13_hv_nmos"]
    assert np.allclose(flicker, [np.sqrt(8.0), 0.0])
    assert np.allclose(white, [1.0, 1.0])
    flicker, white = devices["q.x2.qnpn13g2"]
    assert np.allclose(flicker, [1.5, 0.0])
    assert np.allclose(white, [0.25, 0.25])
    flicker, white = devices["rsource"]
    assert np.allclose(flicker, 0.0) and np.allclose(white, 0.09)


@pytest.mark.parametrize("source", ["fn", "noise", "1overfbc"])
def test_source_of_unknown_kind_fails(source):
    vectors = [
        ("frequency", np.array([1e2, 1e6])),
        ("onoise_q.x2.qnpn13g2", np.array([2.0, 0.5])),
        (f"onoise_q.x2.qnpn13g2_{source}", np.array([2.0, 0.5])),
    ]
    with pytest.raises(MeasureError, match=f"'{source}' is of no known kind"):
        flickermath.split_devices(vectors)


def test_device_without_sources_fails():
    vectors = [("frequency", np.array([1e2, 1e6])), ("onoise_rsource", np.array([0.3, 0.3]))]
    with pytest.raises(MeasureError, match="rsource lists no noise sources"):
        flickermath.split_devices(vectors)


def test_every_source_of_the_kits_models_has_a_kind():
    psp = ["flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell"]
    vbic = ["1overfbe", "1overfbep", "ib", "ibep", "ic", "iccp", "rb", "rbi", "rbp", "rc", "rci", "re", "rs"]
    r3_cmc = ["body 1/f noise", "body thermal noise", "end 1 parasitic shot noise", "end 1 resistance thermal noise"]
    kinds = [flickermath.source_kind(source) for source in psp + vbic + r3_cmc + ["1overf", "thermal"]]
    assert kinds.count("flicker") == 5


def test_probe_sign_follows_the_larger_power():
    assert flickermath.probe_sign(2.0, 1.0) == 1.0
    assert flickermath.probe_sign(1.0, 2.0) == -1.0
    for plus, minus in ((np.nan, 1.0), (1.0, -1.0)):
        with pytest.raises(MeasureError, match="not two powers"):
            flickermath.probe_sign(plus, minus)


def test_corner_db_of_a_factor_of_two():
    assert flickermath.corner_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert flickermath.corner_db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        flickermath.corner_db(0.0, 1.0)


def test_bound_shift_of_a_tenth_more_density():
    frequency = np.logspace(2, 8, 61)
    psd = 1e-16 * 45e3 / frequency
    assert flickermath.bound_shift_db(frequency, psd, 0.1 * psd, 1e-16) == pytest.approx(10 * np.log10(1.1), rel=1e-6)
    assert flickermath.bound_shift_db(frequency, psd, 0 * psd, 1e-16) == 0.0


def test_spread_of_three_values():
    assert flickermath.spread([10.0, 30.0, 20.0]) == pytest.approx((20.0, 10.0, 50.0))
    for values in ([1.0], [1.0, np.nan]):
        with pytest.raises(MeasureError, match="two or more finite"):
            flickermath.spread(values)


def test_instant_count_grows_with_the_lo():
    assert flickermath.instant_count(0.3, 27) == 64
    assert flickermath.instant_count(0.8, -20) >= 128


def test_instant_count_refuses_an_unresolvable_lo():
    with pytest.raises(MeasureError, match="do not resolve"):
        flickermath.instant_count(50.0, -20, most=128)
