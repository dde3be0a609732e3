# ---------------------------------------------------------------------------
# test_post_system.py  figures of the whole-circuit run
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from sibro.measure import MeasureError
from sibro.post.system import registered_edges

VDD = 1.2
STEP = 0.5e-12
RUN = 17.5e-9
NAMES = ["v(xdut.p1)", "v(xdut.p2)", "v(xdut.p3)", "v(xdut.p4)",
         "v(rst_n)", "v(div_clk)", "v(edge0)", "v(edge1)", "i(vsup_vtest)"]


def ramp(t, at, width=50e-12):
    return VDD * np.clip((t - at) / width, 0, 1)


def write_raw(path, t, vectors):
    lines = ["Title: system", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {t.size}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Binary:")
    data = np.column_stack([t] + list(vectors.values())).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def run_waves(freq=18.5e9, groups=(("p1", "p2"), ("p3", "p4")), release=4e-9,
              div_edges=(11e-9,), count_edges=(11.3e-9,), end=RUN):
    t = np.arange(0, end, STEP)
    tank = 0.3 * np.sin(2 * np.pi * freq * t)
    waves = {}
    for sign, group in ((1, groups[0]), (-1, groups[1])):
        for port in group:
            waves[f"v(xdut.{port})"] = VDD + sign * tank
    waves["v(rst_n)"] = ramp(t, release)
    div_clk = np.zeros_like(t)
    for rise in div_edges:
        div_clk = np.maximum(div_clk, ramp(t, rise) - ramp(t, rise + 3e-9))
    waves["v(div_clk)"] = div_clk
    gray = [0b00, 0b01, 0b11, 0b10, 0b10, 0b11]
    code = np.zeros(t.size, dtype=int)
    for count, at in enumerate(count_edges, start=1):
        code[t >= at] = gray[count]
    waves["v(edge0)"] = VDD * (code & 1)
    waves["v(edge1)"] = VDD * (code >> 1)
    # the test supply delivers 20 mA, which ngspice reads as -20 mA
    waves["i(vsup_vtest)"] = np.full_like(t, -20e-3)
    return t, {name: waves[name] for name in NAMES}


def post(folder, band="low", run_ns="17.5"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "-m", "sibro.post.system", band, run_ns],
                          capture_output=True, text=True, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_known_run(tmp_path):
    write_raw(tmp_path / "system.raw", *run_waves())
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["freq_ghz"] == pytest.approx(18.5, abs=0.01)
    assert figures["amp_mv"] == pytest.approx(600, rel=0.01)
    assert figures["first_edge_ns"] == pytest.approx(11.025, abs=0.01)
    assert figures["first_edge_cycles"] == pytest.approx(7.025 * 18.5, abs=1)
    assert figures["edges_registered"] == 1
    assert figures["vtest_ma"] == pytest.approx(20, rel=1e-6)


def test_run_with_no_divided_edge_reads_zero(tmp_path):
    write_raw(tmp_path / "system.raw", *run_waves(div_edges=(), count_edges=()))
    code, figures = post(tmp_path)
    assert code == 0
    assert "first_edge_ns" not in figures
    assert figures["edges_registered"] == 0
    assert figures["vtest_ma"] == pytest.approx(20, rel=1e-6)


def test_mid_band_tank_fails_in_low_band(tmp_path):
    write_raw(tmp_path / "system.raw", *run_waves(freq=23.9e9))
    code, figures = post(tmp_path)
    assert code != 0
    assert "edges_registered" not in figures


def test_wrong_mode_fails(tmp_path):
    write_raw(tmp_path / "system.raw", *run_waves(groups=(("p1", "p4"), ("p2", "p3"))))
    code, figures = post(tmp_path)
    assert code != 0
    assert "edges_registered" not in figures


def test_short_run_fails(tmp_path):
    write_raw(tmp_path / "system.raw", *run_waves(end=12e-9))
    code, _ = post(tmp_path)
    assert code != 0


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "whole.raw", *run_waves())
    blob = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "system.raw").write_bytes(blob[: len(blob) // 2])
    code, figures = post(tmp_path)
    assert code != 0
    assert not figures


def test_missing_raw_fails(tmp_path):
    code, figures = post(tmp_path)
    assert code != 0
    assert not figures


def test_count_during_reset_fails(tmp_path):
    write_raw(tmp_path / "system.raw", *run_waves(count_edges=(3e-9,)))
    code, figures = post(tmp_path)
    assert code != 0
    assert "edges_registered" not in figures


def test_edges_in_both_counts():
    t = np.linspace(0, 10e-9, 1001)
    for count in range(4):
        gray = [0b00, 0b01, 0b11, 0b10][:count + 1]
        code = np.zeros(t.size, dtype=int)
        for index, value in enumerate(gray):
            code[t >= 2e-9 + index * 1e-9] = value
        assert registered_edges(t, VDD * (code & 1), VDD * (code >> 1), 1e-9, VDD / 2) == count


def test_backward_and_skipped_steps_fail():
    t = np.linspace(0, 10e-9, 1001)
    for sequence in ([0b00, 0b01, 0b00], [0b00, 0b11], [0b00, 0b01, 0b11, 0b10, 0b11]):
        code = np.zeros(t.size, dtype=int)
        for index, value in enumerate(sequence):
            code[t >= 2e-9 + index * 1e-9] = value
        with pytest.raises(MeasureError):
            registered_edges(t, VDD * (code & 1), VDD * (code >> 1), 1e-9, VDD / 2)
