"""xschem schematics and symbols of the fold_slice cells, and their netlists."""

import os
import shutil
import subprocess
import tempfile

from gerfold import benches
from gerfold.circuit import TOP_PORTS

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
NETLIST_SETTINGS = "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1"
VIEW_SETTINGS = "set undo_type memory; set lvs_netlist 0; set top_is_subckt 0"
TIMEOUT = 120            # s, one xschem run

# kit symbol pins (pin, offset from the origin, end of the wire stub)
KIT_PINS = {
    "nmos": [("D", (20, -30), (20, -60)), ("G", (-20, 0), (-60, 0)),
             ("S", (20, 30), (20, 60)), ("B", (20, 0), (60, 0))],
    "pmos": [("D", (20, 30), (20, 60)), ("G", (-20, 0), (-60, 0)),
             ("S", (20, -30), (20, -60)), ("B", (20, 0), (60, 0))],
    "resistor": [("M", (0, 30), (0, 60)), ("P", (0, -30), (0, -60)),
                 ("B", (-20, 0), (-60, 0))],
    "source": [("p", (0, -30), (0, -60)), ("m", (0, 30), (0, 60))],
}

# ports drawn on the right of a symbol
OUTPUTS = {
    "folder": {"OUTP", "OUTN"},
    "interpolator": {"IP", "IN"},
    "bias": {"AMP", "PBIAS"},
}
SUPPLIES = {"VDD", "VSS"}

COLUMNS = 8
PITCH_X = 320
PITCH_Y = 200
PORT_X = -400


class EmitError(Exception):
    pass


def _number(value):
    return f"{value:g}"


def _quote(text):
    """Attribute value in a property string; quotes and backslashes are escaped twice."""
    text = text.replace("\\", "\\\\\\\\").replace('"', '\\\\"')
    return text.replace("{", "\\{").replace("}", "\\}")


def _right(cell_name, port):
    if cell_name == "ladder":
        return port.startswith("T")
    if cell_name in OUTPUTS:
        return port in OUTPUTS[cell_name]
    return port.startswith("OUT")


