"""Waveform measurements for the Siadel testbenches."""

import math
import sys

import numpy as np

PERIOD = 640e-12
LSB = 10e-12
BINS = 64


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not header or rows.size == 0:
        raise MeasureError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    wanted = {}
    for name in ["time", *names]:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        wanted[name] = columns[key]
    # ngspice can take steps shorter than the nine digits that wrdata prints, so drop repeated times
    steps = np.diff(wanted["time"])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time does not increase")
    keep = np.concatenate(([True], steps > 0))
    return {name: column[keep] for name, column in wanted.items()}


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    left, right = value[index], value[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def rises(time, value, level):
    """Times at which value rises through level, and the record's start if value starts above it.

    A testbench that starts in the running state has run and enable high from its first point.
    """
    times = crossings(time, value, level)
    if value[0] > level:
        times = np.concatenate(([time[0]], times))
    return times


def line_errors(time, line_in, line_out, period=PERIOD):
    """Line delay minus one period for each edge, pairing the nth input edge with the nth output edge.

    Both inputs are differential voltages; the line must be flushed at the start of the record.
    """
    edges_in = crossings(time, line_in)
    edges_out = crossings(time, line_out)
    count = min(len(edges_in), len(edges_out))
    if count < 2:
        raise MeasureError(f"only {count} edges came through the line")
    delays = edges_out[:count] - edges_in[:count]
    if np.any(delays <= 0):
        raise MeasureError("an output edge precedes its input edge, so the line was not flushed")
    return edges_in[:count], delays - period


def settled_index(errors, tolerance, after=16):
    """Index from which every error stays within tolerance, with at least `after` edges behind it."""
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(errors) - first < after:
        raise MeasureError(f"the error settles within {tolerance * 1e12:.3g} ps only {len(errors) - first} edges before the end")
    return first


def lock_cycles(edge_times, errors, enable_time, tolerance=10e-12, period=PERIOD):
    """Reference cycles from enable until the phase error stays within tolerance."""
    first = settled_index(errors, tolerance)
    return (edge_times[first] - enable_time) / period


def loop_gain(errors, high=100e-12, low=3e-12):
    """Loop gain per cycle from the exponential decay of the error between high and low."""
    magnitude = np.abs(errors)
    start = np.nonzero(magnitude > high)[0]
    start = start[-1] + 1 if len(start) else 0
    stop = np.nonzero(magnitude[start:] < low)[0]
    stop = start + (stop[0] if len(stop) else len(magnitude) - start)
    window = magnitude[start:stop]
    if len(window) < 3:
        raise MeasureError(f"only {len(window)} cycles decay between {high * 1e12:.3g} and {low * 1e12:.3g} ps")
    if np.any(np.sign(errors[start:stop]) != np.sign(errors[start])):
        raise MeasureError("the error changes sign while it decays, so the loop is not first order there")
    slope = np.polyfit(np.arange(len(window)), np.log(window), 1)[0]
    return 1.0 - math.exp(slope)


def locked_before(errors, count=8, tolerance=10e-12):
    """Largest error magnitude over the last count edges, which must lie within tolerance."""
    if len(errors) < count:
        raise MeasureError(f"only {len(errors)} edges, {count} needed")
    worst = float(np.max(np.abs(errors[-count:])))
    if worst > tolerance:
        raise MeasureError(f"the error over the last {count} edges reaches {worst * 1e12:.3g} ps, over {tolerance * 1e12:.3g} ps")
    return worst


def static_error(errors, count=16):
    """Magnitude of the mean error over the last count edges."""
    if len(errors) < count:
        raise MeasureError(f"only {len(errors)} edges, {count} needed")
    return abs(float(np.mean(errors[-count:])))


def average(time, value, start, stop):
    """Time average of value between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def wrap(value, size=BINS):
    """Value moved into [-size/2, size/2)."""
    return (np.asarray(value) + size / 2) % size - size / 2


def code_errors(event_times, clock_times, codes, lsb=LSB, bins=BINS):
    """Each code's error in LSB against the event's phase, with the offset taken from the median."""
    event_times, clock_times, codes = map(np.asarray, (event_times, clock_times, codes))
    if len(event_times) == 0 or len(event_times) != len(codes):
        raise MeasureError(f"{len(event_times)} events but {len(codes)} codes")
    last = np.searchsorted(clock_times, event_times) - 1
    if np.any(last < 0):
        raise MeasureError("an event comes before the first clock edge")
    phase = (event_times - clock_times[last]) / lsb
    raw = (codes - phase) % bins
    angle = np.angle(np.mean(np.exp(2j * np.pi * raw / bins)))
    centre = angle * bins / (2 * np.pi)
    offset = centre + np.median(wrap(raw - centre, bins))
    return wrap(raw - offset, bins)


def wrap_covered(codes, wrap_bins=(60, 61, 62, 63, 0)):
    """Fail unless at least one code falls in the wrap bins, where the ring ladder closes."""
    hits = [int(code) for code in codes if int(code) in wrap_bins]
    if not hits:
        raise MeasureError(f"no code in the wrap bins {wrap_bins}, codes were {[int(code) for code in codes]}")
    return len(hits)


def window_decisions(edge_times, flag_time, flag_level, period=PERIOD, delay=None):
    """For each line input edge, whether its edge pair stayed inside the near window.

    Line edge n is compared with the ref edge about one period later, and the detector raises its outside
    flag some time after that pair. The decision is inside when the flag does not rise, and is not already
    high, within one period that starts `delay` after the line edge (half a period unless given). Edges
    whose period runs past the record are dropped.
    """
    delay = 0.5 * period if delay is None else delay
    edge_times = np.asarray(edge_times)
    flag_time, flag_level = np.asarray(flag_time), np.asarray(flag_level)
    if len(flag_time) < 2 or len(flag_level) != len(flag_time):
        raise MeasureError("no record of the outside flag")
    high = float(np.max(flag_level))
    if high <= 0:
        raise MeasureError("the outside flag never rises, so no pair was ever outside the window")
    level = 0.5 * high
    flags = crossings(flag_time, flag_level, level)
    starts = edge_times + delay
    if len(starts) == 0 or starts[0] < flag_time[0]:
        raise MeasureError("the outside flag's record does not cover the first edges")
    starts = starts[starts + period <= flag_time[-1]]
    already = np.interp(starts, flag_time, flag_level) > level
    rose = np.array([np.any((flags > start) & (flags <= start + period)) for start in starts], dtype=bool)
    return ~(already | rose)


def near_window(errors, inside, after=8):
    """Error magnitude at which the window decision last turns from outside to inside as the loop settles.

    The figure is the mean magnitude of the last error outside and the first inside. Both must lie on one
    side of zero and approach it, and at least `after` later edges must stay inside.
    """
    count = min(len(errors), len(inside))
    errors = np.asarray(errors)[:count]
    inside = np.asarray(inside, dtype=bool)[:count]
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        raise MeasureError("every decision is inside, so the window edge is never crossed")
    last = outside[-1]
    if count - last - 1 < after:
        raise MeasureError(f"only {count - last - 1} edges stay inside the window at the end, {after} needed")
    before, first = errors[last], errors[last + 1]
    if np.sign(before) != np.sign(first) or abs(before) <= abs(first):
        raise MeasureError(f"the decision turns inside between errors of {before * 1e12:.3g} and {first * 1e12:.3g} ps, "
                           "which do not approach zero from one side")
    return 0.5 * (abs(before) + abs(first)), last


def offset_window(ref_times, fb_times, flag_time, flag_level, period=PERIOD, delay=None):
    """Edges of the near window from a sweep of fb against ref, as (early, late) offsets of fb.

    Each ref edge is paired with the nearest fb edge, and its decision is read as window_decisions reads
    it. The window must hold one run of inside decisions with outside ones on both sides, and each edge is
    the midpoint of the offsets on either side of it.
    """
    ref_times, fb_times = np.asarray(ref_times), np.asarray(fb_times)
    if len(ref_times) < 3 or len(fb_times) < 3:
        raise MeasureError("too few ref or fb edges in the sweep")
    nearest = np.abs(fb_times[None, :] - ref_times[:, None]).argmin(axis=1)
    offsets = fb_times[nearest] - ref_times
    inside = window_decisions(ref_times, flag_time, flag_level, period, delay)
    offsets = offsets[:len(inside)]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("fb does not move steadily later against ref")
    index = np.nonzero(inside)[0]
    if len(index) == 0:
        raise MeasureError("no pair of the sweep is inside the window")
    first, last = index[0], index[-1]
    if first == 0 or last == len(inside) - 1 or len(index) != last - first + 1:
        raise MeasureError("the inside decisions are not one run with outside ones on both sides")
    return 0.5 * (offsets[first - 1] + offsets[first]), 0.5 * (offsets[last] + offsets[last + 1])


def farthest(values, target):
    """The value farthest from target, which is the worst of a figure judged in a band about it."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


def report(**figures):
    """Print figures as name = number for the sign-off parser."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name} has no value")
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
