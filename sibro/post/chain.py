# ---------------------------------------------------------------------------
# chain.py  figures of the buffer, divider and converter benches
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from sibro.bands import group_difference
from sibro.measure import MeasureError, amplitude, crossings, emit, frequency, mean, window, worst
from sibro.rawfile import RawFileError, read_raw

RATIO = 256
STAGES = 8
CHAIN = "xdiv."

# An edge must follow the edge that caused it within these delays, in
# seconds. The converter is the slow one (about 0.5 ns).
STAGE_DELAY = 0.3e-9
CONVERTER_DELAY = 2.0e-9

# A stage can switch a few ps before the zero crossing of its clock, because
# its clock followers carry the idle offset.
LEAD = 5e-12

# the idle bench must stay quiet this long after the release, with its input
# moving by less than REST (kickback through the source resistance)
IDLE_SPAN = 10e-9
REST = 10e-3

# the input counts as started once its two sides differ by this much
STARTED = 20e-3

# A zero crossing of stage 1 counts as a toggle only if the output then goes on
# to this fraction of its steady swing, because a stage let go while its input
# runs can cross zero with a runt that the next stage never sees.
TOGGLE_SWING = 0.5


def load(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return read_raw(os.path.join(folder, name))


def logic_level():
    try:
        return 0.5 * float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is not set") from error


# ---------------------------------------------------------------------------
# Edge bookkeeping
# ---------------------------------------------------------------------------

def release_time(raw, level):
    """Time at which div_rst falls through the logic threshold."""
    t = raw.scale
    falls = crossings(t, raw["v(rst)"], level, rising=False)
    if falls.size != 1:
        raise MeasureError(f"div_rst falls {falls.size} times, once expected")
    return float(falls[0])


def chain_edges(raw, level, t_from):
    """Rising and falling edge times of the input, every stage and div_clk."""
    t = raw.scale
    signals = [raw["v(inp)"] - raw["v(inn)"]]
    for stage in range(1, STAGES):
        signals.append(raw[f"v({CHAIN}s{stage}p)"] - raw[f"v({CHAIN}s{stage}n)"])
    signals.append(raw["v(dp)"] - raw["v(dn)"])
    edges = []
    for signal in signals:
        rise = crossings(t, signal, 0.0, rising=True)
        fall = crossings(t, signal, 0.0, rising=False)
        edges.append((rise[rise > t_from], fall[fall > t_from]))
    clock = raw["v(div_clk)"]
    rise = crossings(t, clock, level, rising=True)
    fall = crossings(t, clock, level, rising=False)
    edges.append((rise[rise > t_from], fall[fall > t_from]))
    return edges


def cause(times, at, delay, what):
    """Latest of times before at, which must lie within delay of it."""
    earlier = times[times < at + LEAD]
    if earlier.size == 0 or at - earlier[-1] > delay:
        raise MeasureError(f"{what} at {at * 1e9:.3f} ns has no cause within {delay * 1e9:.2f} ns")
    return float(earlier[-1])


def input_edge(edges, stage, at, rising=True):
    """Index of the input rising edge that caused an edge of a stage.

    Stage 1 toggles on a rising input and every later stage on a falling edge
    of the stage before, because each takes its clock with the polarity
    swapped. Stage STAGES + 1 stands for div_clk, which follows the last
    stage with the same polarity (rising selects which).
    """
    if stage == STAGES + 1:
        at = cause(edges[STAGES][0 if rising else 1], at, CONVERTER_DELAY, "div_clk edge")
        stage = STAGES
    while stage > 1:
        at = cause(edges[stage - 1][1], at, STAGE_DELAY, f"stage {stage} edge")
        stage -= 1
    at = cause(edges[0][0], at, STAGE_DELAY, "stage 1 edge")
    return int(np.searchsorted(edges[0][0], at))


def clock_edges(edges, rising):
    return edges[STAGES + 1][0 if rising else 1]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def ratio_cycles(raw, level):
    """Input cycles between successive div_clk edges, the one farthest from RATIO.

    Each div_clk edge is traced back through the chain to the input edge
    that caused it. The converter's delay changes by tens of ps between the
    first edge after the reset and later ones, which would move a plain count
    between div_clk edges by a cycle.
    """
    t_from = release_time(raw, level)
    edges = chain_edges(raw, level, t_from)
    intervals = []
    for rising in (True, False):
        sources = [input_edge(edges, STAGES + 1, at, rising) for at in clock_edges(edges, rising)]
        intervals += [b - a for a, b in zip(sources[:-1], sources[1:])]
    if not intervals:
        raise MeasureError("fewer than two div_clk edges of either polarity")
    deviations = [abs(interval - RATIO) for interval in intervals]
    return intervals[deviations.index(worst(deviations, "max"))]


def full_toggles(t, signal, times):
    """Crossings from one full level to the other, at TOGGLE_SWING of the steady swing.

    A runt (two crossings with no full level between) is no toggle. A slow
    transition that wavers about zero (an odd number of crossings with no
    full level between) is one toggle, at its last crossing.
    """
    if times.size == 0:
        return times
    steady = np.percentile(np.abs(signal[t >= times[0]]), 90)
    # samples strictly between successive crossings, found once on the sorted time axis
    firsts = np.searchsorted(t, [t[0], *times], side="right")
    lasts = np.searchsorted(t, [*times, t[-1]], side="left")
    full = []
    for first, last in zip(firsts, lasts):
        segment = signal[first:last]
        full.append(segment.size > 0 and np.max(np.abs(segment)) >= TOGGLE_SWING * steady)
    toggles = []
    start = None
    for index, at in enumerate(times):
        if full[index]:
            start = index
        if start is not None and full[index + 1]:
            if (index - start) % 2 == 0:
                toggles.append(at)
            start = None
    return np.array(toggles)


def stage1_toggles(raw, edges):
    signal = raw[f"v({CHAIN}s1p)"] - raw[f"v({CHAIN}s1n)"]
    return full_toggles(raw.scale, signal, np.sort(np.concatenate(edges[1])))


def first_edge_cycles(raw, level):
    """Input cycles from the first toggle after the release to the first div_clk rise."""
    t_from = release_time(raw, level)
    edges = chain_edges(raw, level, t_from)
    toggles = stage1_toggles(raw, edges)
    if toggles.size == 0:
        raise MeasureError("the first stage never toggles after the release")
    start = input_edge(edges, 1, float(toggles[0]))
    rises = clock_edges(edges, True)
    if rises.size == 0:
        raise MeasureError("div_clk never rises after the release")
    return input_edge(edges, STAGES + 1, float(rises[0])) - start + 1


def release_ns(raw, level):
    """Time from the reset release to stage 1's first toggle, in ns."""
    t_from = release_time(raw, level)
    toggles = stage1_toggles(raw, chain_edges(raw, level, t_from))
    if toggles.size == 0:
        raise MeasureError("the first stage never toggles after the release")
    return (float(toggles[0]) - t_from) * 1e9


def idle_edges(raw, level):
    """div_clk rising edges with no input over IDLE_SPAN after the release."""
    t = raw.scale
    t_from = release_time(raw, level)
    if t[-1] < t_from + IDLE_SPAN:
        raise MeasureError(f"run ends {(t[-1] - t_from) * 1e9:.1f} ns after the release")
    span, signal = window(t, raw["v(inp)"] - raw["v(inn)"], t_from, t_from + IDLE_SPAN)
    if np.ptp(signal) > REST:
        raise MeasureError(f"the idle input moves by {np.ptp(signal) * 1e3:.1f} mV")
    span, clock = window(t, raw["v(div_clk)"], t_from, t_from + IDLE_SPAN)
    return crossings(span, clock, level, rising=True).size


def rest_mv(raw, level):
    """Limiter output difference over the last ns of the idle span, in mV.

    The count alone cannot show that device mismatch acts, so the idle bench
    also prints the level at which the limiter rests: the margin that keeps
    stage 1 from free-running.
    """
    t = raw.scale
    t_from = release_time(raw, level)
    end = t_from + IDLE_SPAN
    span, rest = window(t, raw[f"v({CHAIN}xin.lp)"] - raw[f"v({CHAIN}xin.ln)"], end - 1e-9, end)
    return abs(float(np.mean(rest))) * 1e3


def mean_ma(raw, vector, t_from):
    return mean(raw.scale, raw[vector], t_from) * 1e3


def output_mv(raw, t_from):
    t = raw.scale
    out = raw["v(outp)"] - raw["v(outn)"]
    return amplitude(t, out, t_from=t_from, t_to=t[-1]) * 1e3


# ---------------------------------------------------------------------------
# Release from input start
# ---------------------------------------------------------------------------

# The release bench drives the tank pins in bursts, each in its band's mode
# pattern, and stage 1 must answer each within a few input cycles. A stopping
# burst leaves the AC-coupled limiter input to settle, which may turn stage 1
# once, so the pins count as still from SETTLE after a burst.
BURSTS = (("18g2", "low", 18.2e9), ("36g", "high", 36e9), ("41g", "high", 41e9))
BURST_GAP = 0.3e-9
SETTLE = 1e-9
BURST_TOLERANCE = 0.02
QUIET_BEFORE = 1e-9
RUN = 5
PERIOD_SLACK = 0.25


def bursts(raw):
    """Start, end, band and frequency of each burst at the tank pins."""
    t = raw.scale
    pattern = {band: group_difference(raw, band) for band in ("low", "high")}
    active = np.nonzero(np.maximum(*(np.abs(v) for v in pattern.values())) > STARTED)[0]
    if active.size == 0:
        raise MeasureError("the tank pins never move")
    breaks = np.nonzero(np.diff(t[active]) > BURST_GAP)[0]
    found = []
    for first, last in zip(np.r_[0, breaks + 1], np.r_[breaks, active.size - 1]):
        start, end = float(t[active[first]]), float(t[active[last]])
        band = max(pattern, key=lambda name: np.ptp(window(t, pattern[name], start, end)[1]))
        found.append((start, end, band, frequency(t, pattern[band], start, end)))
    return found


def divides_from(toggles, fin, tag):
    """First of RUN toggles that each follow the one before by one input period.

    A single toggle as the input starts, followed by a gap, is no release.
    """
    periods = np.diff(toggles) * fin
    regular = (periods > 1 - PERIOD_SLACK) & (periods < 1 + PERIOD_SLACK)
    for index in range(regular.size - RUN + 2):
        if regular[index:index + RUN - 1].all():
            return float(toggles[index])
    raise MeasureError(f"stage 1 never divides burst {tag} for {RUN} toggles")


def release(raw, level):
    """Input cycles from each burst's start to stage 1's first full toggle."""
    t = raw.scale
    found = bursts(raw)
    if len(found) != len(BURSTS):
        raise MeasureError(f"{len(found)} bursts at the tank pins, {len(BURSTS)} expected")
    signal = raw["v(s1p)"] - raw["v(s1n)"]
    quiet_from = found[0][0] - QUIET_BEFORE
    for (tag, band, fin), (start, end, seen_band, seen_fin) in zip(BURSTS, found):
        if seen_band != band or abs(seen_fin / fin - 1) > BURST_TOLERANCE:
            raise MeasureError(f"burst {tag} runs in the {seen_band} band at {seen_fin / 1e9:.2f} GHz")
        # the swing of a full toggle is taken from the burst itself, because
        # stage 1 swings less at 41 GHz than at 18 GHz
        span, part = window(t, signal, quiet_from, end)
        times = np.sort(np.concatenate([crossings(span, part, 0.0, rising=True),
                                        crossings(span, part, 0.0, rising=False)]))
        toggles = full_toggles(span, part, times)
        early = toggles[toggles < start]
        if early.size:
            raise MeasureError(f"stage 1 toggles at {early[0] * 1e9:.3f} ns while the pins are still")
        emit(f"cycles_{tag}", (divides_from(toggles, fin, tag) - start) * fin)
        quiet_from = end + SETTLE


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

BUFFER_STEADY = 1e-9
BUFFER_GAIN_TANK = 0.02


def div():
    raw = load("div.raw")
    level = logic_level()
    emit("in_cycles_per_edge", ratio_cycles(raw, level))
    # a source delivering current reads negative
    emit("vtest_ma", -mean_ma(raw, "i(vt)", release_time(raw, level)))


START_RUNS = ("18g2", "36g")
IDLE_RUNS = ("0mv", "50mv", "100mv", "tst_late", "vtest_late")


def start():
    level = logic_level()
    for tag in START_RUNS:
        raw = load(f"start_{tag}.raw")
        emit(f"first_edge_cycles_{tag}", first_edge_cycles(raw, level))
        emit(f"release_ns_{tag}", release_ns(raw, level))


def idle():
    level = logic_level()
    counts = []
    rests = []
    for tag in IDLE_RUNS:
        raw = load(f"start_idle_{tag}.raw")
        counts.append(idle_edges(raw, level))
        rests.append(rest_mv(raw, level))
        emit(f"idle_edges_{tag}", counts[-1])
    emit("idle_edges", int(worst(counts, "max")))
    emit("idle_rest_mv", worst(rests, "min"))


def buffer():
    # small-signal gain: p1 against the mean is half the tank amplitude
    for tag in ("16g", "41g"):
        raw = load(f"buffer_gain_{tag}.raw")
        t_from = raw.scale[-1] - BUFFER_STEADY
        emit(f"gain_{tag}", output_mv(raw, t_from) * 1e-3 / (BUFFER_GAIN_TANK / 2))


PHASES = 8


def phase():
    """First-edge count at each eighth of the input period at the release."""
    level = logic_level()
    counts = []
    for step in range(PHASES):
        counts.append(first_edge_cycles(load(f"release_phase_{step}.raw"), level))
        emit(f"first_edge_cycles_p{step}", counts[-1])
    emit("phases_off", sum(1 for count in counts if count != RATIO // 2))


def release_bench():
    release(load("release.raw"), logic_level())


BENCHES = {"div": div, "start": start, "idle": idle, "buffer": buffer, "release": release_bench,
           "phase": phase}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m sibro.post.chain {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (MeasureError, RawFileError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
