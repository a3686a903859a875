"""Flattens a SPICE deck far enough to find the kit devices and their nets."""
import collections
import os
import re


class NetlistError(ValueError):
    pass


GROUNDS = {"0", "gnd"}
PORTS = {"npn13g2": ["c", "b", "e", "bn"], "rppd": ["a", "b", "bn"], "rsil": ["a", "b", "bn"]}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

Device = collections.namedtuple("Device", "kind name nets emitters roots values")


def _lines(path, search, seen, deck=False):
    found = None
    for folder in [os.path.dirname(path)] + list(search):
        candidate = path if os.path.isabs(path) else os.path.join(folder, path)
        if os.path.isfile(candidate):
            found = candidate
            break
    if found is None:
        raise NetlistError(f"cannot find {path}")
    found = os.path.realpath(found)
    if found in seen:
        return []
    seen.add(found)
    logical = []
    with open(found, encoding="latin-1") as handle:
        for number, raw in enumerate(handle):
            line = raw.split(";")[0].split(" $ ")[0].rstrip()
            stripped = line.strip()
            if number == 0 and deck:
                continue
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not logical:
                    raise NetlistError(f"continuation with nothing before it in {found}")
                logical[-1] += " " + stripped[1:]
                continue
            lower = stripped.lower()
            if lower.startswith(".include") or lower.startswith(".inc "):
                target = stripped.split(None, 1)[1].strip().strip("'\"")
                logical.extend(_lines(target, [os.path.dirname(found)] + list(search), seen))
                continue
            logical.append(stripped)
    return logical


def parse(path, search=()):
    """Subcircuit definitions and top-level instance lines of a deck."""
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in _lines(path, search, set(), deck=True):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".subckt"):
            tokens = lower.split()
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], ports, [])
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if lower.startswith("x"):
            (current[2] if current else top).append(lower)
    if current is not None:
        raise NetlistError(f"subckt {current[0]} has no .ends")
    return subckts, top


def _instance(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = [token for token in line.split() if token != "params:"]
    plain = [token for token in tokens if "=" not in token]
    if len(plain) < 3:
        raise NetlistError(f"short instance line: {line}")
    values = dict(token.split("=", 1) for token in tokens if "=" in token)
    return plain[0], plain[1:-1], plain[-1], values


def number(text):
    """A SPICE number such as 6e-6, 6u or 1.27um."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _emitters(values, name):
    text = values.get("nx", "1").strip("{}'\"")
    try:
        count = float(text)
    except ValueError:
        raise NetlistError(f"{name}: Nx={text} is not a number") from None
    if count < 1 or count != int(count):
        raise NetlistError(f"{name}: Nx={text} is not a whole number of emitters")
    return int(count)


def devices(path, kinds, search=()):
    """Every instance of a subcircuit in kinds, as a Device.

    nets maps each port to the name that ngspice gives its node in a raw file
    (xdut.xcore.tail), or None for ground. roots maps each port to the whole net, which
    differs only on a piece of an extracted wire (tail__n3 is a piece of tail, and a piece
    of a port's net belongs to the net outside). emitters is an npn13G2's Nx, else 1.
    """
    subckts, top = parse(path, search)
    kinds = {kind.lower() for kind in kinds}
    found = []

    def resolve(node, prefix, mapping):
        if node in mapping:
            return mapping[node]
        if node in GROUNDS:
            return None, None
        base = node.split("__")[0]
        if base in mapping:
            return prefix + node, mapping[base][1]
        return prefix + node, None if base in GROUNDS else prefix + base

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, model, values = _instance(line)
            pairs = [resolve(node, prefix, mapping) for node in nodes]
            here = prefix + name
            if model in kinds:
                ports = PORTS.get(model, ["d", "g", "s", "b"])
                count = _emitters(values, here) if model == "npn13g2" else 1
                found.append(Device(model, here, dict(zip(ports, [pair[0] for pair in pairs])), count,
                                    dict(zip(ports, [pair[1] for pair in pairs])), values))
                continue
            if model not in subckts:
                continue
            ports, body = subckts[model]
            if len(ports) != len(pairs):
                raise NetlistError(f"{here}: {len(pairs)} nodes for {len(ports)} ports of {model}")
            walk(body, here + ".", dict(zip(ports, pairs)))

    walk(top, "", {})
    return found
