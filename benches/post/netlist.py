"""Flattens a SPICE deck far enough to find the kit devices and their nets."""
import os
import re


class NetlistError(ValueError):
    pass


GROUNDS = {"0", "gnd"}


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
    return plain[0], plain[1:-1], plain[-1]


def devices(path, kinds, search=()):
    """Every instance of a subcircuit in kinds, as (kind, path, {port: net}).

    Nets carry the names that ngspice gives them in a raw file (xdut.xout.tail),
    and None for ground.
    """
    subckts, top = parse(path, search)
    kinds = {kind.lower() for kind in kinds}
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, model = _instance(line)
            nets = []
            for node in nodes:
                if node in mapping:
                    nets.append(mapping[node])
                elif node in GROUNDS:
                    nets.append(None)
                else:
                    nets.append(prefix + node)
            here = prefix + name
            if model in kinds:
                ports = {"npn13g2": ["c", "b", "e", "bn"]}.get(model, ["d", "g", "s", "b"])
                found.append((model, here, dict(zip(ports, nets))))
                continue
            if model not in subckts:
                continue
            ports, body = subckts[model]
            if len(ports) != len(nets):
                raise NetlistError(f"{here}: {len(nets)} nodes for {len(ports)} ports of {model}")
            walk(body, here + ".", dict(zip(ports, nets)))

    walk(top, "", {})
    return found
