# ======================================================================
# measure.py   crossings, slews and charges of ngspice waveforms
# ======================================================================

import math
import pathlib

EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


class Unsettled(MeasureError):
    pass


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A transient has the scale time, and an operating point (scale None)
    has one row under whatever scale ngspice names.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if not header or (scale is not None and header[0] != scale):
        raise MeasureError(f"{path}: the first line is no header of vector names")
    if missing := [name for name in names if name not in header]:
        raise MeasureError(f"{path}: no vector {missing[0]}")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    if scale is None:
        if len(columns[header[0]]) != 1:
            raise MeasureError(f"{path}: an operating point has one row, not {len(columns[header[0]])}")
        return {name: columns[name][0] for name in names}

    times = columns[scale]
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two points of {scale}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name: columns[name] for name in (scale, *names)}


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossing(times, values, level, edge, after=None):
    """First time after `after` at which values pass level in the direction of edge."""
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is not one of {', '.join(EDGES)}")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs as many values as times, and two at least")
    start = times[0] if after is None else after
    sign = 1 if edge == "rise" else -1
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, now = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= now:
            share = before / (before - now)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if moment >= start:
                return moment
    raise MeasureError(f"never {edge}s through {level:.4g} after {start:.4g} s")


def delay(times, source, target, swing, source_edge, target_edge, threshold=0.5):
    """Time from the source's threshold crossing to the target's."""
    begin = crossing(times, source, threshold * swing, source_edge)
    end = crossing(times, target, threshold * swing, target_edge)
    return end - begin


def transition(times, values, swing, edge, low=0.2, high=0.8):
    """Time between the low and high thresholds, in the order of the edge."""
    if not 0 < low < high < 1:
        raise MeasureError(f"slew thresholds {low} and {high} are not 0 < low < high < 1")
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = crossing(times, values, first * swing, edge)
    end = crossing(times, values, second * swing, edge, after=begin)
    return end - begin


def settled(times, values, level, tolerance):
    """The last value must lie within tolerance of level."""
    if abs(values[-1] - level) > tolerance:
        raise Unsettled(f"ends at {values[-1]:.4g}, more than {tolerance:.3g} from {level:.4g}")


# ----------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------

def _at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment:.4g} s is after the last time point")


def integral(times, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside {times[0]:.4g} to {times[-1]:.4g} s")
    points = [(start, _at(times, values, start))]
    points += [(moment, value) for moment, value in zip(times, values) if start < moment < stop]
    points.append((stop, _at(times, values, stop)))
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


# ----------------------------------------------------------------------
# Worst of several side states
# ----------------------------------------------------------------------

def greatest(figures):
    """Key and value of the greatest figure of a dict."""
    if not figures:
        raise MeasureError("no figure to take the greatest of")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{key}: {value!r} is no finite figure")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]
