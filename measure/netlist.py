"""Hierarchical SPICE netlist walk, for the HBT terminal nets"""

import os

GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def _logical_lines(path, root, seen):
    """Yield the lines of a deck with its includes spliced in, continuations joined."""
    if path in seen:
        return
    seen.add(path)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    joined = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        for mark in (" ;", " $ "):
            if mark in stripped:
                stripped = stripped.split(mark)[0].rstrip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)

    control = False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control:
            continue
        elif lower.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            yield from _logical_lines(_resolve(name, path, root), root, seen)
        else:
            yield line


def _resolve(name, including, root):
    for folder in (os.path.dirname(including), root):
        candidate = os.path.join(folder, name)
        if os.path.exists(candidate):
            return candidate
    raise NetlistError(f"include {name} not found beside {including} or under {root}")


def _split_instance(tokens):
    """Split an X line into (name, nodes, subcircuit)."""
    words = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        words.append(token)
    if len(words) < 1:
        raise NetlistError(f"instance without a subcircuit: {' '.join(tokens)}")
    return tokens[0].lower(), [word.lower() for word in words[:-1]], words[-1].lower()


def read_deck(path, root):
    """Return (subcircuits, top-level instances) of a deck and its includes."""
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(os.path.abspath(path), root, set()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            pins = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = {"pins": pins, "instances": []}
            subcircuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            instance = _split_instance(tokens)
            (current["instances"] if current is not None else top).append(instance)
    return subcircuits, top


def leaf_terminals(path, root, leaf="npn13g2"):
    """List (instance path, node names) for every instance of a leaf subcircuit, as ngspice names them.

    leaf is one subcircuit name or a tuple of them.
    """
    leaves = {leaf} if isinstance(leaf, str) else set(leaf)
    subcircuits, top = read_deck(path, root)
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, kind in instances:
            full = prefix + name
            mapped = [_map(node, prefix, mapping) for node in nodes]
            if kind in leaves:
                found.append((full, mapped))
            elif kind in subcircuits:
                pins = subcircuits[kind]["pins"]
                if len(pins) != len(nodes):
                    raise NetlistError(f"{full}: {len(nodes)} nodes for {len(pins)} pins of {kind}")
                walk(subcircuits[kind]["instances"], full + ".", dict(zip(pins, mapped)))

    walk(top, "", {})
    return found


def _map(node, prefix, mapping):
    if node in mapping:
        return mapping[node]
    if node in GROUND:
        return "0"
    return prefix + node
