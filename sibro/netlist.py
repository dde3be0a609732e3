# ---------------------------------------------------------------------------
# netlist.py  device terminals of a SPICE deck, by hierarchical name
# ---------------------------------------------------------------------------

import os
from collections import namedtuple

Device = namedtuple("Device", "path model nodes")

# terminal names of the kit devices that the stress checks read
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13g2":      ("c", "b", "e", "s"),
    "npn13g2v":     ("c", "b", "e", "s"),
}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def cards(path, root=None, skip=(), seen=None):
    """Lines of a deck with continuations joined, comments dropped and .include followed.

    Includes are looked up beside the including file, then under root. Those
    named in skip are left out, for a file that is written from this deck.
    """
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path) as handle:
            lines = handle.read().lower().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    joined = []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = []
    for line in joined:
        words = line.split()
        if words[0] == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if name in skip:
                continue
            where = [os.path.join(os.path.dirname(path), name)]
            if root:
                where.append(os.path.join(root, name))
            found = next((candidate for candidate in where if os.path.exists(candidate)), None)
            if found is None:
                raise NetlistError(f"{path}: include {name} is not found")
            out += cards(found, root, skip, seen)
        else:
            out.append(line)
    return out


def split_instance(words):
    """Nodes and model of an X card, whose parameters follow the model."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


def subcircuits(lines):
    """Ports and X cards of every subcircuit, and the X cards of the top level."""
    found = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            # a cell netlisted again inside its parent's file replaces the first
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (current[1] if current else top).append(words)
    return found, top


def devices(lines):
    """Every kit device of TERMINALS below the top level, with full node names."""
    found, top = subcircuits(lines)
    out = []

    def visit(words, prefix, names):
        nodes, model = split_instance(words)
        path = prefix + words[0]
        resolved = [names.get(node, node if node in GROUND else f"{prefix}{node}") for node in nodes]
        if model in TERMINALS:
            if len(resolved) != len(TERMINALS[model]):
                raise NetlistError(f"{path}: {len(resolved)} nodes for {model}")
            out.append(Device(path, model, dict(zip(TERMINALS[model], resolved))))
            return
        if model not in found:
            return
        ports, children = found[model]
        if len(ports) != len(resolved):
            raise NetlistError(f"{path}: {len(resolved)} nodes for {len(ports)} ports of {model}")
        inner = dict(zip(ports, resolved))
        for child in children:
            visit(child, path + ".", inner)

    for words in top:
        visit(words, "", {})
    return out
