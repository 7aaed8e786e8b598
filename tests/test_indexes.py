import math

import numpy as np
import pytest

from curvewatch.indexes import IndexMeasureError, alignment_shift, conditioning, measure, settling

PATTERN = "0110010100"
T = 5e-9
RAMP = 1e-9
STEP = 10e-12
END = 12 * T
VDDIO, VMEAS, VINL, VINH = 3.3, 1.65, 0.8, 2.0
THRESHOLDS = {"vddio": VDDIO, "vmeas": VMEAS, "vinl": VINL, "vinh": VINH}
LOW, HIGH = 0.2, 3.1
SPAN = HIGH - LOW
OFFSET = 0.005 * VDDIO


# synthetic probes

def sampled(times, volts, step=STEP, end=END):
    """A piecewise-linear probe through the given corners, on a grid that holds every corner."""
    order = np.argsort(times, kind="stable")
    times, volts = np.asarray(times)[order], np.asarray(volts)[order]
    grid = np.union1d(np.concatenate([[0.0], np.arange(0.37 * step, end, step)]), times)
    return grid, np.interp(grid, times, volts)


def trapezoid(pattern=PATTERN, *, levels=None, ramp=RAMP, delay=0.0, knots=None, extra=()):
    """Linear ramps between the bit levels, starting at each edge; knots adds corners inside an edge's ramp."""
    level = [HIGH if bit == "1" else LOW for bit in pattern]
    for bit, volts in (levels or {}).items():
        level[bit] = volts
    points = [(0.0, level[0])]
    for k in range(1, len(pattern)):
        if pattern[k] != pattern[k - 1]:
            start = k * T + delay
            points.append((start, level[k - 1]))
            points += [(start + dt, volts) for dt, volts in (knots or {}).get(k, ())]
            points.append((start + ramp, level[k]))
    points += list(extra)
    points.append((END, level[-1]))
    times, volts = zip(*points)
    return sampled(times, volts)


def ramp_time(level, rising=True):
    """Time after the edge at which a plain ramp crosses level."""
    return RAMP * ((level - LOW) if rising else (HIGH - level)) / SPAN


def seconds(expected, rel=1e-9):
    # pytest.approx alone would accept any time within its 1e-12 absolute floor
    return pytest.approx(expected, rel=rel, abs=0)


def pick(measured, index, arc):
    matches = [entry for entry in measured["entries"] if (entry["index"], entry["arc"]) == (index, arc)]
    assert len(matches) == 1, (index, arc)
    return matches[0]


def run(t, v, pattern=PATTERN, shift=0.0):
    return measure(t, v, pattern=pattern, bit_time=T, shift=shift, **THRESHOLDS)


# entries and arcs

EDGE_LABELS = ["bit 1 rising", "bit 3 falling", "bit 5 rising", "bit 6 falling", "bit 7 rising", "bit 8 falling"]


def test_entries_follow_the_default_pattern():
    measured = run(*trapezoid())
    keys = [(entry["index"], entry["arc"], entry["class"]) for entry in measured["entries"]]
    assert keys == (
        [("high_level", "bits 1-2", "level"), ("low_level", "bits 3-4", "level"),
         ("overshoot", "after bit 1 rising", "shoot"), ("downshoot", "after bit 3 falling", "shoot"),
         ("high_pulse", "bit 5", "timing"), ("high_pulse", "bit 7", "timing"), ("low_pulse", "bit 6", "timing")]
        + [("rise_time", label, "timing") for label in EDGE_LABELS if "rising" in label]
        + [("fall_time", label, "timing") for label in EDGE_LABELS if "falling" in label]
        + [("monotony", label, "shape") for label in EDGE_LABELS]
        + [("vmeas_delay", label, "timing") for label in EDGE_LABELS]
    )
    assert all(entry["failure"] is None for entry in measured["entries"])
    assert measured["high_level"] == pytest.approx(HIGH)
    assert measured["low_level"] == pytest.approx(LOW)
    assert measured["swing"] == pytest.approx(SPAN)
    assert measured["vt_time"] == seconds(T + ramp_time(VMEAS))


