# ---------------------------------------------------------------------------
# test_model.py  equations, fit and readers of the behavioural model
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from sibro import model
from sibro.measure import MeasureError

CASES = Path(__file__).parent / "cases"
K = model.BOLTZMANN


# tank frequency
def test_tank_frequency_of_known_lc():
    assert model.tank_frequency(1e-9, 1e-12) == pytest.approx(5.0329212e9, rel=1e-6)
    assert model.tank_frequency(186.7e-12, 236e-15) == pytest.approx(23.9777e9, rel=1e-4)


def test_tank_frequency_scales_as_a_square_root():
    base = model.tank_frequency(200e-12, 250e-15)
    assert model.tank_frequency(200e-12, 1000e-15) == pytest.approx(base / 2, rel=1e-9)


def test_tank_frequency_needs_positive_values():
    with pytest.raises(MeasureError):
        model.tank_frequency(200e-12, -1e-15)


# swing average of a C(V) curve
def test_swing_leaves_a_straight_curve_alone():
    def curve(v):
        return 250e-15 - 30e-15 * v
    assert model.swing_capacitance(curve, 0.6, 0.3) == pytest.approx(curve(0.6), rel=1e-9)


def test_swing_of_a_square_curve():
    # (v - a cos t)^2 gains a^2 times the mean of 2 cos^2 t sin^2 t, a^2 / 4
    assert model.swing_capacitance(lambda v: v ** 2, 0.5, 0.4) == pytest.approx(0.25 + 0.04, rel=1e-6)


def test_swing_across_a_step_takes_the_mean():
    def curve(v):
        return np.where(v < 0.6, 260e-15, 220e-15)
    assert model.swing_capacitance(curve, 0.6, 0.3) == pytest.approx(240e-15, rel=1e-3)
    assert model.swing_capacitance(curve, 0.2, 0.3) == pytest.approx(260e-15, rel=1e-9)


# amplitude
def test_limited_amplitude():
    assert model.limited_amplitude(0.6, -3e-3, 2.5e-3) == pytest.approx(0.72, rel=1e-9)


def test_limited_amplitude_needs_gain_and_loss():
    with pytest.raises(MeasureError):
        model.limited_amplitude(0.6, 1e-3, 2.5e-3)
    with pytest.raises(MeasureError):
        model.limited_amplitude(0.6, -3e-3, 0.0)


# phase noise
def resistor_tank(resistance=240.0, capacitance=236e-15, carrier=23.9e9, temperature=300.0):
    quality = 2 * math.pi * carrier * resistance * capacitance
    return 4 * K * temperature / resistance, quality


def test_noise_factor_of_a_lone_resistor():
    density, _ = resistor_tank()
    assert model.noise_factor(density, 1 / 240.0, 300.0) == pytest.approx(1.0, rel=1e-12)


def test_phase_noise_of_a_resistor_tank():
    density, quality = resistor_tank()
    found = model.phase_noise_dbc(density, 23.9e9, 1e6, 236e-15, 0.6, quality, 300.0)
    # S_i / (4 C^2 A^2 (2 pi df)^2), the sinusoidal-ISF form, typed out here
    expected = 10 * math.log10(density / (4 * (236e-15 * 0.6 * 2 * math.pi * 1e6) ** 2))
    assert found == pytest.approx(expected, abs=0.01)
    assert found == pytest.approx(-106.6, abs=0.1)


def test_phase_noise_moves_with_amplitude_noise_and_offset():
    density, quality = resistor_tank()
    base = model.phase_noise_dbc(density, 23.9e9, 1e6, 236e-15, 0.6, quality, 300.0)
    assert model.phase_noise_dbc(density, 23.9e9, 1e6, 236e-15, 1.2, quality, 300.0) \
        == pytest.approx(base - 6.02, abs=0.01)
    assert model.phase_noise_dbc(2 * density, 23.9e9, 1e6, 236e-15, 0.6, quality, 300.0) \
        == pytest.approx(base + 3.01, abs=0.01)
    assert model.phase_noise_dbc(density, 23.9e9, 10e6, 236e-15, 0.6, quality, 300.0) \
        == pytest.approx(base - 20.0, abs=0.01)


# tail-current FM term
def test_pushing_term_of_known_parts():
    # 500 pA/rtHz, 100 MHz/mA: (1e11)^2 * 2.5e-19 / (2 * 1e12) = 1.25e-9
    found = model.pushing_phase_noise_dbc(500e-12 ** 2, 100e6 / 1e-3, 1e6)
    assert found == pytest.approx(10 * math.log10(1.25e-9), abs=1e-9)
    assert found == pytest.approx(-89.03, abs=0.01)


