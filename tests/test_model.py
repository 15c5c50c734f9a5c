import functools
import os

import numpy as np
import pytest
from scipy import integrate

from meas import model, tran
from meas.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VGA_R = 20e3
VGA_C = 1e-12


def b1_by_quadrature(x, ratio=0.0):
    def wave(theta):
        return np.tanh(x * np.sin(theta)) / (1 + (ratio * np.sin(theta)) ** 2) * np.sin(theta)

    value, _ = integrate.quad(wave, 0, 2 * np.pi, limit=200)
    return value / np.pi


# switching function

@pytest.mark.parametrize("x", [1e-3, 0.5, 1.0, 3.0, 6.4, 12.8])
def test_switching_fundamental_matches_quadrature(x):
    assert model.switching_fundamental(x) == pytest.approx(b1_by_quadrature(x), rel=1e-6)


@pytest.mark.parametrize("x, ratio", [(6.4, 0.12), (12.8, 0.25), (3.0, 1.0)])
def test_saturated_switching_fundamental_matches_quadrature(x, ratio):
    assert model.switching_fundamental(x, ratio) == pytest.approx(b1_by_quadrature(x, ratio), rel=1e-6)


def growth(amplitudes, v_s, v_c):
    low, high = amplitudes
    return model.switching_fundamental(high / v_s, high / v_c) / model.switching_fundamental(low / v_s, low / v_c)


@pytest.mark.parametrize("v_c", [1.5, 2.68, 6.0])
def test_saturation_recovers_a_known_v_c(v_c):
    amplitudes = (0.329, 0.659)
    u = model.saturation(amplitudes, 0.062, growth(amplitudes, 0.062, v_c))
    assert 1 / np.sqrt(u) == pytest.approx(v_c, rel=1e-5)


def test_no_saturation_where_the_gain_rises_as_tanh_does_or_more():
    amplitudes = (0.329, 0.659)
    tanh_alone = growth(amplitudes, 0.062, np.inf)
    assert model.saturation(amplitudes, 0.062, tanh_alone) == 0.0
    assert model.saturation(amplitudes, 0.062, 1.01 * tanh_alone) == 0.0


@pytest.mark.parametrize("rise", [np.nan, 0.0, 0.3])
def test_saturation_refuses_nan_or_a_fall_it_cannot_make(rise):
    with pytest.raises(MeasureError):
        model.saturation((0.329, 0.659), 0.062, rise)


def test_switching_fundamental_limits():
    assert model.switching_fundamental(0.0) == 0.0
    assert model.switching_fundamental(1e-4) == pytest.approx(1e-4, rel=1e-6)
    assert model.switching_fundamental(1e4) == pytest.approx(4 / np.pi, rel=1e-3)


@pytest.mark.parametrize("x", [np.nan, -1.0])
def test_switching_fundamental_refuses_bad_drive(x):
    with pytest.raises(MeasureError):
        model.switching_fundamental(x)


# switching curve

def sweep():
    return np.arange(-0.3, 0.3001, 0.02)


@pytest.mark.parametrize("v_s", [0.0497, 0.062, 0.0795])
def test_tanh_fit_recovers_known_scale(v_s):
    drive = sweep()
    output = 0.002 - 0.128 * np.tanh(drive / v_s)
    assert model.fit_tanh(drive, output) == pytest.approx(v_s, rel=1e-4)


def test_tanh_fit_refuses_flat_curve():
    with pytest.raises(MeasureError):
        model.fit_tanh(sweep(), np.full(sweep().size, 1.77))


def test_tanh_fit_refuses_a_curve_that_is_no_tanh():
    drive = sweep()
    with pytest.raises(MeasureError, match="misses|edge"):
        model.fit_tanh(drive, np.sign(drive) * drive**2)


def test_tanh_fit_refuses_nan():
    output = 0.128 * np.tanh(sweep() / 0.06)
    output[7] = np.nan
    with pytest.raises(MeasureError):
        model.fit_tanh(sweep(), output)


# shunt R and C

