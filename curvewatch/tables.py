"""Numeric helpers for I-V and V-t tables: interpolation, reduction, clamp split, ramps and TDR."""

import bisect

import numpy as np


class TableError(ValueError):
    pass


# input checks

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise TableError(f"{name}: expected a 1-D array, got shape {array.shape}")
    return array


def finite_vector(name, values):
    array = _vector(name, values)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise TableError(f"{name}: value {array[bad[0]]} at index {bad[0]} is not a number")
    return array


def increasing_axis(name, values, min_points=2):
    grid = finite_vector(name, values)
    if grid.size < min_points:
        raise TableError(f"{name}: {grid.size} points, at least {min_points} are needed")
    steps = np.diff(grid)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        k = bad[0]
        raise TableError(
            f"{name}: not strictly increasing at index {k + 1} ({grid[k]:.6g} then {grid[k + 1]:.6g})"
        )
    return grid


def _same_length(name, array, reference):
    if array.size != reference.size:
        raise TableError(f"{name}: {array.size} values against {reference.size} grid points")


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise TableError(f"{name} must be positive, got {value}")
    return value


def _valid_range(name, y):
    """First and last index of the one contiguous run of numbers in a column padded with NaN."""
    if np.isinf(y).any():
        k = np.flatnonzero(np.isinf(y))[0]
        raise TableError(f"{name}: infinite value at index {k}")
    valid = np.flatnonzero(~np.isnan(y))
    if valid.size < 2:
        raise TableError(f"{name}: {valid.size} numeric points, at least 2 are needed")
    first, last = int(valid[0]), int(valid[-1])
    if last - first + 1 != valid.size:
        hole = first + int(np.flatnonzero(np.isnan(y[first:last + 1]))[0])
        raise TableError(f"{name}: NaN at index {hole} inside its range {first}..{last}")
    return first, last


# interpolation

def interp(x, y, xq, *, name="table"):
    """Linear interpolation on a strictly increasing grid, never extrapolated."""
    x = increasing_axis(f"{name} x", x)
    y = finite_vector(f"{name} y", y)
    _same_length(f"{name} y", y, x)

    query = np.asarray(xq, dtype=float)
    if np.isnan(query).any():
        raise TableError(f"{name}: query is NaN")

    # Allow rounding noise at the ends (a sweep stop computed as 3.3000000000000003) and clip it
    # back onto the table; anything further out is a real extrapolation.
    slack = 1e-9 * (x[-1] - x[0])
    outside = (query < x[0] - slack) | (query > x[-1] + slack)
    if outside.any():
        value = query[outside].flat[0]
        raise TableError(f"{name}: query {value:.6g} outside the table range [{x[0]:.6g}, {x[-1]:.6g}]")

    result = np.interp(np.clip(query, x[0], x[-1]), x, y)
    if result.ndim == 0:
        return float(result)
    return result


# greedy point selection

def _ratio(error, limit):
    # a zero limit marks a flat column, which its end points reproduce exactly
    return np.divide(error, limit, out=np.zeros(np.shape(error)), where=limit > 0)


def _greedy(x, columns, limits, max_count, fixed=()):
    """Add the worst point of any column until every column is within its own limit.

    columns holds (first, last, y) per column, limits its absolute tolerance, a number or one
    value per point (zero for a flat column, which is left at its end points). Rows in fixed
    are always kept. Returns (kept, None) on success or (kept, (column, index, worst_ratio))
    when max_count points are not enough.
    """
    kept = sorted({index for first, last, _ in columns for index in (first, last)} | set(fixed))
    limits = [np.broadcast_to(np.asarray(limit, dtype=float), x.shape) for limit in limits]
    ratios = []
    for (first, last, y), limit in zip(columns, limits):
        ratio = np.zeros(y.size)
        if np.any(limit > 0):
            nodes = [index for index in kept if first <= index <= last]
            span = slice(first, last + 1)
            ratio[span] = _ratio(np.abs(np.interp(x[span], x[nodes], y[nodes]) - y[span]), limit[span])
        ratios.append(ratio)

    while True:
        peaks = [int(np.argmax(ratio)) for ratio in ratios]
        column = max(range(len(ratios)), key=lambda c: ratios[c][peaks[c]])
        index = peaks[column]
        worst = float(ratios[column][index])
        if worst <= 1.0:
            return np.array(kept, dtype=int), None
        if len(kept) >= max_count:
            return np.array(kept, dtype=int), (column, index, worst)

        position = bisect.bisect_left(kept, index)
        kept.insert(position, index)

        # refresh the two new segments of every column spanning the point
        for (first, last, y), limit, ratio in zip(columns, limits, ratios):
            if not np.any(limit > 0) or not first < index < last:
                continue
            left, right = kept[position - 1], kept[position + 1]
            for a, b in ((left, index), (index, right)):
                segment = slice(a, b + 1)
                line = np.interp(x[segment], [x[a], x[b]], [y[a], y[b]])
                ratio[segment] = _ratio(np.abs(line - y[segment]), limit[segment])


