# ---------------------------------------------------------------------------
# test_counter.py  counter testbench driver and reset test
# ---------------------------------------------------------------------------

import re

import pytest

from sibro import counter
from sibro.measure import MeasureError

CASES = "tests/cases"
TYP_GHZ = [17.91, 18.5, 19.1, 23.17, 23.9, 24.91, 34.2, 34.75, 35.6]


def case(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def without(text, pattern):
    return "\n".join(line for line in text.splitlines() if not re.search(pattern, line))


# tuning points and frequencies
def test_tuning_points_span_the_range():
    assert counter.tuning_points(1.2) == pytest.approx((0.1, 0.6, 1.1))
    assert counter.tuning_points(1.32) == pytest.approx((0.1, 0.66, 1.22))


def test_given_frequencies_are_in_hz_low_band_first():
    frequencies = counter.given_frequencies(TYP_GHZ)
    assert frequencies["low"] == pytest.approx([17.91e9, 18.5e9, 19.1e9])
    assert frequencies["high"][2] == pytest.approx(35.6e9)


def test_given_frequencies_need_nine():
    with pytest.raises(MeasureError):
        counter.given_frequencies(TYP_GHZ[:8])


def test_plusargs_refuse_a_missing_or_odd_frequency():
    frequencies = counter.given_frequencies(TYP_GHZ)
    assert "+mid1=2.390000000e+10" in counter.plusargs(frequencies)
    for band, points in (("mid", [23.17e9, float("nan"), 24.91e9]), ("low", [17.91e9, 18.5e9]),
                         ("high", [34.2e9, -34.75e9, 35.6e9])):
        with pytest.raises(MeasureError):
            counter.plusargs(dict(frequencies, **{band: points}))
    with pytest.raises(MeasureError):
        counter.plusargs({"low": frequencies["low"], "mid": frequencies["mid"]})


# output of the counter's testbench
def test_bench_figures_of_a_known_output():
    figures = counter.bench_figures(case("counter_bench.txt"))
    assert figures["error_low_counts"] == pytest.approx(0.6)
    assert figures["error_mid_counts"] == pytest.approx(0.2)
    assert figures["error_high_counts"] == pytest.approx(2.0)
    assert figures["failures"] == 1
    assert figures["checks"] == 7


@pytest.mark.parametrize("pattern", ["^finished", "^error_mid_counts", "^failures", "^checks"])
def test_bench_output_missing_a_line_fails(pattern):
    with pytest.raises(MeasureError):
        counter.bench_figures(without(case("counter_bench.txt"), pattern))


@pytest.mark.parametrize("old, new", [
    ("error_low_counts = 0.6000", "error_low_counts = 0.6.0"),
    ("error_low_counts = 0.6000", "error_low_counts = 0.6000\nerror_low_counts = 0.1000"),
    ("check reading_mid_0 ", "check: reading_mid_0 "),
    ("failures = 1", "failures = 0"),
    ("checks = 7", "checks = 8"),
    ("finished", "finished\nerror_low_counts = 0.1"),
])
def test_garbled_bench_output_fails(old, new):
    text = case("counter_bench.txt")
    assert old in text
    with pytest.raises(MeasureError):
        counter.bench_figures(text.replace(old, new, 1))


def test_empty_bench_output_fails():
    with pytest.raises(MeasureError):
        counter.bench_figures("")


# output of the reset test
def test_reset_figures_of_a_known_output():
    figures = counter.reset_figures(case("reset_test.txt"))
    assert figures["unknown_outputs"] == 2
    assert figures["powerup_unknown_outputs"] == 22


@pytest.mark.parametrize("old, new", [
    ("\nunknown_outputs = 2", "\nunknown_outputs = 0"),
    ("powerup_unknown_outputs = 22", "powerup_unknown_outputs = 0"),
    ("finished\n", ""),
    ("unknown done at 50.101 ns", "unknown done at 50.101"),
])
def test_garbled_reset_output_fails(old, new):
    text = case("reset_test.txt")
    assert old in text
    with pytest.raises(MeasureError):
        counter.reset_figures(text.replace(old, new, 1))


# the testbenches in Icarus
def test_counter_bench_reads_the_typical_tank(tmp_path):
    frequencies = counter.given_frequencies(TYP_GHZ)
    text = counter.run_icarus(counter.TESTBENCHES["bench"], str(tmp_path), counter.plusargs(frequencies))
    figures = counter.bench_figures(text)
    assert figures["failures"] == 0
    assert figures["checks"] >= 30
    for band in counter.BANDS:
        assert 0 <= figures[f"error_{band}_counts"] <= 1
    # 18.5 GHz over 10.24 us of reference is 740 steps of 25 MHz
    assert re.search(r"^check reading_low_1 +pass +18\.5000 GHz count 740 ", text, re.M)


def test_reset_test_finds_a_register_left_out_of_reset(tmp_path):
    with open(counter.RTL[0]) as handle:
        rtl = handle.read()
    clean = counter.reset_figures(counter.run_icarus(counter.TESTBENCHES["reset"], str(tmp_path / "clean")))
    assert clean["unknown_outputs"] == 0

    dropped = rtl.replace("            done      <= 1'b0;\n        end else if (opening)",
                          "        end else if (opening)", 1)
    assert dropped != rtl
    (tmp_path / "ctrl.sv").write_text(dropped)
    text = counter.run_icarus(counter.TESTBENCHES["reset"], str(tmp_path / "dropped"),
                              rtl=[str(tmp_path / "ctrl.sv")])
    assert counter.reset_figures(text)["unknown_outputs"] == 1
    assert "unknown done at" in text


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(MeasureError):
        counter.run_icarus("benches/no_such_tb.sv", str(tmp_path))


def test_counter_bench_without_frequencies_fails(tmp_path):
    with pytest.raises(MeasureError):
        counter.run_icarus(counter.TESTBENCHES["bench"], str(tmp_path))
