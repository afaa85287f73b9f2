"""An analytic stand-in for the gm/ID tables: the EKV long-channel model with fixed constants."""

import math

from gerfold.tables import TableError

THERMAL = 0.02585          # V at 27 C
OXIDE = 8.4e-15            # F/um2
OVERLAP = 0.3e-15          # F/um, each side
JUNCTION = 1.0e-15         # F/um of width at zero bias


class Mos:
    vsb = (0.0, 0.9)
    vgs = (0.0, 1.8)
    vds = (0.0, 0.01, 1.8)

    def __init__(self, vth, slope_factor, mobility, gamma=0.4, phi=0.8, lam=0.02):
        self.vth0, self.n, self.k = vth, slope_factor, mobility
        self.gamma, self.phi, self.lam = gamma, phi, lam

    def vth(self, vsb):
        return self.vth0 + self.gamma * (math.sqrt(self.phi + vsb) - math.sqrt(self.phi))

    def id_w(self, vgs, vds, vsb, l):
        ut, n = THERMAL, self.n
        pinch = (vgs - self.vth(vsb)) / (n * ut)

        def f(v):
            return math.log1p(math.exp(v / 2)) ** 2

        scale = 2 * n * self.k * ut ** 2 / l
        return scale * (f(pinch) - f(pinch - vds / ut)) * (1 + self.lam * vds / l)

    def at(self, quantity, vgs, vds, vsb, l):
        for name, value, low, high in (("vgs", vgs, 0, 1.8), ("vds", vds, 0, 1.8), ("vsb", vsb, 0, 0.9),
                                       ("l", l, 0.15, 10)):
            if not low <= value <= high:
                raise TableError(f"{name} {value} is off the synthetic table")
        h = 1e-5
        current = self.id_w(vgs, vds, vsb, l)
        if quantity == "id_w":
            return current
        if quantity == "gm_id":
            return (self.id_w(vgs + h, vds, vsb, l) - self.id_w(vgs - h, vds, vsb, l)) / (2 * h) / current
        if quantity == "gds_id":
            low = max(vds - h, 0.0)
            return (self.id_w(vgs, vds + h, vsb, l) - self.id_w(vgs, low, vsb, l)) / (vds + h - low) / current
        if quantity == "gmbs_id":
            return (self.id_w(vgs, vds, vsb, l) - self.id_w(vgs, vds, vsb + h, l)) / h / current
        if quantity in ("gm_w", "gds_w", "gmbs_w"):
            return self.at(quantity[:-2] + "_id", vgs, max(vds, 1e-3), vsb, l) * self.id_w(vgs, max(vds, 1e-3), vsb, l)
        if quantity == "vth":
            return self.vth(vsb)
        if quantity == "vdsat":
            return max(2 * THERMAL, (vgs - self.vth(vsb)) / self.n) + 2 * THERMAL
        if quantity == "cgg_w":
            return OXIDE * l + 2 * OVERLAP
        if quantity == "cgs_w":
            return 2 / 3 * OXIDE * l + OVERLAP
        if quantity == "cgd_w":
            return OVERLAP
        if quantity == "cdd_w":
            return OVERLAP + JUNCTION
        if quantity == "cjd_w":
            return JUNCTION
        if quantity == "cj_gate_w":
            return JUNCTION / 4
        if quantity == "cj_area":
            return JUNCTION / 0.29 / 2
        if quantity == "cj_side":
            return JUNCTION / 20
        raise TableError(f"no quantity {quantity}")

    def vgs_for(self, id_w, vds, vsb, l):
        low, high = 0.0, 1.8
        for _ in range(80):
            middle = (low + high) / 2
            if self.id_w(middle, vds, vsb, l) < id_w:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def gm_id_for(self, id_w, vds, vsb, l):
        return self.at("gm_id", self.vgs_for(id_w, vds, vsb, l), vds, vsb, l)


class Resistor:
    head = 409.0

    def body(self, l):
        return 319.0 * (l + 0.247) / 0.689

    def unit(self, l):
        return self.head + self.body(l)

    def cap(self, l):
        return 0.12e-15 * 0.69 * (l + 2.08)


class Tables:
    corners = ("tt", "ss_hot")

    def __init__(self):
        self.devices = {
            "sky130_fd_pr__nfet_01v8_lvt": Mos(0.40, 1.35, 300e-6),
            "sky130_fd_pr__nfet_01v8": Mos(0.50, 1.40, 280e-6),
            "sky130_fd_pr__pfet_01v8": Mos(0.55, 1.45, 70e-6),
        }

    def mos(self, model, corner):
        if corner not in self.corners:
            raise TableError(f"no corner {corner}")
        if model not in self.devices:
            raise TableError(f"no table for {model} at {corner}")
        return self.devices[model]

    def resistor(self, model, corner):
        if corner not in self.corners:
            raise TableError(f"no corner {corner}")
        return Resistor()