# Between the rails a table must also hold the larger of 1 uA and 1% of its own value,
# because a full-scale share of a clamp that carries amperes at the span ends is tens of uA,
# and that shows as false leakage at the bias point (design review R11).
RAIL_RELATIVE = 0.01
RAIL_FLOOR = 1e-6
# Reductions for a written file aim at 90% of each limit, which leaves room for its five
# printed digits.
PRINT_TARGET = 0.9


def rail_rows(vddio):
    """Rows every I-V table keeps: 0 V, VDDIO/2 and VDDIO."""
    return (0.0, round(vddio / 2, 6), vddio)


def rail_limits(x, y, tol_abs, band):
    """Per-point tolerance: tol_abs, and between band[0] and band[1] also the rail limit."""
    x = finite_vector("rail grid", x)
    y = _vector("rail column", y)
    _same_length("rail column", y, x)
    limit = np.full(x.size, float(tol_abs))
    if band is not None:
        low, high = band
        inside = (x >= low - 1e-9) & (x <= high + 1e-9)
        rail = np.maximum(RAIL_FLOOR, RAIL_RELATIVE * np.abs(np.nan_to_num(y)))
        limit[inside] = np.minimum(limit[inside], rail[inside]) if tol_abs > 0 else rail[inside]
    return limit


def reduce_columns(x, columns, tol_frac=0.01, max_rows=100, fixed=(), bands=None, target=1.0):
    """Row indices of a shared grid that keep every column within tol_frac of its full scale.

    fixed lists x values that are always kept. bands gives, per column, the (low, high) range
    of x where the column must also meet the rail limit, or None. target scales every limit,
    so that the rows leave room for the rounding of a printed file.
    """
    x = increasing_axis("reduce grid", x)
    tol_frac = _positive("tol_frac", tol_frac)
    target = _positive("target", target)
    if not columns:
        raise TableError("reduce_columns: no columns")
    bands = [None] * len(columns) if bands is None else list(bands)
    if len(bands) != len(columns):
        raise TableError(f"reduce_columns: {len(bands)} bands for {len(columns)} columns")

    prepared, limits = [], []
    for number, column in enumerate(columns):
        y = _vector(f"column {number}", column)
        _same_length(f"column {number}", y, x)
        first, last = _valid_range(f"column {number}", y)
        span = float(np.max(y[first:last + 1]) - np.min(y[first:last + 1]))
        prepared.append((first, last, y))
        limits.append(target * rail_limits(x, y, tol_frac * span, bands[number]))

    rows = []
    for value in fixed:
        match = np.flatnonzero(np.abs(x - value) <= 1e-9 * max(1.0, abs(value)))
        if match.size != 1:
            raise TableError(f"fixed row {value:.6g} is not on the grid")
        rows.append(int(match[0]))

    kept, failure = _greedy(x, prepared, limits, max_rows, rows)
    if failure:
        column, index, worst = failure
        raise TableError(
            f"column {column}: {max_rows} rows leave an error of {worst:.3g} times its limit "
            f"at x = {x[index]:.6g} (limit {100 * tol_frac:.3g}% of full scale"
            f"{', and the rail limit' if bands[column] is not None else ''})"
        )
    return kept


REDUCTION_STEPS = (0.0005, 0.001, 0.002, 0.005, 0.01)


def reduce_tightest(x, columns, steps=REDUCTION_STEPS, max_rows=100, fixed=(), bands=None, target=1.0):
    """The tightest reduction in steps that fits max_rows; returns (kept, tol_frac).

    The last step is the limit a reduced table must meet, so a table that misses it raises.
    A tighter fit is taken whenever the rows allow it, because a DC end point on a 50 ohm
    fixture magnifies a table error of 1% of full scale to over 1% of VDDIO.
    """
    failure = None
    for tol_frac in steps:
        try:
            return reduce_columns(x, columns, tol_frac, max_rows, fixed, bands, target), tol_frac
        except TableError as error:
            failure = error
    raise failure


