"""The fold_slice cells as device lists, shared by the schematic writer and the layout."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Port:
    """A cell port, its direction and use as LEF spells them."""
    name: str
    direction: str
    use: str


TOP_PORT_TABLE = [
    Port("VDD", "inout", "power"),
    Port("VSS", "inout", "ground"),
    Port("VIN", "input", "analog"),
    Port("REFLO", "input", "analog"),
    Port("REFHI", "input", "analog"),
    Port("REFBOT", "input", "analog"),
    Port("IBIAS", "input", "analog"),
    Port("OUTA_P", "output", "analog"),
    Port("OUTA_N", "output", "analog"),
    Port("OUTI_P", "output", "analog"),
    Port("OUTI_N", "output", "analog"),
    Port("OUTB_P", "output", "analog"),
    Port("OUTB_N", "output", "analog"),
]
TOP_PORTS = [port.name for port in TOP_PORT_TABLE]


@dataclass
class Device:
    """A kit device, its pins keyed by the names on the kit's xschem symbol."""
    name: str
    model: str
    pins: dict
    params: dict

    @property
    def kind(self):
        if "res_" in self.model:
            return "resistor"
        return "pmos" if "pfet" in self.model else "nmos"


@dataclass
class Instance:
    name: str
    cell: str
    nets: list  # in the order of the cell's ports


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            found += list(device.pins.values())
        for instance in self.instances:
            found += instance.nets
        return list(dict.fromkeys(found))


def tap_net(tap):
    return f"T{tap}" if tap >= 0 else f"TM{-tap}"


def _mos(name, mos, d, g, s, b):
    params = {"W": mos.w, "L": mos.l, "nf": mos.nf}
    return Device(name, mos.model, {"D": d, "G": g, "S": s, "B": b}, params)


def _string(cell, prefix, design, top, bottom, units, body="VSS"):
    """Series string of unit resistors from top to bottom; returns the devices."""
    nets = [top] + [f"{prefix}_{k}" for k in range(1, units)] + [bottom]
    for k in range(units):
        cell.devices.append(Device(
            f"{prefix}{k}", design.unit_model,
            {"P": nets[k], "M": nets[k + 1], "B": body}, {"L": design.unit_l}))


def ladder(design):
    taps = design.used_taps
    cell = Cell("ladder", ["REFHI", "REFLO", "REFBOT"] + [tap_net(t) for t in taps] + ["VSS"])

    # one unit per half segment, from REFBOT up to REFHI
    nodes = ["REFBOT"]
    for tap in range(-design.extension, design.segments):
        if tap == 0:
            nodes.append("REFLO")
        nodes.append(tap_net(tap))
    nodes.append("REFHI")
    unit = 0
    for lower, upper in zip(nodes, nodes[1:]):
        half = lower in ("REFBOT", "REFLO") or upper in ("REFLO", "REFHI")
        if half:
            chain = [upper, lower]
        else:
            chain = [upper, f"{lower}_H", lower]
        for top, bottom in zip(chain, chain[1:]):
            cell.devices.append(Device(
                f"RU{unit}", design.unit_model,
                {"P": top, "M": bottom, "B": "VSS"}, {"L": design.unit_l}))
            unit += 1
    return cell


def folder(design):
    """Four cross-coupled pairs, the bottom dummy pair, loads and the PMOS bleed."""
    cell = Cell("folder", ["VDD", "VSS", "VIN", "R1", "R2", "R3", "R4", "RD",
                           "OUTP", "OUTN", "NBIAS", "PBIAS"])

    # pair k: odd pairs steer VIN's side to OUTN, even ones (and the dummy, pair 0) to OUTP
    for k, ref in enumerate(["RD", "R1", "R2", "R3", "R4"]):
        vin_side, ref_side = ("OUTN", "OUTP") if k % 2 else ("OUTP", "OUTN")
        source = f"S{k}"
        cell.devices.append(_mos(f"MI{k}", design.pair, vin_side, "VIN", source, "VSS"))
        cell.devices.append(_mos(f"MR{k}", design.pair, ref_side, ref, source, "VSS"))
        cell.devices.append(_mos(f"MT{k}", design.tail, source, "NBIAS", "VSS", "VSS"))

    _string(cell, "RLP", design, "VDD", "OUTP", design.load_units)
    _string(cell, "RLN", design, "VDD", "OUTN", design.load_units)

    cell.devices.append(_mos("MBP", design.bleed, "OUTP", "PBIAS", "VDD", "VDD"))
    cell.devices.append(_mos("MBN", design.bleed, "OUTN", "PBIAS", "VDD", "VDD"))
    return cell


