"""Sizes the layout generator can draw, checked before it draws anything."""

from layout import bias

# FINGERS
# The middle pair row runs the VIN line 2t above its centre over the drain track at t, where
# t = (strip half - 0.7 um) / 3 on a 5 nm grid; the two keep the met2 spacing from t = 0.5 um.
PAIR_FINGER_MIN = 4.40
# Past this some pair diffusion lies over 15 um from every p+ tap (LU.2).
PAIR_FINGER_MAX = 8.61
# The tail row takes its place from the pair row: a taller tail notches the row's nsdm and,
# further out, crosses the folder's p+ ring; a shorter one brings its NBIAS gate strap within
# the met1 spacing of the VSS via pads that sit 0.7 um inside the pair strips.
TAIL_SHORTER_MAX = 1.12
# The bleed row's three met2 tracks sit a quarter of the finger apart.
BLEED_FINGER_MIN = 2.16
# Past this some bleed diffusion lies over 15 um from the n+ ring (LU.3).
BLEED_FINGER_MAX = 27.89
# In the bias block X runs 0.2 um inside the shortest strip of MPREF, MPD, MPL1 and MA1, and must
# stay a met2 spacing below the PBIAS track at 1.5 um under the centre line.
BIAS_FINGER_MIN = 4.32
# The TAIL track keeps 0.5 um below MNS's NBIAS pad and 0.6 um above the PD track.
NSINK_FINGER_MIN = 1.43

# GATE LENGTHS
# A met1 gate strap puts its first contact on a pad of at least 0.56 um; below that the row's
# gates are left open.
STRAP_L_MIN = 0.56
# Below these lengths the bias block breaks the met1 spacing, as built for each device.
AMP_IN_L_MIN = 0.42
NSINK_L_MIN = 0.54
AMP_REF_L_MIN = 0.18

BIAS_DEVICES = ("nsink", "pref", "amp_in", "amp_load", "amp_tail", "amp_ref")
TOLERANCE = 1e-6       # um, for sizes that are a quotient of the design file's numbers


class LimitError(Exception):
    """Sizes the layout generator refuses, one line for each."""

    def __init__(self, problems):
        super().__init__("\n".join(problems))
        self.problems = problems


def _below(value, limit):
    return value < limit - TOLERANCE


def _above(value, limit):
    return value > limit + TOLERANCE


def check(chosen):
    """Every size of the design that the generator would draw wrongly, as a sentence naming the
    device, its size and the limit; empty when all can be drawn."""
    problems = []
    pair, tail, bleed = chosen.pair, chosen.tail, chosen.bleed

    # finger counts
    for name, device in (("pair", pair), ("bleed", bleed)):
        if device.nf % 2:
            problems.append(f"{name}: nf {device.nf} is odd, and the ABBA row needs an even "
                            f"finger count")
    for name in BIAS_DEVICES:
        if getattr(chosen, name).nf != 1:
            problems.append(f"bias.{name}: nf {getattr(chosen, name).nf}, and the bias block "
                            f"draws one finger")

    # folder fingers
    finger = pair.finger_w
    if _below(finger, PAIR_FINGER_MIN):
        problems.append(f"pair: finger {finger:g} um is below {PAIR_FINGER_MIN:.2f} um, where "
                        f"the VIN line of the middle row meets the drain track (met2 spacing)")
    if _above(finger, PAIR_FINGER_MAX):
        problems.append(f"pair: finger {finger:g} um is above {PAIR_FINGER_MAX:.2f} um, where "
                        f"pair diffusion lies over 15 um from a p+ tap (LU.2)")
    if _above(tail.finger_w, finger):
        problems.append(f"tail: finger {tail.finger_w:g} um is wider than the pair finger "
                        f"{finger:g} um, so the tail row reaches past the pair row into the "
                        f"folder's p+ ring")
    if _below(tail.finger_w, finger - TAIL_SHORTER_MAX):
        problems.append(f"tail: finger {tail.finger_w:g} um is more than {TAIL_SHORTER_MAX:.2f} um "
                        f"narrower than the pair finger {finger:g} um, so the NBIAS gate strap "
                        f"meets the VSS via pads (met1 spacing)")
    if _below(bleed.finger_w, BLEED_FINGER_MIN):
        problems.append(f"bleed: finger {bleed.finger_w:g} um is below {BLEED_FINGER_MIN:.2f} um, "
                        f"where its met2 tracks come closer than their spacing")
    if _above(bleed.finger_w, BLEED_FINGER_MAX):
        problems.append(f"bleed: finger {bleed.finger_w:g} um is above {BLEED_FINGER_MAX:.2f} um, "
                        f"where bleed diffusion lies over 15 um from the n+ ring (LU.3)")

    # gate lengths
    for name, device, least in (("pair", pair, STRAP_L_MIN), ("tail", tail, STRAP_L_MIN),
                                ("bleed", bleed, STRAP_L_MIN),
                                ("bias.pref", chosen.pref, STRAP_L_MIN),
                                ("bias.amp_load", chosen.amp_load, STRAP_L_MIN),
                                ("bias.amp_in", chosen.amp_in, AMP_IN_L_MIN),
                                ("bias.nsink", chosen.nsink, NSINK_L_MIN),
                                ("bias.amp_ref", chosen.amp_ref, AMP_REF_L_MIN)):
        if _below(device.l, least):
            problems.append(f"{name}: L {device.l:g} um is below {least:.2f} um, the shortest "
                            f"gate whose contacts the generator draws correctly")

    # bias block
    for name in ("pref", "amp_load", "amp_in"):
        width = getattr(chosen, name).finger_w
        if _below(width, BIAS_FINGER_MIN):
            problems.append(f"bias.{name}: W {width:g} um is below {BIAS_FINGER_MIN:.2f} um, "
                            f"where the X track meets the PBIAS track (met2 spacing)")
    if _below(chosen.nsink.finger_w, NSINK_FINGER_MIN):
        problems.append(f"bias.nsink: W {chosen.nsink.finger_w:g} um is below "
                        f"{NSINK_FINGER_MIN:.2f} um, where the TAIL track has no room under "
                        f"MNS's NBIAS pad")
    plan = bias.plan(chosen)
    floor = plan.centre + bias.PD_Y + bias.TAIL_ABOVE_PD
    if plan.tail_strip < floor:
        problems.append(
            f"unit_resistor: L {chosen.unit_l:g} um leaves the bias string "
            f"{(floor - plan.tail_strip) / 1000:.3f} um short of lifting MNT's TAIL strip "
            f"{bias.TAIL_ABOVE_PD / 1000:.1f} um above the PD track, which runs at half the bias "
            f"block's height of {plan.height / 1000:.2f} um")
    return problems


def refuse(chosen):
    """Raise LimitError when the generator can't draw the design."""
    problems = check(chosen)
    if problems:
        raise LimitError(problems)
