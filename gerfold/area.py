"""Layout area of the slice as a function of its device sizes."""

import functools
import os
from dataclasses import dataclass

import numpy as np

from gerfold import circuit
from gerfold import design as designs
from layout import bias, build, cells, mos, resistors
from layout.cells import IMPLANT


class AreaError(Exception):
    pass


# LAYOUT CODE LITERALS
# Spacings written as bare numbers in layout/mos.py and layout/build.py.
BUS_CLEAR = 300        # folder ring to the first bus, last tail dummy to the NBIAS bus
REF_GAP = 460          # VIN bus to the reference vias
REF_CLEAR = 300        # reference vias to the first pair dummy
NPC_SPACE = 270        # between pair rows
STRIPE_CLEAR = 250 + 145
PAIR_ROWS = 5
WELL_GAP = 300         # NMOS ring to the n-well
WELL = 180             # n-well round the n+ ring
LADDER_ASPECT = 0.8
INTERPOLATOR_ASPECT = 1.2
TOP_EDGE = 125         # the top cell's margin beyond its guard ring
ASPECT = 2.5

BLOCKS = {
    "ladder": ["res_ladder"],
    "folder": ["folder_core", "res_load"],
    "interpolator": ["res_interpolator"],
    "bias": ["bias"],
}


@dataclass(frozen=True)
class Size:
    cell: str
    width: float   # um
    height: float

    @property
    def area(self):
        return self.width * self.height


# BLOCKS

def _ceil10(value):
    return (value + 9) // 10 * 10


def _folder(chosen):
    pair, tail, bleed = chosen.pair, chosen.tail, chosen.bleed
    for prefix, device in (("pair", pair), ("bleed", bleed)):
        if device.nf % 2:
            raise AreaError(f"the {prefix} devices need an even finger count, not {device.nf}")
    pair_row, pair_dummy = cells.row_device(pair, 2 * pair.nf), cells.row_device(pair, 1)
    tail_row, tail_dummy = cells.row_device(tail, tail.nf), cells.row_device(tail, 1)
    bleed_row, bleed_dummy = cells.row_device(bleed, 2 * bleed.nf), cells.row_device(bleed, 1)

    # columns: p+ ring, three buses, reference vias, pair row, tail row, NBIAS bus, p+ ring
    ring_left = IMPLANT
    ring_right = (ring_left + mos.BAND + BUS_CLEAR + 2 * mos.BUS_STEP + mos.BUS + REF_GAP + REF_CLEAR
                  + pair_dummy.diff + mos.DIFF_GAP + pair_row.diff + mos.DIFF_GAP + pair_dummy.diff
                  + mos.VT_GAP
                  + tail_dummy.diff + mos.DIFF_GAP + tail_row.diff + mos.DIFF_GAP + tail_dummy.diff
                  + BUS_CLEAR + mos.BUS + BUS_CLEAR + mos.BAND)

    # pair rows, with room for the tap stripe between rows 2 and 3
    pitch = _ceil10(2 * max(pair_row.top, tail_row.top) + NPC_SPACE)
    extra = max(0, _ceil10(2 * (pair_row.contact_top + STRIPE_CLEAR) - pitch))
    first = ring_left + mos.BAND + mos.CLEAR + pair_row.top
    last = first + (PAIR_ROWS - 1) * pitch + extra
    ring_top = last + pair_row.top + mos.CLEAR + mos.BAND

    # bleed row in its n-well above
    nring_left = ring_left + WELL
    nring_right = (nring_left + mos.BAND + mos.CLEAR + bleed_dummy.diff + mos.DIFF_GAP + bleed_row.diff
                   + mos.DIFF_GAP + bleed_dummy.diff + mos.CLEAR + mos.BAND)
    nring_bottom = ring_top + WELL_GAP + WELL
    nring_top = nring_bottom + 2 * (mos.BAND + mos.CLEAR + bleed_row.top)

    # The rows keep their clearance to the ring from the pair cell alone, so a tail cell
    # taller than the pair reaches across the ring and makes the block taller.
    bottom = min(0, first - tail_row.top)
    top = max(nring_top + WELL, last + tail_row.top)
    return max(ring_right + IMPLANT, nring_right + WELL), top - bottom