def test_admittance_fit_known_answer():
    freq = 2.46e9
    r, c = model.admittance_fit(1 / 1e3 + 2j * np.pi * freq * 200e-15, freq, "test")
    assert r == pytest.approx(1e3)
    assert c == pytest.approx(200e-15)


@pytest.mark.parametrize("admittance", [1e-3 - 1e-3j, -1e-3 + 1e-3j, complex(np.nan, 1e-3)])
def test_admittance_fit_refuses_inductive_negative_or_nan(admittance):
    with pytest.raises(MeasureError):
        model.admittance_fit(admittance, 2.46e9, "test")


# block runs

def pair_impedance(r, c, freq, vga=False):
    """Differential impedance of two outputs, each r || c to ground, with or without the VGA."""
    admittance = 1 / r + 2j * np.pi * freq * c
    if vga:
        admittance += 2 / VGA_R + 2j * np.pi * freq * VGA_C
    return 2 / admittance


def block_echo(gm_i=4.3e-3, gm_q=4.3e-3, r_l=1480.0, c_l=206e-15, offset=0.0):
    vpin = 0.53 - 0.42j
    ypin = 1 / 12e3 + 2j * np.pi * 2.46e9 * 438e-15
    found = {
        "op": {"idd": [2.11e-3], "vdd": [2.5], "out": [1.77 - offset / 2, 1.77 + offset / 2, 1.77, 1.77]},
        "rf": {"freq": [2.46e9]},
        "core": {"freq": [20e6]},
        "vga": {},
        "vga_low": {},
    }

    def put(group, key, value):
        found[group][key] = [value.real, value.imag]

    put("rf", "vpin", vpin)
    put("rf", "vp", vpin / 2)
    put("rf", "vn", -vpin / 2)
    put("rf", "ipin_p", ypin * vpin / 2)
    put("rf", "ipin_n", -ypin * vpin / 2)
    put("rf", "id_i", gm_i * vpin * np.exp(0.3j))
    put("rf", "id_q", gm_q * vpin * np.exp(0.3j))
    for path in ("i", "q"):
        put("core", f"z_{path}", pair_impedance(r_l, c_l, 20e6))
        put("vga", f"z_{path}", pair_impedance(r_l, c_l, 20e6, vga=True))
        put("vga_low", f"z_{path}", pair_impedance(r_l, c_l, 1e3, vga=True))
    return found


def curves(v_s=0.062):
    drive = sweep()
    return [(drive, -0.128 * np.tanh(drive / v_s)), (drive, -0.128 * np.tanh(drive / v_s))]


def test_block_fit_known_answers():
    params = model.fit_blocks(block_echo(), curves())
    assert params["gm1"] == pytest.approx(4.3e-3)
    assert params["r_in"] == pytest.approx(12e3)
    assert params["c_in"] == pytest.approx(438e-15)
    assert params["r_li"] == pytest.approx(1480.0)
    assert params["c_lq"] == pytest.approx(206e-15)
    assert params["i_dc_i"] == pytest.approx(0.73 / 1480.0)
    assert params["i_rest"] == pytest.approx(2.11e-3 - 4 * 0.73 / 1480.0)
    assert params["v_s"] == pytest.approx(0.062, rel=1e-4)
    assert params["i_os_i"] == 0.0


def test_block_fit_offset_sign():
    # i_p lower than i_n: the p collector draws more, a positive offset current
    params = model.fit_blocks(block_echo(offset=0.01), curves())
    resistance = pair_impedance(1480.0, 206e-15, 1e3, vga=True).real
    assert params["i_os_i"] == pytest.approx(0.01 / resistance, rel=1e-6)
    assert params["i_os_q"] == 0.0


@pytest.mark.parametrize("gm_i, gm_q", [(0.0, 4.3e-3), (4.3e-3, 0.0)])
def test_block_fit_refuses_a_dead_transconductor(gm_i, gm_q):
    with pytest.raises(MeasureError, match="no RF current"):
        model.fit_blocks(block_echo(gm_i=gm_i, gm_q=gm_q), curves())


