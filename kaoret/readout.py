"""Figures and convergence checks from ngspice output."""

import math
import re
from numbers import Real

from kaoret.errors import KaoretError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

# ngspice 45 notes when an operating point falls back to a transient one
# ("Transient op started", "Transient op finished successfully",
# "Transient op failed, timestep too small")
_FALLBACK = re.compile(r"transient\s+op\b", re.IGNORECASE)


def parse_figures(text):
    """Return {name: value} from every `name = number` line of ngspice output."""
    if not isinstance(text, str):
        raise KaoretError(f"ngspice output is not text: {type(text).__name__}")

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not _NUMBER.match(value):
            raise KaoretError(f"line {number}: figure {name} has no numeric value: {line.strip()!r}")
        value = float(value)
        if name in figures and figures[name] != value:
            raise KaoretError(f"line {number}: figure {name} given twice, {figures[name]!r} and {value!r}")
        figures[name] = value
    return figures


def require(figures, names):
    """Return the named figures, or fail naming every one that is missing."""
    names = [names] if isinstance(names, str) else list(names)
    missing = [name for name in names if name not in figures]
    if missing:
        raise KaoretError(f"missing figures: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def check_op_fallback(log_text):
    """Fail if the log shows an operating point solved as a transient.

    ngspice prints these notes on stderr unless it runs with -o, so pass both streams.
    """
    if not isinstance(log_text, str):
        raise KaoretError(f"ngspice log is not text: {type(log_text).__name__}")
    for line in log_text.splitlines():
        if _FALLBACK.search(line):
            raise KaoretError(f"operating point fell back to a transient: {line.strip()!r}")


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise KaoretError(f"{what} is not a finite number: {value!r}")
    return float(value)


def check_rail_agreement(v_mv, v_low_gmin_mv, limit_mv=2.0):
    """Return the rail's move in mV when gmin is ten times lower, failing above limit_mv."""
    v_mv = _finite(v_mv, "rail")
    v_low_gmin_mv = _finite(v_low_gmin_mv, "rail at low gmin")
    limit_mv = _finite(limit_mv, "limit_mv")
    move = abs(v_mv - v_low_gmin_mv)
    if move > limit_mv:
        raise KaoretError(
            f"rail moves {move:.3f} mV with gmin ten times lower "
            f"({v_mv:.4f} mV and {v_low_gmin_mv:.4f} mV), limit {limit_mv} mV"
        )
    return move


def check_current_agreement(i, i_low_gmin, limit_pct=2.0):
    """Return the current's move in percent of the larger magnitude, failing above limit_pct."""
    i = _finite(i, "current")
    i_low_gmin = _finite(i_low_gmin, "current at low gmin")
    limit_pct = _finite(limit_pct, "limit_pct")
    if i == 0 or i_low_gmin == 0:
        raise KaoretError(f"zero current cannot be compared ({i!r} and {i_low_gmin!r})")
    move = 100 * abs(i - i_low_gmin) / max(abs(i), abs(i_low_gmin))
    if move > limit_pct:
        raise KaoretError(
            f"current moves {move:.3f}% with gmin ten times lower "
            f"({i:.6g} and {i_low_gmin:.6g}), limit {limit_pct}%"
        )
    return move


def step_across(time, values, level, after):
    """Width of the time step in which values first rise through level at or after the time after.

    The samples are a simulator's own time points, so the step is the time between the
    last point below the level and the first point at or above it.
    """
    if len(time) != len(values) or len(time) < 2:
        raise KaoretError(f"waveform has {len(time)} times and {len(values)} values; need two or more of each, equal in number")
    for index in range(1, len(time)):
        _finite(time[index], "time")
        _finite(values[index], "value")
        if time[index] <= time[index - 1]:
            raise KaoretError(f"time does not rise at point {index}: {time[index - 1]!r} then {time[index]!r}")
        if time[index - 1] >= after and values[index - 1] < level <= values[index]:
            return time[index] - time[index - 1]
    raise KaoretError(f"the waveform never rises through {level:g} after {after:g}")
