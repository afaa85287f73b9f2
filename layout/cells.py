"""Sizes of the cells that Magic's sky130 generators draw, from the kit's generator rules."""

import math
from types import SimpleNamespace

from layout import resistors

# MAGIC GENERATOR RULES
# Values of the kit's Magic device generator (its ruleset and the nfet, pfet and
# res_high_po draw procedures), in nm. tests/test_area.py reads them back from the kit.
CONTACT = 170                              # contact_size
DIFF_SURROUND = 60
POLY_SURROUND = 80
GATE_TO_DIFFCONT = 145
GATE_TO_POLYCONT = {"n": 275, "p": 320}    # the pfet draw procedure overrides it
SUB_SURROUND = 180                         # n-well round p diffusion and round the n+ ring
MIN_EFFL = 185                             # gate length below which the finger pitch stretches
L_DELTA = -80                              # res_high_po
RES_TO_ENDCONT = 1985
END_CONTACT = 190

# derived layers of the tech file's GDS output
NPC_GROW = 100                             # npc round each poly licon
IMPLANT = 125                              # nsdm and psdm round diffusion and tap


def grid(value):
    """A length in um as nm on Magic's 5 nm grid, halves rounded up as Magic does."""
    return math.floor(round(value * 200, 6) + 0.5) * 5


def drawn(value):
    # the layout hands its sizes to Magic through f"{value:g}"
    return float(f"{value:g}")


def diffusion(l, count):
    """Width of the diffusion of count fingers, each gate flanked by a contacted strip."""
    half = l / 2 if count == 1 else max(l, MIN_EFFL / 1000) / 2
    pitch = 2 * grid(half) + 2 * GATE_TO_DIFFCONT
    return count * pitch + CONTACT + 2 * DIFF_SURROUND


def row_device(device, count):
    """A device without a guard ring, as the folder and bias rows use it.

    strip is the half height of its contacted strips, which is also where the met1 on them ends.
    """
    w, l = drawn(device.finger_w), drawn(device.l)
    strip = grid(w / 2)
    gate = strip + GATE_TO_POLYCONT[device.polarity]
    contact_top = gate + CONTACT // 2
    top = contact_top + NPC_GROW
    if device.polarity == "p":
        top = max(top, gate + SUB_SURROUND)
    return SimpleNamespace(diff=diffusion(l, count), top=top, contact_top=contact_top, strip=strip)


def unit(chosen):
    half_w = grid((chosen.unit_w - 2 * POLY_SURROUND / 1000) / 2) + POLY_SURROUND
    body = grid((chosen.unit_l + 2 * L_DELTA / 1000) / 2)
    half_l = body + RES_TO_ENDCONT + END_CONTACT // 2 + POLY_SURROUND
    return SimpleNamespace(half_w=half_w, half_l=half_l,
                           pitch_x=2 * half_w + resistors.RES_SPACE,
                           pitch_y=2 * half_l + resistors.ROW_SPACE)


def array(unit, rows, columns):
    """Width and height of a resistor array of rows by columns units in its guard ring."""
    ring = resistors.RING_SPACE + resistors.RING_WIDTH + resistors.SELECT
    return ((columns - 1) * unit.pitch_x + 2 * unit.half_w + 2 * ring,
            (rows - 1) * unit.pitch_y + 2 * unit.half_l + 2 * ring)
