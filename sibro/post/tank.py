# ---------------------------------------------------------------------------
# tank.py  figures of the oscillator, varactor and bias benches
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from sibro.bands import BANDS, check_end, group_difference, in_window
from sibro.measure import (MeasureError, amplitude, crossings, emit, frequency, half_span, mean,
                           peak, window, worst)
from sibro.rawfile import RawFileError, read_raw

PORTS = ("p1", "p2", "p3", "p4")
TAILS = ("tail0", "tail1", "tail2")
MACRO = "xdut."
CORES = "xvco.xcores."

# time windows of the transient benches, in seconds
OSC_ENDS = {"low": 7e-9, "mid": 7e-9, "high": 7.3e-9}
CORES_END = 7e-9
TUNE_ENDS = {"top": 5.6e-9, "bottom": 9.2e-9}
TUNE_WINDOW = 0.6e-9
IDD_END = 5.5e-9
IDD_STEADY = 1e-9
BIAS_END = 4e-9
BIAS_STEADY = 0.5e-9
SUPPLY_UP = 0.2e-9

# a tank below this is not taken as oscillating, and one above this is not
# taken as standing
LEAST_SWING = 0.05
MOST_STANDING = 0.01

# A tank is read only where its amplitude moves by at most SETTLED between
# its two last windows, up or down. A ring that dies with a loop gain of
# 0.9 falls by about 40% from one window to the next, and a tank caught on
# its start-up ramp grows by far more than SETTLED.
SETTLED = 0.02

# At slow_cold the high band still creeps up by about 2.5% per ns at 7 ns,
# at the pace of the cores' self-heating (rth times cth is about 5 ns).
# Windows of 0.5 ns keep that creep inside SETTLED, while a start-up ramp,
# which grows by e in 0.1 to 0.25 ns, moves far more.
OSC_WINDOW = 0.5e-9

# a tuning end also needs the start-up limit in both windows
LEAST_HOLD = 0.3

# start-up time: from the enabling event to the envelope's first reach of
# STARTED of the settled amplitude
STARTED = 0.9

# An enabling input counts as settled once it stays within ENABLE_TOLERANCE
# of its last value. The supplies ramp over 1 ns, so 0.1 mV puts the event
# about 0.1 ps early.
ENABLE_TOLERANCE = 1e-4
OSC_ENABLES = ("v(vdd)", "v(band0)", "v(band1)")
CORES_ENABLES = ("v(vdd)", "v(sel_on)")

# the coarse line's mean over the windows must stand this close to its
# tuning end; the tank's swing rides on it through the varactors
COARSE_SETTLED = 0.01

VARACTOR_FREQUENCIES = ((18.5e9, "18g5"), (23.9e9, "23g9"), (34.75e9, "34g75"))
VARACTOR_SETTINGS = (("vtbottom", "vt0p1"), ("vtmid", "vtmid"), ("vttop", "vttop"))


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is not set") from error


