# ---------------------------------------------------------------------------
# rfmode.py  RF varactor netlist from the extracted core
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter, defaultdict

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


class NetlistError(Exception):
    pass


def cards(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                joined.append(line.strip())
    return joined


def split(card):
    """Name, nodes, model and parameters of an X or M card."""
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], positional[:-1], positional[-1], {key.lower(): value for key, value in values.items()}


def subcircuits(path):
    """{name: (ports, [cards])} of every .subckt in a file."""
    found, current = {}, None
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(card)
    return found


JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.I)


def number(text):
    """A SPICE value with its scale suffix, as a float."""
    found = VALUE.match(text.strip())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def count(text):
    return int(round(number(text)))


# ---------------------------------------------------------------------------
# Varactor fingers the schematic asks for
# ---------------------------------------------------------------------------

def wanted_fingers(cores_path, varactor_path, top):
    """Counter of (gate net, control net) over every rfmode=1 finger of the top cell."""
    varactor_ports, varactor_cards = subcircuits(varactor_path)["sibro_varactor"]
    fingers = []
    for card in varactor_cards:
        _, nodes, model, values = split(card)
        if MOS.match(model) and values.get("rfmode") == "1":
            drain, gate, source, _ = nodes
            if drain != source:
                raise NetlistError(f"varactor card '{card}' has drain and source apart")
            fingers.append((gate, drain, count(values.get("m", "1"))))

    wanted = Counter()
    _, top_cards = subcircuits(cores_path)[top]
    for card in top_cards:
        _, nodes, model, _ = split(card)
        if model.lower() != "sibro_varactor":
            continue
        nets = dict(zip(varactor_ports, nodes))
        for gate, control, m in fingers:
            wanted[nets[gate], nets[control]] += m
    if not wanted:
        raise NetlistError(f"{cores_path} places no sibro_varactor in {top}")
    return wanted


# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

def rf_netlist(extracted_path, wanted, top):
    lines = cards(extracted_path)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[1].lower() != top:
        raise NetlistError(f"{extracted_path} must hold one .subckt {top}")
    body = [line for line in lines if not line.lower().startswith((".subckt", ".ends"))]
    gates = {gate for gate, _ in wanted}
    controls = {control for _, control in wanted}

    # varactor fingers, put in RF mode
    found = Counter()
    devices, others = [], []
    for card in body:
        if not card[0] in "Xx":
            others.append(card)
            continue
        name, nodes, model, values = split(card)
        if MOS.match(model) and len(nodes) == 4:
            # The kit's post-layout model (pre_layout=0) leaves the gate's
            # fringe and part of its overlap to the extractor, and Magic
            # writes neither, so the kit's own estimate of them is kept.
            values.pop("pre_layout", None)
            drain, gate, source, _ = nodes
            if drain == source and drain in controls and gate in gates:
                values["rfmode"] = "1"
                found[gate, drain] += count(values.get("m", "1"))
        devices.append((name, nodes, model, values))

    # checks against the schematic
    missing = [name for name, nodes, model, values in devices
               if MOS.match(model) and (nodes[1], nodes[0]) in wanted and values.get("rfmode") != "1"]
    if missing:
        raise NetlistError(f"{len(missing)} varactor fingers lack rfmode=1, first {missing[0]}")
    if found != wanted:
        differ = sorted(key for key in wanted.keys() | found.keys() if found[key] != wanted[key])
        gate, control = differ[0]
        raise NetlistError(f"{sum(found.values())} varactor fingers extracted, {sum(wanted.values())} in the "
                           f"schematic; gate {gate} on {control}: {found[gate, control]} against "
                           f"{wanted[gate, control]}")

    # Parallel MOS fingers with equal nets, width and length become one
    # instance with m. Their junction areas and perimeters differ from finger
    # to finger (edge fingers, shared diffusion), so each unit takes their mean,
    # which keeps the sums. Every npn13G2 keeps its own card, so probes still
    # find it.
    merged, junctions, order = defaultdict(int), defaultdict(lambda: defaultdict(float)), {}
    kept = []
    for name, nodes, model, values in devices:
        if not MOS.match(model):
            kept.append(" ".join([name, *nodes, model, *(f"{k}={v}" for k, v in values.items())]))
            continue
        # drain and source are interchangeable, so put them in one order
        drain, gate, source, bulk = nodes
        if source < drain:
            nodes = [source, gate, drain, bulk]
            values = dict(values)
            for one, other in (("ad", "as"), ("pd", "ps")):
                values[one], values[other] = values.get(other), values.get(one)
            values = {k: v for k, v in values.items() if v is not None}
        m = count(values.get("m", "1"))
        shape = tuple(sorted((k, v) for k, v in values.items() if k not in JUNCTION and k != "m"))
        key = (model, tuple(nodes), shape)
        merged[key] += m
        for junction in JUNCTION:
            if junction in values:
                junctions[key][junction] += m * number(values[junction])
        order.setdefault(key, name)
    for key, m in merged.items():
        model, nodes, shape = key
        means = [f"{k}={v / m:.6g}" for k, v in sorted(junctions[key].items())]
        words = [order[key], *nodes, model, *(f"{k}={v}" for k, v in shape), *means]
        kept.append(" ".join(words + ([f"m={m}"] if m > 1 else [])))

    text = [f"* {top}, extracted by Magic through signoff, varactors in RF mode, parallel fingers merged",
            header[0], *kept, *others, f".ends {top}", ""]
    return "\n".join(text), sum(found.values()), len(devices), len(kept)


def main(argv):
    parser = argparse.ArgumentParser(description="put rfmode=1 on the extracted varactors and merge fingers")
    parser.add_argument("extracted", help="signoff's extracted netlist")
    parser.add_argument("cores", help="the drawn cell's schematic, with its sibro_varactor instances")
    parser.add_argument("varactor", help="the sibro_varactor netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="sibro_cores")
    args = parser.parse_args(argv)
    try:
        wanted = wanted_fingers(args.cores, args.varactor, args.top)
        text, fingers, before, after = rf_netlist(args.extracted, wanted, args.top)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"rfmode: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"rfmode: {fingers} varactor fingers in RF mode, {before} devices written as {after} cards")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
