import bisect
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np

KIT = "sky130A"
WIDTH = 5.0                   # um, one finger
DIFFUSION = 0.29              # um, drain and source diffusion length (ad = 0.29 W, pd = 2 (W + 0.29))
TIMEOUT = 3600                # s, hang guard for one ngspice run

QUANTITIES = ("id_w", "gm_id", "gds_id", "gmbs_id", "vth", "vdsat",
              "cgg_w", "cgs_w", "cgd_w", "cdd_w", "cjd_w", "cj_gate_w", "cj_area", "cj_side",
              "gm_w", "gds_w", "gmbs_w")
# Two more fingers at the first length split the drain junction into its gate edge, area and
# outer sidewall: one with no diffusion given (the schematic's devices), one with twice the area.
JUNCTIONS = ((0.0, 0.0), (2 * DIFFUSION * WIDTH, 2 * (WIDTH + DIFFUSION)))
RATIOS = ("gm_id", "gds_id", "gmbs_id")
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
         "cgso", "cgdo", "cgbo", "capbd")


class TableError(Exception):
    pass


# DEVICES AND CORNERS
@dataclass(frozen=True)
class Device:
    name: str
    polarity: str             # "n" or "p"
    lengths: tuple            # um, full grid


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str


LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "n", (0.35,) + LENGTHS[1:]),
    "sky130_fd_pr__nfet_01v8": Device("sky130_fd_pr__nfet_01v8", "n", LENGTHS),
    "sky130_fd_pr__pfet_01v8": Device("sky130_fd_pr__pfet_01v8", "p", LENGTHS),
}
RESISTORS = ("sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__res_high_po_1p41")
RESISTOR_LENGTHS = (2.0, 4.2, 8.0, 16.0)
RESISTOR_TEMPS = (0.0, 27.0, 85.0)

# The first five are the corners of the locked specification, and sf and fs are for stress runs.
CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 27, "typical", "typical"),
    Corner("ss_cold", "ss", 0, "high", "high"),
    Corner("ss_hot", "ss", 85, "high", "high"),
    Corner("ff_cold", "ff", 0, "low", "low"),
    Corner("ff_hot", "ff", 85, "low", "low"),
    Corner("sf", "sf", 27, "typical", "typical"),
    Corner("fs", "fs", 27, "typical", "typical"),
)}


# GRIDS
@dataclass(frozen=True)
class Grid:
    name: str
    vgs: tuple
    vds: tuple
    vsb: tuple
    lengths: dict             # device name to its lengths


def _steps(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 6) for index in range(count + 1))


GRIDS = {
    "full": Grid("full", _steps(0, 1.8, 0.025), (0.0, 0.01, 0.025) + _steps(0.05, 1.5, 0.05),
                 (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2),
                 {name: device.lengths for name, device in DEVICES.items()}),
    "coarse": Grid("coarse", _steps(0, 1.5, 0.05), (0.0, 0.1, 0.25, 0.5, 1.0, 1.5), (0.0, 0.2, 0.4),
                   {"sky130_fd_pr__nfet_01v8_lvt": (0.35, 1.0, 2.0, 8.0),
                    "sky130_fd_pr__nfet_01v8": (0.15, 1.0, 2.0, 8.0),
                    "sky130_fd_pr__pfet_01v8": (0.15, 1.0, 2.0, 8.0)}),
}


# KIT FILES
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the sky130A models can't be found")
    path = os.path.join(root, KIT, "libs.tech", "combined")
    if not os.path.isdir(path):
        raise TableError(f"no combined model library under {path}")
    return path


