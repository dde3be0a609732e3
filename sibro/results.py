# ---------------------------------------------------------------------------
# results.py  results tables of the README and the datasheet from a run
# ---------------------------------------------------------------------------
#
# python3 -m sibro.results "RUN LABEL" SPEC_FOLDER [SPEC_FOLDER ...]
#
# reads the table.md and values.csv that sign-off runs leave in their spec
# folders, and writes the tables between the results markers of README.md and
# doc/datasheet.rst. Both tables are generated: edit this file, not them.

import csv
import os
import sys
import tomllib

LOCKED = ("signoff/sibro.limits.toml", "signoff/sibro_cores.limits.toml")
OWN = ("signoff/sibro.toml", "signoff/sibro_cores.toml")
README = "README.md"
DATASHEET = "doc/datasheet.rst"
MARKS = {README: ("<!-- results-begin -->", "<!-- results-end -->"),
         DATASHEET: (".. results-begin", ".. results-end")}

# The netlist that each bench simulates. signoff labels every bench of a
# models configuration "on the schematic", so the tables name it here.
CORE = "extracted core, rest schematic"
NETLIST = {
    "tune_low": CORE, "tune_mid": CORE, "tune_high": CORE,
    "osc_low": CORE, "osc_mid": CORE, "osc_high": CORE,
    "idd": CORE, "bias_dc": CORE,
    "system": CORE + ", counter RTL",
    "cores_mid": "extracted core",
    "div": "schematic", "div_start": "schematic", "divider_idle": "schematic",
    "release": "schematic", "entry": "schematic", "buffer_tran": "schematic",
    "varactor_ac": "schematic", "varactor_q": "schematic",
    "varactor_layout": "extracted core against schematic",
    "coil_ac": "coil model",
    "model": "model",
    "counter": "counter RTL", "reset": "counter RTL",
    "flow": "routed counter",
}


def netlist(row):
    """The netlist of a row's bench; a bench missing here stops the tables."""
    bench = row["figure"].split(".", 1)[0]
    if bench not in NETLIST:
        raise SystemExit(f"results: bench {bench} of row {row['name']} names no netlist")
    return NETLIST[bench]


def status(text):
    """The run's status word, without its netlist, which has a column of its own."""
    return text.replace(" on the schematic", "")


def spec_rows(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def run_table(folders):
    """Rows of the runs' table.md files, keyed by their 'about' text."""
    table = {}
    for folder in folders:
        with open(os.path.join(folder, "table.md")) as handle:
            lines = [line.strip() for line in handle if line.startswith("|")]
        header = [cell.strip() for cell in lines[0].strip("|").split("|")]
        for line in lines[2:]:
            # a pipe inside a cell is written as \|
            cells = [cell.strip().replace("\0", "|")
                     for cell in line.replace("\\|", "\0").strip("|").split("|")]
            entry = dict(zip(header, cells))
            table[entry["Row"]] = dict(entry, folder=folder)
    return table


def typ_values(folders):
    values = {}
    for folder in folders:
        with open(os.path.join(folder, "values.csv")) as handle:
            for entry in csv.DictReader(handle):
                if entry["where"] == "typ":
                    values[entry["row"]] = float(entry["value"])
    return values


def printed_figure(path, name):
    """The value of a 'name = number' line in a bench's log, or None."""
    with open(path) as handle:
        for line in handle:
            key, sep, value = line.partition(" = ")
            if sep and key.strip() == name:
                return float(value.split()[0])
    return None


def printed_typ(folder, figure):
    """A figure as the typ run of its bench printed it, where values.csv has none."""
    bench, name = figure.split(".", 1)
    for log in ("post.log", "run.log"):
        path = os.path.join(folder, bench, "typ", log)
        if not os.path.exists(path):
            continue
        value = printed_figure(path, name)
        if value is not None:
            return value
    return None


def margin(row, worst):
    """Distance of the worst figure inside its nearer limit; negative where it misses."""
    try:
        value = float(worst)
    except (TypeError, ValueError):
        return "-"
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return f"{min(room):.4g}" if room else "-"


def lines_for(rows, table, typ, names):
    """Name, limit, typical, worst with its corner, margin, netlist, status, for each row."""
    out = []
    for name in names:
        row = rows[name]
        entry = table.get(row.get("about", name))
        if entry is None:
            raise SystemExit(f"results: row {name} is not in the run's table")
        unit = row.get("unit", "")
        value = typ.get(name)
        if value is None and "." in row["figure"]:
            value = printed_typ(entry["folder"], row["figure"])
        out.append((name, entry["Limit"] + (f" {unit}" if unit else ""),
                    "-" if value is None else f"{value:.4g}",
                    f"{entry['Worst']} ({entry['Where']})" if entry["Worst"] else "-",
                    margin(row, entry["Worst"]), netlist(row), status(entry["Status"])))
    return out


def markdown(label, lines):
    text = [f"From {label}. Worst is over every corner and sample that the row is judged at, and the margin is its distance inside the nearer limit, in the row's unit.", "",
            "| Row | Limit | typ | Worst (where) | Margin | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def restructured(label, lines):
    text = [f"From {label}. Worst is over every corner and sample that the row is judged at, and the margin is its distance inside the nearer limit, in the row's unit.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 16 18 8 18 8 20 12", "",
            "   * - Row", "     - Limit", "     - typ", "     - Worst (where)", "     - Margin", "     - Netlist", "     - Status"]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def replace(path, body):
    begin, end = MARKS[path]
    with open(path) as handle:
        text = handle.read()
    if begin not in text or end not in text:
        raise SystemExit(f"results: {path} has no {begin} ... {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as handle:
        handle.write(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m sibro.results 'RUN LABEL' SPEC_FOLDER [SPEC_FOLDER ...]")
    label, folders = argv[1], argv[2:]
    locked = spec_rows(LOCKED)
    rows = spec_rows(LOCKED + OWN)
    table = run_table(folders)
    typ = typ_values(folders)
    replace(README, markdown(label, lines_for(rows, table, typ, list(locked))))
    replace(DATASHEET, restructured(label, lines_for(rows, table, typ, list(rows))))


if __name__ == "__main__":
    main(sys.argv)
