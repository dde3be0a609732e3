# ---------------------------------------------------------------------------
# test_post_chain.py  release delay of the divider's first stage
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.rawfile import Raw
from sibro.post.chain import STAGES, full_toggles, release_cycles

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


def test_counts_from_the_late_input():
    start = 5e-9
    toggle = start + 10 / FIN + 1e-12
    assert release_cycles(run(4e-9, start, toggle), VDD / 2, FIN) == pytest.approx(10, abs=0.1)


def test_counts_from_the_release_when_the_input_runs_first():
    release = 5e-9
    toggle = release + 3 / FIN + 1e-12
    assert release_cycles(run(release, 4e-9, toggle), VDD / 2, FIN) == pytest.approx(3, abs=0.1)


def test_no_toggle_fails():
    with pytest.raises(MeasureError):
        release_cycles(run(4e-9, 5e-9, 20e-9), VDD / 2, FIN)


def test_no_input_fails():
    raw = run(4e-9, 20e-9, 20e-9)
    with pytest.raises(MeasureError):
        release_cycles(raw, VDD / 2, FIN)


def test_runt_is_not_a_toggle():
    t = np.arange(0, 2e-9, STEP)
    signal = np.where(t < 1e-9, -0.2, 0.2 * np.sign(np.sin(2 * np.pi * 9e9 * (t - 1e-9)) + 1e-9))
    runt = (t > 0.5e-9) & (t < 0.52e-9)
    signal = np.where(runt, 0.03, signal)
    times = np.array([0.5e-9, 0.52e-9, 1e-9, 1e-9 + 1 / 18e9])
    kept = full_toggles(t, signal, times)
    assert list(kept) == [1e-9, 1e-9 + 1 / 18e9]


def test_full_swing_toggles_are_kept():
    t = np.arange(0, 2e-9, STEP)
    signal = 0.2 * np.sin(2 * np.pi * 5e9 * t)
    times = np.arange(1, 20) / 10e9
    assert len(full_toggles(t, signal, times)) == len(times)
