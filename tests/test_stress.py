# ---------------------------------------------------------------------------
# test_stress.py  supply-order stress and quiet div_clk
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.netlist import Device
from sibro.post import stress
from sibro.rawfile import Raw

VDD = 1.2


def raw_of(t, vectors):
    names = ["time"] + list(vectors)
    data = {"time": t, **{name.lower(): value for name, value in vectors.items()}}
    return Raw("stress", "Transient Analysis", names, data)


def thin(path, d, g, s):
    return Device(path, "sg13_lv_nmos", {"d": d, "g": g, "s": s, "b": "0"})


def npn(path, c, e, model="npn13g2"):
    return Device(path, model, {"c": c, "b": "b", "e": e, "s": "0"})


# device stress
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_peak_takes_the_larger_of_unequal_devices(order):
    t = np.linspace(0, 1e-9, 101)
    raw = raw_of(t, {"v(xdiv.g1)": np.full_like(t, 0.3), "v(xdiv.d1)": 1.5 * t / t[-1],
                     "v(xbuf.g2)": np.full_like(t, 0.2), "v(xbuf.d2)": np.full_like(t, 1.9)})
    pair = [thin("xdiv.xm1", "xdiv.d1", "xdiv.g1", "0"), thin("xbuf.xm2", "xbuf.d2", "xbuf.g2", "0")]
    value, where = stress.gate_peak(raw, [pair[index] for index in order])
    assert value == pytest.approx(1.7)
    assert where.startswith("xbuf.xm2 gd")


def test_gate_peak_reads_source_and_sign():
    t = np.linspace(0, 1e-9, 11)
    raw = raw_of(t, {"v(xconv.g)": np.full_like(t, 1.8), "v(xconv.s)": np.full_like(t, 0.1),
                     "v(xconv.d)": np.full_like(t, 1.7)})
    value, where = stress.gate_peak(raw, [thin("xconv.xm1", "xconv.d", "xconv.g", "xconv.s")])
    assert value == pytest.approx(1.7)
    assert "gs" in where


def test_devices_outside_the_test_path_are_not_judged():
    t = np.linspace(0, 1e-9, 11)
    raw = raw_of(t, {"v(g)": np.full_like(t, 2.5)})
    with pytest.raises(MeasureError):
        stress.gate_peak(raw, [thin("xout_tst.xm1", "0", "g", "0")])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_vce_peak_in_both_orders_and_by_model(order):
    t = np.linspace(0, 1e-9, 11)
    raw = raw_of(t, {"v(c1)": np.full_like(t, 2.5), "v(e1)": np.full_like(t, 1.2),
                     "v(c2)": np.full_like(t, 2.5), "v(e2)": np.full_like(t, 0.8),
                     "v(c3)": np.full_like(t, 2.5)})
    pair = [npn("xdiv.xq1", "c1", "e1"), npn("xbuf.xq2", "c2", "e2")]
    found = [pair[index] for index in order] + [npn("xdiv.xq7", "c3", "0", "npn13g2v")]
    assert stress.vce_peak(raw, found, "npn13g2")[0] == pytest.approx(1.7)
    assert stress.vce_peak(raw, found, "npn13g2v")[0] == pytest.approx(2.5)


def test_missing_probe_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(Exception):
        stress.vce_peak(raw_of(t, {"v(c1)": t}), [npn("xdiv.xq1", "c1", "e1")], "npn13g2")


# quiet div_clk
def clock_with_rises(t, rises, width=2e-9):
    clock = np.zeros_like(t)
    for rise in rises:
        clock[(t >= rise) & (t < rise + width)] = VDD
    return clock


def test_quiet_edges_count_only_idle_and_absent_spans():
    t = np.arange(0, 100e-9, 10e-12)
    absent = t < 20e-9
    idle = (t >= 50e-9) & (t < 80e-9)
    # one rise without vtest, one while running, one in flight at the idle
    # start, and one well inside the idle span
    clock = clock_with_rises(t, [10e-9, 35e-9, 50.5e-9, 65e-9])
    assert stress.quiet_edges(t, clock, absent, idle, VDD / 2) == 2
    assert stress.quiet_edges(t, clock, np.zeros_like(absent), np.zeros_like(idle), VDD / 2) == 0


def test_intervals_at_the_ends():
    t = np.arange(10.0)
    flag = np.array([1, 1, 0, 0, 1, 1, 1, 0, 1, 1], dtype=bool)
    assert stress.intervals(t, flag) == [(0.0, 2.0), (4.0, 7.0), (8.0, 9.0)]
