# ---------------------------------------------------------------------------
# stress.py  device stress and quiet div_clk over the supply order
# ---------------------------------------------------------------------------

import glob
import os
import sys

import numpy as np

from sibro.bands import check_end, group_difference
from sibro.measure import MeasureError, amplitude, crossings, emit, half_span
from sibro.netlist import NetlistError, cards, devices
from sibro.post.chain import CONVERTER_DELAY
from sibro.rawfile import RawFileError, read_raw

ORDERS = ("vdd_first", "vtest_first")
ENTRY_END = 10e-9
TEST_PATH = ("xbuf", "xdiv", "xconv")
THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
BAND = "low"
RUN_END = 1.066e-6

# vtest below this share of its value counts as absent, and vdd above this
# share as present
ABSENT = 0.1
PRESENT = 0.9

# a tank below this is not running, so a quiet div_clk proves nothing
LEAST_SWING = 0.05
ABSENT_TANK_SPAN = 10e-9


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def thin_oxide(found):
    """Thin-oxide MOS of the buffer, divider and converter."""
    return [device for device in found
            if device.model in THIN and device.path.split(".")[0] in TEST_PATH]


def bipolar(found, model):
    """Every device of an npn model in the deck, which holds no core."""
    return [device for device in found if device.model == model]


def probe_nodes(found):
    nodes = set()
    for device in thin_oxide(found):
        nodes.update(device.nodes[terminal] for terminal in "dgs")
    for model in ("npn13g2", "npn13g2v"):
        for device in bipolar(found, model):
            nodes.update(device.nodes[terminal] for terminal in "ce")
    return sorted(node for node in nodes if node != "0")


def voltage(raw, node):
    return np.zeros_like(raw.scale) if node == "0" else raw[f"v({node})"]


def largest(peaks):
    """Largest of (value, label) pairs."""
    if not peaks:
        raise MeasureError("no devices to judge")
    return max(peaks, key=lambda peak: peak[0])


def gate_peak(raw, found):
    """Largest gate-source or gate-drain voltage of the thin-oxide devices."""
    t = raw.scale
    peaks = []
    for device in thin_oxide(found):
        gate = voltage(raw, device.nodes["g"])
        for terminal in "sd":
            stress = np.abs(gate - voltage(raw, device.nodes[terminal]))
            index = int(np.argmax(stress))
            peaks.append((float(stress[index]),
                          f"{device.path} g{terminal} at {t[index] * 1e9:.2f} ns"))
    return largest(peaks)


def vce_peak(raw, found, model):
    t = raw.scale
    peaks = []
    for device in bipolar(found, model):
        vce = voltage(raw, device.nodes["c"]) - voltage(raw, device.nodes["e"])
        index = int(np.argmax(vce))
        peaks.append((float(vce[index]), f"{device.path} at {t[index] * 1e9:.2f} ns"))
    return largest(peaks)


# ---------------------------------------------------------------------------
# div_clk while idle or without vtest
# ---------------------------------------------------------------------------

def intervals(t, flag):
    """Start and end times of the runs where flag is true."""
    edges = np.diff(flag.astype(int))
    starts = list(t[1:][edges == 1])
    ends = list(t[1:][edges == -1])
    if flag[0]:
        starts.insert(0, t[0])
    if flag[-1]:
        ends.append(t[-1])
    return list(zip(starts, ends))


def quiet_edges(t, clock, absent, idle, level):
    """div_clk rises while vtest is absent or the chain is idle.

    An edge already in the converter when the chain goes idle belongs to
    the running chain, so an idle span counts from CONVERTER_DELAY after its
    start.
    """
    rises = crossings(t, clock, level, rising=True)
    quiet = [(start, end) for start, end in intervals(t, absent)]
    quiet += [(start + CONVERTER_DELAY, end) for start, end in intervals(t, idle)]
    return sum(1 for rise in rises if any(start <= rise <= end for start, end in quiet))