def test_pushing_term_moves_with_pushing_noise_and_offset():
    base = model.pushing_phase_noise_dbc(500e-12 ** 2, 1e11, 1e6)
    assert model.pushing_phase_noise_dbc(500e-12 ** 2, 2e11, 1e6) == pytest.approx(base + 6.02, abs=0.01)
    assert model.pushing_phase_noise_dbc(500e-12 ** 2, -1e11, 1e6) == pytest.approx(base, abs=1e-9)
    assert model.pushing_phase_noise_dbc(2 * 500e-12 ** 2, 1e11, 1e6) == pytest.approx(base + 3.01, abs=0.01)
    assert model.pushing_phase_noise_dbc(500e-12 ** 2, 1e11, 10e6) == pytest.approx(base - 20.0, abs=0.01)


def test_pushing_term_needs_noise_and_pushing():
    with pytest.raises(MeasureError):
        model.pushing_phase_noise_dbc(0.0, 1e11, 1e6)
    with pytest.raises(MeasureError):
        model.pushing_phase_noise_dbc(500e-12 ** 2, 0.0, 1e6)


def test_power_sum_of_levels():
    assert model.power_sum_dbc(-90.0, -90.0) == pytest.approx(-86.99, abs=0.01)
    assert model.power_sum_dbc(-98.0, -94.0) == pytest.approx(-92.54, abs=0.01)
    assert model.power_sum_dbc(-94.0, -98.0) == pytest.approx(-92.54, abs=0.01)


def test_pushing_from_two_tones():
    low = model.Tone(23.90e9, 0.74, 4.0e-3)
    high = model.Tone(23.94e9, 0.81, 4.4e-3)
    assert model.pushing(low, high) == pytest.approx(100e6 / 1e-3, rel=1e-9)
    # a tank that falls with current pushes with a negative sign
    assert model.pushing(model.Tone(23.94e9, 0.74, 4.0e-3), model.Tone(23.90e9, 0.81, 4.4e-3)) \
        == pytest.approx(-100e6 / 1e-3, rel=1e-9)


def test_pushing_needs_a_current_step():
    with pytest.raises(MeasureError):
        model.pushing(model.Tone(23.90e9, 0.74, 4.4e-3), model.Tone(23.94e9, 0.81, 4.0e-3))
    with pytest.raises(MeasureError):
        model.pushing(model.Tone(23.90e9, 0.74, 4.0e-3), model.Tone(23.94e9, 0.81, 4.0e-3))


# counter
def test_counter_reads_25_mhz_a_count():
    assert model.counter_count(23.9e9) == 956
    assert model.counter_count(23.9249e9) == 956
    assert model.counter_count(18.5e9) == 740
    assert model.counter_count(34.75e9) == 1390
    assert model.count_frequency(956) == pytest.approx(23.9e9, rel=1e-12)


def test_counter_gate_length():
    assert model.counter_count(23.9e9, gate_cycles=2048) == 1912
    assert model.count_frequency(1912, gate_cycles=2048) == pytest.approx(23.9e9, rel=1e-12)


def test_count_range_holds_one_edge_more():
    assert model.count_range(23.91e9) == (956, 957)
    assert model.count_range(23.9e9) == (956, 956)


def test_counter_refuses_a_negative_frequency():
    with pytest.raises(MeasureError):
        model.counter_count(-1.0)


# a model of known parts
def known_model(inductance=186.7e-12, capacitance=236e-15, slope=-30e-15):
    vdd = 1.2
    coils, sweeps, drives = {}, {}, {}
    for band, centre in model.CENTRES.items():
        grid = model.frequency_grid(band)
        coils[band] = model.Coil(grid, 1 / (1j * 2 * np.pi * grid * inductance) + 1 / 300)
        vtunes = model.tune_grid(vdd)
        column = capacitance + slope * (vtunes - 0.6)
        sweeps[band] = model.Sweep(vtunes, grid, np.repeat(column[:, None], grid.size, axis=1))
        # the driven core gives the sweep's capacitance and 1.2 mA of current
        drives[band] = model.Drive(vdd / 2, centre, 0.6, -2e-3, capacitance)
    return model.Model("typ", vdd, 300.0, coils, sweeps, drives)


def test_model_frequency_of_known_parts():
    fitted = known_model()
    expected = model.tank_frequency(186.7e-12, 236e-15)
    assert fitted.frequency_hz("mid", 0.6) == pytest.approx(expected, rel=1e-6)
    assert fitted.amplitude_v("mid") == pytest.approx(0.36, rel=1e-9)


def test_model_tunes_up_with_vtune():
    fitted = known_model()
    bottom, top = fitted.tuning_ends_hz("mid")
    assert bottom == pytest.approx(model.tank_frequency(186.7e-12, 251e-15), rel=1e-6)
    assert top == pytest.approx(model.tank_frequency(186.7e-12, 221e-15), rel=1e-6)
    assert fitted.vtune_for("mid", fitted.frequency_hz("mid", 0.8)) == pytest.approx(0.8, abs=1e-4)


def test_model_refuses_a_carrier_outside_the_band():
    with pytest.raises(MeasureError):
        known_model().vtune_for("mid", 30e9)


