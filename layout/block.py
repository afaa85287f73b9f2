"""Placed pieces of the slice that the top level wires together."""

from dataclasses import dataclass, field

import klayout.db as db

# GDS layers of the sky130 metal stack (layer, datatype)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# device layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)


@dataclass
class Block:
    """A cell drawn on li1, met1 and met2 only, with its pins on met2.

    Pins are keyed by the net name of the schematic cell that the block draws.
    Boxes are in the block cell's own coordinates (database unit 1 nm), each
    at least 0.6 um square. The block draws nothing on via2 or above, so the
    top level can land a via2 on any pin and run met3 and met4 over the block.
    """
    cell: db.Cell
    pins: dict = field(default_factory=dict)  # net -> [db.Box, ...]

    def box(self, net):
        return self.pins[net][0]
