# ---------------------------------------------------------------------------
# test_band_change.py  band changes read from the band pins
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.post.band_change import band_changes
from sibro.rawfile import Raw

VDD = 1.2


def pins(t, codes):
    """Band pins stepping through codes, one every 10 ns."""
    code = np.array([codes[min(int(at // 10e-9), len(codes) - 1)] for at in t])
    data = {"time": t, "v(band0)": VDD * (code & 1), "v(band1)": VDD * (code >> 1)}
    return Raw("band", "Transient Analysis", list(data), data)


def test_changes_name_the_old_and_new_band():
    t = np.arange(0, 40e-9, 1e-12)
    changes = band_changes(pins(t, [0b00, 0b01, 0b10, 0b00]), VDD / 2)
    assert [(old, new) for _, old, new in changes] == [("low", "mid"), ("mid", "high"),
                                                       ("high", "low")]
    assert [at for at, _, _ in changes] == pytest.approx([10e-9, 20e-9, 30e-9], abs=2e-12)


def test_a_change_through_code_11_fails():
    t = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(MeasureError):
        band_changes(pins(t, [0b01, 0b11, 0b10]), VDD / 2)


def test_no_change_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        band_changes(pins(t, [0b00]), VDD / 2)
