# ---------------------------------------------------------------------------
# div_range.py  divider ratio at the tuning-range ends
# ---------------------------------------------------------------------------

import sys

from sibro.measure import MeasureError, crossings, emit
from sibro.post.chain import load, logic_level, ratio_cycles, release_time
from sibro.rawfile import RawFileError

FREQUENCIES = ("16g", "41g")


def describe(raw, level):
    """Where a chain with no ratio stopped: toggles of stage 1 and div_clk rises."""
    t = raw.scale
    release = release_time(raw, level)
    stage = raw["v(xdiv.s1p)"] - raw["v(xdiv.s1n)"]
    toggles = crossings(t, stage, 0.0, rising=True)
    rises = crossings(t, raw["v(div_clk)"], level, rising=True)
    return (f"{(toggles > release).sum()} stage-1 rises and {(rises > release).sum()} "
            f"div_clk rises after the release at {release * 1e9:.2f} ns")


def main():
    # A frequency with no ratio prints no figure, so its own row fails and the
    # other frequency is still judged.
    level = logic_level()
    for tag in FREQUENCIES:
        raw = load(f"range_{tag}.raw")
        try:
            emit(f"in_cycles_per_edge_{tag}", ratio_cycles(raw, level))
        except MeasureError as error:
            print(f"{tag}: no ratio, {error}; {describe(raw, level)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RawFileError) as error:
        print(f"div_range: {error}", file=sys.stderr)
        sys.exit(1)