class Sheet:
    """Text of one schematic; every pin is joined to its net by a stub and a label."""

    def __init__(self):
        self.lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def place(self, symbol, x, y, properties):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}")

    def label(self, net, x, y, right=True):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.labels} lab={net}}}")

    def stub(self, net, x, y, pin, end):
        x1, y1 = x + pin[0], y + pin[1]
        x2, y2 = x + end[0], y + end[1]
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        self.label(net, x2, y2, right=end[0] >= pin[0])

    def ports(self, cell_name, ports):
        for k, port in enumerate(ports):
            if port in SUPPLIES:
                symbol = "devices/iopin.sym"
            elif _right(cell_name, port):
                symbol = "devices/opin.sym"
            else:
                symbol = "devices/ipin.sym"
            self.place(symbol, PORT_X, 30 * k, f"name=p{k + 1} lab={port}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def _kit_symbol(model):
    return "sky130_fd_pr/" + model.removeprefix("sky130_fd_pr__")


def _device(sheet, device, x, y):
    model = device.model.removeprefix("sky130_fd_pr__")
    if device.kind == "resistor":
        properties = (f"name={device.name} L={_number(device.params['L'])} "
                      f"model={model} spiceprefix=X mult=1")
    else:
        p = device.params
        properties = (f"name={device.name} W={_number(p['W'])} L={_number(p['L'])} "
                      f"nf={p['nf']} mult=1 model={model} spiceprefix=X")
    sheet.place(_kit_symbol(device.model) + ".sym", x, y, properties)
    for pin, offset, end in KIT_PINS[device.kind]:
        sheet.stub(device.pins[pin], x, y, offset, end)


def _grid(k):
    return (k % COLUMNS) * PITCH_X, (k // COLUMNS) * PITCH_Y


class Symbol:
    """Box with the inputs on the left and the outputs on the right, pins in port order."""

    HALF_WIDTH = 80
    PIN = 20
    STEP = 20

    def __init__(self, cell_name, ports):
        self.name = cell_name
        self.ports = ports
        left = [p for p in ports if not _right(cell_name, p)]
        right = [p for p in ports if _right(cell_name, p)]
        rows = max(len(left), len(right))
        self.half_height = (rows + 1) * self.STEP // 2
        top = -(rows - 1) * self.STEP // 2
        edge = self.HALF_WIDTH + self.PIN
        self.pins = {}
        for side, names in ((-1, left), (1, right)):
            for k, port in enumerate(names):
                self.pins[port] = (side * edge, top + k * self.STEP)

    def text(self):
        w, h = self.HALF_WIDTH, self.half_height
        lines = [VERSION, "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 f"L 4 {-w} {-h} {w} {-h} {{}}", f"L 4 {w} {-h} {w} {h} {{}}",
                 f"L 4 {w} {h} {-w} {h} {{}}", f"L 4 {-w} {h} {-w} {-h} {{}}"]
        for port in self.ports:
            x, y = self.pins[port]
            side = 1 if x > 0 else -1
            direction = "inout" if port in SUPPLIES else ("out" if side > 0 else "in")
            lines.append(f"L 4 {side * w} {y} {x} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                         f"{{name={port} dir={direction}}}")
            lines.append(f"T {{{port}}} {side * (w - 5)} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}")
        lines.append(f"T {{@symname}} {-w} {-h - 25} 0 0 0.3 0.3 {{}}")
        lines.append(f"T {{@name}} {w} {-h - 25} 0 1 0.2 0.2 {{}}")
        return "\n".join(lines) + "\n"


def _instance(sheet, symbol, name, nets, x, y):
    sheet.place(f"{symbol.name}.sym", x, y, f"name={name}")
    for port, net in zip(symbol.ports, nets):
        px, py = symbol.pins[port]
        sheet.label(net, x + px, y + py, right=px > 0)


def schematic(cell, symbols):
    sheet = Sheet()
    sheet.ports(cell.name, cell.ports)

    # DEVICES
    for k, device in enumerate(cell.devices):
        _device(sheet, device, *_grid(k))

    # SUBCIRCUITS
    x = 0
    for instance in cell.instances:
        symbol = symbols[instance.cell]
        x += symbol.HALF_WIDTH + 200
        _instance(sheet, symbol, instance.name, instance.nets, x, 0)
        x += symbol.HALF_WIDTH + 200
    return sheet.text()


def _source(sheet, kind, name, value, plus, minus, x, y):
    sheet.place(f"devices/{kind}.sym", x, y, f"name={name} value=\"{value}\"")
    for pin, offset, end in KIT_PINS["source"]:
        sheet.stub(plus if pin == "p" else minus, x, y, offset, end)


def testbench(chosen, symbol, bench):
    """Source and load view of a bench deck, at slice_pos 0."""
    sheet = Sheet()
    _instance(sheet, symbol, "XDUT", TOP_PORTS, 0, 0)

    # SUPPLIES AND REFERENCES
    ac = " ac 1" if bench == "bandwidth" else ""
    sources = [
        ("vsource", "VDD", _number(chosen.vdd), "VDD", "0"),
        ("vsource", "VSS", "0", "VSS", "0"),
        ("vsource", "VREFHI", f"{chosen.reflo + chosen.width:.6g}", "REFHI", "0"),
        ("vsource", "VREFLO", f"{chosen.reflo:.6g}", "REFLO", "0"),
        ("vsource", "VREFBOT", f"{chosen.refbot:.6g}", "REFBOT", "0"),
        ("vsource", "VVIN", f"dc {chosen.reflo:.6g}{ac}", "VIN", "0"),
        ("isource", "IBIAS", f"{chosen.ibias:.6g}", "VDD", "IBIAS"),
    ]
    for k, (kind, name, value, plus, minus) in enumerate(sources):
        _source(sheet, kind, name, value, plus, minus, -800 + 160 * k, 400)

    # OUTPUT LOADS
    loads = [pin for pair in benches.OUTPUTS.values() for pin in pair]
    for k, pin in enumerate(loads):
        _source(sheet, "capa", f"CL{pin}", benches.LOAD, pin, "VSS", 400 + 160 * k, 400)

    # MODELS AND ANALYSIS
    deck = getattr(benches, bench)(chosen)
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    sheet.place("sky130_fd_pr/corner.sym", -800, -400, "name=CORNER only_toplevel=true corner=tt")
    sheet.place("devices/code_shown.sym", 1600, -400,
                f'name=ANALYSIS only_toplevel=true value="{_quote(control)}"')
    return sheet.text()


def symbols(cells):
    return {cell.name: Symbol(cell.name, cell.ports) for cell in cells}


def write(chosen, cells, folder):
    """Writes every .sym and .sch into folder; returns the paths."""
    os.makedirs(folder, exist_ok=True)
    shapes = symbols(cells)
    texts = {}
    for cell in cells:
        texts[f"{cell.name}.sym"] = shapes[cell.name].text()
        texts[f"{cell.name}.sch"] = schematic(cell, shapes)
    for bench in ("crossing", "bandwidth"):
        texts[f"tb_{bench}.sch"] = testbench(chosen, shapes[chosen.cell], bench)
    paths = []
    for name, text in texts.items():
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        paths.append(path)
    return paths


# NETLISTING
def rcfile(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EmitError("PDK_ROOT is not set, so the kit's xschemrc can't be found")
    path = os.path.join(root, kit, "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(path):
        raise EmitError(f"{path}: no such xschemrc")
    return path


def netlist(kit, schematic_path, folder, name, settings=NETLIST_SETTINGS):
    """Runs xschem in batch mode on one schematic; returns the netlist text."""
    program = shutil.which("xschem")
    if program is None:
        raise EmitError("xschem is not on PATH")
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, name)

    # xschem stops when it can't create $HOME/.xschem, so every run gets a fresh home.
    # The kit's rc opens a TCP port for a waveform viewer unless the port is cleared.
    # Own symbols are looked up from the working folder, not the schematic's.
    with tempfile.TemporaryDirectory() as home:
        os.mkdir(os.path.join(home, ".xschem"))
        command = [program, "--rcfile", rcfile(kit), "-n", "-s", "-q", "-x", "-r",
                   "-o", folder, "-N", name,
                   "--tcl", settings + "; set bespice_listen_port {}", schematic_path]
        try:
            result = subprocess.run(command, env=dict(os.environ, HOME=home),
                                    cwd=os.path.dirname(schematic_path),
                                    stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise EmitError(f"xschem took over {TIMEOUT} s on {schematic_path}") from None

    log = (result.stdout + result.stderr).strip()
    problems = [line for line in log.splitlines()
                if "not found" in line.lower() or "error" in line.lower()
                or "unable" in line.lower()]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems or log.splitlines()[-5:])
        raise EmitError(f"xschem failed on {schematic_path} (exit {result.returncode})\n{detail}")
    if not os.path.isfile(output):
        raise EmitError(f"xschem wrote no netlist for {schematic_path}")
    with open(output) as handle:
        text = handle.read()
    if "IS MISSING" in text:
        raise EmitError(f"{output}: a symbol is missing")
    return text


# CHECK AGAINST THE CELLS
def subckts(text):
    """name -> (ports, {element: tokens}) of every .subckt in a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {}
            found[tokens[1]] = (tokens[2:], current)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[tokens[0]] = tokens[1:]
    return found


def _expected(cell):
    found = {}
    for device in cell.devices:
        nets = [device.pins[pin] for pin, _, _ in KIT_PINS[device.kind]]
        values = {key.lower(): float(value) for key, value in device.params.items()}
        found["X" + device.name] = (nets + [device.model], dict(values, m=1.0))
    for instance in cell.instances:
        found[instance.name] = (instance.nets + [instance.cell], {})
    return found


def _element(tokens):
    words = [t for t in tokens if "=" not in t]
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
    return words, params


def check(text, cells):
    """Differences between an xschem netlist and the cells, as lines; empty when they agree."""
    found = subckts(text)
    problems = []
    for cell in cells:
        if cell.name not in found:
            problems.append(f".subckt {cell.name} is missing")
            continue
        ports, elements = found[cell.name]
        if ports != cell.ports:
            problems.append(f"{cell.name}: ports {' '.join(ports)}, expected {' '.join(cell.ports)}")
        expected = _expected(cell)
        for name in sorted(set(expected) ^ set(elements)):
            where = "missing" if name in expected else "not in the cell"
            problems.append(f"{cell.name}: {name} is {where}")
        for name in sorted(set(expected) & set(elements)):
            words, params = _element(elements[name])
            nets, values = expected[name]
            if words != nets:
                problems.append(f"{cell.name}: {name} is {' '.join(words)}, expected {' '.join(nets)}")
            for key, value in values.items():
                try:
                    same = abs(float(params.get(key, "nan")) - value) <= 1e-9 * max(1, abs(value))
                except ValueError:
                    same = False
                if not same:
                    problems.append(f"{cell.name}: {name} has {key}={params.get(key)}, expected {value:g}")
    return problems
