"""Plain SPICE text of the cells, in the form xschem writes for the kit's symbols."""

PIN_ORDER = {"nmos": ["D", "G", "S", "B"], "pmos": ["D", "G", "S", "B"],
             "resistor": ["P", "M", "B"]}


def _number(value):
    return f"{value:g}"


def device_line(device):
    pins = " ".join(device.pins[p] for p in PIN_ORDER[device.kind])
    if device.kind == "resistor":
        return f"X{device.name} {pins} {device.model} L={_number(device.params['L'])} mult=1 m=1"
    p = device.params
    return (f"X{device.name} {pins} {device.model} L={_number(p['L'])} W={_number(p['W'])} "
            f"nf={p['nf']} m=1")


def subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_line(d) for d in cell.devices]
    lines += [f"{i.name} {' '.join(i.nets)} {i.cell}" for i in cell.instances]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def netlist(cells):
    return "\n\n".join(subckt(c) for c in cells) + "\n"