def test_pattern_without_runs_or_pulses_leaves_entries_out():
    alternating = {entry["index"] for entry in run(*trapezoid("0101010"), pattern="0101010")["entries"]}
    assert alternating == {"overshoot", "downshoot", "high_pulse", "low_pulse", "vmeas_delay"}

    pairs = {entry["index"] for entry in run(*trapezoid("0011001100"), pattern="0011001100")["entries"]}
    assert pairs == {"high_level", "low_level", "overshoot", "downshoot", "rise_time", "fall_time", "monotony",
                     "vmeas_delay"}


def test_level_runs_are_two_bits_after_an_edge():
    # bits 0-1 follow no edge and bits 4-6 are three bits long
    pattern = "0011000110"
    t, v = trapezoid(pattern)
    measured = run(t, v, pattern)
    assert [(entry["index"], entry["arc"]) for entry in measured["entries"] if entry["class"] == "level"] == [
        ("high_level", "bits 2-3")]
    assert measured["low_level"] is None
    assert not {"rise_time", "fall_time", "monotony"} & {entry["index"] for entry in measured["entries"]}
    records = settling(t, v, measured, pattern=pattern, bit_time=T, vddio=VDDIO)
    assert [(record["arc"], record["ok"]) for record in records] == [("bits 2-3", True), ("bits 7-8", True)]


# rise and fall time

RC = 0.4e-9


def rc_probe(pattern=PATTERN):
    t = np.union1d(np.arange(0.37 * STEP, END, STEP), T * np.arange(len(pattern) + 1))
    v = np.zeros(t.size)
    for k in range(1, len(pattern)):
        if pattern[k] != pattern[k - 1]:
            sign = 1 if pattern[k] == "1" else -1
            after = t > k * T
            v[after] += sign * VDDIO * -np.expm1(-(t[after] - k * T) / RC)
    return t, v


def test_rc_edges_give_rc_ln4():
    measured = run(*rc_probe())
    for label in EDGE_LABELS:
        index = "rise_time" if "rising" in label else "fall_time"
        assert pick(measured, index, label)["value"] == seconds(RC * math.log(4), rel=0.005)
        directions = {crossing["direction"] for crossing in pick(measured, index, label)["crossings"]}
        assert directions == {"rising" if "rising" in label else "falling"}
    assert measured["swing"] == pytest.approx(VDDIO, rel=1e-6)


def test_edge_against_the_stimulus_is_not_taken_for_the_other():
    # bits 5 to 8 of the probe run opposite to the pattern that is measured
    measured = run(*rc_probe("0110001010"))
    for index, label in (("rise_time", "bit 5 rising"), ("fall_time", "bit 6 falling"),
                         ("rise_time", "bit 7 rising")):
        entry = pick(measured, index, label)
        assert entry["value"] is None
        assert entry["failure"].startswith(f"no {label.split()[-1]} crossing")
    assert pick(measured, "rise_time", "bit 1 rising")["value"] == seconds(RC * math.log(4), rel=0.005)
    assert pick(measured, "fall_time", "bit 3 falling")["value"] == seconds(RC * math.log(4), rel=0.005)


# overshoot and downshoot

def test_damped_ring_gives_its_known_peak():
    decay, omega = 1 / 0.4e-9, 2 * math.pi / 0.8e-9
    t = np.concatenate([[0.0], np.arange(0.37e-12, END, 1e-12)])
    v = np.full(t.size, LOW)
    for k in range(1, len(PATTERN)):
        if PATTERN[k] != PATTERN[k - 1]:
            sign = 1 if PATTERN[k] == "1" else -1
            after = t > k * T
            age = t[after] - k * T
            v[after] += sign * SPAN * (1 - np.exp(-decay * age) * np.cos(omega * age))
    peak_time = (math.pi - math.atan(decay / omega)) / omega
    ring = SPAN * math.exp(-decay * peak_time) * omega / math.hypot(decay, omega)

    measured = run(t, v)
    assert pick(measured, "overshoot", "after bit 1 rising")["value"] == pytest.approx(HIGH + ring, abs=2e-4)
    assert pick(measured, "downshoot", "after bit 3 falling")["value"] == pytest.approx(LOW - ring, abs=2e-4)


