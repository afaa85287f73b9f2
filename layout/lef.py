"""Block abstracts of the built cells, written by Magic's lef write."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time

import klayout.db as db

from gerfold import circuit

TABLES = {"top": circuit.TOP_PORT_TABLE, "bias": circuit.BIAS_PORT_TABLE}
OPTIONS = "-hide -pinonly"  # pins on the drawn pin shapes, every other shape an obstruction
TIMEOUT = 120


class LefError(Exception):
    """No abstract can be written from this GDS."""


# GDS

def top_cell(gds, table):
    """The name of the GDS's top cell, which must carry a label for every port of table."""
    if not os.path.exists(gds):
        raise LefError("no such file (make emit layout)")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LefError(f"not read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{len(tops)} top cells, not one")
    cell = tops[0]
    labels = {shape.text.string for layer in layout.layer_indexes()
              for shape in cell.shapes(layer).each(db.Shapes.STexts)}
    missing = [port.name for port in table if port.name not in labels]
    if missing:
        raise LefError(f"the top cell {cell.name} has no label {', '.join(missing)}")
    return cell.name


# MAGIC

def script(gds, cell, table, lef):
    rows = "\n".join(f"    {port.name} {index} {port.direction} {port.use}"
                     for index, port in enumerate(table, 1))
    return f"""gds read {{{gds}}}
load {cell}
select top cell
# port finds a label by its name only once a box exists
box values 0 0 0 0

set missing {{}}
foreach {{name index class use}} {{
{rows}
}} {{
    if {{[port $name index] eq ""}} {{
        lappend missing $name
        continue
    }}
    port $name class $class
    port $name use $use
    port $name index $index
}}
if {{[llength $missing] > 0}} {{
    puts stderr "no port for the labels $missing"
    exit 1
}}

lef write {{{lef}}} {OPTIONS}
quit -noprompt
"""


def run_magic(gds, cell, table):
    """The text of the LEF that Magic writes for cell."""
    if "PDK_ROOT" not in os.environ:
        raise LefError("PDK_ROOT is not set")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    if not os.path.exists(rc):
        raise LefError(f"no {rc}")
    with tempfile.TemporaryDirectory(prefix="lef_") as work:
        lef = os.path.join(work, f"{cell}.lef")
        with open(os.path.join(work, "abstract.tcl"), "w") as handle:
            handle.write(script(os.path.abspath(gds), cell, table, lef))
        # stdin is closed because Magic waits on its console when a script stops early
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "abstract.tcl"],
                                    cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise LefError("magic is not on PATH")
        except subprocess.TimeoutExpired:
            raise LefError(f"Magic did not finish in {TIMEOUT} s")
        if result.returncode != 0:
            said = (result.stderr.strip() or result.stdout.strip()).splitlines()[-5:]
            raise LefError(f"Magic exited with {result.returncode}\n" + "\n".join(said))
        if not os.path.exists(lef):
            raise LefError("Magic wrote no LEF")
        with open(lef) as handle:
            return handle.read()


# LEF

def pins(text):
    """(name, direction, use) of every PIN, in the order written."""
    found = []
    for block in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.M | re.S):
        fields = [re.search(rf"^\s*{key} (\S+) ;", block.group(2), re.M)
                  for key in ("DIRECTION", "USE")]
        found.append((block.group(1), *(f.group(1).lower() if f else None for f in fields)))
    if len(found) != len(re.findall(r"^\s*PIN ", text, re.M)):
        raise LefError("a PIN was not read")
    return found


def write(gds, lef, table):
    """Write the abstract of gds to lef; an older lef is removed when none can be written."""
    started = time.time()
    try:
        cell = top_cell(gds, table)
        text = run_magic(gds, cell, table)
        wanted = [(port.name, port.direction, port.use) for port in table]
        found = pins(text)
        if found != wanted:
            raise LefError(f"Magic wrote the pins {found}, not {wanted}")
    except LefError:
        if os.path.exists(lef):
            os.remove(lef)
        raise

    # Magic has no option for a comment, so the header line is added here
    header = (f"# {cell} abstract, written by make lef (layout/lef.py) with Magic's "
              f"lef write {OPTIONS}. Do not edit.\n")
    folder = os.path.dirname(os.path.abspath(lef))
    os.makedirs(folder, exist_ok=True)
    part = f"{lef}.part"
    try:
        with open(part, "w") as handle:
            handle.write(header + text)
        os.replace(part, lef)
    finally:
        if os.path.exists(part):
            os.remove(part)
    return cell, len(found), time.time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a built cell.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--ports", choices=sorted(TABLES), default="top",
                        help="the circuit's port table for the cell (default top)")
    options = parser.parse_args(argv)
    try:
        cell, count, seconds = write(options.gds, options.lef, TABLES[options.ports])
    except LefError as error:
        print(f"lef: {options.gds}: {error}", file=sys.stderr)
        return 1
    print(f"{options.lef}: {cell}, {count} pins, {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