def test_model_refuses_an_unknown_band():
    with pytest.raises(MeasureError):
        known_model().frequency_hz("top", 0.6)


def test_model_without_noise_run():
    with pytest.raises(MeasureError):
        known_model().phase_noise_dbc()


def test_model_adds_the_tail_term():
    fitted = known_model()
    density, _ = resistor_tank(capacitance=236e-15)
    fitted.noise = model.Noise(0.6, 23.9e9, density, 1 / 300, 1.0, 0.1, 500e-12 ** 2, 1e11)
    tank = fitted.tank_phase_noise_dbc()
    assert fitted.tail_phase_noise_dbc() == pytest.approx(-89.03, abs=0.01)
    assert fitted.phase_noise_dbc() == pytest.approx(10 * math.log10(10 ** (tank / 10) + 1.25e-9), abs=1e-6)
    assert fitted.phase_noise_dbc() > max(tank, fitted.tail_phase_noise_dbc())


# readers
def test_noise_log_case():
    noise = model.noise_from_log((CASES / "model_noise.log").read_text(), 0.572, 300.15)
    assert noise.density == pytest.approx(2.4438688195e-11 ** 2, rel=1e-9)
    assert noise.resistor_ratio == pytest.approx(1.0, abs=0.01)
    resistors = 6.8676033908e-11 ** 2 + 8.3163018292e-10 ** 2 + 8.3578212594e-10 ** 2 + 1.4125367881e-12 ** 2
    assert noise.resistor_share == pytest.approx(resistors / 4.3873371284e-09 ** 2, rel=1e-9)
    assert 1 / noise.passive_conductance == pytest.approx(220.6, rel=0.01)


def test_noise_log_missing_a_section():
    text = (CASES / "model_noise.log").read_text().replace("section passive", "section other")
    with pytest.raises(MeasureError):
        model.noise_from_log(text, 0.572, 300.15)


def test_noise_log_garbled_value():
    text = (CASES / "model_noise.log").read_text().replace("= 2.4438688195e-11", "= 2.44x8e-11")
    with pytest.raises(MeasureError):
        model.noise_from_log(text, 0.572, 300.15)


def test_noise_log_negative_contribution():
    text = (CASES / "model_noise.log").read_text().replace("= 4.5077731749e-10", "= -4.5077731749e-10")
    with pytest.raises(MeasureError):
        model.noise_from_log(text, 0.572, 300.15)


def test_noise_log_without_poly_resistors():
    lines = [line for line in (CASES / "model_noise.log").read_text().splitlines() if ".nr1 =" not in line]
    with pytest.raises(MeasureError):
        model.noise_from_log("\n".join(lines), 0.572, 300.15)


def test_tail_log_case():
    # the devices of the bias cell and the MOS devices of the cores, and nothing else
    devices = [2.4429342606e-10, 1.7761968227e-10, 3.8210894115e-10, 2.1497943537e-10, 1.4661437939e-10,
               5.4308501366e-14, 2.2016433591e-12] + 4 * [3.4478561284e-11]
    found = model.tail_from_log((CASES / "model_tail.log").read_text())
    assert found == pytest.approx(sum(value ** 2 for value in devices), rel=1e-9)
    assert math.sqrt(found) == pytest.approx(556.5e-12, rel=1e-3)


def test_tail_log_missing_its_section():
    text = (CASES / "model_tail.log").read_text().replace("section tail", "section other")
    with pytest.raises(MeasureError):
        model.tail_from_log(text)


def test_tail_log_without_mirror_devices():
    lines = [line for line in (CASES / "model_tail.log").read_text().splitlines()
             if "xbias." not in line and "mos =" not in line]
    with pytest.raises(MeasureError):
        model.tail_from_log("\n".join(lines))


def test_tail_log_negative_contribution():
    text = (CASES / "model_tail.log").read_text().replace("= 3.8210894115e-10", "= -3.8210894115e-10")
    with pytest.raises(MeasureError):
        model.tail_from_log(text)


def test_fundamental_of_a_known_sine():
    t = np.linspace(0, 20 / 23.9e9, 4001)
    found = model.fundamental(t, 0.3 * np.cos(2 * np.pi * 23.9e9 * t + 0.5), 23.9e9, 3)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.5, abs=1e-3)


def test_fundamental_needs_whole_cycles():
    t = np.linspace(0, 2 / 23.9e9, 400)
    with pytest.raises(MeasureError):
        model.fundamental(t, np.sin(2 * np.pi * 23.9e9 * t), 23.9e9, 3)


def test_failed_ngspice_run(tmp_path):
    with pytest.raises(MeasureError):
        model.run_ngspice(str(tmp_path), "broken", "broken\nq1 a b nomodel\n.op\n.end\n")


def test_fit_needs_its_inputs(tmp_path):
    with pytest.raises(MeasureError):
        model.fit(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 1.2, 300.0)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(MeasureError):
        model.fit(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 1.2, 300.0)


def test_fit_from_env_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        model.fit_from_env()