def bump(time, base, height):
    return [(time - 0.05e-9, base), (time, base + height), (time + 0.05e-9, base)]


@pytest.mark.parametrize("first, later", [(0.3, 0.5), (0.5, 0.3)])
def test_shoots_take_the_extreme_after_their_edge(first, later):
    # the larger bumps before each first edge must be ignored
    extra = (bump(0.5 * T, LOW, 3.6) + bump(2.5 * T, HIGH, -3.6)
             + bump(2 * T, HIGH, first) + bump(5.5 * T, HIGH, later)
             + bump(4 * T, LOW, -first) + bump(9 * T, LOW, -later))
    measured = run(*trapezoid(extra=extra))
    assert pick(measured, "overshoot", "after bit 1 rising")["value"] == pytest.approx(HIGH + max(first, later))
    assert pick(measured, "downshoot", "after bit 3 falling")["value"] == pytest.approx(LOW - max(first, later))


# valid pulses

def test_trapezoid_pulse_widths_at_vinh_and_vinl():
    measured = run(*trapezoid())
    high = T + ramp_time(VINH, rising=False) - ramp_time(VINH)
    low = T + ramp_time(VINL) - ramp_time(VINL, rising=False)
    for arc in ("bit 5", "bit 7"):
        entry = pick(measured, "high_pulse", arc)
        assert entry["value"] == seconds(high)
        assert [(c["threshold"], c["level"], c["direction"]) for c in entry["crossings"]] == [
            ("Vinh", VINH, "rising"), ("Vinh", VINH, "falling")]
    entry = pick(measured, "low_pulse", "bit 6")
    assert entry["value"] == seconds(low)
    assert [(c["threshold"], c["direction"]) for c in entry["crossings"]] == [("Vinl", "falling"), ("Vinl", "rising")]

    # the closing crossing is searched from the opening one until the edge after the closing edge
    first, second = entry["crossings"]
    assert (first["after"], first["until"]) == (seconds(6 * T), seconds(7 * T))
    assert (second["after"], second["until"]) == (first["time"], seconds(8 * T))


# Vmeas delay and alignment

def test_vmeas_delay_ignores_shift_which_moves_the_level_window():
    t, v = trapezoid()
    plain, shifted = run(t, v), run(t, v, shift=0.5e-9)
    for label in EDGE_LABELS:
        expected = ramp_time(VMEAS, rising="rising" in label)
        assert pick(plain, "vmeas_delay", label)["value"] == seconds(expected)
        assert pick(shifted, "vmeas_delay", label)["value"] == seconds(expected)
    # the shifted window [14.5, 15.5] ns takes half of the falling ramp from 15 ns
    assert shifted["high_level"] == pytest.approx(0.875 * HIGH + 0.125 * LOW)
    assert plain["high_level"] == pytest.approx(HIGH)


