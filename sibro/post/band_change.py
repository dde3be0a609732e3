# ---------------------------------------------------------------------------
# band_change.py  start of the new band and residue of the old
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from sibro.bands import BANDS, check_end, group_difference, in_window
from sibro.measure import MeasureError, amplitude, emit, frequency, half_span, reach_time
from sibro.rawfile import RawFileError, read_raw

RUN_END = 33e-9
START_LEVEL = 0.3
RESIDUE_SPAN = 2e-9
CODES = {band.code: name for name, band in BANDS.items()}


def band_changes(raw, level):
    """Time, old band and new band of every change of the band pins."""
    t = raw.scale
    code = (raw["v(band0)"] > level).astype(int) | ((raw["v(band1)"] > level).astype(int) << 1)
    changes = []
    for index in np.nonzero(np.diff(code))[0]:
        old, new = int(code[index]), int(code[index + 1])
        if old not in CODES or new not in CODES:
            raise MeasureError(f"band code {old:02b} to {new:02b} is not a change between bands")
        changes.append((float(t[index + 1]), CODES[old], CODES[new]))
    if not changes:
        raise MeasureError("the band code never changes")
    return changes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    raw = read_raw(os.path.join(folder, "band_change.raw"))
    t = check_end(raw, RUN_END)
    changes = band_changes(raw, 0.5 * float(vdd))

    ends = [at for at, _, _ in changes[1:]] + [float(t[-1])]
    for (at, old, new), end in zip(changes, ends):
        name = f"{old}_to_{new}"
        new_tank = group_difference(raw, new)
        old_tank = group_difference(raw, old)
        settled = end - RESIDUE_SPAN
        freq = frequency(t, new_tank, t_from=settled, t_to=end) * 1e-9
        in_window(new, freq)
        emit(f"{name}_start_ns", (reach_time(t, new_tank, START_LEVEL, t_from=at, t_to=end) - at) * 1e9)
        emit(f"{name}_amp_mv", amplitude(t, new_tank, t_from=settled, t_to=end) * 1e3)
        emit(f"{name}_residue_mv", half_span(t, old_tank, t_from=settled, t_to=end) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RawFileError) as error:
        print(f"band_change: {error}", file=sys.stderr)
        sys.exit(1)
