"""Crossing offsets of the slice taken apart by device, with node impedances and bias figures."""

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field

from gerfold import benches, design, mismatch, records, tables
from gerfold.circuit import TOP_PORTS, tap_net

LIMITS = "signoff/fold_slice.limits.toml"
HANG_GUARD = 3600        # s, only against a hung ngspice
SWEEP = "dec 50 10k 10g"
AT = 30e6                # Hz, tap transfer
MOS_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
GROUPS = ("pair", "steered", "dummy", "tails", "bleed", "loads", "ladder", "interpolator", "bias")


class DecomposeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise DecomposeError(f"{where}: can't read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# NETLIST
@dataclass
class Element:
    path: tuple           # instance names from the top, the element's own name last
    letter: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: str = ""       # words after the nodes of a two-terminal element

    @property
    def deck_name(self):
        return f"{self.letter}_{'_'.join(self.path).lower()}"


@dataclass
class Device:
    name: str
    model: str
    polarity: str
    gate: str
    channel: frozenset
    length: float
    width: float = 0.0    # um, over every finger
    fingers: list = field(default_factory=list)


@dataclass
class String:
    name: str
    ends: tuple
    units: list           # elements, from ends[0] to ends[1]
    model: str
    length: float


@dataclass
class Prepared:
    ports: list
    elements: list
    devices: dict
    strings: dict
    dummies: int


def _logical_lines(text):
    """(line number, text) with continuations joined, across any comment lines between."""
    joined, last = [], None
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if last is None:
                raise DecomposeError(f"line {index}: a continuation with nothing to continue")
            joined[last] = (joined[last][0], joined[last][1] + " " + line[1:].strip())
            continue
        joined.append((index, line.strip()))
        if line.strip() and not line.startswith("*"):
            last = len(joined) - 1
    return joined


def parse(text, where):
    """{cell name: (ports, [(line number, words)])} of every subckt in a netlist."""
    cells, current = {}, None
    for line_number, line in _logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise DecomposeError(f"{where}:{line_number}: can't read {line!r}")
            if words[1].lower() in cells:
                raise DecomposeError(f"{where}:{line_number}: a second subckt {words[1]}")
            current = cells[words[1].lower()] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise DecomposeError(f"{where}:{line_number}: .ends outside a subckt")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and keyword[0] in "xcrliv":
            current[1].append((line_number, words))
        else:
            raise DecomposeError(f"{where}:{line_number}: can't read {line!r}")
    if current is not None:
        raise DecomposeError(f"{where}: a subckt is not closed")
    return cells


def _split_instance(words, where):
    names = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise DecomposeError(f"{where}: can't read the parameter {word!r}")
            params[key.lower()] = value
    if len(names) < 2:
        raise DecomposeError(f"{where}: can't read {' '.join(words)!r}")
    return names[:-1], names[-1], params


def flatten(cells, top, where):
    """Ports and elements of cell top, every net lower case and named by its hierarchy."""
    if top not in cells:
        raise DecomposeError(f"{where}: no subckt {top}")
    elements = []

    def expand(name, nets, path, depth):
        if depth > 20:
            raise DecomposeError(f"{where}: the hierarchy nests too deep at {'/'.join(path)}")
        ports, lines = cells[name]
        mapping = {port.lower(): net for port, net in zip(ports, nets)}
        prefix = "".join(f"{p.lower()}_" for p in path)

        def net(local):
            local = local.lower()
            return "0" if local == "0" else mapping.get(local, prefix + local)

        for line_number, words in lines:
            here = f"{where}:{line_number}"
            letter = words[0][0].lower()
            if letter == "x":
                nodes, model, params = _split_instance(words, here)
                if model.lower() in cells:
                    if params:
                        raise DecomposeError(f"{here}: parameters on an instance of "
                                             f"{model} are not supported")
                    if len(nodes) != len(cells[model.lower()][0]):
                        raise DecomposeError(f"{here}: {words[0]} has {len(nodes)} nodes, "
                                             f"{model} has {len(cells[model.lower()][0])} ports")
                    expand(model.lower(), [net(n) for n in nodes], path + (words[0],), depth + 1)
                    continue
                elements.append(Element(path + (words[0],), "x", [net(n) for n in nodes],
                                        model, params))
            else:
                if len(words) < 4:
                    raise DecomposeError(f"{here}: can't read {' '.join(words)!r}")
                elements.append(Element(path + (words[0],), letter, [net(n) for n in words[1:3]],
                                        value=" ".join(words[3:])))

    ports = [p.lower() for p in cells[top][0]]
    expand(top, ports, (), 0)
    names = [element.deck_name for element in elements]
    if len(set(names)) != len(names):
        twice = sorted({n for n in names if names.count(n) > 1})
        raise DecomposeError(f"{where}: the flattened names {', '.join(twice[:5])} repeat")
    return ports, elements


def _size(element, key, where):
    if key not in element.params:
        raise DecomposeError(f"{where}: {'/'.join(element.path)} has no {key}")
    return number(element.params[key], f"{where}: {'/'.join(element.path)} {key}")


def _single(element, where):
    for key in ("m", "mult"):
        if key in element.params and number(element.params[key], where) != 1:
            raise DecomposeError(f"{where}: {'/'.join(element.path)} has {key} other than 1")


def _is_dummy(element):
    return len(set(element.nodes)) == 1


def _schematic_name(path):
    leaf = path[-1][1:] if path[-1][:1] in "xX" and len(path[-1]) > 1 else path[-1]
    return "/".join(path[:-1] + (leaf,))


def schematic_devices(elements, where):
    """{name: Device} of the MOS devices, named by their schematic paths."""
    devices = {}
    for element in elements:
        match = MOS_MODEL.match(element.model) if element.letter == "x" else None
        if not match or _is_dummy(element):
            continue
        if len(element.nodes) != 4:
            raise DecomposeError(f"{where}: {'/'.join(element.path)} is a MOS device without four nodes")
        drain, gate, source, _ = element.nodes
        name = _schematic_name(element.path)
        devices[name] = Device(name, element.model, match.group(1), gate,
                               frozenset((drain, source)), _size(element, "l", where))
    return devices


def map_devices(elements, schematic, where):
    """Fingers of each schematic device, and the number of dummies left out."""
    keys = {}
    for device in schematic.values():
        keys.setdefault((device.polarity, device.gate, device.channel), []).append(device.name)
    devices = {name: Device(d.name, d.model, d.polarity, d.gate, d.channel, d.length)
               for name, d in schematic.items()}
    dummies = 0
    for element in elements:
        match = MOS_MODEL.match(element.model) if element.letter == "x" else None
        if not match:
            continue
        label = "/".join(element.path)
        if len(element.nodes) != 4:
            raise DecomposeError(f"{where}: {label} is a MOS device without four nodes")
        if _is_dummy(element):
            dummies += 1
            continue
        drain, gate, source, _ = element.nodes
        found = keys.get((match.group(1), gate, frozenset((drain, source))), [])
        if len(found) != 1:
            which = "no schematic device" if not found else f"{len(found)} schematic devices"
            raise DecomposeError(f"{where}: {label} ({element.model}, gate {gate}, {drain} and "
                                 f"{source}) maps to {which}")
        device = devices[found[0]]
        if element.model != device.model:
            raise DecomposeError(f"{where}: {label} is {element.model}, its schematic device "
                                 f"{device.name} is {device.model}")
        _single(element, where)
        length = _size(element, "l", where)
        if abs(length - device.length) > 1e-9:
            raise DecomposeError(f"{where}: {label} has l={length:g}, {device.name} l={device.length:g}")
        device.width += _size(element, "w", where)
        device.fingers.append(element)
    missing = sorted(name for name, device in devices.items() if not device.fingers)
    if missing:
        raise DecomposeError(f"{where}: no device maps to {', '.join(missing[:5])}")
    return devices, dummies


def find_strings(elements, ports, where):
    """{name: String} of the res_high_po chains, and the number of dummy units."""
    units, dummies = [], 0
    for element in elements:
        if element.letter == "x" and element.model in design.RESISTORS:
            if len(element.nodes) != 3:
                raise DecomposeError(f"{where}: {'/'.join(element.path)} is a resistor without three nodes")
            if _is_dummy(element):
                dummies += 1
            else:
                units.append(element)

    # nets where a chain must stop
    ends, held = {}, set(ports)
    for unit in units:
        for net in unit.nodes[:2]:
            ends.setdefault(net, []).append(unit)
    for element in elements:
        if element.letter != "c" and not (element.letter == "x" and element.model in design.RESISTORS):
            held.update(element.nodes)
    inner = {net for net, touching in ends.items() if len(touching) == 2 and net not in held}

    strings, seen = {}, set()
    for unit in units:
        if id(unit) in seen:
            continue
        sides = []
        for direction in (0, 1):
            current, net, walked = unit, unit.nodes[direction], []
            while net in inner:
                current = next(u for u in ends[net] if u is not current)
                if current is unit:
                    raise DecomposeError(f"{where}: resistors through {net} close on themselves")
                net = current.nodes[1] if current.nodes[0] == net else current.nodes[0]
                walked.append(current)
            sides.append((net, walked))
        (first, before), (last, after) = sides
        chain = before[::-1] + [unit] + after
        seen.update(id(u) for u in chain)
        if first == last:
            raise DecomposeError(f"{where}: a resistor chain starts and ends on {first}")
        models = {u.model for u in chain}
        lengths = {_size(u, "l", where) for u in chain}
        for u in chain:
            _single(u, where)
        if len(models) != 1 or len(lengths) != 1:
            raise DecomposeError(f"{where}: the chain from {first} to {last} mixes unit sizes")
        a, b = sorted((first, last))
        if (a, b) != (first, last):
            chain.reverse()
        name = f"R({a},{b})"
        if name in strings:
            raise DecomposeError(f"{where}: two resistor chains run between {a} and {b}")
        strings[name] = String(name, (a, b), chain, models.pop(), lengths.pop())
    return strings, dummies


def read(path, what="netlist"):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise DecomposeError(f"{path}: no such {what}") from None
    except OSError as error:
        raise DecomposeError(f"{path}: {error}") from None


def prepare(netlist, schematic, chosen, any_order=False):
    """Flattened cell of the netlist and its devices, whose gate and string sources and
    injections each deck adds.

    With any_order the cell's ports may come in another order; the decks still connect them
    by position, as the benches do.
    """
    cell = chosen.cell
    ports, elements = flatten(parse(read(netlist), netlist), cell, netlist)
    wanted = [p.lower() for p in TOP_PORTS]
    if (sorted(wanted) != sorted(ports)) if any_order else (wanted != ports):
        raise DecomposeError(f"{netlist}: the ports of {cell} are not {' '.join(TOP_PORTS)}")
    if os.path.abspath(schematic) == os.path.abspath(netlist):
        reference = elements
    else:
        _, reference = flatten(parse(read(schematic, "schematic"), schematic), cell, schematic)

    devices, mos_dummies = map_devices(elements, schematic_devices(reference, schematic), netlist)
    strings, unit_dummies = find_strings(elements, ports, netlist)
    expected, _ = find_strings(reference, ports, schematic)
    counts = {name: len(s.units) for name, s in strings.items()}
    wanted = {name: len(s.units) for name, s in expected.items()}
    if counts != wanted:
        differ = sorted(set(counts.items()) ^ set(wanted.items()))
        raise DecomposeError(f"{netlist}: the resistor strings differ from the schematic's: "
                             + ", ".join(f"{n} ({u} units)" for n, u in differ[:6]))
    prepared = Prepared(ports, elements, dict(sorted(devices.items())),
                        dict(sorted(strings.items())), mos_dummies + unit_dummies)
    return prepared


# DECK
def _injected(chosen, crossings):
    """Current sources for the impedance runs: (name, node into, node out of)."""
    sources = []
    for output, (p, n) in benches.OUTPUTS.items():
        sources += [(f"i_zp_{output}", p.lower(), "0"), (f"i_zn_{output}", "0", n.lower())]
    for tap in _taps(chosen, crossings):
        sources.append((f"i_t{tap}", tap_net(tap).lower(), "0"))
    return sources


def _taps(chosen, crossings):
    folds = sorted({_fold(name) for name in crossings or [c[0] for c in benches.crossings(chosen)]})
    return sorted({t for f in folds for t in (chosen.taps_a[f - 1], chosen.taps_b[f - 1])})


def _fold(name):
    return int(name[1:])


def _cell_text(prepared, cell, injected):
    nets = {net for element in prepared.elements for net in element.nodes} | set(prepared.ports)
    for _, into, out in injected:
        for net in (into, out):
            if net not in nets and net != "0":
                raise DecomposeError(f"the netlist has no net {net}")

    gates, heads = {}, {}
    for index, device in enumerate(prepared.devices.values()):
        for finger in device.fingers:
            gates[id(finger)] = f"dq_g{index}"
    for index, string in enumerate(prepared.strings.values()):
        heads[id(string.units[0])] = (string.ends[0], f"dq_s{index}")

    lines = [f".subckt {cell} {' '.join(prepared.ports)}"]
    for element in prepared.elements:
        nodes = list(element.nodes)
        if id(element) in gates:
            nodes[1] = gates[id(element)]
        if id(element) in heads:
            end, net = heads[id(element)]
            nodes[nodes.index(end)] = net
        if element.letter == "x":
            params = " ".join(f"{k}={v}" for k, v in element.params.items())
            lines.append(f"{element.deck_name} {' '.join(nodes)} {element.model} {params}".rstrip())
        else:
            lines.append(f"{element.deck_name} {' '.join(nodes)} {element.value}")

    lines.append("* series sources")
    for index, device in enumerate(prepared.devices.values()):
        lines.append(f"v_g{index} dq_g{index} {device.gate} 0")
    for index, string in enumerate(prepared.strings.values()):
        lines.append(f"v_s{index} {string.ends[0]} dq_s{index} 0")
    lines.append("* injections")
    for name, into, out in injected:
        lines.append(f"{name} {out} {into} dc 0 ac 0")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def model_lines(kit_root, corner):
    """The model section of a corner, as signoff writes it into its run decks."""
    held = tables.Corner(corner["name"], corner["process"], corner["temp"],
                         corner.get("res", "typical"), corner.get("cap", "typical"))
    try:
        return tables.model_lines(held, os.path.join(kit_root, "libs.tech", "combined"))
    except tables.TableError as error:
        raise DecomposeError(str(error)) from None


def _node(net, ports):
    return net if net in ports or net == "0" else f"xdut.{net}"


def _inner(element, kind):
    return f"@{kind}.xdut.{element.deck_name}.m{element.model.lower()}"


def ladder_taps(chosen, prepared):
    """Nets of the used taps that the netlist holds, for their errors."""
    nets = {net for element in prepared.elements for net in element.nodes}
    return [tap_net(tap).lower() for tap in chosen.used_taps if tap_net(tap).lower() in nets]


def control(chosen, prepared, crossings, role, impedances=True):
    """Control lines: the crossing search, then op, tf and ac at every crossing.

    Without impedances the node and tap impedance runs are left out.
    """
    start, stop = benches.sweep(chosen)
    ports = prepared.ports
    lines = [".control", "set num_threads=1", "set dpolydegree=4",
             f"dc VVIN {start:.6g} {stop:.6g} {benches.STEP:.6g}",
             "let dq_supply = vecmax(-i(vdd) - i(vrefhi)) * 1e6", "print dq_supply"]
    lines += benches._search(chosen, crossings)
    lines.append("")
    for name in crossings:
        lines += [f"let dq_{name}_x = x_{name}", f"print dq_{name}_x",
                  f"let dq_{name}_found = found_{name}", f"print dq_{name}_found"]

    devices = list(prepared.devices.values())
    strings = list(prepared.strings.values())
    outputs = {o: (p.lower(), n.lower()) for o, (p, n) in benches.OUTPUTS.items()}
    held_taps = ladder_taps(chosen, prepared)
    for name in crossings:
        p, n = outputs[name[0]]
        out = f"v({p},{n})"
        fold = _fold(name)
        lines += ["", f"* {name}", f"alter VVIN dc = $at_{name}", "op"]
        printed = [(f"dq_{name}_idd", "(-i(vdd) - i(vrefhi)) * 1e6")]
        for tap in chosen.used_taps:
            net = tap_net(tap).lower()
            if net not in held_taps:
                continue
            ideal = f"{chosen.tap_voltage(tap):.6g} + v(shift)"
            printed.append((f"dq_{name}_tap_{net}", f"(v({_node(net, ports)}) - ({ideal})) * 1000"))
        for index, string in enumerate(strings):
            a, b = (_node(net, ports) for net in string.ends)
            printed += [(f"dq_{name}_sv{index}", f"v({a}) - v({b})"),
                        (f"dq_{name}_si{index}", f"i(v.xdut.v_s{index}) * 1e6")]
        for index, device in enumerate(devices):
            kind = role(device.name)
            finger = _inner(device.fingers[0], "m")
            if kind == "tail":
                printed += [(f"dq_{name}_vds{index}", f"{finger}[vds]"),
                            (f"dq_{name}_vdsat{index}", f"{finger}[vdsat]"),
                            (f"dq_{name}_id{index}", f"{finger}[id] * 1e6")]
            elif kind == "pair":
                printed += [(f"dq_{name}_gm{index}", f"{finger}[gm]"),
                            (f"dq_{name}_idp{index}", f"{finger}[id]")]
        for vector, expression in printed:
            lines += [f"let {vector} = {expression}", f"print {vector}"]

        lines += [f"tf {out} vvin", f"let dq_{name}_slope = transfer_function", f"print dq_{name}_slope"]
        for index in range(len(devices)):
            lines += [f"tf {out} v.xdut.v_g{index}", f"let dq_{name}_g{index} = transfer_function",
                      f"print dq_{name}_g{index}"]
        for index in range(len(strings)):
            lines += [f"tf {out} v.xdut.v_s{index}", f"let dq_{name}_s{index} = transfer_function",
                      f"print dq_{name}_s{index}"]

        # impedances, VIN quiet
        lines.append("alter @vvin[acmag] = 0")
        runs = [(f"z_{output}", [f"i_zp_{output}", f"i_zn_{output}"], f"v({pin_p})-v({pin_n})")
                for output, (pin_p, pin_n) in outputs.items()]
        taps = [chosen.taps_a[fold - 1], chosen.taps_b[fold - 1]]
        runs += [(f"t{tap}", [f"i_t{tap}"], f"v({_node(tap_net(tap).lower(), ports)})") for tap in taps]
        for label, sources, voltage in runs if impedances else []:
            lines += [f"alter @i.xdut.{s}[acmag] = 1" for s in sources]
            lines += [f"ac {SWEEP}",
                      f"let zmag = mag({voltage})",
                      f"let dq_{name}_{label}_low = zmag[0]",
                      "let zdb = db(zmag)",
                      "let zcorner = zdb[0] - 3",
                      f"meas ac m_{name}_{label} when zdb=$&zcorner fall=1",
                      f"let dq_{name}_{label}_f = m_{name}_{label}",
                      f"print dq_{name}_{label}_low",
                      f"print dq_{name}_{label}_f"]
            lines += [f"alter @i.xdut.{s}[acmag] = 0" for s in sources]

        # transfer from VIN
        lines += ["alter @vvin[acmag] = 1", f"ac {SWEEP}"]
        for tap in taps:
            node = _node(tap_net(tap).lower(), ports)
            lines += [f"let hmag = mag(v({node}) / v(vin))",
                      f"let hdrive = mag(1 - v({node}) / v(vin))",
                      f"meas ac m_{name}_h{tap} find hmag at={AT:g}",
                      f"meas ac m_{name}_d{tap} find hdrive at={AT:g}",
                      f"let dq_{name}_h{tap} = m_{name}_h{tap}",
                      f"let dq_{name}_d{tap} = m_{name}_d{tap}",
                      f"print dq_{name}_h{tap}", f"print dq_{name}_d{tap}"]
        lines += [f"let gaindb = db(v({p}) - v({n}))",
                  "let gaincorner = gaindb[0] - 3",
                  f"meas ac m_{name}_bw when gaindb=$&gaincorner fall=1",
                  f"let dq_{name}_bw = m_{name}_bw",
                  f"print dq_{name}_bw"]
    lines += [".endc"]
    return lines


def deck(chosen, prepared, kit_root, corner, slice_pos, crossings, role, impedances=True):
    lines = [f"{chosen.cell} decomposition at {corner['name']}, slice_pos {slice_pos}"]
    lines += model_lines(kit_root, corner)
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".param slice_pos={slice_pos}"]
    # No node sets here, though the benches have them: ngspice 45 crashes in tf after a .nodeset.
    lines += [_cell_text(prepared, chosen.cell, _injected(chosen, crossings))]
    lines += benches._circuit(chosen, ac=True)
    lines += [""] + control(chosen, prepared, crossings, role, impedances) + [".end"]
    return "\n".join(lines) + "\n"