def test_delayed_copy_aligns_on_vt():
    # the bump ends 0.15 ns before the second bit of bits 1-2, so only an aligned window leaves it out
    delay = 0.37e-9
    reference = trapezoid(extra=bump(2 * T - 0.2e-9, HIGH, 0.4))
    playback = trapezoid(delay=delay, extra=bump(2 * T - 0.2e-9 + delay, HIGH, 0.4))
    measured_reference = run(*reference)
    shift = alignment_shift(measured_reference, run(*playback))
    assert shift == seconds(delay)

    measured_playback = run(*playback, shift=shift)
    for ours, theirs in zip(measured_reference["entries"], measured_playback["entries"]):
        assert (ours["index"], ours["arc"]) == (theirs["index"], theirs["arc"])
        moved = delay if ours["index"] == "vmeas_delay" else 0.0
        if isinstance(ours["value"], bool):
            assert ours["value"] == theirs["value"]
        else:
            assert theirs["value"] == pytest.approx(ours["value"] + moved, rel=1e-9, abs=1e-15)
    worst = [record["worst"] for record in settling(*playback, measured_playback, pattern=PATTERN, bit_time=T,
                                                    vddio=VDDIO, shift=shift)]
    assert worst == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_alignment_shift_needs_both_vt_times():
    flat = run(*sampled([0.0, END], [LOW, LOW]))
    good = run(*trapezoid())
    with pytest.raises(IndexMeasureError, match="the reference has no Vt crossing .*no rising crossing of Vmeas"):
        alignment_shift(flat, good)
    with pytest.raises(IndexMeasureError, match="the playback has no Vt crossing"):
        alignment_shift(good, flat)
    with pytest.raises(IndexMeasureError, match="no vt_time"):
        alignment_shift({}, good)


# monotony

@pytest.mark.parametrize("edge, direction", [(1, "rising"), (3, "falling")])
@pytest.mark.parametrize("dips, monotonic", [
    ((0.0101, 0.005), False), ((0.005, 0.0101), False),
    ((0.0099, 0.005), True), ((0.005, 0.0099), True),
])
def test_monotony_limit_is_one_percent_of_vddio(edge, direction, dips, monotonic):
    sign = 1 if direction == "rising" else -1
    knots = []
    for number, (base, dip) in enumerate(zip((1.2, 1.9) if sign > 0 else (2.1, 1.4), dips)):
        start = 0.3e-9 + 0.3e-9 * number
        knots += [(start, base), (start + 0.05e-9, base - sign * dip * VDDIO), (start + 0.1e-9, base)]
    measured = run(*trapezoid(knots={edge: knots}))
    for label in EDGE_LABELS:
        expected = monotonic if label == f"bit {edge} {direction}" else True
        assert pick(measured, "monotony", label)["value"] is expected


# conditioning

def kink(level, rising, slow_below, slow_above, height=0.02, reach=20e-12):
    """Corners that slow the ramp to height per slow_below / slow_above around its crossing of level."""
    center = ramp_time(level, rising)
    slope = SPAN / RAMP
    sign = 1 if rising else -1
    before, after = slow_below if rising else slow_above, slow_above if rising else slow_below
    outer_before, outer_after = before + reach, after + reach
    return [(center - outer_before, level - sign * slope * outer_before),
            (center - before, level - sign * height), (center, level),
            (center + after, level + sign * height),
            (center + outer_after, level + sign * slope * outer_after)]


def allowance_limit(value):
    return max(0.05 * value, 2e-12) / 2


TARGETS = {
    "Vmeas": ("vmeas_delay", "bit 1 rising", 1, VMEAS, True, ramp_time(VMEAS)),
    "Vinh": ("high_pulse", "bit 5", 5, VINH, True, T + ramp_time(VINH, False) - ramp_time(VINH)),
    "Vinl": ("low_pulse", "bit 6", 6, VINL, False, T + ramp_time(VINL) - ramp_time(VINL, False)),
    "20%": ("rise_time", "bit 5 rising", 5, LOW + 0.2 * SPAN, True, 0.6 * RAMP),
    "80%": ("fall_time", "bit 3 falling", 3, LOW + 0.8 * SPAN, False, 0.6 * RAMP),
}


def find(records, index, arc, threshold, level):
    """The record of a crossing, the earlier one where a pulse crosses its threshold twice."""
    matches = [record for record in records if (record["index"], record["arc"], record["threshold"]) ==
               (index, arc, threshold) and record["level"] == pytest.approx(level)]
    assert len(matches) in (1, 2)
    return matches[0]