def test_block_fit_refuses_a_missing_line():
    found = block_echo()
    del found["core"]["z_q"]
    with pytest.raises(MeasureError, match="core z_q"):
        model.fit_blocks(found, curves())


def test_echoed_lines():
    found = model.echoed("note\nmodel op idd 0.00211\nmodel rf vpin 0.5 -0.4\nmodeling is not a line\n")
    assert found == {"op": {"idd": [0.00211]}, "rf": {"vpin": [0.5, -0.4]}}


@pytest.mark.parametrize("line", ["model op idd nan", "model op idd 2.1m", "model rf vpin 0.5 inf"])
def test_echoed_refuses_garbled_or_nan(line):
    with pytest.raises(MeasureError):
        model.echoed(line)


# switching run

def switching_data(alpha_i, alpha_q, v_s=0.062, inj=50e-6, drain=0.0):
    time = np.arange(0, 100e-9 + 1e-12, 2e-12)
    lo = 0.54 * np.sin(2 * np.pi * model.F_LO * time)
    emf = 0.894 * np.sin(2 * np.pi * model.F_LO * time + 0.2)
    base_i = 0.329 * np.sin(2 * np.pi * model.F_LO * time + 0.4)
    base_q = 0.329 * np.sin(2 * np.pi * model.F_LO * time + 0.4 - np.pi / 2)
    data = {
        "time": time,
        "v(lo_p)": lo / 2, "v(lo_n)": -lo / 2,
        "v(los_p)": emf / 2, "v(los_n)": -emf / 2,
        "v(xdut.loi_p)": base_i / 2, "v(xdut.loi_n)": -base_i / 2,
        "v(xdut.loq_p)": base_q / 2, "v(xdut.loq_n)": -base_q / 2,
    }
    drains = drain * np.cos(2 * np.pi * model.F_RF * time)
    for path in ("i", "q"):
        data[f"i(v.xdut.vdrain_{path}p)"] = drains / 2
        data[f"i(v.xdut.vdrain_{path}n)"] = -drains / 2
    z = abs(pair_impedance(1480.0, 206e-15, 20e6, vga=True))
    b1 = model.switching_fundamental(0.329 / v_s)
    current = abs(drain - 2j * inj)
    for path, alpha in (("i", alpha_i), ("q", alpha_q)):
        amplitude = alpha * b1 / 2 * current / 2 * z
        wave = amplitude * np.cos(2 * np.pi * tran.F_IF * time)
        data[f"v({path}_p)"] = 1.77 + wave / 2
        data[f"v({path}_n)"] = 1.77 - wave / 2
    return data


@functools.cache
def block_params():
    return model.fit_blocks(block_echo(), curves())


def switching_params():
    # each tanh fit takes a second, so the block fit is shared and copied
    params = dict(block_params())
    params["v_c"] = 1e3
    return params


@pytest.mark.parametrize("alpha_i, alpha_q", [(0.95, 0.97), (0.97, 0.95)])
def test_switching_fit_recovers_alpha_and_lo(alpha_i, alpha_q):
    params = model.fit_switching(switching_data(alpha_i, alpha_q), switching_params(), 50e-6)
    assert params["alpha_i"] == pytest.approx(alpha_i, rel=1e-3)
    assert params["alpha_q"] == pytest.approx(alpha_q, rel=1e-3)
    assert params["k_i"] == pytest.approx(0.329 / 0.54, rel=1e-4)
    assert params["phase_q"] == pytest.approx(-90.0, abs=1e-3)


def test_switching_fit_counts_the_drain_current():
    # the drains take back part of the test current; alpha must not absorb it
    params = model.fit_switching(switching_data(0.96, 0.96, drain=30e-6), switching_params(), 50e-6)
    assert params["alpha_i"] == pytest.approx(0.96, rel=1e-3)


