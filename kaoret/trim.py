"""Production trim of the sleep rail."""

import math
from numbers import Integral, Real

from kaoret.errors import KaoretError

CODES = range(8)

# Distances closer than this count as a tie, so float rounding never picks the code
TIE_MV = 1e-6

# Window of a good part, and the settling rule's agreement, which also bounds a reading's rise
WINDOW_MV = (250.0, 350.0)
RISE_MV = 2.0

# Readings all under this were taken in volts
VOLTS_BELOW_MV = 5.0

# The bank moved the pin by at least 121.1 mV from code 0 to code 7 at every process corner
# and supply end at 25 C (ss at 1.62 V, extracted sleep block, CI run of commit e856ad0).
# A full sweep that spans less than a third of that was not moved by the code.
FLAT_SPAN_MV = 40.0


class TrimReject(KaoretError):
    """The part trims to no code inside the window."""


def _check_reading(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise KaoretError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise KaoretError(f"{what} is not finite: {value!r}")
    return float(value)


def _check_code(code, what):
    if isinstance(code, bool) or not isinstance(code, Integral):
        raise KaoretError(f"{what} is not an integer code: {code!r}")
    if not CODES.start <= code < CODES.stop:
        raise KaoretError(f"{what} {code} is outside 0..7")
    return int(code)


def _check_supply(supply_mv):
    supply_mv = _check_reading(supply_mv, "supply")
    if supply_mv <= 0:
        raise KaoretError(f"supply must be positive, got {supply_mv} mV")
    return supply_mv


def _check_levels(readings, supply_mv):
    """Refuse readings of {code: mV} that are negative, above the supply, or rise from one code to the next."""
    for code in sorted(readings):
        reading = readings[code]
        if reading < 0:
            raise KaoretError(f"reading at code {code} is negative: {reading} mV")
        if reading > supply_mv:
            raise KaoretError(f"reading at code {code} is above the {supply_mv:g} mV supply: {reading} mV")
        previous = readings.get(code - 1)
        if previous is not None and reading > previous + RISE_MV:
            raise KaoretError(f"reading rises from {previous} mV at code {code - 1} to {reading} mV "
                              f"at code {code}, but a stronger bank must lower the rail")


def _check_sweep(entries, supply_mv, full):
    """{code: (reading_mv, retains)} of (code, reading_mv, retains) entries, each checked, and the readings checked together.

    A full sweep must hold every code.
    """
    values = {}
    for entry in entries:
        if not isinstance(entry, tuple) or len(entry) != 3:
            raise KaoretError(f"sweep entry is not a (code, reading_mv, retains) tuple: {entry!r}")
        code, reading, retains = entry
        code = _check_code(code, "code")
        reading = _check_reading(reading, f"reading at code {code}")
        if not isinstance(retains, bool):
            raise KaoretError(f"retains at code {code} is not True or False: {retains!r}")
        if code in values:
            raise KaoretError(f"code {code} appears twice in the sweep")
        values[code] = (reading, retains)
    if not values:
        raise KaoretError("empty sweep, no code was read")
    readings = {code: reading for code, (reading, _) in values.items()}
    _check_levels(readings, supply_mv)
    missing = [code for code in CODES if code not in readings]
    if full and missing:
        raise KaoretError(f"sweep has no reading at code {', '.join(map(str, missing))}; every code 0 to 7 must be read")
    if max(readings.values()) < VOLTS_BELOW_MV:
        raise KaoretError(f"every reading is under {VOLTS_BELOW_MV:g} mV, so the sweep looks like volts, not millivolts")
    _check_moves(readings)
    return values


def _check_moves(readings):
    """Refuse readings of {code: mV} that the code did not move.

    Every code 0 to 7 must span FLAT_SPAN_MV. Fewer codes must
    span more than the settling agreement, because neighbouring codes stepped
    the pin by at least 6.1 mV in the CI run that set FLAT_SPAN_MV.
    """
    first, last = min(readings), max(readings)
    span = readings[first] - readings[last]
    if len(readings) == len(CODES) and span < FLAT_SPAN_MV:
        raise KaoretError(f"the pin moves only {span:.1f} mV from code {first} to code {last}, under {FLAT_SPAN_MV:g} mV, "
                          f"so the code does not reach the bank")
    if last > first and span <= RISE_MV:
        raise KaoretError(f"codes {first} to {last} read {readings[first]} and {readings[last]} mV, "
                          f"within {RISE_MV:g} mV, so the code does not reach the bank")


def pick_code(sweep, *, supply_mv, target_mv=300.0):
    """Code of a full sweep (code, reading_mv, retains) nearest target_mv among those that retain."""
    supply_mv = _check_supply(supply_mv)
    target_mv = _check_reading(target_mv, "target")
    try:
        entries = list(sweep)
    except TypeError:
        raise KaoretError(f"sweep is not iterable: {sweep!r}") from None
    values = _check_sweep(entries, supply_mv, full=True)

    retaining = [(code, reading) for code, (reading, retains) in sorted(values.items()) if retains]
    if not retaining:
        listed = ", ".join(f"{code}: {reading:.1f} mV" for code, (reading, _) in sorted(values.items()))
        raise TrimReject(f"no code retains the pattern ({listed})")
    return _nearest_in_window(retaining, target_mv)


def _nearest_in_window(retaining, target_mv):
    """Retaining code nearest the target, or a reject when its reading lies outside the window."""
    nearest = min(abs(reading - target_mv) for _, reading in retaining)
    tied = [(reading, -code) for code, reading in retaining
            if abs(reading - target_mv) <= nearest + TIE_MV]
    # On a tie take the lower reading, the stronger bank with more retention margin
    reading, negative_code = min(tied)
    low, high = WINDOW_MV
    if not low <= reading <= high:
        raise TrimReject(f"best retaining code {-negative_code} reads {reading} mV, outside {low:g} to {high:g} mV, "
                         f"so the part is rejected")
    return -negative_code


def pick_bracketed(readings, *, supply_mv, target_mv=300.0):
    """The code that a full sweep would pick, proved from consecutive codes around the target, or None.

    readings maps each read code to (reading_mv, retains). Because a stronger code
    never raises the rail, the full sweep's pick lies among the read codes when the
    first reads at or above the target (or is code 0) and the last at or below it
    (or is code 7). None means the read codes cannot prove the pick, because the
    target lies outside them or the nearest of them does not retain.
    """
    supply_mv = _check_supply(supply_mv)
    target_mv = _check_reading(target_mv, "target")
    if not isinstance(readings, dict) or not readings:
        raise KaoretError(f"readings must map codes to (reading_mv, retains): {readings!r}")
    entries = []
    for code, entry in readings.items():
        if not isinstance(entry, tuple) or len(entry) != 2:
            raise KaoretError(f"entry at code {code} is not a (reading_mv, retains) pair: {entry!r}")
        entries.append((code, *entry))
    values = _check_sweep(entries, supply_mv, full=False)
    codes = sorted(values)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise KaoretError(f"read codes {codes} are not consecutive")

    # The target must lie between the read codes
    first, last = codes[0], codes[-1]
    if not (first == CODES.start or values[first][0] >= target_mv) or not (last == CODES.stop - 1 or values[last][0] <= target_mv):
        return None

    # The nearest read code must retain, or a farther code might win
    nearest = min(codes, key=lambda code: (abs(values[code][0] - target_mv), values[code][0]))
    if not values[nearest][1]:
        return None
    return _nearest_in_window([(code, values[code][0]) for code in codes if values[code][1]], target_mv)


def settled_reading(read, code, interval_s=0.1, tolerance_mv=2.0, max_reads=50):
    """Read the pin every interval_s after a code change until two readings agree.

    read(code, elapsed_s) returns the pin voltage in mV, elapsed_s seconds after
    the code was set. The later reading of the first agreeing pair is returned.
    """
    code = _check_code(code, "code")
    interval_s = _check_reading(interval_s, "interval_s")
    tolerance_mv = _check_reading(tolerance_mv, "tolerance_mv")
    if interval_s <= 0 or tolerance_mv <= 0:
        raise KaoretError(f"interval_s and tolerance_mv must be positive, got {interval_s} and {tolerance_mv}")
    if isinstance(max_reads, bool) or not isinstance(max_reads, Integral) or max_reads < 2:
        raise KaoretError(f"max_reads must be an integer of at least 2, got {max_reads!r}")

    # Wait out the rail's own settling. The sleeping rail has a time constant of tens
    # of ms at a slow part (about 1.5 pF x 72 mV / 3 pA = 36 ms), so a reading taken
    # within milliseconds of a code change is still falling from the kick.
    previous = None
    for count in range(1, max_reads + 1):
        elapsed_s = count * interval_s
        reading = _check_reading(read(code, elapsed_s), f"reading at code {code}, {elapsed_s:.3g} s")
        if previous is not None and abs(reading - previous) <= tolerance_mv:
            return reading
        previous = reading
    raise KaoretError(
        f"code {code} did not settle within {tolerance_mv} mV in {max_reads} reads "
        f"{interval_s} s apart (last {previous:.3f} mV)"
    )


def trim_sweep(read_settled, retains, codes=CODES):
    """Step the codes in ascending order and return the (code, reading_mv, retains) sweep."""
    codes = list(codes)
    if not codes:
        raise KaoretError("no codes to step")
    for code in codes:
        _check_code(code, "code")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise KaoretError(f"codes must be stepped in strictly ascending order, got {codes}")

    sweep = []
    for code in codes:
        sweep.append((code, read_settled(code), retains(code)))
    return sweep


def production_trim(read_settled, retains, *, supply_mv, codes=CODES, target_mv=300.0):
    """Return the trim code from read_settled(code) -> mV and retains(code) -> bool."""
    return pick_code(trim_sweep(read_settled, retains, codes), supply_mv=supply_mv, target_mv=target_mv)