@pytest.mark.parametrize("threshold", sorted(TARGETS))
@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_conditioning_limit_on_every_threshold(threshold, ratio):
    index, arc, edge, level, rising, width = TARGETS[threshold]
    limit = allowance_limit(width)
    slow = ratio * limit * 0.02 / OFFSET
    t, v = trapezoid(knots={edge: kink(level, rising, slow, slow)})
    measured = run(t, v)
    assert pick(measured, index, arc)["value"] == seconds(width)

    record = find(conditioning(t, v, measured, vddio=VDDIO), index, arc, threshold, level)
    assert record["limit"] == seconds(limit)
    assert record["shift"] == seconds(ratio * limit, rel=1e-6)
    assert record["ok"] is (ratio < 1)


@pytest.mark.parametrize("below, above", [(10e-12, 25e-12), (25e-12, 10e-12)])
def test_conditioning_takes_the_worse_offset(below, above):
    t, v = trapezoid(knots={1: kink(VMEAS, True, below, above)})
    measured = run(t, v)
    record = find(conditioning(t, v, measured, vddio=VDDIO), "vmeas_delay", "bit 1 rising", "Vmeas", VMEAS)
    assert record["shift"] == seconds(OFFSET * max(below, above) / 0.02, rel=1e-6)
    assert record["ok"] is False


def test_conditioning_checks_every_crossing_and_floors_the_allowance():
    t, v = trapezoid()
    records = conditioning(t, v, run(t, v), vddio=VDDIO)
    assert {record["threshold"] for record in records} == {"Vmeas", "Vinh", "Vinl", "20%", "80%"}
    assert len(records) == 2 * 2 + 2 + 2 * 6 + 6
    assert all(record["ok"] for record in records)

    # a 60 ps ramp crosses Vmeas 30 ps after its edge, where 5 % is below the 2 ps floor
    t, v = trapezoid(ramp=60e-12)
    record = find(conditioning(t, v, run(t, v), vddio=VDDIO), "vmeas_delay", "bit 1 rising", "Vmeas", VMEAS)
    assert record["limit"] == seconds(1e-12)


def test_conditioning_reports_a_vanished_crossing_as_infinite():
    t, v = trapezoid(levels={5: VINH + 0.01})
    measured = run(t, v)
    assert pick(measured, "high_pulse", "bit 5")["value"] is not None
    records = [record for record in conditioning(t, v, measured, vddio=VDDIO)
               if (record["index"], record["arc"]) == ("high_pulse", "bit 5")]
    assert [record["shift"] for record in records] == [math.inf, math.inf]
    assert not any(record["ok"] for record in records)


# settling

@pytest.mark.parametrize("up, down, worst, settled", [
    (0.0201, 0.0, 0.0201, False), (0.0199, 0.0, 0.0199, True),
    (0.015, 0.021, 0.021, False), (0.021, 0.015, 0.021, False),
    (0.019, 0.012, 0.019, True), (0.012, 0.019, 0.019, True),
])
def test_settling_limit_is_two_percent_of_vddio(up, down, worst, settled):
    extra = bump(4.2 * T, LOW, up * VDDIO) + bump(4.5 * T, LOW, -down * VDDIO)
    t, v = trapezoid(extra=extra)
    records = settling(t, v, run(t, v), pattern=PATTERN, bit_time=T, vddio=VDDIO)
    assert [record["arc"] for record in records] == ["bits 1-2", "bits 3-4", "bits 8-9"]
    record = records[1]
    assert record["worst"] == pytest.approx(worst * VDDIO)
    assert record["limit"] == pytest.approx(0.02 * VDDIO)
    assert record["ok"] is settled
    assert records[0]["ok"] and records[2]["ok"]


# failures by name

def test_missing_crossing_is_a_named_failure():
    measured = run(*trapezoid(levels={6: 1.02}))
    entry = pick(measured, "low_pulse", "bit 6")
    assert entry["value"] is None
    assert entry["failure"] == ("no falling crossing of Vinl = 0.8 V during the one-bit low pulse of bit 6 "
                                "(30 ns to 35 ns, lowest 1.02 V)")
    assert pick(measured, "fall_time", "bit 6 falling")["failure"].startswith(
        "no falling crossing of the 20 % point of the swing = 0.78 V after bit 6 falling")
    assert pick(measured, "monotony", "bit 6 falling")["value"] is None
    assert pick(measured, "rise_time", "bit 5 rising")["failure"] is None