def reduction_error(x, y, kept):
    """Worst error of one reduced column, as a fraction of that column's full scale."""
    x = increasing_axis("reduce grid", x)
    y = _vector("column", y)
    _same_length("column", y, x)
    first, last = _valid_range("column", y)

    kept = np.unique(np.asarray(kept, dtype=int))
    if kept.size and (kept[0] < 0 or kept[-1] >= x.size):
        raise TableError(f"kept indices run outside 0..{x.size - 1}")
    kept = kept[(kept >= first) & (kept <= last)]
    if kept.size < 2 or kept[0] != first or kept[-1] != last:
        raise TableError(f"kept rows must include the column's end rows {first} and {last}")

    values = y[first:last + 1]
    span = float(np.max(values) - np.min(values))
    error = float(np.max(np.abs(np.interp(x[first:last + 1], x[kept], y[kept]) - values)))
    if span == 0:
        return 0.0
    return error / span


def resample(t, v, max_points=1000, tol_abs=1e-3):
    """At most max_points samples, ends included, that rebuild the waveform within tol_abs."""
    t = increasing_axis("waveform time", t)
    v = finite_vector("waveform", v)
    _same_length("waveform", v, t)
    tol_abs = _positive("tol_abs", tol_abs)

    kept, failure = _greedy(t, [(0, t.size - 1, v)], [tol_abs], max_points)
    if failure:
        _, index, worst = failure
        raise TableError(
            f"waveform: {max_points} points leave an error of {worst * tol_abs:.3g} "
            f"at t = {t[index]:.6g} s (limit {tol_abs:.3g})"
        )
    worst = float(np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)))
    return t[kept], v[kept], worst


# I-V sweep refinement

def midpoint_estimates(v, i):
    """Interpolation error expected at the midpoint of each sweep interval, |I''| h^2 / 8."""
    v = increasing_axis("sweep voltage", v, min_points=3)
    i = finite_vector("sweep current", i)
    _same_length("sweep current", i, v)

    # three-point second derivative on the uneven grid
    width = np.diff(v)
    slope = np.diff(i) / width
    curvature = np.empty(v.size)
    curvature[1:-1] = 2 * np.diff(slope) / (width[:-1] + width[1:])
    curvature[0] = curvature[1]
    curvature[-1] = curvature[-2]
    return np.maximum(np.abs(curvature[:-1]), np.abs(curvature[1:])) * width ** 2 / 8


def refine(v, i, tol, min_step, ratios=False):
    """Midpoints of the sweep intervals whose interpolation error may exceed tol (in A).

    tol is a number or one value per point, and an interval takes the smaller of its two
    ends. With ratios, the estimate over tol of each midpoint is returned as well.
    """
    estimate = midpoint_estimates(v, i)
    v = np.asarray(v, dtype=float)
    min_step = _positive("min_step", min_step)
    tol = np.broadcast_to(np.asarray(tol, dtype=float), v.shape)
    if not np.all(np.isfinite(tol)) or np.any(tol <= 0):
        raise TableError("tol must be positive at every point")
    allowed = np.minimum(tol[:-1], tol[1:])
    split = (estimate > allowed) & (np.diff(v) >= 2 * min_step)
    midpoints = (v[:-1][split] + v[1:][split]) / 2
    if ratios:
        return midpoints, estimate[split] / allowed[split]
    return midpoints


def merge_points(v, i, v_new, i_new):
    """Merged sweep, sorted by voltage."""
    v = finite_vector("sweep voltage", v)
    i = finite_vector("sweep current", i)
    v_new = finite_vector("new voltage", v_new)
    i_new = finite_vector("new current", i_new)
    _same_length("sweep current", i, v)
    _same_length("new current", i_new, v_new)

    voltage = np.concatenate([v, v_new])
    current = np.concatenate([i, i_new])
    order = np.argsort(voltage, kind="stable")
    voltage, current = voltage[order], current[order]
    repeated = np.flatnonzero(np.diff(voltage) == 0)
    if repeated.size:
        raise TableError(f"sweep point {voltage[repeated[0]]:.6g} V appears twice")
    return voltage, current


# clamp split

