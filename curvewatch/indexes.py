"""Correlation indexes of one probe waveform, after the product-board method."""

from dataclasses import dataclass

import numpy as np

from . import tables

LEVEL_WINDOW = (1.8, 2.0)
EDGE_FRACTIONS = {"20%": 0.2, "80%": 0.8}
MONOTONY_FRACTION = 0.01
TIMING_FRACTION = 0.05
TIMING_FLOOR = 2e-12
TIMING_INDEXES = ("high_pulse", "low_pulse", "rise_time", "fall_time", "vmeas_delay")
THRESHOLD_NAMES = {"Vmeas": "Vmeas", "Vinh": "Vinh", "Vinl": "Vinl",
                   "20%": "the 20 % point of the swing", "80%": "the 80 % point of the swing"}


class IndexMeasureError(ValueError):
    pass


# input checks

def _checked(call, *args, **keywords):
    try:
        return call(*args, **keywords)
    except tables.TableError as error:
        raise IndexMeasureError(str(error)) from error


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise IndexMeasureError(f"{name} = {value!r} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise IndexMeasureError(f"{name} must be {'positive' if positive else 'finite'}, got {value}")
    return value


def _pattern(pattern):
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"0", "1"}:
        raise IndexMeasureError(f"pattern {pattern!r} must be a non-empty string of 0 and 1")
    return pattern


def _thresholds(vddio, vmeas, vinl, vinh):
    vddio = _number("vddio", vddio, positive=True)
    vmeas, vinl, vinh = (_number(name, value) for name, value in
                         (("vmeas", vmeas), ("vinl", vinl), ("vinh", vinh)))
    if not 0 < vinl < vmeas < vinh < vddio:
        raise IndexMeasureError(
            f"thresholds must satisfy 0 < vinl < vmeas < vinh < vddio, got vinl = {vinl:.4g} V, "
            f"vmeas = {vmeas:.4g} V, vinh = {vinh:.4g} V and vddio = {vddio:.4g} V"
        )
    return vddio, vmeas, vinl, vinh


def _ns(time):
    return f"{time * 1e9:.4g} ns"


# waveform

class _Wave:
    def __init__(self, t, v):
        self.t = _checked(tables.increasing_axis, "probe time", t)
        self.v = _checked(tables.finite_vector, "probe waveform", v)
        if self.v.size != self.t.size:
            raise IndexMeasureError(f"probe waveform: {self.v.size} values against {self.t.size} time points")
        # Window ends computed from bit times may miss the record ends by rounding only.
        self.slack = 1e-9 * (self.t[-1] - self.t[0])

    def offset(self, volts):
        return _Wave(self.t, self.v + volts)

    def covers(self, start, end):
        return start >= self.t[0] - self.slack and end <= self.t[-1] + self.slack

    def span(self):
        return f"{_ns(self.t[0])} to {_ns(self.t[-1])}"

    def segment(self, start, end):
        """Times and values on [start, end] with interpolated ends; the window must lie in the record."""
        start, end = max(start, self.t[0]), min(end, self.t[-1])
        inside = (self.t > start) & (self.t < end)
        times = np.concatenate([[start], self.t[inside], [end]])
        ends = np.interp([start, end], self.t, self.v)
        values = np.concatenate([ends[:1], self.v[inside], ends[1:]])
        return times, values

    def mean(self, start, end):
        times, values = self.segment(start, end)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * (times[-1] - times[0])))

    def crossing(self, level, direction, start, end=None):
        """First crossing of level in direction within [start, end), or None; end None runs to the record end."""
        end = np.inf if end is None else end
        try:
            return tables.crossing_in(self.t, self.v, level, direction, start, end)
        except tables.TableError:
            raise IndexMeasureError(f"direction {direction!r} is neither rising nor falling") from None

    def missing(self, name, level, direction, context, start, end):
        """Words for a crossing that is not there, with the extreme the waveform reached instead."""
        text = f"no {direction} crossing of {THRESHOLD_NAMES[name]} = {level:.3g} V {context}"
        stop = self.t[-1] if end is None else min(end, self.t[-1])
        if start >= stop:
            return f"{text} (the search from {_ns(start)} starts after the waveform ends at {_ns(self.t[-1])})"
        _, values = self.segment(start, stop)
        extreme = f"highest {np.max(values):.3g} V" if direction == "rising" else f"lowest {np.min(values):.3g} V"
        until = f"to the end at {_ns(self.t[-1])}" if end is None or end > self.t[-1] else f"to {_ns(end)}"
        return f"{text} ({_ns(start)} {until}, {extreme})"


