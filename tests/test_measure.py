# ---------------------------------------------------------------------------
# test_measure.py  frequency, amplitude and worst-value measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sibro import measure


def sine(frequency, amplitude=0.3, offset=1.2, cycles=40, points=64, phase=0.4):
    t = np.arange(cycles * points) / (points * frequency)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


# frequency
def test_frequency_of_known_sine():
    t, v = sine(18.5e9)
    assert measure.frequency(t, v) == pytest.approx(18.5e9, rel=1e-4)


def test_frequency_fails_a_factor_of_two():
    t, v = sine(23.9e9)
    found = measure.frequency(t, v)
    assert abs(found / 23.9e9 - 1) < 0.01
    assert abs(found / (2 * 23.9e9) - 1) > 0.4
    assert abs(found / (0.5 * 23.9e9) - 1) > 0.4


def test_frequency_of_uneven_samples():
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 2e-9, 6000))
    v = np.sin(2 * np.pi * 34.75e9 * t)
    assert measure.frequency(t, v) == pytest.approx(34.75e9, rel=1e-3)


def test_frequency_needs_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.full_like(t, 1.2))


def test_crossing_direction():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * t)
    assert measure.crossings(t, v, 0.0, rising=False)[0] == pytest.approx(0.5, abs=1e-3)
    assert measure.crossings(t, v, 0.5, rising=True)[0] == pytest.approx(1 / 12, abs=1e-3)


# amplitude
def test_amplitude_of_known_sine():
    t, v = sine(18.5e9, amplitude=0.3)
    assert measure.amplitude(t, v) == pytest.approx(0.3, rel=2e-3)


def test_amplitude_after_window():
    t, v = sine(18.5e9, amplitude=0.3)
    v = np.where(t < t[-1] / 2, 1.2 + 0.1 * (v - 1.2) / 0.3, v)
    assert measure.amplitude(t, v, t_from=t[-1] * 0.6) == pytest.approx(0.3, rel=2e-3)
    assert measure.amplitude(t, v, t_to=t[-1] * 0.4) == pytest.approx(0.1, rel=2e-3)


def test_half_span_of_a_still_and_a_running_signal():
    t = np.linspace(0, 1e-9, 1000)
    assert measure.half_span(t, np.full_like(t, 1.2) + 1e-3 * np.sin(2e10 * t)) < 2e-3
    t, v = sine(18.5e9, amplitude=0.3)
    assert measure.half_span(t, v) == pytest.approx(0.3, rel=1e-3)


def test_mean_weights_by_time():
    t = np.array([0.0, 1e-9, 3e-9])
    assert measure.mean(t, np.array([2.0, 2.0, 5.0])) == pytest.approx((2 + 7) / 3)
    assert measure.mean(t, np.array([2.0, 2.0, 5.0]), t_to=1e-9) == pytest.approx(2.0)


def test_reach_time_of_a_growing_sine():
    # the envelope crosses 0.3 V at 1 ns; the cycle that holds it ends within one period
    frequency = 18.5e9
    t = np.arange(0, 3e-9, 0.25e-12)
    envelope = 0.6 * (1 - np.exp(-t / 1.4427e-9))
    v = envelope * np.sin(2 * np.pi * frequency * t)
    found = measure.reach_time(t, v, 0.3)
    assert 1e-9 <= found <= 1e-9 + 2 / frequency
    assert measure.reach_time(t, v, 0.15) < found


def test_reach_time_fails_below_the_level():
    t, v = sine(18.5e9, amplitude=0.2)
    with pytest.raises(measure.MeasureError):
        measure.reach_time(t, v, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.reach_time(t[:3], v[:3], 0.1)


# worst value
@pytest.mark.parametrize("values", [[1.41, 1.52, 1.38], [1.38, 1.52, 1.41]])
def test_worst_maximum_in_both_orders(values):
    assert measure.worst(values, "max") == 1.52


@pytest.mark.parametrize("values", [[412.0, 305.0, 388.0], [388.0, 305.0, 412.0]])
def test_worst_minimum_in_both_orders(values):
    assert measure.worst(values, "min") == 305.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0], "typical")


def test_emit_refuses_non_finite(capsys):
    measure.emit("amp_mv", 612.345)
    assert capsys.readouterr().out == "amp_mv = 612.345\n"
    with pytest.raises(measure.MeasureError):
        measure.emit("amp_mv", float("inf"))