def split_clamps(v, i_pad, i_ground, i_power, vddio, rel_tol=0.01, abs_tol=1e-6):
    """GND_clamp and POWER_clamp from the rail currents of a high-impedance sweep, on the pad axis."""
    v = increasing_axis("clamp sweep voltage", v)
    i_pad = finite_vector("pad current", i_pad)
    i_ground = finite_vector("ground rail current", i_ground)
    i_power = finite_vector("power rail current", i_power)
    for name, array in (("pad current", i_pad), ("ground rail current", i_ground),
                        ("power rail current", i_power)):
        _same_length(name, array, v)

    # Rail-to-rail leakage flows through both rails, so each rail is referred to its own
    # value at mid supply, where neither clamp conducts.
    middle = _positive("vddio", vddio) / 2
    gnd_clamp = i_ground - interp(v, i_ground, middle, name="ground rail current")
    power_clamp = i_power - interp(v, i_power, middle, name="power rail current")

    total = gnd_clamp + power_clamp
    allowed = np.maximum(rel_tol * np.abs(i_pad), abs_tol)
    bad = np.flatnonzero(np.abs(total - i_pad) > allowed)
    if bad.size:
        k = bad[np.argmax((np.abs(total - i_pad) / allowed)[bad])]
        raise TableError(
            f"clamp split at {v[k]:.6g} V: GND_clamp + POWER_clamp = {total[k]:.6g} A "
            f"but the pad current is {i_pad[k]:.6g} A (allowed difference {allowed[k]:.3g} A)"
        )
    return gnd_clamp, power_clamp


# DC operating point

def load_line(v, i_into_pad, v_fixture, r_fixture):
    """Pad voltage and current where the I-V table meets a resistor to v_fixture."""
    v = increasing_axis("load line voltage", v)
    current = finite_vector("load line current", i_into_pad)
    _same_length("load line current", current, v)
    v_fixture = float(v_fixture)
    r_fixture = _positive("r_fixture", r_fixture)

    # the difference is piecewise linear on the table, so each segment holds at most one root
    difference = current - (v_fixture - v) / r_fixture
    if np.any((difference[:-1] == 0) & (difference[1:] == 0)):
        k = np.flatnonzero((difference[:-1] == 0) & (difference[1:] == 0))[0]
        raise TableError(f"load line lies on the table from {v[k]:.6g} V to {v[k + 1]:.6g} V")

    roots = list(v[difference == 0])
    crossing = np.flatnonzero(difference[:-1] * difference[1:] < 0)
    for k in crossing:
        roots.append(v[k] - difference[k] * (v[k + 1] - v[k]) / (difference[k + 1] - difference[k]))
    roots.sort()

    if not roots:
        raise TableError(
            f"no operating point against {r_fixture:.6g} ohm to {v_fixture:.6g} V within "
            f"[{v[0]:.6g}, {v[-1]:.6g}] V (table minus load is {difference[0]:.3g} A and "
            f"{difference[-1]:.3g} A at the ends)"
        )
    if len(roots) > 1:
        listed = ", ".join(f"{root:.6g}" for root in roots)
        raise TableError(f"several operating points against {r_fixture:.6g} ohm to {v_fixture:.6g} V: {listed} V")

    root = float(roots[0])
    return root, (v_fixture - root) / r_fixture


def driver_current(iv_tables, vddio, state, pad_voltage):
    """DC current into the pad from IBIS tables, driving "high" or "low"."""
    def table(name, x):
        return interp(np.asarray(iv_tables[name]["v"]), np.asarray(iv_tables[name]["i"]), x, name=name)

    current = table("gnd_clamp", pad_voltage) + table("power_clamp", vddio - pad_voltage)
    if state == "high":
        return current + table("pullup", vddio - pad_voltage)
    if state == "low":
        return current + table("pulldown", pad_voltage)
    raise TableError(f"driver state {state!r} is neither high nor low")