# pattern

@dataclass(frozen=True)
class _Edge:
    bit: int
    direction: str
    time: float
    next_time: float | None

    @property
    def label(self):
        return f"bit {self.bit} {self.direction}"

    def window(self, shift):
        return self.time + shift, None if self.next_time is None else self.next_time + shift


def _edges(pattern, bit_time):
    bits = [k for k in range(1, len(pattern)) if pattern[k] != pattern[k - 1]]
    edges = []
    for number, bit in enumerate(bits):
        following = bits[number + 1] * bit_time if number + 1 < len(bits) else None
        edges.append(_Edge(bit, "rising" if pattern[bit] == "1" else "falling", bit * bit_time, following))
    return edges


def _runs(pattern):
    """(value, first bit, length) of every run of equal bits."""
    runs, start = [], 0
    for k in range(1, len(pattern) + 1):
        if k == len(pattern) or pattern[k] != pattern[start]:
            runs.append((pattern[start], start, k - start))
            start = k
    return runs


def _level_runs(pattern):
    """Two-bit runs that follow an edge; a run at bit 0 has no edge to settle from."""
    return [(value, start) for value, start, length in _runs(pattern) if length == 2 and start > 0]


def _pulses(pattern):
    """One-bit runs with an edge on both sides."""
    return [(value, start) for value, start, length in _runs(pattern)
            if length == 1 and 0 < start < len(pattern) - 1]


def _run_label(start):
    return f"bits {start}-{start + 1}"


# entries

def _entry(index, arc, kind, value=None, failure=None, crossings=()):
    return {"index": index, "arc": arc, "class": kind, "value": value, "failure": failure,
            "crossings": list(crossings)}


def _crossing_record(name, level, direction, after, until, time):
    return {"threshold": name, "level": float(level), "direction": direction, "after": float(after),
            "until": None if until is None else float(until), "time": time}


def _level(wave, value, start, bit_time, shift):
    index = "high_level" if value == "1" else "low_level"
    arc = _run_label(start)
    begin, finish = ((start + fraction) * bit_time + shift for fraction in LEVEL_WINDOW)
    if not wave.covers(begin, finish):
        return _entry(index, arc, "level", failure=_outside(wave, begin, finish, arc))
    return _entry(index, arc, "level", wave.mean(begin, finish))


def _outside(wave, begin, finish, arc):
    return f"the window {_ns(begin)} to {_ns(finish)} of {arc} lies outside the waveform ({wave.span()})"


def _shoot(wave, edge, shift):
    index = "overshoot" if edge.direction == "rising" else "downshoot"
    arc = f"after {edge.label}"
    start = edge.time + shift
    if not wave.covers(start, start):
        return _entry(index, arc, "shoot",
                      failure=f"the search from {_ns(start)} starts outside the waveform ({wave.span()})")
    _, values = wave.segment(start, wave.t[-1])
    return _entry(index, arc, "shoot", float(np.max(values) if edge.direction == "rising" else np.min(values)))


def _pulse(wave, value, start, edges, bit_time, shift, vinl, vinh):
    if value == "1":
        index, name, level, directions = "high_pulse", "Vinh", vinh, ("rising", "falling")
    else:
        index, name, level, directions = "low_pulse", "Vinl", vinl, ("falling", "rising")
    arc = f"bit {start}"
    context = f"during the one-bit {'high' if value == '1' else 'low'} pulse of bit {start}"
    closing = next(edge for edge in edges if edge.bit == start + 1)

    after, until = start * bit_time + shift, closing.time + shift
    first = wave.crossing(level, directions[0], after, until)
    if first is None:
        return _entry(index, arc, "timing", failure=wave.missing(name, level, directions[0], context, after, until))
    crossings = [_crossing_record(name, level, directions[0], after, until, first)]

    until = closing.window(shift)[1]
    second = wave.crossing(level, directions[1], first, until)
    if second is None:
        return _entry(index, arc, "timing", failure=wave.missing(name, level, directions[1], context, first, until),
                      crossings=crossings)
    crossings.append(_crossing_record(name, level, directions[1], first, until, second))
    return _entry(index, arc, "timing", second - first, crossings=crossings)