def load(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return read_raw(os.path.join(folder, name))


def steady_tone(raw, band, end, steady):
    """Frequency in GHz and amplitude in V between the band's groups."""
    t = check_end(raw, end)
    tank = group_difference(raw, band, MACRO)
    swing = amplitude(t, tank, t_from=end - steady, t_to=end)
    if swing < LEAST_SWING:
        raise MeasureError(f"{band} band tank swings {swing * 1e3:.1f} mV, it is not oscillating")
    freq = frequency(t, tank, t_from=end - steady, t_to=end) * 1e-9
    return freq, swing


def check_settled(band, first, second, span, where=""):
    """Refuse a tank whose amplitude moves between its two last windows."""
    if abs(second - first) > SETTLED * first:
        raise MeasureError(f"the {band} band tank is not settled{where}: {first * 1e3:.1f} mV, "
                           f"then {second * 1e3:.1f} mV in its two last {span * 1e9:g} ns windows, "
                           f"more than {SETTLED:.0%} apart")


def enabled_at(raw, names):
    """Time at which the last of the enabling inputs settles."""
    t = raw.scale
    times = []
    for name in names:
        v = np.asarray(raw[name], dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"{name} is garbled: not finite, or not as long as the time axis")
        away = np.nonzero(np.abs(v - v[-1]) > ENABLE_TOLERANCE)[0]
        times.append(t[away[-1] + 1] if away.size else t[0])
    if max(times) <= t[0]:
        raise MeasureError(f"none of {', '.join(names)} moves, "
                           "so the enabling event is not in the run")
    return float(max(times))


def envelope(t, v, t_from=None, t_to=None):
    """Half the peak-to-peak swing of each whole cycle, at the cycle's middle."""
    t, v = window(t, v, t_from, t_to)
    edges = crossings(t, v, float(np.mean(v)), rising=True)
    middles = []
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 2:
            raise MeasureError("a cycle holds fewer than two points")
        segment = v[inside]
        middles.append(0.5 * (start + stop))
        swings.append(0.5 * (segment.max() - segment.min()))
    return np.array(middles), np.array(swings)


def startup_time(t, tank, enabled, level, end):
    """Time from enabled to the envelope's first reach of level, interpolated."""
    middles, swings = envelope(t, tank, t_from=enabled, t_to=end)
    reached = np.nonzero(swings >= level)[0]
    if not reached.size:
        raise MeasureError(f"the envelope never reaches {level * 1e3:.1f} mV")
    index = reached[0]
    if index == 0:
        raise MeasureError(f"the first whole cycle after the enabling event at "
                           f"{enabled * 1e9:.3f} ns already swings {swings[0] * 1e3:.1f} mV, "
                           "so the start is not in the run")
    before, after = swings[index - 1], swings[index]
    share = (level - before) / (after - before)
    return float(middles[index - 1] + share * (middles[index] - middles[index - 1]) - enabled)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def started_tone(raw, band, prefix, end, enables):
    """Amplitude gauge and frequency (None if not started) after power-up."""
    t = check_end(raw, end)
    tank = group_difference(raw, band, prefix)
    if not np.all(np.isfinite(tank)):
        raise MeasureError(f"the {band} band tank holds values that are not finite")
    steady = end - 2 * OSC_WINDOW
    # a tank that has not started has no whole cycles: its half span bounds
    # whatever it swings, and stands as its amplitude
    if half_span(t, tank, t_from=steady, t_to=end) < LEAST_SWING:
        swing = half_span(t, tank, t_from=end - OSC_WINDOW, t_to=end)
        emit("amp_mv", swing * 1e3)
        print(f"tank: {band} band tank swings {swing * 1e3:.1f} mV, it is not oscillating; "
              "no frequency printed", file=sys.stderr)
        return half_span, None
    first = amplitude(t, tank, t_from=steady, t_to=end - OSC_WINDOW)
    swing = amplitude(t, tank, t_from=end - OSC_WINDOW, t_to=end)
    check_settled(band, first, swing, OSC_WINDOW)
    started = startup_time(t, tank, enabled_at(raw, enables), STARTED * swing, end)
    freq = frequency(t, tank, t_from=steady, t_to=end) * 1e-9
    emit("amp_mv", swing * 1e3)
    emit("startup_ns", started * 1e9)
    return amplitude, freq


def osc(band):
    raw = load(f"osc_{band}.raw")
    end = OSC_ENDS[band]
    gauge, freq = started_tone(raw, band, MACRO, end, OSC_ENABLES)
    t = raw.scale

    # every core collector sits on a port and every emitter on a tail
    vce = [peak(t, raw[f"v({MACRO}{port})"] - raw[f"v({MACRO}{CORES}{tail})"],
                t_from=SUPPLY_UP)
           for port in PORTS for tail in TAILS]
    divider_in = raw[f"v({MACRO}bufp)"] - raw[f"v({MACRO}bufn)"]
    emit("vce_peak_v", worst(vce, "max"))
    emit("div_in_mv", gauge(t, divider_in, t_from=end - OSC_WINDOW, t_to=end) * 1e3)

    # A tank that has not started has no frequency: freq_ghz is left out,
    # and the start-up and divider-input rows fail on the figures above.
    if freq is not None:
        emit("freq_ghz", freq)
        in_window(band, freq)


def cores(band):
    """The drawn core alone on the coil: its ports are nets of the deck itself."""
    _, freq = started_tone(load(f"cores_{band}.raw"), band, "", CORES_END, CORES_ENABLES)
    if freq is not None:
        emit("freq_ghz", freq)
        in_window(band, freq)


def held_tone(raw, band, end):
    """Frequency in GHz over two windows before end, and the swing of each."""
    first = steady_tone(raw, band, end - TUNE_WINDOW, TUNE_WINDOW)[1]
    second = steady_tone(raw, band, end, TUNE_WINDOW)[1]
    freq = steady_tone(raw, band, end, 2 * TUNE_WINDOW)[0]
    return freq, first, second


def tune(band):
    raw = load(f"tune_{band}.raw")
    t = raw.scale
    coarse = raw[f"v({MACRO}xvco.coarse{BANDS[band].core})"]
    vdd = supply()
    ends = {}
    for setting, end in TUNE_ENDS.items():
        target = 0.1 if setting == "bottom" else vdd - 0.1
        level = mean(t, coarse, end - 2 * TUNE_WINDOW, end)
        if abs(level - target) > COARSE_SETTLED:
            raise MeasureError(f"the coarse line is not settled at the {setting} tuning end: "
                               f"{level:.3f} V for {target:.3f} V")
        freq, first, second = held_tone(raw, band, end)
        emit(f"amp_{setting}_mv", second * 1e3)
        if min(first, second) < LEAST_HOLD:
            raise MeasureError(f"the {band} band tank does not hold at the {setting} tuning end: "
                               f"{first * 1e3:.1f} mV, then {second * 1e3:.1f} mV")
        check_settled(band, first, second, TUNE_WINDOW, f" at the {setting} tuning end")
        in_window(band, freq)
        ends[setting] = freq
    # gate stress of the steady tank at each end, clear of the kick
    gate = [peak(t, raw[f"v({MACRO}{port})"] - coarse, t_from=end - 2 * TUNE_WINDOW, t_to=end)
            for port in PORTS for end in TUNE_ENDS.values()]
    emit("f_vt_bottom_ghz", ends["bottom"])
    emit("f_vt_top_ghz", ends["top"])
    emit("fmin_ghz", worst(ends.values(), "min"))
    emit("fmax_ghz", worst(ends.values(), "max"))
    emit("varactor_vgs_peak_v", worst(gate, "max"))


def idd():
    raw = load("idd.raw")
    steady_tone(raw, "high", IDD_END, IDD_STEADY)
    # a source delivering current reads negative
    current = -mean(raw.scale, raw["i(vsup_vdd)"], t_from=IDD_END - IDD_STEADY, t_to=IDD_END)
    emit("idd_core_ma", current * 1e3)


def varactor():
    ratio_top = {}
    for raw_name, figure in VARACTOR_SETTINGS:
        raw = load(f"varactor_{raw_name}.raw")
        frequencies = np.real(raw.scale)
        admittance = -raw["i(vp1)"]
        for target, label in VARACTOR_FREQUENCIES:
            index = np.nonzero(np.isclose(frequencies, target, rtol=1e-6))[0]
            if index.size != 1:
                raise MeasureError(f"{raw_name}: no point at {target / 1e9} GHz")
            y = admittance[index[0]]
            if y.imag <= 0 or y.real <= 0:
                raise MeasureError(f"{raw_name}: port admittance {y} is not a lossy capacitor")
            capacitance = y.imag / (2 * math.pi * target)
            emit(f"c_ff_{figure}_{label}", capacitance * 1e15)
            emit(f"q_{figure}_{label}", y.imag / y.real)
            ratio_top.setdefault(label, {})[figure] = capacitance
    for _, label in VARACTOR_FREQUENCIES:
        emit(f"cratio_{label}", ratio_top[label]["vt0p1"] / ratio_top[label]["vttop"])


def bias():
    drops = []
    for band in BANDS:
        raw = load(f"bias_{band}.raw")
        t = check_end(raw, BIAS_END)
        window = (t >= BIAS_END - BIAS_STEADY) & (t <= BIAS_END)
        tank = group_difference(raw, band)[window]
        if 0.5 * (tank.max() - tank.min()) > MOST_STANDING:
            raise MeasureError(f"the {band} band core started, so the point is not a standing one")
        tail = TAILS[BANDS[band].core]
        drop = float(np.mean(raw["v(vdd)"][window] - raw["v(xvco.line)"][window]))
        vds = float(np.mean(raw[f"v({CORES}{tail})"][window]))
        drops.append(drop)
        emit(f"vds_tail_{band}_v", vds)
    emit("line_margin_mv", worst(drops, "max") * 1e3)


def main(argv):
    if len(argv) == 3 and argv[1] in ("osc", "tune", "cores") and argv[2] in BANDS:
        {"osc": osc, "tune": tune, "cores": cores}[argv[1]](argv[2])
    elif len(argv) == 2 and argv[1] in ("idd", "varactor", "bias"):
        {"idd": idd, "varactor": varactor, "bias": bias}[argv[1]]()
    else:
        raise MeasureError("usage: python3 -m sibro.post.tank osc|tune|cores low|mid|high, "
                           "or idd|varactor|bias")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, RawFileError, ValueError, KeyError) as error:
        print(f"tank: {error}", file=sys.stderr)
        sys.exit(1)
