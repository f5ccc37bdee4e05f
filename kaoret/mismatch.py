"""Threshold mismatch of the kit's devices."""

import math
import os
import pathlib
import re

from kaoret.errors import KaoretError

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "PDK_ROOT is not set")) / "sky130A" / "libs.tech" / "combined" / "continuous"
_CONSTANT = re.compile(r"^\+\s*(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", re.M)
_PARAMETER = re.compile(r"(\w+)\s*=\s*\{([^{}]*)\}")


def matching_constants(text):
    """{name: value} of the threshold matching constants in the kit's global parameters."""
    found = {name: float(value) for name, value in _CONSTANT.findall(text)}
    if not found:
        raise KaoretError("no sw_mm_vth0 matching constant found in the kit's global parameters")
    return found


def subckt_expressions(text, device):
    """{parameter: expression} of one device's subcircuit in the kit's model file."""
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?(?=^\.model|^\.ends)", text, re.M | re.S)
    if not match:
        raise KaoretError(f"the kit's model file has no subcircuit {device}")
    body = match.group(0).replace("\n+", " ")
    return dict(_PARAMETER.findall(body))


def sigma_v(device, length_um, width_um, models=MODELS, constants=None, expressions=None):
    """Standard deviation of one device's threshold, from the kit's delvto with only its mismatch term left.

    The corner and process terms are set to zero and the unit normal draw to one,
    so the expression gives one sigma of the device's own threshold shift.
    """
    if constants is None:
        constants = matching_constants((pathlib.Path(models) / "models_global.spice").read_text())
    if expressions is None:
        expressions = subckt_expressions((pathlib.Path(models) / "models_fet.spice").read_text(), device)
    if "delvto" not in expressions:
        raise KaoretError(f"{device} has no delvto expression")

    def evaluate(expression, names):
        expression = re.sub(r"AGAUSS\([^()]*\)", "1", expression)
        try:
            return eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, names)
        except Exception as error:
            raise KaoretError(f"{device}: cannot evaluate '{expression}': {error}") from None

    names = _Names(constants, l=length_um, w=width_um, mult=1, mismatch_factor=1, MC_MM_SWITCH=1)
    for name, expression in expressions.items():
        if name.startswith("swx_") and re.search(rf"\b{name}\b", expressions["delvto"]):
            names[name] = evaluate(expression, names)
    sigma = abs(evaluate(expressions["delvto"], names))
    if not sigma > 0:
        raise KaoretError(f"{device} at {width_um} x {length_um} um has no threshold mismatch")
    return sigma


class _Names(dict):
    """Names of a kit expression. Corner terms that are not listed read as zero, matching constants must be known."""

    def __init__(self, constants, **values):
        super().__init__(constants, **values)

    def __missing__(self, name):
        if name.startswith("sw_mm_"):
            raise KaoretError(f"matching constant {name} is not in the kit's global parameters")
        if name.startswith("sw_"):
            return 0.0
        raise KeyError(name)