def test_edge_that_reaches_80_percent_before_20_percent_is_a_named_failure():
    # bit 0 idles above the 20 % point, and edge 1 overshoots 80 % before it dips below 20 %
    measured = run(*trapezoid(levels={0: 1.0}, knots={1: [(0.3e-9, 2.8), (0.5e-9, 0.5)]}))
    entry = pick(measured, "rise_time", "bit 1 rising")
    assert entry["value"] is None
    assert entry["failure"] == ("the 80 % point of the swing is crossed at 5.253 ns, before the 20 % point "
                                "of the swing at 5.554 ns, after bit 1 rising")
    assert pick(measured, "monotony", "bit 1 rising")["failure"] == entry["failure"]


def test_missing_level_is_a_named_failure():
    t, v = trapezoid(extra=[(4.5 * T, LOW)])
    keep = t <= 4.5 * T
    measured = run(t[keep], v[keep])
    assert pick(measured, "high_level", "bits 1-2")["value"] == pytest.approx(HIGH)
    reason = "the window 24 ns to 25 ns of bits 3-4 lies outside the waveform (0 ns to 22.5 ns)"
    assert pick(measured, "low_level", "bits 3-4")["failure"] == reason
    assert measured["low_level"] is None and measured["swing"] is None
    assert pick(measured, "rise_time", "bit 1 rising")["failure"] == f"no swing, because low level: {reason}"
    assert pick(measured, "high_pulse", "bit 5")["failure"].endswith(
        "(the search from 25 ns starts after the waveform ends at 22.5 ns)")

    records = settling(t[keep], v[keep], measured, pattern=PATTERN, bit_time=T, vddio=VDDIO)
    assert [record["ok"] for record in records] == [True, False, False]
    assert records[1]["failure"] == f"no low level: {reason}"


def test_no_vt_crossing_is_a_named_failure():
    measured = run(*sampled([0.0, END], [LOW, LOW + 0.01]))
    assert measured["vt_time"] is None
    assert measured["vt_failure"].startswith("no rising crossing of Vmeas = 1.65 V after bit 1 rising (5 ns to 15 ns")
    assert "is not positive" in pick(measured, "rise_time", "bit 1 rising")["failure"]
    assert all(entry["value"] is None for entry in measured["entries"] if entry["class"] == "timing")


GOOD_T, GOOD_V = trapezoid()


@pytest.mark.parametrize("change, message", [
    ({"v": np.where(GOOD_T > 20e-9, np.nan, GOOD_V)}, "probe waveform: value nan"),
    ({"t": np.where(np.arange(GOOD_T.size) == 7, np.nan, GOOD_T)}, "probe time: value nan"),
    ({"t": GOOD_T[::-1]}, "not strictly increasing"),
    ({"t": GOOD_T[:-1]}, "values against"),
    ({"t": GOOD_T[:1], "v": GOOD_V[:1]}, "at least 2"),
    ({"pattern": "01x0"}, "string of 0 and 1"),
    ({"pattern": ""}, "string of 0 and 1"),
    ({"pattern": 101}, "string of 0 and 1"),
    ({"vinl": 2.0}, "0 < vinl < vmeas < vinh < vddio"),
    ({"vinl": 2.1}, "0 < vinl < vmeas < vinh < vddio"),
    ({"vmeas": 3.4}, "0 < vinl < vmeas < vinh < vddio"),
    ({"bit_time": 0.0}, "bit_time must be positive"),
    ({"bit_time": -T}, "bit_time must be positive"),
    ({"shift": math.nan}, "shift must be finite"),
])
def test_garbled_input_raises(change, message):
    arguments = {"t": GOOD_T, "v": GOOD_V, "pattern": PATTERN, "bit_time": T, **THRESHOLDS, **change}
    t, v = arguments.pop("t"), arguments.pop("v")
    with pytest.raises(IndexMeasureError, match=message):
        measure(t, v, **arguments)