def _edge_points(wave, edge, shift, low_level, swing, swing_failure):
    """The edge's 20 % and 80 % crossings in edge order, or a failure."""
    if swing_failure:
        return None, swing_failure, []
    names = ("20%", "80%") if edge.direction == "rising" else ("80%", "20%")
    after, until = edge.window(shift)
    crossings = []
    for name in names:
        level = low_level + EDGE_FRACTIONS[name] * swing
        time = wave.crossing(level, edge.direction, after, until)
        if time is None:
            return None, wave.missing(name, level, edge.direction, f"after {edge.label}", after, until), crossings
        crossings.append(_crossing_record(name, level, edge.direction, after, until, time))
    first, second = (record["time"] for record in crossings)
    if second <= first:
        return None, (f"{THRESHOLD_NAMES[names[1]]} is crossed at {_ns(second)}, before "
                      f"{THRESHOLD_NAMES[names[0]]} at {_ns(first)}, after {edge.label}"), crossings
    return (first, second), None, crossings


def _monotony(wave, edge, points, limit):
    times, values = wave.segment(*points)
    if edge.direction == "rising":
        worst = np.max(np.maximum.accumulate(values) - values)
    else:
        worst = np.max(values - np.minimum.accumulate(values))
    return bool(worst <= limit)


def _swing(levels, failures):
    high, low = levels.get("high_level"), levels.get("low_level")
    if high is None or low is None:
        missing = [f"{name.replace('_', ' ')}: {failures[name]}" for name in ("high_level", "low_level")
                   if levels.get(name) is None]
        return None, "no swing, because " + "; ".join(missing)
    swing = high - low
    if swing <= 0:
        return swing, f"the swing {swing:.3g} V (high level {high:.3g} V, low level {low:.3g} V) is not positive"
    return swing, None


def measure(t, v, *, pattern, bit_time, vddio, vmeas, vinl, vinh, shift=0.0):
    """Every index of one probe waveform driven by pattern; shift moves the aligned windows."""
    wave = _Wave(t, v)
    pattern = _pattern(pattern)
    bit_time = _number("bit_time", bit_time, positive=True)
    vddio, vmeas, vinl, vinh = _thresholds(vddio, vmeas, vinl, vinh)
    shift = _number("shift", shift)
    edges = _edges(pattern, bit_time)
    entries = []

    # DC levels
    levels, failures = {}, {}
    for value, name in (("1", "high_level"), ("0", "low_level")):
        start = next((start for run_value, start in _level_runs(pattern) if run_value == value), None)
        if start is None:
            failures[name] = f"the pattern has no two-bit {'high' if value == '1' else 'low'} run"
            continue
        entry = _level(wave, value, start, bit_time, shift)
        entries.append(entry)
        levels[name], failures[name] = entry["value"], entry["failure"]
    swing, swing_failure = _swing(levels, failures)

    # over- and downshoot
    for direction in ("rising", "falling"):
        edge = next((edge for edge in edges if edge.direction == direction), None)
        if edge is not None:
            entries.append(_shoot(wave, edge, shift))

    # valid pulses
    for wanted in ("1", "0"):
        for value, start in _pulses(pattern):
            if value == wanted:
                entries.append(_pulse(wave, value, start, edges, bit_time, shift, vinl, vinh))

    # edge times and monotony, which need both runs for the swing
    if len(levels) == 2:
        points = {edge.bit: _edge_points(wave, edge, shift, levels["low_level"], swing, swing_failure)
                  for edge in edges}
        for index, direction in (("rise_time", "rising"), ("fall_time", "falling")):
            for edge in edges:
                if edge.direction == direction:
                    span, failure, crossings = points[edge.bit]
                    value = None if span is None else span[1] - span[0]
                    entries.append(_entry(index, edge.label, "timing", value, failure, crossings))
        limit = MONOTONY_FRACTION * vddio
        for edge in edges:
            span, failure, crossings = points[edge.bit]
            value = None if span is None else _monotony(wave, edge, span, limit)
            entries.append(_entry("monotony", edge.label, "shape", value, failure, crossings))

    # Vmeas delay, never aligned
    delays = {}
    for edge in edges:
        after, until = edge.window(0.0)
        time = wave.crossing(vmeas, edge.direction, after, until)
        if time is None:
            failure = wave.missing("Vmeas", vmeas, edge.direction, f"after {edge.label}", after, until)
            delays[edge.bit] = (None, failure)
            entries.append(_entry("vmeas_delay", edge.label, "timing", failure=failure))
        else:
            delays[edge.bit] = (time, None)
            entries.append(_entry("vmeas_delay", edge.label, "timing", time - edge.time,
                                  crossings=[_crossing_record("Vmeas", vmeas, edge.direction, after, until, time)]))

    first_rise = next((edge for edge in edges if edge.direction == "rising"), None)
    if first_rise is None:
        vt_time, vt_failure = None, f"the pattern {pattern} has no rising edge"
    else:
        vt_time, vt_failure = delays[first_rise.bit]

    return {"vt_time": vt_time, "vt_failure": vt_failure,
            "high_level": levels.get("high_level"), "low_level": levels.get("low_level"),
            "swing": swing, "entries": entries}


