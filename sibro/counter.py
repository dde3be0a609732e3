# ---------------------------------------------------------------------------
# counter.py  counter testbench and reset test in Icarus
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

from sibro import bands
from sibro.measure import MeasureError, emit

RTL = ["rtl/sibro_ctrl.sv"]
TESTBENCHES = {"bench": "benches/counter_tb.sv", "reset": "benches/reset_tb.sv"}
FOLDER = "build/counter"
BANDS = tuple(bands.BANDS)

FIGURES = {
    "bench": ("error_low_counts", "error_mid_counts", "error_high_counts", "failures", "checks"),
    "reset": ("unknown_outputs", "powerup_unknown_outputs"),
}

FIGURE_LINE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")
CHECK_LINE = re.compile(r"^check (\S+) +(pass|FAIL) +(.*)$")
UNKNOWN_LINE = re.compile(r"^unknown (\S+) at [0-9.]+ ns$")
FINISH_LINE = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(1fs\)$")


def tuning_points(vdd):
    """Both tuning ends and the centre, vtune from 0.1 V to vdd - 0.1 V."""
    return (0.1, vdd / 2, vdd - 0.1)


def model_frequencies():
    from sibro import model

    fitted = model.fit_from_env(noise=False)
    return {band: [fitted.frequency_hz(band, vtune) for vtune in tuning_points(fitted.vdd)]
            for band in BANDS}


def given_frequencies(ghz):
    if len(ghz) != 3 * len(BANDS):
        raise MeasureError(f"{len(ghz)} frequencies given, one for each tuning point of "
                           f"each band ({3 * len(BANDS)}) needed")
    return {band: [value * 1e9 for value in ghz[3 * index:3 * index + 3]]
            for index, band in enumerate(BANDS)}


def plusargs(frequencies):
    args = []
    for band in BANDS:
        points = frequencies.get(band)
        if points is None or len(points) != 3:
            raise MeasureError(f"the {band} band needs three frequencies")
        for index, hz in enumerate(points):
            hz = float(hz)
            if not math.isfinite(hz) or hz <= 1e9:
                raise MeasureError(f"{band} band frequency {hz} Hz is not a tank frequency")
            args.append(f"+{band}{index}={hz:.9e}")
    return args


def run_icarus(testbench, folder, args=(), rtl=RTL):
    """Compiles a testbench with the RTL and returns what vvp printed."""
    os.makedirs(folder, exist_ok=True)
    name = os.path.splitext(os.path.basename(testbench))[0]
    image = os.path.join(folder, name + ".vvp")
    for path in list(rtl) + [testbench]:
        if not os.path.isfile(path):
            raise MeasureError(f"no file {path}")

    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, *rtl, testbench],
                           capture_output=True, text=True)
    with open(os.path.join(folder, name + ".iverilog.log"), "w") as handle:
        handle.write(built.stdout + built.stderr)
    if built.returncode != 0 or not os.path.isfile(image):
        raise MeasureError(f"iverilog failed on {testbench}, see {folder}/{name}.iverilog.log")

    ran = subprocess.run(["vvp", "-n", image, *args], capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"vvp stopped with status {ran.returncode}, see {folder}/{name}.log")
    return ran.stdout


def parse(text, names):
    """Figures, checks and unknown bits of a testbench's output.

    Every line must be understood, every figure in names printed once, and the
    output must end with the testbench's own finish.
    """
    figures = {}
    checks = []
    unknown = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if finished and not FINISH_LINE.match(line):
            raise MeasureError(f"line {number} follows the finish: {line!r}")
        if line == "finished":
            finished = True
        elif FINISH_LINE.match(line):
            if not finished:
                raise MeasureError(f"line {number}: $finish before the testbench finished")
        elif found := CHECK_LINE.match(line):
            checks.append((found.group(1), found.group(2) == "pass", found.group(3)))
        elif found := UNKNOWN_LINE.match(line):
            unknown.append(found.group(1))
        elif found := FIGURE_LINE.match(line):
            name = found.group(1)
            if name in figures:
                raise MeasureError(f"line {number}: {name} printed twice")
            try:
                figures[name] = float(found.group(2))
            except ValueError:
                raise MeasureError(f"line {number}: {found.group(2)!r} is not a number") from None
        else:
            raise MeasureError(f"line {number} is not understood: {line!r}")

    if not finished:
        raise MeasureError("the testbench did not finish")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    return figures, checks, unknown


def bench_figures(text):
    figures, checks, _ = parse(text, FIGURES["bench"])
    failed = sum(1 for _, passed, _ in checks if not passed)
    if not checks or figures["checks"] != len(checks):
        raise MeasureError(f"{len(checks)} check lines against {figures['checks']:g} checks counted")
    if figures["failures"] != failed:
        raise MeasureError(f"{failed} failed check lines against {figures['failures']:g} failures counted")
    return figures


def reset_figures(text):
    figures, _, unknown = parse(text, FIGURES["reset"])
    if figures["unknown_outputs"] != len(unknown):
        raise MeasureError(f"{len(unknown)} unknown bits listed against "
                           f"{figures['unknown_outputs']:g} counted")
    # Outputs known at power-up mean that the inputs were not unknown, so
    # the test did not start where it must.
    if figures["powerup_unknown_outputs"] < 1:
        raise MeasureError("no output was unknown at power-up")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibro.counter")
    parser.add_argument("test", choices=sorted(TESTBENCHES))
    parser.add_argument("--ghz", type=float, nargs="+",
                        help="tank frequencies in place of the model's, low band first, "
                             "each band at vtune 0.1 V, vdd / 2 and vdd - 0.1 V")
    options = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or FOLDER

    if options.test == "bench":
        if options.ghz is not None:
            frequencies = given_frequencies(options.ghz)
        else:
            frequencies = model_frequencies()
        text = run_icarus(TESTBENCHES["bench"], folder, plusargs(frequencies))
        figures = bench_figures(text)
    else:
        if options.ghz is not None:
            raise MeasureError("the reset test takes no frequencies")
        figures = reset_figures(run_icarus(TESTBENCHES["reset"], folder))

    for name in FIGURES[options.test]:
        emit(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, ImportError, AttributeError) as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
