# ---------------------------------------------------------------------------
# test_post_tank.py  start-up and tuning-end figures of the tank benches
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.rawfile import Raw, RawFileError
from sibro.post import tank

VDD = 1.2
STEP = 0.5e-12
MID = 23.9e9


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ---------------------------------------------------------------------------
# Power-up runs of the osc benches
# ---------------------------------------------------------------------------

def power_up(final=0.6, middle=3e-9, rise=0.1e-9, drift=0.0, supply_end=1e-9,
             band_edge=0.1e-9, end=tank.OSC_ENDS["mid"]):
    """Mid-band power-up: a logistic envelope, drifting by drift per window at the end."""
    t = np.arange(0, end + STEP / 2, STEP)
    envelope = final / (1 + np.exp(-(t - middle) / rise))
    steady = end - 2 * tank.OSC_WINDOW
    envelope *= 1 + drift * np.clip((t - steady) / tank.OSC_WINDOW, 0, None)
    difference = envelope * np.sin(2 * np.pi * MID * t)
    vectors = {"v(xdut.p1)": VDD + difference / 2, "v(xdut.p4)": VDD + difference / 2,
               "v(xdut.p2)": VDD - difference / 2, "v(xdut.p3)": VDD - difference / 2,
               "v(xdut.bufp)": 2.2 + difference / 2, "v(xdut.bufn)": 2.2 - difference / 2}
    for tail in tank.TAILS:
        vectors[f"v(xdut.xvco.xcores.{tail})"] = np.full_like(t, 0.4)
    vectors["v(vdd)"] = VDD * np.clip(t / supply_end, 0, 1)
    vectors["v(band0)"] = VDD * np.clip((t - band_edge + 0.1e-9) / 0.1e-9, 0, 1)
    vectors["v(band1)"] = np.zeros_like(t)
    return Raw("test", "transient", ["time", *vectors], {"time": t, **vectors})


def ninety_percent_time(middle=3e-9, rise=0.1e-9):
    return middle + rise * math.log(9)


@pytest.fixture
def osc(monkeypatch):
    def run(raw):
        monkeypatch.setattr(tank, "load", lambda name: raw)
        tank.osc("mid")
    return run


def test_startup_from_the_end_of_the_supply_ramp(osc, capsys):
    osc(power_up())
    printed = printed_figures(capsys)
    assert printed["amp_mv"] == pytest.approx(600, rel=5e-3)
    assert printed["div_in_mv"] == pytest.approx(600, rel=5e-3)
    assert printed["vce_peak_v"] == pytest.approx(VDD + 0.3 - 0.4, abs=2e-3)
    assert printed["freq_ghz"] == pytest.approx(23.9, rel=1e-3)
    assert printed["startup_ns"] == pytest.approx((ninety_percent_time() - 1e-9) * 1e9, abs=3e-3)


def test_startup_follows_a_later_supply_ramp(osc, capsys):
    osc(power_up(supply_end=1.5e-9))
    expected = ninety_percent_time() - 1.5e-9
    assert printed_figures(capsys)["startup_ns"] == pytest.approx(expected * 1e9, abs=3e-3)


def test_startup_from_a_band_select_edge(osc, capsys):
    osc(power_up(middle=4e-9, band_edge=2.2e-9))
    expected = ninety_percent_time(middle=4e-9) - 2.2e-9
    assert printed_figures(capsys)["startup_ns"] == pytest.approx(expected * 1e9, abs=3e-3)


def test_startup_reads_ninety_percent_not_half(osc, capsys):
    # a slower envelope separates the 50% and 90% times by 0.55 ns
    osc(power_up(rise=0.25e-9))
    expected = ninety_percent_time(rise=0.25e-9) - 1e-9
    assert printed_figures(capsys)["startup_ns"] == pytest.approx(expected * 1e9, abs=3e-3)


@pytest.mark.parametrize("drift", [0.015, -0.015])
def test_a_tank_within_the_tolerance_is_read(osc, capsys, drift):
    osc(power_up(drift=drift))
    assert printed_figures(capsys)["amp_mv"] == pytest.approx(600 * (1 + 1.5 * drift), rel=5e-3)


@pytest.mark.parametrize("drift", [0.05, 0.03, -0.03, -0.05])
def test_a_growing_or_falling_tank_is_refused(osc, drift):
    amplitudes = r"mid band tank is not settled: (\d+\.\d) mV, then (\d+\.\d) mV"
    with pytest.raises(MeasureError, match=amplitudes) as refused:
        osc(power_up(drift=drift))
    first, second = (float(value) for value in re.search(amplitudes, str(refused.value)).groups())
    assert second / first - 1 == pytest.approx(drift, rel=0.1)