# KIT CONSTANTS
def vth_sigma(kit_root, model, width, length):
    """V, one sigma of the threshold of a device of this total width and length (um)."""
    try:
        return mismatch.vt_sigma(model, width, length, kit_root)
    except mismatch.MismatchError as error:
        raise DecomposeError(str(error)) from None


def unit_sigma(kit_root, model, length):
    """Relative one sigma of a res_high_po unit at nominal."""
    try:
        return mismatch.unit_sigma(model, length, root=kit_root)
    except mismatch.MismatchError as error:
        raise DecomposeError(str(error)) from None


# GROUPS
def slice_group(name, fold):
    """Group of a device or string of fold_slice at a crossing of this fold, or None."""
    match = re.fullmatch(r"XF[AB]/M([IR])(\d+)", name)
    if match:
        if int(match.group(2)) == 0:
            return "dummy"
        return "pair" if int(match.group(2)) == fold else "steered"
    if re.fullmatch(r"XF[AB]/MT\d+", name):
        return "tails"
    if re.fullmatch(r"XF[AB]/MB[PN]", name):
        return "bleed"
    if name.startswith("XBIAS/"):
        return "bias"
    match = re.fullmatch(r"R\((\w+),(\w+)\)", name)
    if match:
        ends = set(match.groups())
        if any(end.startswith("xbias_") for end in ends):
            return "bias"
        outputs = {pin.lower() for pins in benches.OUTPUTS.values() for pin in pins}
        ladder = re.compile(r"t\d+|tm\d+|refhi|reflo|refbot")
        if "vdd" in ends and len(ends & outputs) == 1:
            return "loads"
        if ends <= outputs:
            return "interpolator"
        if all(ladder.fullmatch(end) for end in ends):
            return "ladder"
    return None