def alignment_shift(reference, playback):
    """Time by which the playback's Vt crossing trails the reference's."""
    times = []
    for name, measured in (("reference", reference), ("playback", playback)):
        if not isinstance(measured, dict) or "vt_time" not in measured:
            raise IndexMeasureError(f"the {name} measurement has no vt_time")
        if measured["vt_time"] is None:
            reason = measured.get("vt_failure") or "no reason recorded"
            raise IndexMeasureError(f"the {name} has no Vt crossing to align on: {reason}")
        times.append(_number(f"{name} vt_time", measured["vt_time"]))
    return times[1] - times[0]


# conditioning and settling

def _timing_allowance(value):
    return max(TIMING_FRACTION * abs(value), TIMING_FLOOR)


def _entries(measured):
    if not isinstance(measured, dict) or not isinstance(measured.get("entries"), list):
        raise IndexMeasureError("the measurement has no entries list")
    return measured["entries"]


def conditioning(t, v, measured, *, vddio, offset_frac=0.005):
    """How far each timing crossing moves when the waveform is offset by +-offset_frac of VDDIO."""
    wave = _Wave(t, v)
    vddio = _number("vddio", vddio, positive=True)
    offset = _number("offset_frac", offset_frac, positive=True) * vddio
    shifted = (wave.offset(offset), wave.offset(-offset))

    records = []
    for entry in _entries(measured):
        if entry.get("index") not in TIMING_INDEXES or entry.get("value") is None:
            continue
        limit = _timing_allowance(_number(f"{entry['index']} {entry.get('arc')} value", entry["value"])) / 2
        for crossing in entry.get("crossings", []):
            try:
                level, direction, after, until, time = (crossing[key] for key in
                                                        ("level", "direction", "after", "until", "time"))
            except (KeyError, TypeError):
                raise IndexMeasureError(
                    f"{entry['index']} {entry.get('arc')}: crossing record {crossing!r} is incomplete") from None
            moves = []
            for copy in shifted:
                found = copy.crossing(level, direction, after, until)
                moves.append(np.inf if found is None else abs(found - time))
            worst = max(moves)
            records.append({"index": entry["index"], "arc": entry["arc"], "threshold": crossing["threshold"],
                            "level": level, "shift": worst, "limit": limit, "ok": bool(worst < limit)})
    return records


def settling(t, v, measured, *, pattern, bit_time, vddio, tolerance_frac=0.02, shift=0.0):
    """Whether the second bit of every two-bit run stays within tolerance_frac of VDDIO of its DC level."""
    wave = _Wave(t, v)
    pattern = _pattern(pattern)
    bit_time = _number("bit_time", bit_time, positive=True)
    vddio = _number("vddio", vddio, positive=True)
    limit = _number("tolerance_frac", tolerance_frac, positive=True) * vddio
    shift = _number("shift", shift)
    entries = _entries(measured)

    records = []
    for value, start in _level_runs(pattern):
        name = "high_level" if value == "1" else "low_level"
        arc = _run_label(start)
        record = {"arc": arc, "level": measured.get(name), "worst": None, "limit": limit, "ok": False,
                  "failure": None}
        begin, finish = (start + 1) * bit_time + shift, (start + 2) * bit_time + shift
        if record["level"] is None:
            entry = next((entry for entry in entries if entry.get("index") == name), None)
            reason = entry["failure"] if entry is not None else "the measurement has no entry for it"
            record["failure"] = f"no {name.replace('_', ' ')}: {reason}"
        elif not wave.covers(begin, finish):
            record["failure"] = _outside(wave, begin, finish, arc)
        else:
            _, values = wave.segment(begin, finish)
            record["worst"] = float(np.max(np.abs(values - record["level"])))
            record["ok"] = record["worst"] <= limit
        records.append(record)
    return records