def interpolator(design):
    """Two chains through the I outputs, and two crossed chains that close the ring."""
    cell = Cell("interpolator", ["AP", "AN", "BP", "BN", "IP", "IN", "VSS"])
    units = design.interpolator_units
    _string(cell, "RAP", design, "AP", "IP", units)
    _string(cell, "RBP", design, "IP", "BP", units)
    _string(cell, "RAN", design, "AN", "IN", units)
    _string(cell, "RBN", design, "IN", "BN", units)
    _string(cell, "RCP", design, "BP", "CP", units)
    _string(cell, "RCQ", design, "CP", "AN", units)
    _string(cell, "RCN", design, "BN", "CN", units)
    _string(cell, "RCM", design, "CN", "AP", units)
    return cell


# NBIAS is an input here because fold_slice drives it from AMP one level up
BIAS_PORT_TABLE = [
    Port("VDD", "inout", "power"),
    Port("VSS", "inout", "ground"),
    Port("IBIAS", "input", "analog"),
    Port("REFLO", "input", "analog"),
    Port("REFBOT", "input", "analog"),
    Port("AMP", "output", "analog"),
    Port("NBIAS", "input", "analog"),
    Port("PBIAS", "output", "analog"),
]
BIAS_PORTS = [port.name for port in BIAS_PORT_TABLE]


def bias(design):
    """Tracking bias: the amplifier sets NBIAS so that MP holds REFLO on top of a unit string
    down to REFBOT.

    AMP and NBIAS are joined one level up; they stay apart here so that a bench can break the
    loop at the cell's pins. PBIAS for the bleed is a copy outside the loop, so that the
    bleed's gates add no pole inside it.
    """
    cell = Cell("bias", list(BIAS_PORTS))

    # amplifier, biased from IBIAS
    cell.devices.append(_mos("MNI", design.amp_ref, "IBIAS", "IBIAS", "VSS", "VSS"))
    cell.devices.append(_mos("MNT", design.amp_tail, "TAIL", "IBIAS", "VSS", "VSS"))
    cell.devices.append(_mos("MA1", design.amp_in, "AMP", "X", "TAIL", "VSS"))
    cell.devices.append(_mos("MA2", design.amp_in, "MIR", "REFLO", "TAIL", "VSS"))
    cell.devices.append(_mos("MPL1", design.amp_load, "MIR", "MIR", "VDD", "VDD"))
    cell.devices.append(_mos("MPL2", design.amp_load, "AMP", "MIR", "VDD", "VDD"))

    # loop: a tail finger into a PMOS diode, copied onto the string
    cell.devices.append(_mos("MNS", design.nsink, "PD", "NBIAS", "VSS", "VSS"))
    cell.devices.append(_mos("MPD", design.pref, "PD", "PD", "VDD", "VDD"))
    cell.devices.append(_mos("MP", design.pref, "X", "PD", "VDD", "VDD"))
    _string(cell, "RB", design, "X", "REFBOT", design.bias_units)

    # bleed bias
    cell.devices.append(_mos("MNSINK", design.nsink, "PBIAS", "NBIAS", "VSS", "VSS"))
    cell.devices.append(_mos("MPREF", design.pref, "PBIAS", "PBIAS", "VDD", "VDD"))
    return cell


def top(design):
    cell = Cell(design.cell, list(TOP_PORTS))
    lad = ladder(design)
    lad_nets = {p: p for p in lad.ports}
    cell.instances.append(Instance("XLAD", "ladder", [lad_nets[p] for p in lad.ports]))

    for name, taps, outp, outn in (("XFA", design.taps_a, "OUTA_P", "OUTA_N"),
                                   ("XFB", design.taps_b, "OUTB_P", "OUTB_N")):
        refs = [tap_net(t) for t in taps] + [tap_net(taps[0] + design.dummy_offset)]
        nets = ["VDD", "VSS", "VIN"] + refs + [outp, outn, "NBIAS", "PBIAS"]
        cell.instances.append(Instance(name, "folder", nets))

    cell.instances.append(Instance(
        "XINT", "interpolator",
        ["OUTA_P", "OUTA_N", "OUTB_P", "OUTB_N", "OUTI_P", "OUTI_N", "VSS"]))
    cell.instances.append(Instance(
        "XBIAS", "bias", ["VDD", "VSS", "IBIAS", "REFLO", "REFBOT", "NBIAS", "NBIAS", "PBIAS"]))
    return cell


def cells(design):
    """Every cell, leaves first."""
    return [ladder(design), folder(design), interpolator(design), bias(design), top(design)]
