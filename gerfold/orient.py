"""Drain and source order of the MOS devices in an extracted netlist."""

import re

PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class OrientError(Exception):
    pass


def _lines(text):
    """Logical lines, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def _is_mos(model):
    return "fet" in model


def _split(words):
    """Nodes, model and parameters of an X line."""
    names = [w for w in words[1:] if "=" not in w]
    parameters = [w for w in words[1:] if "=" in w]
    if len(names) < 2:
        raise OrientError(f"can't read the device line: {' '.join(words)}")
    return names[:-1], names[-1], parameters


def schematic_drains(text, top):
    """{(model, gate, frozenset of drain and source): drain} over the flattened schematic."""
    cells = {}
    current = None
    for line in _lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current["lines"].append(words)
    if top not in cells:
        raise OrientError(f"the schematic has no subckt {top}")

    drains = {}

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise OrientError(f"the schematic nests too deep at {prefix}")
        cell = cells[name]
        mapping = dict(zip(cell["ports"], nets))

        def net(local):
            return mapping.get(local, f"{prefix}{local}").lower()

        for words in cell["lines"]:
            nodes, model, _ = _split(words)
            if model in cells:
                expand(model, [net(n) for n in nodes], f"{prefix}{words[0]}_", depth + 1)
            elif _is_mos(model):
                if len(nodes) != 4:
                    raise OrientError(f"a MOS line needs four nodes: {' '.join(words)}")
                drain, gate, source, _ = (net(n) for n in nodes)
                key = (model, gate, frozenset((drain, source)))
                if drains.get(key, drain) != drain:
                    raise OrientError(f"two schematic devices on {sorted(key[2])} with gate {gate} "
                                      "disagree on the drain")
                drains[key] = drain

    expand(top, cells[top]["ports"], "", 0)
    return drains


def orient(extracted, schematic, top):
    """Extracted netlist text with every MOS drain on the side that the schematic calls drain.

    Magic lists the two diffusions of a finger in the order it meets them, so fingers that share a
    diffusion come out half reversed. The devices are symmetric, so the netlist is the same circuit
    either way, but ngspice's dc sweeps converge far more slowly with reversed fingers.
    """
    drains = schematic_drains(schematic, top)
    lines, swapped = [], 0
    for line in _lines(extracted):
        words = line.split()
        if not words or words[0][0] not in "xX":
            lines.append(line)
            continue
        nodes, model, parameters = _split(words)
        if not _is_mos(model):
            lines.append(line)
            continue
        if len(nodes) != 4:
            raise OrientError(f"a MOS line needs four nodes: {line}")
        drain, gate, source, body = nodes
        if drain == source:
            lines.append(line)
            continue
        key = (model, gate.lower(), frozenset((drain.lower(), source.lower())))
        if key not in drains:
            raise OrientError(f"no schematic device matches {words[0]} ({model}, gate {gate}, "
                              f"{drain} and {source})")
        if drains[key] == source.lower():
            swapped += 1
            renamed = []
            for parameter in parameters:
                match = PARAMETER.match(parameter)
                if not match:
                    raise OrientError(f"can't read the parameter {parameter} in {line}")
                renamed.append(f"{SWAPPED.get(match.group(1), match.group(1))}={match.group(2)}")
            line = " ".join([words[0], source, gate, drain, body, model] + renamed)
        lines.append(line)
    return "\n".join(lines) + "\n", swapped
