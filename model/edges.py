"""Edges, delays, duty, jitter and pulse checks on waveforms and edge lists."""

import numpy as np

STATES = ("whole", "cut", "lost")


class EdgeError(Exception):
    pass


def waveform(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise EdgeError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2:
        raise EdgeError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise EdgeError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EdgeError("time does not increase")
    return time, values


def edge_list(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise EdgeError("an edge list must be one row of finite times")
    if np.any(np.diff(times) <= 0):
        raise EdgeError("edge times do not increase")
    return times


def crossings(time, values, level):
    """Times at which the waveform crosses level, rising and falling, linearly interpolated."""
    time, values = waveform(time, values)
    above = values > level
    found = {}
    for name, index in (("rise", np.nonzero(~above[:-1] & above[1:])[0]),
                        ("fall", np.nonzero(above[:-1] & ~above[1:])[0])):
        before, after = values[index], values[index + 1]
        found[name] = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    return found["rise"], found["fall"]


def transitions(time, values, low, high):
    """10 % to 90 % style durations: (end time, duration) of every rising and every falling edge."""
    if not low < high:
        raise EdgeError(f"low level {low} is not below high level {high}")
    low_rise, low_fall = crossings(time, values, low)
    high_rise, high_fall = crossings(time, values, high)
    found = {}
    for name, starts, ends in (("rise", low_rise, high_rise), ("fall", high_fall, low_fall)):
        pairs = []
        for end in ends:
            before = starts[starts < end]
            if len(before):
                pairs.append((end, end - before[-1]))
        found[name] = np.array(pairs).reshape(-1, 2)
    return found["rise"], found["fall"]


def delays(reference, later, longest):
    """For each reference edge, the time to the first later edge after it, which must come within longest."""
    reference, later = edge_list(reference), edge_list(later)
    result = []
    for edge in reference:
        following = later[later > edge]
        if not len(following) or following[0] - edge > longest:
            raise EdgeError(f"no edge follows the one at {edge:.6g} s within {longest:.3g} s")
        result.append(following[0] - edge)
    return np.array(result)


def duty(rising, falling):
    """Duty of each period from one rising edge to the next, which must hold exactly one falling edge."""
    rising, falling = edge_list(rising), edge_list(falling)
    if len(rising) < 2:
        raise EdgeError("duty needs at least two rising edges")
    result = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise EdgeError(f"{len(inside)} falling edges in the period starting at {start:.6g} s")
        result.append((inside[0] - start) / (end - start))
    return np.array(result)


def jitter(times):
    """Standard deviation of the edge times about the straight line through them (a steady period)."""
    times = edge_list(times)
    if len(times) < 3:
        raise EdgeError("jitter needs at least three edges")
    index = np.arange(len(times))
    slope, offset = np.polyfit(index, times, 1)
    return float(np.std(times - (slope * index + offset), ddof=2))


def windows(time, values, starts):
    """The waveform in each window from one start to the next, the last running to the end."""
    time, values = waveform(time, values)
    starts = edge_list(starts)
    if starts[0] < time[0] or starts[-1] >= time[-1]:
        raise EdgeError("a window starts outside the waveform")
    ends = np.append(starts[1:], time[-1])
    return [values[(time >= start) & (time <= end)] for start, end in zip(starts, ends)]


def peaks(time, values, starts):
    return np.array([part.max() for part in windows(time, values, starts)])


def pulse_states(time, values, starts, low, high):
    """State of the output pulse in each window: whole, cut or lost.

    A pulse is whole when the output passes high and then returns below low inside its window,
    cut when it leaves low without doing both, and lost when it never leaves low. For low
    pulses pass the waveform mirrored (VDDH less the values).
    """
    if not low < high:
        raise EdgeError(f"low level {low} is not below high level {high}")
    states = []
    for part in windows(time, values, starts):
        if not len(part) or part.max() <= low:
            states.append("lost")
            continue
        above = np.nonzero(part >= high)[0]
        whole = len(above) and part[above[0]:].min() <= low
        states.append("whole" if whole else "cut")
    return states


def worst_error(model, measured):
    """The edge whose model value is furthest from the measured one, and that error in percent."""
    if not measured or set(model) != set(measured):
        raise EdgeError(f"model edges {sorted(model)} and measured edges {sorted(measured)} differ")
    errors = {}
    for edge, value in measured.items():
        if not (np.isfinite(value) and np.isfinite(model[edge])) or value == 0:
            raise EdgeError(f"edge {edge}: can't compare model {model[edge]} with measured {value}")
        errors[edge] = abs(model[edge] - value) / abs(value) * 100
    edge = max(errors, key=errors.get)
    return edge, errors[edge]
