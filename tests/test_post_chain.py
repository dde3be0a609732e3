# ---------------------------------------------------------------------------
# test_post_chain.py  release delay of the divider's first stage
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.rawfile import Raw
from sibro.post import chain
from sibro.post.chain import STAGES, full_toggles, release, release_ns

VDD = 1.2
STEP = 0.5e-12
FIN = 36e9


def run(release, start, toggle, fin=FIN):
    """Reset released at release, input from start, stage 1 toggling at fin/2 from toggle."""
    t = np.arange(0, 12e-9, STEP)
    zero = np.zeros_like(t)
    vectors = {"v(rst)": VDD * (t < release).astype(float),
               "v(div_clk)": zero, "v(dp)": zero, "v(dn)": zero}
    drive = np.where(t >= start, 0.075 * np.sin(2 * np.pi * fin * (t - start)), 0.0)
    vectors["v(inp)"] = 2.3 + drive
    vectors["v(inn)"] = 2.3 - drive
    for stage in range(1, STAGES):
        vectors[f"v(xdiv.s{stage}p)"] = zero - 0.1
        vectors[f"v(xdiv.s{stage}n)"] = zero
    # stage 1 rests at its reset level, then toggles on rising input crossings
    phase = np.where(t >= toggle, np.floor((t - toggle) * fin) % 2, -1)
    vectors["v(xdiv.s1p)"] = np.where(phase < 0, -0.1, np.where(phase == 0, 0.1, -0.1))
    return Raw("test", "transient", ["time", *vectors], {"time": t, **vectors})


def test_latency_from_the_release_with_the_input_running():
    release_at = 5e-9
    toggle = release_at + 0.8e-9 + 1e-12
    assert release_ns(run(release_at, 4e-9, toggle), VDD / 2) == pytest.approx(0.8, abs=0.03)


def test_no_toggle_after_the_release_fails():
    with pytest.raises(MeasureError):
        release_ns(run(4e-9, 5e-9, 20e-9), VDD / 2)


BURSTS = ((1e-9, "low", 18.2e9), (3e-9, "high", 36e9), (5e-9, "high", 41e9))
SIGNS = {"low": (1, 1, -1, -1), "high": (1, -1, 1, -1)}


def bursts_run(delays, bursts=BURSTS, span=0.6e-9, early=None):
    """Tank pins in bursts, and stage 1 dividing each delays[k] input cycles after its start."""
    t = np.arange(0, 6e-9, STEP)
    pins = np.zeros((4, t.size))
    s1 = np.full(t.size, -0.2)
    for (start, band, fin), delay in zip(bursts, delays):
        cycles = np.floor(span * fin)
        inside = (t > start) & (t < start + cycles / fin)
        wave = np.where(inside, 0.15 * np.sin(2 * np.pi * fin * (t - start)), 0.0)
        pins += np.outer(SIGNS[band], wave)
        begin = start + delay / fin + 0.25 / fin
        toggling = (t >= begin) & (t < start + cycles / fin)
        s1 = np.where(toggling, 0.2 * np.where(np.floor((t - begin) * fin) % 2 == 0, 1, -1), s1)
    if early is not None:
        s1 = np.where((t > early) & (t < early + 30e-12), 0.2, s1)
    vectors = {f"v(p{k + 1})": 1.2 + pins[k] for k in range(4)}
    vectors["v(s1p)"] = 2.3 + s1 / 2
    vectors["v(s1n)"] = 2.3 - s1 / 2
    return Raw("test", "transient", ["time", *vectors], {"time": t, **vectors})


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setattr(chain, "BURSTS", (("18g2", "low", 18.2e9), ("36g", "high", 36e9), ("41g", "high", 41e9)))
    monkeypatch.setattr(chain, "QUIET_BEFORE", 0.5e-9)
    monkeypatch.setattr(chain, "SETTLE", 0.5e-9)


def printed(capsys):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_release_cycles_of_each_burst(bench, capsys):
    release(bursts_run((2, 3, 5)), VDD / 2)
    figures = printed(capsys)
    assert figures["cycles_18g2"] == pytest.approx(2.25, abs=0.1)
    assert figures["cycles_36g"] == pytest.approx(3.25, abs=0.1)
    assert figures["cycles_41g"] == pytest.approx(5.25, abs=0.1)