def test_garbled_measurement_raises():
    measured = run(GOOD_T, GOOD_V)
    with pytest.raises(IndexMeasureError, match="no entries"):
        conditioning(GOOD_T, GOOD_V, {"vt_time": 1e-9}, vddio=VDDIO)
    broken = {**measured, "entries": [{**pick(measured, "vmeas_delay", "bit 1 rising"), "crossings": [{"level": 1}]}]}
    with pytest.raises(IndexMeasureError, match="incomplete"):
        conditioning(GOOD_T, GOOD_V, broken, vddio=VDDIO)
    with pytest.raises(IndexMeasureError, match="no entries"):
        settling(GOOD_T, GOOD_V, None, pattern=PATTERN, bit_time=T, vddio=VDDIO)
    with pytest.raises(IndexMeasureError, match="not strictly increasing"):
        settling(GOOD_T[::-1], GOOD_V, measured, pattern=PATTERN, bit_time=T, vddio=VDDIO)


# interpolation on sparse samples that all differ

def test_crossing_interpolates_in_the_last_interval():
    t = np.array([0.0, 0.7, 1.2, 1.9, 2.6]) * 1e-9
    v = np.array([0.11, 0.13, 0.52, 1.37, 2.93])
    measured = measure(t, v, pattern="01", bit_time=1e-9, **THRESHOLDS)
    crossing = 1.9e-9 + (VMEAS - 1.37) / (2.93 - 1.37) * 0.7e-9
    assert measured["vt_time"] == seconds(crossing, rel=1e-12)
    assert pick(measured, "vmeas_delay", "bit 1 rising")["value"] == seconds(crossing - 1e-9, rel=1e-12)


@pytest.mark.parametrize("times, volts, found", [
    ((0.0, 0.5, 1.5, 2.4), (0.1, 0.2, 0.9, 2.5), 1.5 + 0.75 / 1.6 * 0.9),
    ((0.0, 0.5, 1.5, 2.4), (0.1, 0.2, 0.9, 1.8), None),
    ((0.0, 0.6, 1.4, 2.4), (0.1, 1.5, 2.9, 3.0), None),
])
def test_crossing_interpolated_outside_its_bit_is_not_taken(times, volts, found):
    # rising edge at 1 ns and falling edge at 2 ns; the second probe crosses at 2.25 ns, the third at 0.69 ns
    measured = measure(np.array(times) * 1e-9, np.array(volts), pattern="010", bit_time=1e-9, **THRESHOLDS)
    entry = pick(measured, "vmeas_delay", "bit 1 rising")
    if found is None:
        assert entry["value"] is None
        assert entry["failure"].startswith("no rising crossing of Vmeas = 1.65 V after bit 1 rising (1 ns to 2 ns")
    else:
        assert entry["value"] == seconds(found * 1e-9 - 1e-9)


def test_level_and_settling_interpolate_off_the_grid():
    t = np.array([0.0, 0.9, 1.4, 2.3, 2.9, 3.1]) * 1e-9
    v = np.array([0.07, 0.12, 3.02, 3.24, 3.21, 3.17])
    measured = measure(t, v, pattern="0110", bit_time=1e-9, **THRESHOLDS)
    # window 2.8 to 3.0 ns: 3.215 V interpolated, 3.21 V sampled, 3.19 V interpolated in the last interval
    level = ((3.215 + 3.21) / 2 + (3.21 + 3.19) / 2) / 2
    assert measured["high_level"] == pytest.approx(level, rel=1e-12)

    record, = settling(t, v, measured, pattern="0110", bit_time=1e-9, vddio=VDDIO)
    start = 3.02 + (3.24 - 3.02) * 0.6 / 0.9
    assert record["worst"] == pytest.approx(level - start, rel=1e-12)