def test_a_late_start_with_two_windows_to_spare_is_read(osc, capsys):
    # 90% at 5.82 ns, 1.18 ns before the end
    osc(power_up(middle=5.6e-9))
    expected = ninety_percent_time(middle=5.6e-9) - 1e-9
    assert printed_figures(capsys)["startup_ns"] == pytest.approx(expected * 1e9, abs=3e-3)


def test_a_tank_caught_on_its_ramp_is_refused(osc):
    # 90% at about 6.2 ns, inside the earlier of the two windows
    with pytest.raises(MeasureError, match="not settled"):
        osc(power_up(middle=6e-9))


def test_a_tank_that_never_started_reads_its_half_span(osc, capsys):
    osc(power_up(final=0.02))
    printed = printed_figures(capsys)
    assert printed["amp_mv"] < 25
    assert "startup_ns" not in printed
    assert "freq_ghz" not in printed


def test_a_run_without_a_supply_ramp_fails(osc):
    raw = power_up()
    raw.data["v(vdd)"] = np.full_like(raw.scale, VDD)
    raw.data["v(band0)"] = np.full_like(raw.scale, VDD)
    with pytest.raises(MeasureError, match="enabling event"):
        osc(raw)


def test_a_run_without_its_supply_fails(osc):
    raw = power_up()
    raw.names.remove("v(vdd)")
    del raw.data["v(vdd)"]
    with pytest.raises(RawFileError, match="v\\(vdd\\)"):
        osc(raw)


@pytest.mark.parametrize("name", ["v(xdut.p1)", "v(vdd)"])
def test_a_garbled_vector_fails(osc, name):
    raw = power_up()
    raw.data[name][5000:5010] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        osc(raw)


def test_a_run_that_stops_early_fails(osc):
    with pytest.raises(MeasureError, match="stops at"):
        osc(power_up(end=6.5e-9))


def write_raw(path, raw):
    names = raw.names
    points = raw.scale.size
    header = (f"Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
              + "Binary:\n")
    data = np.column_stack([raw.data[name] for name in names]).astype("<f8")
    path.write_bytes(header.encode("ascii") + data.tobytes())


def test_a_cut_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "osc_mid.raw"
    write_raw(path, power_up())
    tank.main(["tank", "osc", "mid"])
    assert printed_figures(capsys)["amp_mv"] == pytest.approx(600, rel=5e-3)
    path.write_bytes(path.read_bytes()[:-4096])
    with pytest.raises(RawFileError, match="truncated"):
        tank.main(["tank", "osc", "mid"])


# ---------------------------------------------------------------------------
# Tuning ends
# ---------------------------------------------------------------------------

def tuning_run(f_top=24.9e9, f_bottom=23.1e9, swing=0.6, decay=None, coarse_lag=0.0, drift=0.0):
    """Mid-band run: group p1 p4 against p2 p3, top end first, then bottom."""
    t = np.arange(0, tank.TUNE_ENDS["bottom"] + 0.1e-9, STEP)
    retune = tank.TUNE_ENDS["top"]
    freq = np.where(t < retune, f_top, f_bottom)
    phase = 2 * np.pi * np.cumsum(freq) * STEP
    envelope = swing if decay is None else swing * np.exp(-t / decay)
    # drift per window over the top end's two windows
    steady = retune - 2 * tank.TUNE_WINDOW
    envelope = envelope * (1 + drift * np.clip((np.minimum(t, retune) - steady) / tank.TUNE_WINDOW,
                                               0, None))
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
    printed = printed_figures(capsys)
    assert printed["fmin_ghz"] == pytest.approx(23.1, rel=1e-3)
    assert printed["fmax_ghz"] == pytest.approx(24.9, rel=1e-3)
    assert printed["amp_top_mv"] == pytest.approx(600, rel=1e-2)


def test_a_dying_ring_is_no_tuning_end(post):
    # above 300 mV in both windows at the top end, but falling by about 18%
    with pytest.raises(MeasureError, match="not settled at the top tuning end"):
        post(tuning_run(swing=2.0, decay=3e-9))


@pytest.mark.parametrize("drift", [0.03, -0.03])
def test_a_moving_tank_is_no_tuning_end(post, drift):
    with pytest.raises(MeasureError, match="mid band tank is not settled at the top tuning end"):
        post(tuning_run(drift=drift))


def test_a_tank_within_the_tolerance_is_a_tuning_end(post, capsys):
    post(tuning_run(drift=0.015))
    assert printed_figures(capsys)["amp_top_mv"] == pytest.approx(600 * 1.0225, rel=5e-3)


def test_a_ring_below_the_start_up_limit_is_no_tuning_end(post):
    with pytest.raises(MeasureError, match="does not hold"):
        post(tuning_run(swing=0.25))


def test_an_unsettled_coarse_line_fails(post):
    with pytest.raises(MeasureError, match="not settled"):
        post(tuning_run(coarse_lag=0.02))