def slice_role(name):
    """tail or pair for the devices whose bias is reported."""
    if re.fullmatch(r"XF[AB]/MT\d+", name):
        return "tail"
    if re.fullmatch(r"XF[AB]/M[IR]\d+", name):
        return "pair"
    return None


# RESULTS
LINE = re.compile(r"^(dq_\w+) = (\S+)$")


def values(text):
    """{vector: value} of the dq_ lines that ngspice printed."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("dq_"):
            continue
        match = LINE.match(line.strip())
        value = None
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise DecomposeError(f"can't read the ngspice line {line.strip()!r}")
        found[match.group(1)] = value
    return found


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"singular matrix|no such vector|^Too (few|many) parameters for subcircuit",
                   re.I)
SEARCH_MISS = re.compile(r"^\s*(error: measure\s+x_\w+|\.?meas(ure)?\s+\w+\s+x_\w+.*failed!)", re.I)


def errors(text):
    """Lines of ngspice's output that void a run. A missed crossing search is not one of them."""
    lines = [line for line in text.splitlines() if ERROR.search(line) and not SEARCH_MISS.match(line)]
    return [line.strip()[:200] for line in lines]


def _need(found, vector, what, where):
    if vector not in found:
        raise DecomposeError(f"{where}: no value for {what} ({vector})")
    return found[vector]


