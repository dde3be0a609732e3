# ---------------------------------------------------------------------------
# varactor_layout.py  port Q of the extracted core against the schematic
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from sibro.measure import MeasureError, emit
from sibro.rawfile import RawFileError, read_raw

DECK = "benches/varactor_layout.sp"
SCHEMATIC = ["spice/sibro_cores.spice", "build/xschem/sibro_core.spice",
             "build/xschem/sibro_varactor.spice", "build/xschem/sibro_tail.spice"]
RENAMED = ("sibro_cores", "sibro_core", "sibro_varactor", "sibro_tail")
FREQUENCIES = ((23.9e9, "23g9"), (34.75e9, "34g75"))


def renamed_schematic(paths):
    """The schematic's subcircuits under names of their own, beside the extracted core."""
    pattern = re.compile(r"\b(" + "|".join(RENAMED) + r")\b", re.I)
    text = "".join(open(path).read() + "\n" for path in paths)
    return pattern.sub(lambda found: found.group(1) + "_schematic", text)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # the run folder holds the deck and everything it includes
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if os.path.abspath(source) != os.path.abspath(os.path.join(folder, name)):
            shutil.copy(source, os.path.join(folder, name))
    with open(os.path.join(folder, "schematic.spice"), "w") as handle:
        handle.write(renamed_schematic(SCHEMATIC))
    shutil.copy(DECK, os.path.join(folder, "varactor_layout.sp"))

    done = subprocess.run(["ngspice", "-b", "varactor_layout.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed, see {folder}/ngspice.log")

    raw = read_raw(os.path.join(folder, "varactor_layout.raw"))
    frequencies = np.real(raw.scale)
    for target, label in FREQUENCIES:
        index = np.nonzero(np.isclose(frequencies, target, rtol=1e-6))[0]
        if index.size != 1:
            raise MeasureError(f"no point at {target / 1e9} GHz")
        quality = {}
        for view, source in (("ext", "i(vpe1)"), ("sch", "i(vps1)")):
            y = -raw[source][index[0]]
            if y.imag <= 0 or y.real <= 0:
                raise MeasureError(f"{view} port admittance {y} is not a lossy capacitor")
            emit(f"c_{view}_ff_{label}", y.imag / (2 * math.pi * target) * 1e15)
            quality[view] = y.imag / y.real
            emit(f"q_{view}_{label}", quality[view])
        emit(f"q_ratio_{label}", quality["ext"] / quality["sch"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RawFileError, OSError, ValueError, KeyError) as error:
        print(f"varactor_layout: {error}", file=sys.stderr)
        sys.exit(1)