def test_switching_fit_lo_input():
    params = model.fit_switching(switching_data(0.96, 0.96), switching_params(), 50e-6)
    emf = 0.894 * np.exp(1j * (0.2 - np.pi / 2))
    pins = 0.54 * np.exp(-1j * np.pi / 2)
    admittance = (emf - pins) / (100 * pins)
    assert params["r_lo"] == pytest.approx(1 / admittance.real, rel=1e-3)
    assert params["c_lo"] == pytest.approx(admittance.imag / (2 * np.pi * model.F_LO), rel=1e-3)


@pytest.mark.parametrize("alpha_i, alpha_q", [(0.0, 0.96), (0.96, 0.0)])
def test_switching_fit_refuses_a_dead_path(alpha_i, alpha_q):
    with pytest.raises(MeasureError, match="alpha"):
        model.fit_switching(switching_data(alpha_i, alpha_q), switching_params(), 50e-6)


@pytest.mark.parametrize("alpha", [0.505, 1.045])
def test_switching_fit_takes_alpha_just_inside_its_range(alpha):
    params = model.fit_switching(switching_data(alpha, alpha), switching_params(), 50e-6)
    assert params["alpha_i"] == pytest.approx(alpha, rel=1e-3)
    assert params["alpha_q"] == pytest.approx(alpha, rel=1e-3)


@pytest.mark.parametrize("alpha_i, alpha_q", [(0.495, 0.96), (1.055, 0.96), (0.96, 0.495), (0.96, 1.055)])
def test_switching_fit_refuses_alpha_just_outside_its_range(alpha_i, alpha_q):
    with pytest.raises(MeasureError, match="outside"):
        model.fit_switching(switching_data(alpha_i, alpha_q), switching_params(), 50e-6)


def test_switching_fit_refuses_nan():
    data = switching_data(0.96, 0.96)
    data["v(q_p)"][30000] = np.nan
    with pytest.raises(MeasureError):
        model.fit_switching(data, switching_params(), 50e-6)


# gain comparison

@pytest.mark.parametrize("model_db, transistor_db", [((10.0, 10.4), (10.3, 10.5)), ((10.4, 10.0), (10.5, 10.3))])
def test_gain_figures_take_each_path_and_the_lower_gain_in_either_order(model_db, transistor_db):
    figures = model.gain_figures(model_db, transistor_db)
    errors = [value for name, value in figures if name == "gain_error_db"]
    assert errors == pytest.approx([abs(m - t) for m, t in zip(model_db, transistor_db)])
    assert dict(figures)["model_gain_db"] == pytest.approx(10.0)
    assert dict(figures)["model_gain_i_db"] == pytest.approx(model_db[0])
    assert dict(figures)["transistor_gain_q_db"] == pytest.approx(transistor_db[1])


def test_gain_figures_refuse_nan_or_a_missing_path():
    with pytest.raises(MeasureError):
        model.gain_figures((10.0, np.nan), (10.3, 10.5))
    with pytest.raises(MeasureError):
        model.gain_figures((10.0,), (10.3, 10.5))


# decks and the model

def test_block_top_holds_bases_and_senses_drains_and_pins(tmp_path):
    path = model.model_top(str(tmp_path), os.path.join(ROOT, "circuits", "iqmixer.spice"))
    with open(path) as handle:
        lines = [line.split() for line in handle]
    top = next(words for words in lines if words[:2] == [".subckt", "iqmixer"])
    assert "rf_p_pin" in top and "rf_p" not in top
    core = next(words for words in lines if words[-1:] == ["mixer_core"])
    assert all(f"{base}_held" in core for base in model.BASES)
    names = {words[0]: words[1:] for words in lines if words}
    assert names["vhold_loi_p"][:2] == ["loi_p_held", "loi_p"]
    assert names["vdrain_ip"][:2] == ["ei_p", "di_p"]
    assert names["vdrain_qn"][:2] == ["eq_n", "dq_n"]
    assert names["vpin_n"][:2] == ["rf_n_pin", "rf_n"]
    assert names["iinj_q"][:2] == ["eq_p", "eq_n"]
    gm_i = next(words for words in lines if words[:1] == ["xgmi"])
    assert gm_i[4:6] == ["di_p", "di_n"]