def terms(found, chosen, prepared, kit_root, crossings, group, role, where, impedances=True):
    """{crossing: {term: value}} from the printed vectors."""
    supply = _need(found, "dq_supply", "the supply peak over the sweep", where)
    ideal = {name: value for name, _, value in benches.crossings(chosen)}
    result = {}
    for name in crossings:
        fold = _fold(name)

        def get(vector, what):
            return _need(found, f"dq_{name}_{vector}", f"{what} at {name}", where)

        row = {}
        x = get("x", "the crossing")
        row["x_v"] = x
        row["found"] = get("found", "the search result")
        row["zc_mv"] = (x - ideal[name]) * 1000
        slope = get("slope", "the slope")
        if slope == 0:
            raise DecomposeError(f"{where}: zero slope at {name}")
        row["slope"] = slope
        row["idd_ua"] = get("idd", "the supply current")
        row["supply_peak_ua"] = supply
        for net in ladder_taps(chosen, prepared):
            row[f"tap_error_mv:{net}"] = get(f"tap_{net}", f"the error of tap {net}")

        # A +1 sigma threshold is a gate source of -sigma (in either polarity the kit's delvto
        # of +sigma), so the crossing moves by sigma x tf / slope. A string's +1 sigma is a
        # series source of I x dR, its own voltage times sigma, which moves it by -tf x that / slope.
        shifts, strings = {}, {}
        for index, device in enumerate(prepared.devices.values()):
            sigma = vth_sigma(kit_root, device.model, device.width, device.length)
            shifts[device.name] = sigma * get(f"g{index}", f"tf of {device.name}") / slope * 1000
        for index, string in enumerate(prepared.strings.values()):
            sigma = unit_sigma(kit_root, string.model, string.length) / math.sqrt(len(string.units))
            volts = get(f"sv{index}", f"voltage of {string.name}")
            shifts[string.name] = -get(f"s{index}", f"tf of {string.name}") * volts * sigma / slope * 1000
            strings[f"v:{string.name}"] = volts
            strings[f"i_ua:{string.name}"] = get(f"si{index}", f"current of {string.name}")
        for item, shift in shifts.items():
            row[f"shift:{item}"] = shift

        groups = {g: [] for g in GROUPS}
        for item, shift in shifts.items():
            groups.setdefault(group(item, fold) or "other", []).append(shift)
        for key, members in groups.items():
            row[key] = math.sqrt(sum(s * s for s in members))
        row["sigma"] = math.sqrt(sum(s * s for s in shifts.values()))

        for output in benches.OUTPUTS if impedances else []:
            half = get(f"z_{output}_low", f"impedance of output {output}") / 2
            corner = get(f"z_{output}_f", f"3 dB point of output {output}")
            row[f"r_{output}_kohm"] = half / 1000
            row[f"f_{output}_mhz"] = corner / 1e6
            row[f"c_{output}_ff"] = 1e15 / (2 * math.pi * half * corner)
        for tap in (chosen.taps_a[fold - 1], chosen.taps_b[fold - 1]):
            if impedances:
                resistance = get(f"t{tap}_low", f"impedance of tap {tap}")
                corner = get(f"t{tap}_f", f"3 dB point of tap {tap}")
                row[f"r_tap{tap}_kohm"] = resistance / 1000
                row[f"f_tap{tap}_mhz"] = corner / 1e6
                row[f"c_tap{tap}_ff"] = 1e15 / (2 * math.pi * resistance * corner)
            row[f"h_tap{tap}_30"] = get(f"h{tap}", f"transfer to tap {tap}")
            row[f"drive_tap{tap}_30"] = get(f"d{tap}", f"drive left at tap {tap}")
        row["bw_mhz"] = get("bw", "the bandwidth") / 1e6

        for index, device in enumerate(prepared.devices.values()):
            kind = role(device.name)
            if kind == "tail":
                row[f"vds_{device.name}_v"] = get(f"vds{index}", f"vds of {device.name}")
                row[f"vdsat_{device.name}_v"] = get(f"vdsat{index}", f"vdsat of {device.name}")
                current = get(f"id{index}", f"id of {device.name}")
                row[f"id_{device.name}_ua"] = current * len(device.fingers)
            elif kind == "pair":
                current = get(f"idp{index}", f"id of {device.name}")
                if current <= 0:
                    raise DecomposeError(f"{where}: {device.name} carries no current at {name}")
                row[f"gm_id_{device.name}"] = get(f"gm{index}", f"gm of {device.name}") / current
        row.update(strings)
        result[name] = row
    return result


