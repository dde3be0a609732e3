# ---------------------------------------------------------------------------
# weak_tank.py  chain figures behind a 300 mV tank
# ---------------------------------------------------------------------------

import sys

from sibro.bands import group_difference
from sibro.measure import MeasureError, amplitude, emit
from sibro.post.chain import load, logic_level, ratio_cycles, release_time
from sibro.post.div_range import describe
from sibro.rawfile import RawFileError

BAND = "high"


def main():
    raw = load("chain.raw")
    level = logic_level()
    t = raw.scale
    release = release_time(raw, level)
    tank = group_difference(raw, BAND)
    divider_in = raw["v(inp)"] - raw["v(inn)"]
    emit("tank_mv", amplitude(t, tank, t_from=release) * 1e3)
    emit("div_in_mv", amplitude(t, divider_in, t_from=release) * 1e3)

    # a chain with no ratio prints none, so the ratio row fails on its own
    try:
        emit("in_cycles_per_edge", ratio_cycles(raw, level))
    except MeasureError as error:
        print(f"no ratio, {error}; {describe(raw, level)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RawFileError) as error:
        print(f"weak_tank: {error}", file=sys.stderr)
        sys.exit(1)