def endpoint_errors(iv_tables, vddio, waveforms):
    """Final value of each V-t waveform against the load-line solution of the I-V tables, in % of VDDIO."""
    ground = [np.asarray(iv_tables[name]["v"], dtype=float) for name in ("pulldown", "gnd_clamp")]
    powered = [vddio - np.asarray(iv_tables[name]["v"], dtype=float) for name in ("pullup", "power_clamp")]
    axes = ground + powered
    low = max(np.min(axis) for axis in axes)
    high = min(np.max(axis) for axis in axes)
    if not low < high:
        raise TableError("the I-V tables share no pad-voltage range")
    grid = np.unique(np.concatenate(axes))
    grid = grid[(grid >= low) & (grid <= high)]
    errors = []
    for wave in waveforms:
        state = "high" if wave["edge"] == "rising" else "low"
        current = driver_current(iv_tables, vddio, state, grid)
        solution, _ = load_line(grid, current, wave["v_fixture"], wave["r_fixture"])
        final = float(wave["v"][-1])
        errors.append({"edge": wave["edge"], "v_fixture": float(wave["v_fixture"]), "final": final,
                       "load_line": float(solution), "error_pct": float(100 * abs(final - solution) / vddio)})
    return errors


# waveform measures

def crossing_in(t, v, level, direction, start, end):
    """First crossing of level in direction ("rising" or "falling") within [start, end), linearly
    interpolated, or None."""
    if direction == "rising":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif direction == "falling":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise TableError(f"direction {direction!r} is neither rising nor falling")
    for index in np.flatnonzero(hits & (t[1:] >= start) & (t[:-1] < end)):
        time = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
        if start <= time < end:
            return float(time)
    return None


def _first_crossing(t, v, level, rising):
    # The last sample is the final value itself, so every level between the ends is reached.
    reached = v >= level if rising else v <= level
    k = np.flatnonzero(reached)[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def edge_ramp(t, v, low=0.2, high=0.8):
    """(dv, dt) between the first low and high crossings of an edge from v[0] to v[-1]."""
    t = increasing_axis("edge time", t)
    v = finite_vector("edge waveform", v)
    _same_length("edge waveform", v, t)
    if not 0 < low < high < 1:
        raise TableError(f"edge thresholds must satisfy 0 < low < high < 1, got {low} and {high}")

    start, final = float(v[0]), float(v[-1])
    swing = final - start
    if abs(swing) < 1e-6:
        raise TableError(f"edge swing {swing:.3g} V from {start:.6g} V to {final:.6g} V is below 1 uV")

    rising = swing > 0
    v_low, v_high = start + low * swing, start + high * swing
    t_low = _first_crossing(t, v, v_low, rising)
    t_high = _first_crossing(t, v, v_high, rising)
    return abs(v_high - v_low), t_high - t_low


def settled(t, v, tol_abs):
    """(ok, worst): whether the last 10% of the record stays within tol_abs of the final value."""
    t = increasing_axis("settle time", t)
    v = finite_vector("settle waveform", v)
    _same_length("settle waveform", v, t)
    tol_abs = _positive("tol_abs", tol_abs)

    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if np.count_nonzero(tail) < 2:
        raise TableError(f"only the last sample lies in the final 10% of the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    worst = float(np.max(np.abs(v[tail] - v[-1])))
    return worst <= tol_abs, worst


# pin capacitance

def tdr_capacitance(t, v_near, t_step, round_trip, z0):
    """Capacitance in F from the near-end TDR reflection ("Inside IO Circuits", section "Pin Capacitance")."""
    t = increasing_axis("TDR time", t)
    v_near = finite_vector("TDR waveform", v_near)
    _same_length("TDR waveform", v_near, t)
    round_trip = _positive("round_trip", round_trip)
    z0 = _positive("z0", z0)
    t_step = float(t_step)

    arrival = t_step + round_trip
    if t[-1] < t_step + 2 * round_trip:
        raise TableError(
            f"TDR record ends at {t[-1]:.6g} s, before t_step + 2 round trips = {t_step + 2 * round_trip:.6g} s"
        )

    before = v_near[t < t_step]
    plateau = v_near[(t >= t_step + round_trip / 2) & (t < arrival)]
    if before.size == 0 or plateau.size == 0:
        raise TableError(f"TDR record has no samples before the step at {t_step:.6g} s or on the incident plateau")
    v_incident = float(np.mean(plateau) - np.mean(before))
    if abs(v_incident) < 1e-3:
        raise TableError(f"TDR incident step {v_incident:.3g} V is below 1 mV")

    # start the integral exactly at the arrival time, between samples if need be
    after = t > arrival
    times = np.concatenate([[arrival], t[after]])
    values = np.concatenate([[np.interp(arrival, t, v_near)], v_near[after]]) - v_near[-1]
    area = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)
    return -2 * area / (z0 * v_incident)
