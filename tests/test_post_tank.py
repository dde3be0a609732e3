# ---------------------------------------------------------------------------
# test_post_tank.py  tuning-end figures of the tank benches
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.rawfile import Raw
from sibro.post import tank

VDD = 1.2
STEP = 0.5e-12


def tuning_run(f_top=24.9e9, f_bottom=23.1e9, swing=0.6, decay=None, coarse_lag=0.0):
    """Mid-band run: group p1 p4 against p2 p3, top end first, then bottom."""
    t = np.arange(0, tank.TUNE_ENDS["bottom"] + 0.1e-9, STEP)
    retune = tank.TUNE_ENDS["top"]
    freq = np.where(t < retune, f_top, f_bottom)
    phase = 2 * np.pi * np.cumsum(freq) * STEP
    envelope = swing if decay is None else swing * np.exp(-t / decay)
    difference = envelope * np.sin(phase)
    vectors = {"v(xdut.p1)": VDD + difference / 2, "v(xdut.p4)": VDD + difference / 2,
               "v(xdut.p2)": VDD - difference / 2, "v(xdut.p3)": VDD - difference / 2}
    vectors["v(xdut.xvco.coarse1)"] = np.where(t < retune, VDD - 0.1, 0.1 + coarse_lag)
    return Raw("test", "transient", ["time", *vectors], {"time": t, **vectors})


@pytest.fixture
def post(monkeypatch):
    def run(raw):
        monkeypatch.setattr(tank, "load", lambda name: raw)
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        tank.tune("mid")
    return run


def test_tuning_ends_of_a_held_tank(post, capsys):
    post(tuning_run())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmin_ghz"]) == pytest.approx(23.1, rel=1e-3)
    assert float(printed["fmax_ghz"]) == pytest.approx(24.9, rel=1e-3)
    assert float(printed["amp_top_mv"]) == pytest.approx(600, rel=1e-2)


def test_a_dying_ring_is_no_tuning_end(post):
    # above 300 mV in both windows at the top end, but falling
    with pytest.raises(MeasureError, match="does not hold"):
        post(tuning_run(swing=2.0, decay=3e-9))


def test_a_ring_below_the_start_up_limit_is_no_tuning_end(post):
    with pytest.raises(MeasureError, match="does not hold"):
        post(tuning_run(swing=0.25))


def test_an_unsettled_coarse_line_fails(post):
    with pytest.raises(MeasureError, match="not settled"):
        post(tuning_run(coarse_lag=0.02))
