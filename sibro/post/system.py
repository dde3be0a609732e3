# ---------------------------------------------------------------------------
# system.py  figures of the whole-circuit run
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from sibro.bands import BANDS, check_end, group_difference, in_window
from sibro.measure import MeasureError, amplitude, crossings, emit, frequency, mean
from sibro.rawfile import RawFileError, read_raw

SETTLED = 3e-9

# low two bits of the Gray edge count, for 0 to 3 edges
GRAY_ORDER = [0b00, 0b01, 0b11, 0b10]


def first_rise(t, v, level, after=None):
    edges = crossings(t, v, level, rising=True)
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        return None
    return float(edges[0])


def registered_edges(t, edge0, edge1, release, level):
    """div_clk edges that the counter registered after reset, from its Gray low bits."""
    code = (edge0 > level).astype(int) | ((edge1 > level).astype(int) << 1)
    if np.any(code[t < release] != 0):
        raise MeasureError("the edge count left zero during reset")
    after = code[t >= release]
    states = [int(after[0])] + [int(value) for value in after[1:][np.diff(after) != 0]]
    if states[0] != 0:
        raise MeasureError(f"the edge count reads {states[0]:02b} at reset release")
    for count, (old, new) in enumerate(zip(states[:-1], states[1:])):
        if count + 1 >= len(GRAY_ORDER) or new != GRAY_ORDER[count + 1]:
            raise MeasureError(f"the edge count stepped from {old:02b} to {new:02b}, "
                               "which is not the next of at most three edges")
    return len(states) - 1


def main(argv):
    if len(argv) != 3 or argv[1] not in BANDS:
        raise MeasureError("usage: python3 -m sibro.post.system low|mid|high RUN_NS")
    band = argv[1]
    run_end = float(argv[2]) * 1e-9
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    level = 0.5 * float(vdd)

    raw = read_raw(os.path.join(folder, "system.raw"))
    t = check_end(raw, run_end)

    # reset release
    release = first_rise(t, raw["v(rst_n)"], level)
    if release is None:
        raise MeasureError("rst_n never rises")

    # tank
    tank = group_difference(raw, band, prefix="xdut.")
    freq = frequency(t, tank, t_from=release, t_to=run_end) * 1e-9
    amp = amplitude(t, tank, t_from=run_end - SETTLED, t_to=run_end) * 1e3
    emit("freq_ghz", freq)
    emit("amp_mv", amp)
    in_window(band, freq)

    # test-supply current of buffer, divider and converter bias, settled;
    # a source delivering current reads negative
    current = -mean(t, raw["i(vsup_vtest)"], t_from=run_end - SETTLED, t_to=run_end)
    emit("vtest_ma", current * 1e3)

    # first divided edge; with none, the run has no first-edge figures and
    # the counter's reading below is what the function rows judge
    div_clk = raw["v(div_clk)"]
    if np.interp(release, t, div_clk) > level:
        raise MeasureError("div_clk is high at reset release")
    first_edge = first_rise(t, div_clk, level, after=release)
    if first_edge is None:
        print("system: div_clk has no rising edge after reset release", file=sys.stderr)
    else:
        after_release = (t >= release) & (t <= run_end)
        tank_edges = crossings(t, tank, float(np.mean(tank[after_release])), rising=True)
        cycles = int(np.sum((tank_edges > release) & (tank_edges <= first_edge)))
        emit("first_edge_ns", first_edge * 1e9)
        emit("first_edge_cycles", cycles)

    # counter
    edges = registered_edges(t, raw["v(edge0)"], raw["v(edge1)"], release, level)
    emit("edges_registered", edges)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, RawFileError, ValueError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