def order_figures(raw, found, vdd, vtest):
    t = check_end(raw, RUN_END)
    level = 0.5 * vdd
    absent = raw["v(vtest)"] < ABSENT * vtest
    powered = raw["v(vdd)"] > PRESENT * vdd
    idle = (raw["v(tst)"] < level) | (raw["v(rst)"] > level)
    clock = raw["v(div_clk)"]
    tank = group_difference(raw, BAND)

    gate, gate_where = gate_peak(raw, found)
    vce, vce_where = vce_peak(raw, found, "npn13g2")
    vce_hv, vce_hv_where = vce_peak(raw, found, "npn13g2v")
    emit("gate_peak_v", gate)
    emit("vce_npn_peak_v", vce)
    emit("vce_npnv_peak_v", vce_hv)
    print(f"largest thin-oxide gate voltage on {gate_where}")
    print(f"largest npn13G2 Vce on {vce_where}")
    print(f"largest npn13G2v Vce on {vce_hv_where}")
    emit("quiet_edges", quiet_edges(t, clock, absent, idle, level))

    # without vtest, with vdd up: div_clk stays low and the tank has run
    spans = intervals(t, absent & powered)
    if spans:
        peak = max(float(clock[(t >= start) & (t <= end)].max()) for start, end in spans)
        emit("absent_div_clk_pct", 100 * peak / vdd)
        start, end = spans[-1]
        if end - start >= ABSENT_TANK_SPAN:
            swing = half_span(t, tank, t_from=end - ABSENT_TANK_SPAN, t_to=end)
            if swing < LEAST_SWING:
                raise MeasureError("the tank is not running before vtest comes up")
            emit("absent_tank_mv", swing * 1e3)

    # every idle span after the chain first ran must see a running tank
    first_run = intervals(t, ~idle & powered)
    if not first_run:
        raise MeasureError("the chain is never enabled")
    swings = []
    for start, end in intervals(t, idle):
        if start > first_run[0][0]:
            swings.append(amplitude(t, tank, t_from=start, t_to=end))
    if not swings:
        raise MeasureError("tst is never taken low after the chain ran")
    if min(swings) < LEAST_SWING:
        raise MeasureError("the tank is not running while the chain is idle")
    emit("idle_tank_mv", min(swings) * 1e3)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def probes(deck, out):
    """Write .save cards for every node that the stress figures read."""
    lines = cards(deck, root=".", skip=(out,))
    for cell in sorted(glob.glob("build/xschem/*.spice")):
        lines += cards(cell)
    nodes = probe_nodes(devices(lines))
    if not nodes:
        raise MeasureError(f"{deck} holds no device to probe")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write("* stress probes, written by python3 -m sibro.post.stress probes\n")
        for index in range(0, len(nodes), 6):
            handle.write(".save " + " ".join(f"v({node})" for node in nodes[index:index + 6]) + "\n")


def entry_figures(raw, found):
    """Largest stress on entering test mode with the tank running."""
    check_end(raw, ENTRY_END)
    for name, figure, model in (("npn13G2", "vce_npn_peak_v", "npn13g2"),
                                ("npn13G2v", "vce_npnv_peak_v", "npn13g2v")):
        value, where = vce_peak(raw, found, model)
        emit(figure, value)
        print(f"largest {name} Vce on {where}")
    gate, where = gate_peak(raw, found)
    emit("gate_peak_v", gate)
    print(f"largest thin-oxide gate voltage on {where}")


def entry():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    found = devices(cards(os.path.join(folder, "run.sp")))
    entry_figures(read_raw(os.path.join(folder, "entry.raw")), found)


def post(order):
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vtest = float(os.environ["SIGNOFF_VTEST"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_VTEST must be set") from error
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    found = devices(cards(os.path.join(folder, "run.sp")))
    raw = read_raw(os.path.join(folder, f"supply_{order}.raw"))
    order_figures(raw, found, vdd, vtest)


def main(argv):
    if len(argv) == 4 and argv[1] == "probes":
        probes(argv[2], argv[3])
    elif len(argv) == 2 and argv[1] in ORDERS:
        post(argv[1])
    elif len(argv) == 2 and argv[1] == "entry":
        entry()
    else:
        raise MeasureError("usage: python3 -m sibro.post.stress vdd_first|vtest_first|entry, "
                           "or probes DECK OUT")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, RawFileError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
