# ---------------------------------------------------------------------------
# record.py  record of a make target's signoff sim runs
# ---------------------------------------------------------------------------
#
# python3 -m sibro.record TARGET "COMMAND" FOLDER CORNER ...
#
# reads what each corner's signoff sim call left in FOLDER (CORNER.log, its
# output, and CORNER.time, from /usr/bin/time) and writes runs/TARGET.txt.

import datetime
import glob
import os
import re
import subprocess
import sys

BENCH_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")

# what a run reads, for the commit line
SOURCES = ["Makefile", "benches", "crossings", "rtl", "runs/sibro_runs.toml", "sibro",
           "signoff/sibro.toml", "signoff/sibro.limits.toml", "spice", "xschem"]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--"] + SOURCES,
                               capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    changed = sorted(line[3:] for line in dirty if line.strip())
    return f"commit {head}" + (f" with local changes to {', '.join(changed)}" if changed else "")


def read_corner(folder, corner):
    """Figures, rows, notes, problems and times of one corner's call."""
    result = {"figures": [], "rows": [], "notes": [], "problems": [], "time": None}
    log_path = os.path.join(folder, f"{corner}.log")
    try:
        with open(log_path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        result["problems"].append("no output: the run did not start")
        return result
    for line in lines:
        row = ROW_LINE.match(line)
        bench = BENCH_LINE.match(line)
        if row:
            name, status, figure = row.groups()
            figure = figure.removesuffix(f" at {corner}")
            passed = status.startswith("met")
            result["rows"].append((name, "PASS" if passed else "FAIL", f"{status}: {figure}"))
        elif bench and bench.group(2) == corner:
            for name, value in FIGURE.findall(bench.group(3)):
                result["figures"].append((bench.group(1), name, value))
        elif line.strip() and not line.startswith("Not a sign-off"):
            result["problems"].append(line.strip())

    # lines of the posts that are not figures, and the decks' search steps
    for run in sorted(glob.glob(os.path.join(folder, corner, "spec", "*", corner))):
        bench = os.path.basename(os.path.dirname(run))
        for name, keep in (("run.log", lambda line: line.startswith("search:")),
                           ("post.log", lambda line: " = " not in line)):
            try:
                with open(os.path.join(run, name)) as handle:
                    result["notes"] += [f"{bench}: {line.strip()}" for line in handle
                                        if line.strip() and keep(line)]
            except OSError:
                pass

    try:
        with open(os.path.join(folder, f"{corner}.time")) as handle:
            fields = handle.read().split()[-4:]
        wall, user, system, status = fields
        result["time"] = (float(wall), float(user) + float(system), int(status))
    except (OSError, ValueError):
        result["problems"].append("no time record")
    return result


def table(heading, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heading, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [heading] + rows]
    return lines


def main(argv):
    if len(argv) < 5:
        raise SystemExit("usage: python3 -m sibro.record TARGET COMMAND FOLDER CORNER ...")
    target, command, folder, corners = argv[1], argv[2], argv[3], argv[4:]
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    results = {corner: read_corner(folder, corner) for corner in corners}

    text = [f"Written by make {target} ({command}, once a corner) on {when}, at {commit()}.", ""]

    figures = [(corner, bench, name, value) for corner in corners
               for bench, name, value in results[corner]["figures"]]
    text += ["Figures", ""]
    text += table(("corner", "bench", "figure", "value"), figures) if figures else ["none"]

    checks = [(corner, name, verdict, detail) for corner in corners
              for name, verdict, detail in results[corner]["rows"]]
    failures = sum(1 for check in checks if check[2] == "FAIL")
    text += ["", "Checks", ""]
    text += table(("corner", "row", "result", "figure and limit"), checks) if checks else ["none"]

    times = []
    total = 0.0
    for corner in corners:
        timing = results[corner]["time"]
        if timing:
            wall, cpu, status = timing
            total += cpu
            times.append((corner, f"{cpu:.0f}", f"{wall:.0f}", status))
        else:
            times.append((corner, "-", "-", "-"))
    text += ["", "Time", ""]
    text += table(("corner", "CPU s", "wall s", "exit"), times)
    text.append(f"total CPU {total / 60:.1f} min")

    # a call that failed with no failing row behind it is an error of its own
    errors = [f"{corner}: {line}" for corner in corners for line in results[corner]["problems"]]
    broken = [corner for corner in corners
              if not results[corner]["figures"] or (results[corner]["time"] or (0, 0, 1))[2]]
    errors += [f"{corner}: FAIL, the call exited non-zero or printed no figure" for corner in broken
               if not any(corner == check[0] and check[2] == "FAIL" for check in checks)]
    if errors:
        text += ["", "Errors", ""] + errors

    notes = [(corner, line) for corner in corners for line in results[corner]["notes"]]
    if notes:
        text += ["", "Notes of the runs", ""]
        text += [f"{corner}: {line}" for corner, line in notes]

    verdict = "PASS" if checks and not failures and not broken else "FAIL"
    text += ["", f"{target}: {verdict}, {len(checks) - failures} of {len(checks)} checks passed"]
    os.makedirs("runs", exist_ok=True)
    with open(os.path.join("runs", f"{target}.txt"), "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("\n".join(text[-1:]))


if __name__ == "__main__":
    main(sys.argv)