def kit_files(corner, root=None):
    """The model includes of a corner, in the order signoff writes them."""
    root = root or kit_root()
    res = "nom" if corner.res == "typical" else corner.res
    cap = "nom" if corner.cap == "typical" else corner.cap
    continuous = os.path.join(root, "continuous")
    files = [os.path.join(continuous, f"parameters_fet_{corner.process}.spice"),
             os.path.join(continuous, f"parameters_res_{res}.spice"),
             os.path.join(continuous, f"parameters_cap_{cap}.spice")]
    files += [os.path.join(continuous, f"models_{kind}.spice")
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [os.path.join(root, "corners", f"{corner.process}.spice"),
              os.path.join(root, "corners", corner.process, "specialized_cells.spice"),
              os.path.join(root, "rescap", f"res_{corner.res}__cap_{corner.cap}.spice"),
              os.path.join(root, "rescap", f"res_{corner.res}__cap_{corner.cap}__lin.spice")]
    for path in files:
        if not os.path.isfile(path):
            raise TableError(f"kit file {path} is missing")
    return files


def model_lines(corner, root=None):
    """Monte Carlo switched off, then the corner's model includes."""
    lines = [".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    return lines + [f".include {path}" for path in kit_files(corner, root)]


def _preamble(title, corner):
    return [f"* {title}"] + model_lines(corner) + [".option seed=1", f".temp {corner.temp:g}"]


# NGSPICE
def _run(deck, files, label):
    """Runs one deck in a fresh folder and returns the log and the named output files' bytes."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="gerfold-tables-") as folder:
        # The kit's own start-up file selects the HSPICE compatibility mode, as signoff does.
        shutil.copyfile(os.path.join(kit_root(), "spinit"), os.path.join(folder, ".spiceinit"))
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise TableError(f"ngspice ran past {TIMEOUT} s on {label}")
        log = result.stdout + result.stderr
        problems = [line for line in log.splitlines()
                    if re.search(r"\berror\b|fatal|unknown subckt|could not find|singular|"
                                 r"timestep too small|no convergence", line, re.I)]
        if result.returncode != 0 or problems:
            shown = "\n".join((problems or log.splitlines())[-12:])
            raise TableError(f"ngspice failed on {label} (exit {result.returncode})\n{shown}")
        outputs = {}
        for name in files:
            path = os.path.join(folder, name)
            if not os.path.isfile(path):
                raise TableError(f"ngspice wrote no {name} for {label}")
            with open(path, "rb") as handle:
                outputs[name] = handle.read()
    return log, outputs


def read_raw(data):
    """The plots of a binary ngspice raw file, as a list of {vector name: array}."""
    plots = []
    position = 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise TableError("raw file has a plot without binary data")
        header = data[position:end].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 3:
                    names.append(parts[1])
                continue
            if line.startswith("Variables:"):
                in_variables = True
            elif ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TableError("raw file header has no variable or point count")
        if "complex" in fields.get("Flags", "") or len(names) != count:
            raise TableError("raw file plot is not a real plot with the listed variables")
        start = end + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise TableError("raw file ends inside a plot")
        values = np.frombuffer(data[start:start + size], dtype="<f8").reshape(points, count)
        # ngspice wraps device vectors in v() or i() by their unit when it writes them.
        names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()) for name in names]
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        position = start + size
    return plots


# MOS SWEEPS
def _instance(device, index):
    return f"@m.xm{index}.m{device.name}"


def mos_deck(device, corner, grid_vgs, grid_vds, grid_vsb, lengths):
    sign = 1 if device.polarity == "n" else -1
    area = DIFFUSION * WIDTH
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = _preamble(f"{device.name} at {corner.name}, {corner.temp:g} C, gerfold tables", corner)
    for index, length in enumerate(lengths):
        lines.append(f"XM{index} d g 0 b {device.name} w={WIDTH:g} l={length:g} nf=1 mult=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for index, (junction_area, junction_perimeter) in enumerate(JUNCTIONS, start=len(lengths)):
        lines.append(f"XM{index} d g 0 b {device.name} w={WIDTH:g} l={lengths[0]:g} nf=1 mult=1 "
                     f"ad={junction_area:g} as={junction_area:g} pd={junction_perimeter:g} "
                     f"ps={junction_perimeter:g}")
    lines += ["VG g 0 0", "VD d 0 0", "VB b 0 0", "", ".control", "set num_threads=1",
              "set appendwrite"]
    saved = ["v(d)", "v(b)"] + [f"{_instance(device, index)}[{name}]"
                                for index in range(len(lengths)) for name in SAVED]
    saved += [f"{_instance(device, index)}[capbd]"
              for index in range(len(lengths), len(lengths) + len(JUNCTIONS))]
    for start in range(0, len(saved), 8):
        lines.append("save " + " ".join(saved[start:start + 8]))
    step = grid_vgs[1] - grid_vgs[0]
    for vsb in grid_vsb:
        for vds in grid_vds:
            lines += [f"alter vb dc={-sign * vsb + 0.0:g}", f"alter vd dc={sign * vds + 0.0:g}",
                      f"dc vg {sign * grid_vgs[0] + 0.0:g} {sign * grid_vgs[-1] + 0.0:g} {sign * step:g}",
                      "write sweep.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, corner, grid):
    """Runs the dc sweeps of one device at one corner and returns the table arrays."""
    lengths = grid.lengths.get(device.name, device.lengths)
    vgs = np.array(grid.vgs)
    if np.any(np.abs(np.diff(vgs) - (vgs[1] - vgs[0])) > 1e-9):
        raise TableError("the VGS grid must be evenly spaced for ngspice's dc sweep")
    deck = mos_deck(device, corner, grid.vgs, grid.vds, grid.vsb, lengths)
    _, outputs = _run(deck, ["sweep.raw"], f"{device.name} at {corner.name}")
    plots = read_raw(outputs["sweep.raw"])
    if len(plots) != len(grid.vsb) * len(grid.vds):
        raise TableError(f"{device.name} at {corner.name}: ngspice wrote {len(plots)} sweeps, "
                         f"expected {len(grid.vsb) * len(grid.vds)}")

    shape = (len(grid.vgs), len(grid.vds), len(grid.vsb), len(lengths))
    raw = {name: np.empty(shape) for name in SAVED}
    junctions = [np.empty(shape) for _ in JUNCTIONS]
    sign = 1 if device.polarity == "n" else -1
    plot = iter(plots)
    for k, vsb in enumerate(grid.vsb):
        for j, vds in enumerate(grid.vds):
            vectors = next(plot)
            scale = vectors.get("v(v-sweep)", vectors.get("v-sweep"))
            if scale is None or len(scale) != len(vgs) or np.max(np.abs(sign * scale - vgs)) > 1e-6:
                raise TableError(f"{device.name} at {corner.name}: a sweep does not hold the VGS grid")
            drain, body = vectors.get("v(d)"), vectors.get("v(b)")
            if drain is None or body is None or np.max(np.abs(sign * drain - vds)) > 1e-6 \
                    or np.max(np.abs(sign * body + vsb)) > 1e-6:
                raise TableError(f"{device.name} at {corner.name}: the sweep at VDS = {vds:g} V, "
                                 f"VSB = {vsb:g} V ran at other drain or body voltages")
            for m in range(len(lengths)):
                for name in SAVED:
                    key = f"{_instance(device, m)}[{name}]"
                    if key not in vectors:
                        raise TableError(f"{device.name} at {corner.name}: ngspice saved no {key}")
                    raw[name][:, j, k, m] = vectors[key]
            for m, junction in enumerate(junctions):
                key = f"{_instance(device, len(lengths) + m)}[capbd]"
                if key not in vectors:
                    raise TableError(f"{device.name} at {corner.name}: ngspice saved no {key}")
                junction[:, j, k, :] = vectors[key][:, None]
    return derive(raw, np.array(grid.vds), device, corner, junctions)


def derive(raw, vds, device, corner, junctions=None):
    current = np.abs(raw["id"])
    if np.any(current[:, vds > 0] <= 0):
        raise TableError(f"{device.name} at {corner.name}: drain current is not positive at VDS > 0")
    table = {"id_w": current / WIDTH}
    with np.errstate(divide="ignore", invalid="ignore"):
        for quantity, name in zip(RATIOS, ("gm", "gds", "gmbs")):
            table[quantity] = np.abs(raw[name]) / current
    # The ratios are left undefined at VDS = 0, where the drain current is zero; the
    # conductances per width hold there too, for a device in deep triode.
    for quantity in RATIOS:
        table[quantity][:, vds == 0] = np.nan
    for quantity, name in (("gm_w", "gm"), ("gds_w", "gds"), ("gmbs_w", "gmbs")):
        table[quantity] = np.abs(raw[name]) / WIDTH
    table["vth"] = np.abs(raw["vth"])
    table["vdsat"] = np.abs(raw["vdsat"])

    # ngspice's BSIM4 cgg, cgs and cgd leave out the overlap capacitances, and its cgs and cgd
    # are derivatives of the gate charge, so negative. The tables hold the positive terminal
    # capacitances with the overlap included, and cdd_w includes the drain junction as well.
    table["cgg_w"] = (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / WIDTH
    table["cgs_w"] = (raw["cgso"] - raw["cgs"]) / WIDTH
    table["cgd_w"] = (raw["cgdo"] - raw["cgd"]) / WIDTH
    table["cdd_w"] = (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / WIDTH
    table["cjd_w"] = raw["capbd"] / WIDTH

    # The kit's models take the drain perimeter with the gate edge in it (permod 1), so the
    # outer sidewall is pd - W and the gate edge goes with the width alone.
    if junctions is not None:
        bare, double = junctions
        area = DIFFUSION * WIDTH
        table["cj_gate_w"] = bare / WIDTH
        table["cj_area"] = (double - raw["capbd"]) / area
        table["cj_side"] = (raw["capbd"] - bare - table["cj_area"] * area) / (2 * DIFFUSION + WIDTH)
    return table


# OUTPUT
# Every device and corner has its own <model>__<corner>.npz with the four axes (vgs, vds, vsb, l)
# and one array per quantity, indexed [vgs, vds, vsb, l]. resistors.json and manifest.json are
# written beside them once every run has finished.
def save_mos(path, device, corner, grid, table, generator):
    lengths = grid.lengths.get(device.name, device.lengths)
    arrays = {"vgs": np.array(grid.vgs), "vds": np.array(grid.vds), "vsb": np.array(grid.vsb),
              "l": np.array(lengths, dtype=float)}
    arrays.update(table)
    partial = path + ".partial.npz"
    np.savez_compressed(partial, model=np.array(device.name), corner=np.array(corner.name),
                        generator=np.array(generator), **arrays)
    os.replace(partial, path)


# RESISTORS
def resistor_deck(corner, temps):
    lines = _preamble(f"res_high_po units at {corner.name}, gerfold tables", corner)
    names = []
    for model in RESISTORS:
        for length in RESISTOR_LENGTHS:
            index = len(names)
            names.append((model, length))
            lines += [f"XR{index} a{index} 0 0 {model} l={length:g} mult=1",
                      f"VR{index} a{index} 0 1",
                      f"XC{index} t{index} t{index} 0 {model} l={length:g} mult=1",
                      f"VC{index} t{index} 0 dc 0 ac 1"]
    lines += ["", ".control", "set num_threads=1"]
    for temp in temps:
        lines += [f"option temp={temp:g}", "op"]
        for index in range(len(names)):
            lines += [f"let head_{index} = (1 - v(xr{index}.x0.rb)) / (-i(vr{index}))",
                      f"let body_{index} = v(xr{index}.x0.rb) / (-i(vr{index}))",
                      f"echo unit {temp:g} {index} $&head_{index} $&body_{index}"]
        lines.append("ac lin 1 1e6 1e6")
        for index in range(len(names)):
            lines += [f"let cap_{index} = -imag(i(vc{index})) / (2 * pi * 1e6)",
                      f"echo cap {temp:g} {index} $&cap_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def resistor_units(corner):
    temps = sorted(set(RESISTOR_TEMPS) | {float(corner.temp)})
    deck, names = resistor_deck(corner, temps)
    log, _ = _run(deck, [], f"the resistors at {corner.name}")
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] in ("unit", "cap"):
            try:
                found[(parts[0], float(parts[1]), int(parts[2]))] = [float(part) for part in parts[3:]]
            except ValueError:
                raise TableError(f"unparsed ngspice line for the resistors at {corner.name}: {line}")
    units = {}
    for model in RESISTORS:
        units[model] = {}
        for temp in temps:
            heads, bodies, caps = [], [], []
            for index, (name, length) in enumerate(names):
                if name != model:
                    continue
                unit = found.get(("unit", temp, index))
                cap = found.get(("cap", temp, index))
                if unit is None or cap is None or len(unit) != 2 or len(cap) != 1:
                    raise TableError(f"ngspice gave no value for {model} at {corner.name}, {temp:g} C")
                heads.append(unit[0])
                bodies.append(unit[1])
                caps.append(cap[0])
            if max(heads) - min(heads) > 1e-6 * max(heads):
                raise TableError(f"{model} at {corner.name}: the head resistance changes with L")
            units[model][f"{temp:g}"] = {"head": heads[0], "body": bodies, "cap": caps}
    return units


# BUILD
def _job(kind, name, corner, grid, out, generator):
    started = time.monotonic()
    if kind == "mos":
        device = DEVICES[name]
        table = sweep(device, corner, grid)
        save_mos(os.path.join(out, f"{name}__{corner.name}.npz"), device, corner, grid, table,
                 generator)
        return kind, name, corner.name, None, time.monotonic() - started
    return kind, name, corner.name, resistor_units(corner), time.monotonic() - started


def build(out, jobs=None, corners=None, devices=None, grid="full", report=print):
    started = time.monotonic()
    if jobs is None:
        jobs = os.cpu_count() or 1
    if jobs < 1:
        raise TableError(f"-j {jobs}: at least one ngspice run must be allowed")
    corners = list(corners or CORNERS)
    devices = list(devices or list(DEVICES) + list(RESISTORS))
    for name in corners:
        if name not in CORNERS:
            raise TableError(f"unknown corner {name} (the corners are {', '.join(CORNERS)})")
    for name in devices:
        if name not in DEVICES and name not in RESISTORS:
            raise TableError(f"unknown device {name} (the devices are "
                             f"{', '.join(list(DEVICES) + list(RESISTORS))})")
    if grid not in GRIDS:
        raise TableError(f"unknown grid {grid} (the grids are {', '.join(GRIDS)})")
    chosen = GRIDS[grid]
    for name in corners:
        kit_files(CORNERS[name])
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    os.makedirs(out, exist_ok=True)
    generator = f"python3 -m gerfold tables --out {out} --grid {grid} --corners {' '.join(corners)} " \
                f"--devices {' '.join(devices)}"

    work = [("mos", name, CORNERS[corner]) for name in devices if name in DEVICES for corner in corners]
    with_resistors = [name for name in devices if name in RESISTORS]
    if with_resistors:
        work += [("res", "res_high_po", CORNERS[corner]) for corner in corners]

    units = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_job, kind, name, corner, chosen, out, generator)
                   for kind, name, corner in work]
        for future in as_completed(futures):
            try:
                kind, name, corner, result, seconds = future.result()
            except TableError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
                continue
            if kind == "res":
                units[corner] = result
                report(f"resistors at {corner}: {seconds:.1f} s")
            else:
                report(f"wrote {os.path.join(out, f'{name}__{corner}.npz')} ({seconds:.1f} s)")
    if failures:
        raise TableError("\n".join(failures))

    if with_resistors:
        resistors = {"generator": generator, "lengths": list(RESISTOR_LENGTHS),
                     "about": "head is the kit's rhead (one per unit, the same at every L), body is "
                              "rbody at each length (Ohm), cap is the whole unit to its body terminal "
                              "(F), half of it at each end",
                     "models": {}}
        for model in with_resistors:
            resistors["models"][model] = {
                name: {"temp": CORNERS[name].temp, "res": CORNERS[name].res,
                       "cap": CORNERS[name].cap, "temps": units[name][model]}
                for name in corners}
        _write_json(os.path.join(out, "resistors.json"), resistors)
        report(f"wrote {os.path.join(out, 'resistors.json')}")

    manifest = {
        "generator": generator,
        "grid": {"name": chosen.name, "vgs": list(chosen.vgs), "vds": list(chosen.vds),
                 "vsb": list(chosen.vsb),
                 "l": {name: list(chosen.lengths.get(name, DEVICES[name].lengths))
                       for name in devices if name in DEVICES}},
        "width": WIDTH,
        "geometry": f"one finger of W = {WIDTH:g} um, nf = 1, ad = as = {DIFFUSION * WIDTH:g} um2, "
                    f"pd = ps = {2 * (WIDTH + DIFFUSION):g} um",
        "per_width": "id_w and every capacitance are per um of drawn W",
        "devices": [name for name in devices if name in DEVICES],
        "resistors": with_resistors,
        "corners": {name: {"process": CORNERS[name].process, "temp": CORNERS[name].temp,
                           "res": CORNERS[name].res, "cap": CORNERS[name].cap,
                           "kit_files": [os.path.relpath(path, os.environ["PDK_ROOT"])
                                         for path in kit_files(CORNERS[name])]}
                    for name in corners},
        "ngspice": _ngspice_version(),
        "seconds": round(time.monotonic() - started, 1),
        "jobs": jobs,
    }
    _write_json(os.path.join(out, "manifest.json"), manifest)
    report(f"wrote {os.path.join(out, 'manifest.json')} ({manifest['seconds']:.0f} s, {jobs} jobs)")
    return manifest


def _write_json(path, data):
    with open(path + ".partial", "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    os.replace(path + ".partial", path)


def _ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "unknown"


# LOOKUP
def _bracket(axis, value, label, shown=None):
    """Grid indices and weights around value; exactly on a point gives that point alone."""
    low, high = axis[0], axis[-1]
    span = max(abs(high - low), 1e-30)
    if not math.isfinite(value) or value < low - 1e-9 * span or value > high + 1e-9 * span:
        shown = axis if shown is None else shown
        label = label() if callable(label) else label
        raise TableError(f"{label} is outside the table ({shown[0]:g} to {shown[-1]:g})")
    index = bisect.bisect_left(axis, value)
    for near in (index - 1, index):
        if 0 <= near < len(axis) and abs(axis[near] - value) <= 1e-9 * span:
            return [(near, 1.0)]
    below, above = axis[index - 1], axis[index]
    weight = (value - below) / (above - below)
    return [(index - 1, 1.0 - weight), (index, weight)]


def _reduce(array, axis, pairs):
    return sum(weight * np.take(array, index, axis=axis) for index, weight in pairs)


class MosTable:
    def __init__(self, model, corner, arrays):
        self.model = model
        self.corner = corner
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        self.l = arrays["l"]
        # plain lists bisect faster than arrays in the single-point lookup
        self._axes = {}
        for name, axis in (("vgs", self.vgs), ("vds", self.vds), ("vsb", self.vsb),
                           ("log_l", np.log(self.l))):
            self._axes[name] = (axis.tolist(), 1e-9 * max(abs(float(axis[-1] - axis[0])), 1e-30))
        self.data = {quantity: arrays[quantity] for quantity in QUANTITIES}

    def _near(self, name, value, label, shown=None):
        """_bracket on one of the table's axes, with the common case taken first."""
        axis, tolerance = self._axes[name]
        index = bisect.bisect_left(axis, value)
        if 0 < index < len(axis):
            below, above = axis[index - 1], axis[index]
            if above - value <= tolerance:
                return ((index, 1.0),)
            if value - below <= tolerance:
                return ((index - 1, 1.0),)
            weight = (value - below) / (above - below)
            return ((index - 1, 1.0 - weight), (index, weight))
        shown = value if shown is None else shown
        return _bracket(axis, value, lambda: self._label(label, shown),
                        self.l if name == "log_l" else None)

    def _label(self, name, value):
        return f"{name} = {value:g}" + (" um" if name == "L" else " V") + \
            f" for {self.model} at {self.corner}"

    def _curve(self, quantity, vds, vsb, l):
        """The quantity over the VGS grid at one VDS, VSB and L.

        Interpolation is linear in VDS, VSB and log L, and ID/W is interpolated as log ID/W
        except across VDS, where it runs to zero.
        """
        if quantity not in self.data:
            raise TableError(f"no quantity {quantity} (the quantities are {', '.join(QUANTITIES)})")
        array = _reduce(self.data[quantity], 1, _bracket(self.vds, vds, self._label("VDS", vds)))
        if quantity == "id_w":
            with np.errstate(divide="ignore"):
                array = np.log(array)
        array = _reduce(array, 1, _bracket(self.vsb, vsb, self._label("VSB", vsb)))
        if not l > 0:
            raise TableError(f"L = {l} um is not a positive length for {self.model}")
        array = _reduce(array, 1, _bracket(np.log(self.l), math.log(l), self._label("L", l), self.l))
        return array

    def at(self, quantity, vgs, vds, vsb, l):
        """The quantity at one bias, interpolated as _curve does, from the 16 grid points round it."""
        if quantity not in self.data:
            raise TableError(f"no quantity {quantity} (the quantities are {', '.join(QUANTITIES)})")
        array = self.data[quantity]
        by_vds = self._near("vds", vds, "VDS")
        by_vsb = self._near("vsb", vsb, "VSB")
        if not l > 0:
            raise TableError(f"L = {l} um is not a positive length for {self.model}")
        by_l = self._near("log_l", math.log(l), "L", l)
        by_vgs = self._near("vgs", vgs, "VGS")
        logarithmic = quantity == "id_w"
        value = 0.0
        for i, wi in by_vgs:
            for k, wk in by_vsb:
                for m, wm in by_l:
                    point = 0.0
                    for j, wj in by_vds:
                        point += wj * array[i, j, k, m]
                    if logarithmic:
                        point = math.log(point) if point > 0 else -math.inf
                    value += wi * wk * wm * point
        if logarithmic:
            value = math.exp(value)
        if math.isnan(value):
            raise TableError(f"{quantity} of {self.model} at {self.corner} is not defined at "
                             f"VDS = {vds:g} V (the ratios are not held at VDS = 0)")
        return float(value)

    def vgs_for(self, id_w, vds, vsb, l, start=None):
        """VGS (V) at which the device carries id_w (A/um) at one VDS, VSB and L.

        Without a start it inverts the whole log ID/W curve. With a start near the answer it
        takes secant steps on log ID/W through at() instead, to within 1e-6 of the target: a
        few lookups against a whole curve, for callers that invert at every step of a solve.
        """
        if not id_w > 0:
            raise TableError(f"ID/W = {id_w} is not a positive current density")
        if start is not None:
            return self._vgs_near(id_w, vds, vsb, l, start)
        curve = self._curve("id_w", vds, vsb, l)
        if not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
            raise TableError(f"ID/W of {self.model} at {self.corner} does not rise with VGS at "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, L = {l:g} um")
        target = math.log(id_w)
        if target < curve[0] or target > curve[-1]:
            raise TableError(f"ID/W = {id_w:g} A/um is outside {math.exp(curve[0]):.3g} to "
                             f"{math.exp(curve[-1]):.3g} A/um for {self.model} at {self.corner} "
                             f"(VDS = {vds:g} V, VSB = {vsb:g} V, L = {l:g} um)")
        return float(np.interp(target, curve, self.vgs))

    def _vgs_near(self, id_w, vds, vsb, l, start):
        target = math.log(id_w)
        low, high = float(self.vgs[0]), float(self.vgs[-1])
        x0, x1 = start, start + 0.02
        f0 = math.log(self.at("id_w", min(max(x0, low), high), vds, vsb, l)) - target
        for _ in range(30):
            f1 = math.log(self.at("id_w", min(max(x1, low), high), vds, vsb, l)) - target
            if abs(f1) < 1e-6:
                return min(max(x1, low), high)
            # stalled on an end of the VGS axis: the current is outside the table
            if f1 == f0:
                raise TableError(f"ID/W = {id_w:g} A/um is outside the table for {self.model} at "
                                 f"{self.corner} (VDS = {vds:g} V, VSB = {vsb:g} V, L = {l:g} um)")
            x0, x1, f0 = x1, min(max(x1 - f1 * (x1 - x0) / (f1 - f0), low + 1e-3), high), f1
        raise TableError(f"no VGS found for ID/W = {id_w:g} A/um of {self.model} at {self.corner} "
                         f"in 30 steps from {start:g} V")

    def gm_id_for(self, id_w, vds, vsb, l):
        return self.at("gm_id", self.vgs_for(id_w, vds, vsb, l), vds, vsb, l)


class Resistor:
    def __init__(self, model, corner, temp, lengths, values):
        self.model = model
        self.corner = corner
        self.temp = temp
        self.lengths = np.array(lengths, dtype=float)
        self.head = float(values["head"])
        self.bodies = np.array(values["body"], dtype=float)
        self.caps = np.array(values["cap"], dtype=float)
        if not len(self.lengths) == len(self.bodies) == len(self.caps) >= 2:
            raise ValueError("the lengths, bodies and capacitances differ in count")

    def _at(self, values, l):
        pairs = _bracket(self.lengths, l, f"L = {l:g} um for {self.model} at {self.corner}")
        return float(sum(weight * values[index] for index, weight in pairs))

    def body(self, l):
        return self._at(self.bodies, l)

    def unit(self, l):
        return self.head + self.body(l)

    def cap(self, l):
        """Capacitance of the whole unit to its body terminal, half of it at each end."""
        return self._at(self.caps, l)


class Tables:
    def __init__(self, folder, manifest):
        self.folder = folder
        self.manifest = manifest
        self.corners = tuple(manifest["corners"])
        self.devices = tuple(manifest["devices"])
        self._mos = {}
        self._resistors = None

    def _missing(self, model, corner):
        return f"no table for {model} at {corner} in {self.folder}; run make tables"

    def mos(self, model, corner):
        if model not in self.devices or corner not in self.corners:
            raise TableError(self._missing(model, corner))
        key = (model, corner)
        if key not in self._mos:
            path = os.path.join(self.folder, f"{model}__{corner}.npz")
            if not os.path.isfile(path):
                raise TableError(self._missing(model, corner) + f" ({path} is missing)")
            try:
                with np.load(path, allow_pickle=False) as stored:
                    arrays = {name: np.array(stored[name], dtype=float)
                              for name in ("vgs", "vds", "vsb", "l") + QUANTITIES}
                    held = (str(stored["model"]), str(stored["corner"]))
            except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError) as error:
                raise TableError(f"{path} is not a readable table: {error}")
            if held != key:
                raise TableError(f"{path} holds {held[0]} at {held[1]}, not {model} at {corner}")
            shape = tuple(len(arrays[name]) for name in ("vgs", "vds", "vsb", "l"))
            for quantity in QUANTITIES:
                if arrays[quantity].shape != shape:
                    raise TableError(f"{path}: {quantity} has shape {arrays[quantity].shape}, "
                                     f"not {shape}")
            for name in ("vgs", "vds", "vsb", "l"):
                if len(arrays[name]) < 2 or np.any(np.diff(arrays[name]) <= 0):
                    raise TableError(f"{path}: the {name} axis does not rise")
            self._mos[key] = MosTable(model, corner, arrays)
        return self._mos[key]

    def resistor(self, model, corner, temp=None):
        if self._resistors is None:
            path = os.path.join(self.folder, "resistors.json")
            if not os.path.isfile(path):
                raise TableError(f"no resistor table in {self.folder}; run make tables")
            try:
                with open(path) as handle:
                    resistors = json.load(handle)
            except (OSError, ValueError) as error:
                raise TableError(f"{path} is not a readable resistor table: {error}")
            if not isinstance(resistors, dict) or not {"lengths", "models"} <= set(resistors):
                raise TableError(f"{path} holds no lengths or models")
            self._resistors = resistors
        models = self._resistors["models"]
        if model not in models or corner not in models[model]:
            raise TableError(self._missing(model, corner))
        try:
            entry = models[model][corner]
            temp = entry["temp"] if temp is None else temp
            values = entry["temps"].get(f"{float(temp):g}")
            if values is None:
                raise TableError(f"no {model} at {corner} and {temp:g} C in {self.folder} "
                                 f"(held are {', '.join(entry['temps'])} C)")
            return Resistor(model, corner, temp, self._resistors["lengths"], values)
        except (KeyError, ValueError, TypeError, AttributeError) as error:
            raise TableError(f"the resistor table in {self.folder} is garbled: {error}")


_LOADED = {}


def load(folder):
    """The tables of a folder, shared by every caller in the process while its manifest is unchanged.

    The sizer's workers are forked after the first load, so they start with the tables read.
    """
    if not os.path.isdir(folder):
        raise TableError(f"no table folder {folder}; run make tables")
    path = os.path.join(folder, "manifest.json")
    if not os.path.isfile(path):
        raise TableError(f"no manifest.json in {folder}; run make tables")
    try:
        with open(path) as handle:
            text = handle.read()
        key = os.path.realpath(folder)
        if key in _LOADED and _LOADED[key][0] == text:
            return _LOADED[key][1]
        held = Tables(folder, json.loads(text))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} is not a readable manifest: {error}")
    _LOADED[key] = (text, held)
    return held