def test_a_lone_toggle_before_the_division_is_no_release(bench, capsys):
    raw = bursts_run((2, 3, 9))
    t = raw.scale
    lone = (t > 5e-9 + 1 / 41e9) & (t < 5e-9 + 2 / 41e9)
    s1 = raw["v(s1p)"] - raw["v(s1n)"]
    s1 = np.where(lone & (t < 5e-9 + 9 / 41e9), 0.2, s1)
    raw.data["v(s1p)"] = 2.3 + s1 / 2
    raw.data["v(s1n)"] = 2.3 - s1 / 2
    release(raw, VDD / 2)
    assert printed(capsys)["cycles_41g"] == pytest.approx(9.25, abs=0.1)


def test_a_toggle_while_the_pins_are_still_fails(bench):
    with pytest.raises(MeasureError, match="still"):
        release(bursts_run((2, 3, 5), early=2.6e-9), VDD / 2)


def test_a_burst_in_the_wrong_band_fails(bench):
    swapped = ((1e-9, "high", 18.2e9), (3e-9, "high", 36e9), (5e-9, "high", 41e9))
    with pytest.raises(MeasureError, match="band"):
        release(bursts_run((2, 3, 5), bursts=swapped), VDD / 2)


def test_a_burst_at_half_the_frequency_fails(bench):
    halved = ((1e-9, "low", 18.2e9), (3e-9, "high", 18e9), (5e-9, "high", 41e9))
    with pytest.raises(MeasureError, match="GHz"):
        release(bursts_run((2, 3, 5), bursts=halved), VDD / 2)


def test_a_missing_burst_fails(bench):
    with pytest.raises(MeasureError, match="bursts"):
        release(bursts_run((2, 3), bursts=BURSTS[:2]), VDD / 2)


def test_a_stage_that_never_divides_fails(bench):
    with pytest.raises(MeasureError):
        release(bursts_run((2, 3, 40)), VDD / 2)


def test_runt_is_not_a_toggle():
    t = np.arange(0, 2e-9, STEP)
    signal = np.where(t < 1e-9, -0.2, 0.2 * np.sign(np.sin(2 * np.pi * 9e9 * (t - 1e-9)) + 1e-9))
    runt = (t > 0.5e-9) & (t < 0.52e-9)
    signal = np.where(runt, 0.03, signal)
    times = np.array([0.5e-9, 0.52e-9, 1e-9, 1e-9 + 1 / 18e9])
    kept = full_toggles(t, signal, times)
    assert list(kept) == [1e-9, 1e-9 + 1 / 18e9]


def test_a_wavering_transition_is_one_toggle():
    t = np.arange(0, 2e-9, STEP)
    signal = np.where(t < 1e-9, -0.2, 0.2)
    waver = (t > 1e-9) & (t < 1.01e-9)
    signal = np.where(waver, 0.002 * np.sin(2 * np.pi * 150e9 * (t - 1e-9)), signal)
    times = np.array([1e-9, 1e-9 + 1 / 300e9, 1.01e-9])
    assert list(full_toggles(t, signal, times)) == [1.01e-9]


def test_full_swing_toggles_are_kept():
    t = np.arange(0, 2e-9, STEP)
    signal = 0.2 * np.sin(2 * np.pi * 5e9 * t)
    times = np.arange(1, 20) / 10e9
    assert len(full_toggles(t, signal, times)) == len(times)


def test_rest_level_is_read_at_the_end_of_the_idle_span():
    t = np.arange(0, 13e-9, 1e-12)
    vectors = {"v(rst)": VDD * (t < 1e-9).astype(float),
               "v(xdiv.xin.lp)": 2.3 - 0.071 * (t > 2e-9), "v(xdiv.xin.ln)": 2.3 + 0 * t}
    raw = Raw("test", "transient", ["time", *vectors], {"time": t, **vectors})
    assert chain.rest_mv(raw, VDD / 2) == pytest.approx(71.0, abs=0.1)