# RUNS
def load_corners(names, path=LIMITS):
    """The corners of the limits file, by name (every one when names is None), as tables."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise DecomposeError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise DecomposeError(f"{path}: {error}") from None
    known = {entry["name"]: entry for entry in table.get("corner", [])}
    if not known:
        raise DecomposeError(f"{path}: no corners")
    names = list(known) if names is None else names
    unknown = [name for name in names if name not in known]
    if unknown:
        raise DecomposeError(f"no corner {', '.join(unknown)} in {path} "
                             f"(it has {', '.join(known)})")
    for name in names:
        for key in ("process", "vdd", "temp"):
            if key not in known[name]:
                raise DecomposeError(f"{path}: corner {name} has no {key}")
    return [known[name] for name in names]


def check_windows(chosen, crossings, start, stop):
    ideal = {name: value for name, _, value in benches.crossings(chosen)}
    for name in crossings:
        if name not in ideal:
            raise DecomposeError(f"no crossing {name}")
        low, high = ideal[name] - benches.WINDOW, ideal[name] + benches.WINDOW
        if low < start - 1e-9 or high > stop + 1e-9:
            raise DecomposeError(f"the search window of {name} ({low:.4f} to {high:.4f} V) is "
                                 f"not inside the sweep ({start:.4f} to {stop:.4f} V)")


def simulate(text, label):
    """ngspice's output of one deck, run in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix="gerfold-decompose-") as folder:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        # The kit's models need the HSPICE compatibility mode, which signoff sets the same way.
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=HANG_GUARD)
        except FileNotFoundError:
            raise DecomposeError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DecomposeError(f"{label}: ngspice did not finish in {HANG_GUARD} s") from None
    found = errors(done.stdout + "\n" + done.stderr)
    if found:
        raise DecomposeError(f"{label}: ngspice failed: " + "; ".join(found[:3]))
    if done.returncode != 0:
        raise DecomposeError(f"{label}: ngspice exited with {done.returncode}: "
                             + (done.stderr.strip().splitlines() or ["no message"])[-1])
    return done.stdout


