# ---------------------------------------------------------------------------
# flow.py  OpenROAD flow of sibro_ctrl and its routed figures
# ---------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "sibro_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 1

# Liberty view and extraction capacitance scale of each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

# A slack this large means that nothing was timed.
NO_PATH_NS = 1e3


class FlowError(Exception):
    pass


def run(command, log, environment):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def route_violations(metrics_text):
    """Detailed-route DRC violations left after the router's last iteration."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics hold no violation count (found {value!r})")
    return value


def corner_figures(log_text):
    """{name: value} of the 'FLOW name number' lines of a corner's timing log."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("FLOW "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"unreadable line {line!r}")
        try:
            found[parts[1]] = float(parts[2])
        except ValueError:
            raise FlowError(f"unreadable line {line!r}") from None
    wanted = ("setup_slack_ns", "hold_slack_ns", "late_arrival_ratio", "early_arrival_ratio",
              "cells", "cell_area_um2", "die_area_um2")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FlowError(f"the timing log lacks {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(found[name]) < NO_PATH_NS:
            raise FlowError(f"{name} is {found[name]}, so no path was timed")
    return found


def derate_pct(late_ratio, early_ratio):
    """The on-chip-variation derate that holds on both sides, in %."""
    if not (late_ratio >= 1.0 and 0.0 < early_ratio <= 1.0):
        raise FlowError(f"late arrivals scale by {late_ratio} and early ones by {early_ratio}")
    return 100.0 * min(late_ratio - 1.0, 1.0 - early_ratio)


def flow_environment():
    environment = dict(os.environ, FLOW_DIR=str(FLOW))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")
    return environment


def main():
    environment = flow_environment()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Stock flow up to a routed layout
    run(["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "route"], WORK / "orfs.log", environment)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    metrics = WORK / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    violations = route_violations(metrics.read_text())

    # Each corner alone on the routed layout
    platform = Path(environment["FLOW_HOME"]) / "platforms" / PLATFORM
    figures = {}
    for corner, (library, scale) in CORNERS.items():
        log = WORK / f"timing_{corner}.log"
        timing = dict(environment, FLOW_LIB=str(platform / "lib" / library), FLOW_ODB=str(results / "5_route.odb"),
                      FLOW_SDC=str(FLOW / "sibro_ctrl.sdc"), FLOW_RULES=str(platform / "rcx_patterns.rules"),
                      FLOW_SPEF=str(WORK / f"{corner}.spef"), FLOW_CAP_SCALE=str(scale))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             str(FLOW / "corner_timing.tcl")], log, timing)
        figures[corner] = corner_figures(log.read_text())

    derate = min(derate_pct(found["late_arrival_ratio"], found["early_arrival_ratio"]) for found in figures.values())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    slow = figures["slow"]
    printed = [f"route_violations = {violations}", f"derate_pct = {derate:.3f}"]
    for corner in CORNERS:
        printed.append(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
        printed.append(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    size = [f"cells = {slow['cells']:.0f}", f"cell_area_um2 = {slow['cell_area_um2']:.1f}",
            f"die_area_um2 = {slow['die_area_um2']:.1f}", f"cpu_user_s = {used.ru_utime:.1f}",
            f"cpu_system_s = {used.ru_stime:.1f}"]
    (WORK / "summary.txt").write_text("\n".join(printed + size) + "\n")
    print(f"flow: {slow['cells']:.0f} cells, {used.ru_utime:.1f} s user CPU, summary in {WORK / 'summary.txt'}",
          file=sys.stderr)
    print("\n".join(printed))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
