# ==============================================================================
# measure.py                        crossings, slews and energies of waveforms
# ==============================================================================

import math
from pathlib import Path


class MeasureError(ValueError):
    pass


# --- waveform files -------------------------------------------------------------

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].lower().split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}:1: header does not start with 'time'")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


# --- crossings ------------------------------------------------------------------

def _passes(times, values, level, edge):
    """(index, time) of every pass through level on a rising or falling edge; index ends the segment."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    for index in range(1, len(times)):
        earlier, later = values[index - 1], values[index]
        if edge == "rise" and earlier < level <= later or edge == "fall" and earlier > level >= later:
            fraction = (level - earlier) / (later - earlier)
            yield index, times[index - 1] + fraction * (times[index] - times[index - 1])


def crossing(times, values, level, edge, after=0.0):
    """First time after 'after' at which the waveform passes level on a rising or falling edge."""
    for index, time in _passes(times, values, level, edge):
        if times[index] >= after:
            return time
    raise MeasureError(f"the waveform never {'rises' if edge == 'rise' else 'falls'} through {level:.4g} "
                       f"after {after:.4g} s")


def crossings(times, values, level, edge):
    """Every time at which the waveform passes level on a rising or falling edge, in order."""
    return [time for _, time in _passes(times, values, level, edge)]


def delay(times, source, target, vdd, source_edge, target_edge, after=0.0, threshold=0.5):
    start = crossing(times, source, threshold * vdd, source_edge, after)
    end = crossing(times, target, threshold * vdd, target_edge, after)
    return end - start


def transition(times, values, vdd, edge, after=0.0, lower=0.2, upper=0.8):
    """Time between the lower and upper slew thresholds of one edge."""
    if not 0.0 < lower < upper < 1.0:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not in order")
    if edge == "rise":
        first = crossing(times, values, lower * vdd, "rise", after)
        second = crossing(times, values, upper * vdd, "rise", first)
    else:
        first = crossing(times, values, upper * vdd, "fall", after)
        second = crossing(times, values, lower * vdd, "fall", first)
    return second - first


def settled(values, vdd, edge, within=0.01):
    """Whether the last sample lies within a share of VDD of the rail the edge goes to."""
    final = values[-1]
    return final >= (1.0 - within) * vdd if edge == "rise" else final <= within * vdd


# --- charge and energy -------------------------------------------------------------

def integral(times, values, start, end):
    """Trapezoidal integral between two times, which must lie inside the waveform."""
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"integral from {start:.4g} to {end:.4g} s lies outside "
                           f"{times[0]:.4g} to {times[-1]:.4g} s")
    total = 0.0
    for index in range(1, len(times)):
        left = max(times[index - 1], start)
        right = min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span

        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.4g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span == 0.0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span
    return values[-1]


def supply_energy(times, current, vdd, start, end):
    """Energy drawn from a supply source; ngspice gives a source's current as negative when it delivers."""
    return -vdd * integral(times, current, start, end)


def internal_energy(times, current, vdd, start, end, leakage_current, load, output=None):
    """Energy of one event less leakage and less what the supply put on the load.

    The load term is C VDD times the output's rise between start and end, not
    C VDD squared, so a run that stops short of the rail is not charged for
    the part of the swing it did not simulate. A falling output takes nothing
    from the supply for its load, and gives a negative rise that is ignored.
    """
    energy = supply_energy(times, current, vdd, start, end) - vdd * leakage_current * (end - start)
    if output is not None:
        rise = value_at(times, output, end) - value_at(times, output, start)
        energy -= load * vdd * max(rise, 0.0)
    return energy


# --- side states ----------------------------------------------------------------

def slowest(results):
    """The side state whose delay is greatest; results are (side state, delay) pairs."""
    if not results:
        raise MeasureError("no side state was measured")
    best = None
    for side, value in results:
        if value is None or math.isnan(value):
            raise MeasureError(f"side state {side} has no delay")
        if best is None or value > best[1]:
            best = (side, value)
    return best