def kit_path(chosen):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DecomposeError("PDK_ROOT is not set")
    path = os.path.join(root, chosen.kit)
    if not os.path.isdir(path):
        raise DecomposeError(f"{chosen.kit} is not under $PDK_ROOT")
    return path


def run(chosen, netlist, schematic, corners, positions, jobs, crossings=None,
        group=slice_group, role=slice_role, limits=LIMITS, report=None, prepared=None,
        impedances=True):
    """[(corner, slice_pos, {crossing: {term: value}})] and the prepared netlist.

    A netlist already prepared may be given in place of the paths.
    """
    crossings = crossings or [name for name, _, _ in benches.crossings(chosen)]
    start, stop = benches.sweep(chosen)
    check_windows(chosen, crossings, start, stop)
    kit_root = kit_path(chosen)
    chosen_corners = load_corners(corners, limits)
    if prepared is None:
        prepared = prepare(netlist, schematic, chosen)

    # constants first, so that a missing one fails before any run
    for device in prepared.devices.values():
        vth_sigma(kit_root, device.model, device.width, device.length)
    for string in prepared.strings.values():
        unit_sigma(kit_root, string.model, string.length)

    def one(corner, position):
        label = f"{corner['name']} sp{position}"
        text = deck(chosen, prepared, kit_root, corner, position, crossings, role, impedances)
        output = simulate(text, label)
        found = values(output)
        result = terms(found, chosen, prepared, kit_root, crossings, group, role, label, impedances)
        if report:
            missed = [name for name in crossings if not result[name]["found"]]
            report(f"{label} done" + (f", no crossing found for {', '.join(missed)} (taken at the "
                                      "ideal input)" if missed else ""))
        return corner["name"], position, result

    pairs = [(corner, position) for corner in chosen_corners for position in positions]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one, corner, position) for corner, position in pairs]
        results, failures = [], []
        for future in futures:
            try:
                results.append(future.result())
            except DecomposeError as error:
                failures.append(str(error))
    if failures:
        raise DecomposeError("\n".join(failures))
    return results, prepared