def _bias(chosen):
    for name in ("nsink", "pref", "amp_in", "amp_load", "amp_tail", "amp_ref"):
        if getattr(chosen, name).nf != 1:
            raise AreaError(f"bias devices are drawn with one finger, {name} has nf "
                            f"{getattr(chosen, name).nf}")
    pref, load, amp_in, nsink = chosen.pref, chosen.amp_load, chosen.amp_in, chosen.nsink

    def diff(device, count=1):
        return cells.diffusion(cells.drawn(device.l), count)

    def top(device, count=1):
        return cells.row_device(device, count).top

    def turned(device):
        return diff(device) + 2 * IMPLANT, 2 * top(device)

    # PMOS row in its n-well: MPREF, MPD and MP, MPL1 and MPL2
    pmos = diff(pref) + mos.DIFF_GAP + diff(pref, 2) + mos.DIFF_GAP + diff(load, 2)
    well = 2 * (bias.WELL + mos.BAND + mos.CLEAR) + pmos

    # NMOS ring: the lvt pair between dummies, MNS over MNSINK
    nmos = 2 * diff(amp_in) + diff(amp_in, 2) + 2 * mos.DIFF_GAP + mos.VT_GAP + diff(nsink)
    ring_right = well + bias.WELL_GAP + 2 * (mos.BAND + mos.CLEAR) + nmos

    # string in one row with a dummy at each end, the ring of MNT and MNI above it
    unit = cells.unit(chosen)
    string_width = cells.array(unit, 1, chosen.bias_units + 2)[0]
    tail, ref = turned(chosen.amp_tail), turned(chosen.amp_ref)
    small = 2 * (mos.BAND + mos.CLEAR) + tail[1] + bias.NPC_GAP + ref[1]
    width = ring_right + max(string_width - resistors.SELECT, small + IMPLANT)
    return width, bias.plan(chosen).height


def _sizes(chosen):
    """(name, block cell, (width, height) in nm) of each block, in the order build.pieces finds them."""
    unit = cells.unit(chosen)
    units = len(circuit.ladder(chosen).devices)
    rows, columns = resistors._shape(unit, units, LADDER_ASPECT)
    ladder = cells.array(unit, rows, columns + 2)

    load = cells.array(unit, 1, 2 * chosen.load_units + 2)

    half = len(circuit.interpolator(chosen).devices) // 2
    rows, columns = resistors._shape(unit, half, INTERPOLATOR_ASPECT, halves=2)
    interpolator = cells.array(unit, rows, 2 * columns + 2)

    drawn = {"ladder": [ladder], "folder": [_folder(chosen), load],
             "interpolator": [interpolator], "bias": [_bias(chosen)]}
    found = []
    for instance in circuit.top(chosen).instances:
        for number, (cell, size) in enumerate(zip(BLOCKS[instance.cell], drawn[instance.cell])):
            found.append((f"{instance.name}_{number}", cell, size))
    return found


def _design(chosen):
    if isinstance(chosen, (str, os.PathLike)):
        return designs.load(chosen)
    return chosen


def blocks(chosen):
    """Size of every block placed, keyed by its name in the top cell (XFA_0, XFA_1, ...)."""
    return {name: Size(cell, width / 1000, height / 1000)
            for name, cell, (width, height) in _sizes(_design(chosen))}


# PLACEMENT

@functools.lru_cache(maxsize=None)
def _splits(count):
    """Every split of count blocks into rows, in the order build.place tries them.

    A row is a subset of the blocks, numbered by its bit mask. Returns the subsets as 0/1
    rows, the rows of each split as subset numbers (row, split) padded with the empty
    subset, and the number of rows of each split.
    """
    subsets = np.array([[(mask >> block) & 1 for block in range(count)]
                        for mask in range(2 ** count)], dtype=float)
    splits = list(build._partitions(list(range(count))))
    rows = np.zeros((count, len(splits)), dtype=int)
    for index, split in enumerate(splits):
        for row, items in enumerate(split):
            rows[row, index] = sum(1 << item for item in items)
    return subsets, rows, np.array([len(split) for split in splits])


def place(sizes):
    """Width and height in nm of the row placement that build.place picks for these sizes."""
    subsets, rows, counts = _splits(len(sizes))
    widths = np.array([w for w, _ in sizes], dtype=float)
    heights = np.array([h for _, h in sizes], dtype=float)

    # floats hold every sum here exactly
    members = subsets.sum(axis=1)
    row_width = np.where(members > 0, subsets @ widths + build.GAP * (members - 1), 0)
    row_height = (subsets * heights).max(axis=1)
    width = row_width[rows].max(axis=0)
    height = row_height[rows].sum(axis=0) + build.GAP * (counts - 1)

    fits = ~(np.maximum(width, height) > ASPECT * np.minimum(width, height))
    if not fits.any():
        raise AreaError(f"no split of the blocks into rows keeps the aspect ratio within {ASPECT}")
    # least area, then fewest rows, then the earliest split, as build.place keeps them
    key = np.where(fits, width * height * 16 + counts, np.inf)
    best = int(np.argmin(key))
    return int(width[best]), int(height[best])


def area(chosen):
    """Bounding box of the top cell: row placement, margin and guard ring of layout/build.py."""
    chosen = _design(chosen)
    width, height = place([size for _, _, size in _sizes(chosen)])
    margin = build.RING_GAP + build.RING + TOP_EDGE
    return Size(chosen.cell, build._even(width + 2 * margin) / 1000,
                build._even(height + 2 * margin) / 1000)
