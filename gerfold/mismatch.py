"""Mismatch of the kit's devices, from the constants of its statistical models."""

import functools
import math
import os
import re

from gerfold.design import RESISTORS

CONTINUOUS = os.path.join("libs.tech", "combined", "continuous")


class MismatchError(Exception):
    pass


def kit_root():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")


@functools.lru_cache(maxsize=None)
def _text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None


def constant(name, file="models_global.spice", root=None):
    path = os.path.join(root or kit_root(), CONTINUOUS, file)
    match = re.search(rf"^(?:\+|\.param)?\s*{re.escape(name)}\s*=\s*\{{?\s*"
                      rf"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", _text(path), re.M)
    if not match:
        raise MismatchError(f"{path}: no {name}")
    return float(match.group(1))


def vt_sigma(model, w, l, root=None):
    """One-sigma threshold shift (V) of a device of total width w and length l (um)."""
    if not (w > 0 and l > 0):
        raise MismatchError(f"{model}: no mismatch for W {w} um, L {l} um")
    return constant(f"sw_mm_vth0_{model}", root=root) / math.sqrt(w * l)


def unit_resistances(model, l, root=None):
    """Head and body (Ohm) of one res_high_po unit at nominal, from the kit's model."""
    path = os.path.join(root or kit_root(), CONTINUOUS, "models_resistors.spice")
    match = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s(.*?)^\.ends", _text(path), re.S | re.M)
    if not match:
        raise MismatchError(f"{path}: no subckt sky130_fd_pr__res_high_po")
    found = {}
    for key, pattern in {
        "dw": r"rbody_dw\s*=\s*\{([-+0-9.e]+)\+sw_polycd\*",
        "head_sheet": r"rhead_ps\s*=\s*([0-9.e]+)",
        "narrow": r"weff\s*=\s*\{w\+rbody_dw-([0-9.e]+)\*max\(([0-9.e]+)-w,0\)\+2\*sw_polycd\}",
        "dl": r"leff\s*=\s*\{l\+([0-9.e]+)\}",
        "head_w": r"rhead\s+\S+\s+\S+\s+rhead_model\s+w\s*=\s*\{weff\+([0-9.e]+)\}\s+l\s*=\s*1\b",
    }.items():
        hit = re.search(pattern, match.group(1))
        if not hit:
            raise MismatchError(f"{path}: can't read {key} of sky130_fd_pr__res_high_po")
        found[key] = [float(g) for g in hit.groups()]
    if model not in RESISTORS:
        raise MismatchError(f"{model} is not a res_high_po device")
    w = RESISTORS[model]
    narrow, corner_w = found["narrow"]
    weff = w + found["dw"][0] - narrow * max(corner_w - w, 0)  # sw_polycd at zero
    sheet = constant("sw_sky130_fd_pr__res_high_po_rs", "parameters_res_nom.spice", root)
    head_factor = constant("sw_poly_head_res", "parameters_res_nom.spice", root)
    head = found["head_sheet"][0] * head_factor / (weff + found["head_w"][0])
    body = sheet * (l + found["dl"][0]) / weff
    return head, body


def unit_sigma(model, l, head=None, body=None, root=None):
    """One-sigma relative change of one res_high_po unit of length l (um).

    The kit's mismatch terms divide by the drawn width and length (the subcircuit's w and l),
    not by the effective ones; head and body are drawn independently.
    """
    if model not in RESISTORS:
        raise MismatchError(f"{model} is not a res_high_po device")
    if head is None or body is None:
        head, body = unit_resistances(model, l, root)
    w = RESISTORS[model]
    body_sigma = constant("sw_mm_sky130_fd_pr__res_high_po", root=root) / math.sqrt(w * l)
    head_sigma = constant("sw_mm_sky130_fd_pr__res_generic_po_head", root=root) / math.sqrt(w)
    return math.hypot(body_sigma * body, head_sigma * head) / (body + head)