def lines(results):
    for corner, position, crossings in results:
        for name, row in crossings.items():
            for term, value in row.items():
                yield f"{corner} sp{position} {name} {term} {value:.6g}"


def summary(chosen, netlist, schematic, corners, kit_root, prepared, results):
    return {
        "design": chosen.path,
        "netlist": netlist,
        "netlist_sha256": records.sha256(netlist),
        "schematic": schematic,
        "corners": corners,
        "kit": kit_root,
        "slice_pos": sorted({position for _, position, _ in results}),
        "dummies": prepared.dummies,
        "devices": {name: {"model": d.model, "w_um": d.width, "l_um": d.length,
                           "fingers": len(d.fingers),
                           "sigma_mv": vth_sigma(kit_root, d.model, d.width, d.length) * 1000}
                    for name, d in prepared.devices.items()},
        "strings": {name: {"model": s.model, "units": len(s.units), "l_um": s.length,
                           "sigma_rel": unit_sigma(kit_root, s.model, s.length) / math.sqrt(len(s.units))}
                    for name, s in prepared.strings.items()},
        "runs": [{"corner": corner, "slice_pos": position, "crossings": crossings}
                 for corner, position, crossings in results],
    }


def netlist_path(choice, chosen, build="build"):
    if choice == "schematic":
        return os.path.join(build, "netlist", f"{chosen.cell}.spice")
    if choice == "extracted":
        return os.path.join(build, "extracted", f"{chosen.cell}_oriented.spice")
    return choice


def command(args):
    chosen = design.load(args.design)
    schematic = netlist_path("schematic", chosen)
    netlist = netlist_path(args.netlist, chosen)
    for path, what in ((netlist, "netlist"), (schematic, "schematic")):
        if not os.path.isfile(path):
            raise DecomposeError(f"{path}: no such {what}")
    jobs = args.jobs or len(os.sched_getaffinity(0))

    def report(message):
        print(f"decompose: {message}", file=sys.stderr, flush=True)

    results, prepared = run(chosen, netlist, schematic, args.corners, args.slice_pos, jobs,
                            report=report)
    if prepared.dummies:
        report(f"{prepared.dummies} dummy devices (every pin on one net) left out of the mapping")
    order = {name: index for index, name in enumerate(args.corners)}
    results.sort(key=lambda item: (order[item[0]], item[1]))
    for line in lines(results):
        print(line)
    if args.out:
        data = summary(chosen, netlist, schematic, args.corners, kit_path(chosen), prepared, results)
        folder = os.path.dirname(os.path.abspath(args.out))
        os.makedirs(folder, exist_ok=True)
        with open(args.out, "w") as handle:
            json.dump(data, handle, indent=1)
            handle.write("\n")
        report(f"wrote {args.out}")
    return 0