def test_block_top_without_a_core_fails(tmp_path):
    with pytest.raises(MeasureError, match="mixer_core"):
        model.model_top(str(tmp_path), os.path.join(CASES, "model_top_no_core.spice"))


def test_model_source_uses_no_discrete_time_function(tmp_path, monkeypatch):
    source = tmp_path / "bad.va"
    with open(os.path.join(ROOT, model.VA)) as handle:
        text = handle.read()
    source.write_text(text.replace("tanh(v_bi / v_s)", "transition(tanh(v_bi / v_s), 0, 1p)"))
    monkeypatch.setattr(model, "VA", str(source))
    with pytest.raises(MeasureError, match="transition"):
        model.compile_model(str(tmp_path))


def test_broken_model_source_fails_to_compile(tmp_path, monkeypatch):
    source = tmp_path / "broken.va"
    with open(os.path.join(ROOT, model.VA)) as handle:
        source.write_text(handle.read().replace("endmodule", ""))
    monkeypatch.setattr(model, "VA", str(source))
    with pytest.raises(MeasureError, match="openvaf failed"):
        model.compile_model(str(tmp_path))


def known_params(alpha_q=0.96):
    return {
        "r_in": 12e3, "c_in": 438e-15, "gm1": 4.3e-3, "r_lo": 1e12, "c_lo": 1e-18,
        "k_i": 0.6, "k_q": 0.6, "phase_q": -90.0, "v_s": 0.062, "v_c": 1e3, "alpha_i": 0.96, "alpha_q": alpha_q,
        "i_dc_i": 0.49e-3, "i_dc_q": 0.49e-3, "i_os_i": 0.0, "i_os_q": 0.0,
        "r_li": 1480.0, "r_lq": 1480.0, "c_li": 206e-15, "c_lq": 206e-15, "i_rest": 0.15e-3,
    }


def run_known_model(tmp_path, monkeypatch, params):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", os.path.join(CASES, "model_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "empty_cells.spice"))
    return model.run_model(str(tmp_path), params)


def test_model_gain_is_the_equation(tmp_path, monkeypatch):
    params = known_params()
    params["v_c"] = 2.68
    gains, strong = run_known_model(tmp_path, monkeypatch, params)
    z = abs(pair_impedance(1480.0, 206e-15, 20e6, vga=True))
    # LO pins open, so the 100 ohm source's whole EMF reaches them
    for emf, found in ((np.sqrt(0.8), gains), (np.sqrt(0.8) * 10 ** (6 / 20), strong)):
        amplitude = 0.6 * emf
        b1 = model.switching_fundamental(amplitude / 0.062, amplitude / 2.68)
        expected = 20 * np.log10(0.96 * b1 / 2 * 4.3e-3 / 2 * z)
        assert found[0] == pytest.approx(expected, abs=0.02)
        assert found[1] == pytest.approx(expected, abs=0.02)


def test_model_with_a_dead_path_gives_no_gain(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="no magnitude"):
        run_known_model(tmp_path, monkeypatch, known_params(alpha_q=0.0))


def test_model_card_refuses_a_missing_or_nan_parameter():
    params = known_params()
    del params["v_s"]
    with pytest.raises(MeasureError, match="v_s"):
        model.model_card(params)
    params = known_params()
    params["gm1"] = np.nan
    with pytest.raises(MeasureError, match="gm1"):
        model.model_card(params)


def test_switching_curve_needs_every_point_in_drive_order():
    points = {f"{drive:.2f}": [drive, 1.0 + np.tanh(drive / 0.05), 1.0] for drive in model.SWITCH_DRIVES[::-1]}
    drive, output = model.switching_curve({"switch_i": points}, "i")
    assert list(drive) == model.SWITCH_DRIVES
    assert output[0] < 0 < output[-1]
    del points["0.10"]
    with pytest.raises(MeasureError, match="30 switching points"):
        model.switching_curve({"switch_i": points}, "i")
