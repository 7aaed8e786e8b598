"""Playback against reference: index comparison, class figures, the method's table and the report."""

import argparse
import json
import math
import os
import re
import shlex
import sys
from pathlib import Path

from . import shared

CLASS_OF = {
    "high_level": "level", "low_level": "level",
    "overshoot": "shoot", "downshoot": "shoot",
    "high_pulse": "timing", "low_pulse": "timing", "rise_time": "timing", "fall_time": "timing",
    "vmeas_delay": "timing",
    "monotony": "shape",
}
INDEXES = tuple(CLASS_OF)
VOLTAGE_INDEXES = ("high_level", "low_level", "overshoot", "downshoot")
LABELS = {
    "high_level": "High DC level (V)", "low_level": "Low DC level (V)",
    "overshoot": "Overshoot (V)", "downshoot": "Downshoot (V)",
    "high_pulse": "High-level valid pulse (ns)", "low_pulse": "Low-level valid pulse (ns)",
    "rise_time": "Rise time (ns)", "fall_time": "Fall time (ns)",
    "vmeas_delay": "Vmeas delay (ns)", "monotony": "Edge monotony",
}

# class bounds
TIMING_FRACTION = 0.05
TIMING_FLOOR = 2e-12
LEVEL_FRACTION = 0.02
SHOOT_FRACTION = 0.10
NA_FRACTION = 0.05
# Bounds in each class's figure unit: timing ratio, % of VDDIO, % of swing, mismatch count.
BOUNDS = {"timing": 1.0, "level": 100 * LEVEL_FRACTION, "shoot": 100 * SHOOT_FRACTION, "shape": 0}
# An error that is the allowance in decimal (3.366 V against 3.3 V at 2 % of 3.3 V) comes out
# a few ulps over it after the subtraction, so we give the bound 1e-9 of itself before failing.
ROUNDING = 1e-9

FIGURE_OF = {"timing": "corr_timing_ratio", "level": "corr_level_pct", "shoot": "corr_shoot_pct",
             "shape": "corr_shape_mismatch"}
WORST_FIGURES = ("corr_timing_ratio", "corr_level_pct", "corr_shoot_pct")

CORNERS = ("fast", "typ", "slow")
COLUMN_OF = {"typ": "typ", "slow": "min", "fast": "max"}
CORNER_NAMES = {"fast": "Fast", "typ": "Typical", "slow": "Slow"}
SIDE_NAMES = {"test value": "test value", "fast": "fast", "typ": "typical", "slow": "slow"}
METHOD_HEADER = ("Index", "Arc", "Fast (max)", "Typical (typ)", "Slow (min)", "Test value", "Comparative result",
                 "Remark")
METHOD_NOTE = ("The test value is the transistor-level reference at typ, and the fast, typical and slow "
               "values are playback of the max, typ and min columns on the same load.")

# histograms
HISTOGRAM_UNITS = {"timing": "signed % of the reference value", "level": "signed % of VDDIO",
                   "shoot": "signed % of the reference swing", "shape": "mismatches"}
HISTOGRAM_SPAN = {"timing": 100 * TIMING_FRACTION, "level": 100 * LEVEL_FRACTION,
                  "shoot": 100 * SHOOT_FRACTION}
BINS_PER_BOUND = 2
BAR_WIDTH = 40
SHORT_REASON = 60


class CorrelationError(RuntimeError):
    pass


# checks on inputs

def _number(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CorrelationError(f"{label} = {value!r} is not a finite number")
    return float(value)


def _vddio(vddio):
    vddio = _number(vddio, "vddio")
    if vddio <= 0:
        raise CorrelationError(f"vddio = {vddio} must be positive")
    return vddio


def _class_of(index, label):
    if index not in CLASS_OF:
        raise CorrelationError(f"{label}: unknown index {index!r}")
    return CLASS_OF[index]


def _entries(measurement, side):
    """A measurement's entries by (index, arc), checked for shape, class and duplicates."""
    if not isinstance(measurement, dict) or not isinstance(measurement.get("entries"), list):
        raise CorrelationError(f"{side}: holds no list of entries")
    entries = {}
    for entry in measurement["entries"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("arc"), str):
            raise CorrelationError(f"{side}: entry {entry!r} has no index and arc")
        key = (entry.get("index"), entry["arc"])
        label = f"{side} {key[0]} {key[1]}"
        cls = _class_of(key[0], label)
        if entry.get("class") != cls:
            raise CorrelationError(f"{label}: class {entry.get('class')!r}, not {cls}")
        if key in entries:
            raise CorrelationError(f"{label}: measured twice")
        failure, value = entry.get("failure"), entry.get("value")
        if failure is not None and not isinstance(failure, str):
            raise CorrelationError(f"{label}: failure {failure!r} is not text")
        if failure is None:
            if value is None:
                raise CorrelationError(f"{label}: no value and no failure")
            if cls == "shape" and not isinstance(value, bool):
                raise CorrelationError(f"{label}: monotony {value!r} is not true or false")
            if cls != "shape":
                _number(value, label)
        entries[key] = entry
    return entries


# comparison

def allowance(cls, reference_value, *, vddio, reference_swing):
    """Largest error that passes, in s or V. Shape has none, because it must be equal."""
    if cls == "timing":
        return max(TIMING_FRACTION * abs(_number(reference_value, "timing reference")), TIMING_FLOOR)
    if cls == "level":
        return LEVEL_FRACTION * _vddio(vddio)
    if cls == "shoot":
        if reference_swing is None:
            raise CorrelationError("reference swing missing")
        swing = _number(reference_swing, "reference swing")
        if swing <= 0:
            raise CorrelationError(f"reference swing {swing:.4g} V is not positive")
        return SHOOT_FRACTION * swing
    if cls == "shape":
        return None
    raise CorrelationError(f"unknown index class {cls!r}")


def _failed_row(index, arc, cls, reference, playback, failure):
    return {"index": index, "arc": arc, "class": cls, "reference": reference, "playback": playback,
            "error": None, "allowance": None, "ratio": None, "figure": None, "pass": False,
            "failure": failure}


def _row(index, arc, cls, reference, playback, vddio, swing):
    if cls == "shape":
        mismatch = int(reference != playback)
        return {"index": index, "arc": arc, "class": cls, "reference": reference, "playback": playback,
                "error": mismatch, "allowance": None, "ratio": mismatch, "figure": mismatch,
                "pass": mismatch == 0, "failure": None}

    try:
        limit = allowance(cls, reference, vddio=vddio, reference_swing=swing)
    except CorrelationError as error:
        return _failed_row(index, arc, cls, reference, playback, str(error))

    error = playback - reference
    ratio = abs(error) / limit
    if cls == "timing":
        figure = ratio
    elif cls == "level":
        figure = 100 * abs(error) / vddio
    else:
        figure = 100 * abs(error) / swing
    return {"index": index, "arc": arc, "class": cls, "reference": reference, "playback": playback,
            "error": error, "allowance": limit, "ratio": ratio, "figure": figure,
            "pass": ratio <= 1 + ROUNDING, "failure": None}


def compare(reference, playback, *, vddio):
    """One row per reference entry, matched with the playback by (index, arc)."""
    vddio = _vddio(vddio)
    references = _entries(reference, "reference")
    playbacks = _entries(playback, "playback")
    swing = reference.get("swing")

    rows = []
    for key, entry in references.items():
        index, arc = key
        cls = CLASS_OF[index]
        other = playbacks.get(key)
        reference_value = entry.get("value")
        if entry.get("failure") is not None:
            played = None if other is None else other.get("value")
            rows.append(_failed_row(index, arc, cls, reference_value, played, f"reference: {entry['failure']}"))
        elif other is None:
            rows.append(_failed_row(index, arc, cls, reference_value, None, "playback has no entry"))
        elif other.get("failure") is not None:
            rows.append(_failed_row(index, arc, cls, reference_value, None, f"playback: {other['failure']}"))
        else:
            rows.append(_row(index, arc, cls, reference_value, other["value"], vddio, swing))

    # An arc that only the playback measured would otherwise vanish from the figures.
    for key, other in playbacks.items():
        if key not in references:
            index, arc = key
            rows.append(_failed_row(index, arc, CLASS_OF[index], None, other.get("value"),
                                    "reference has no entry"))
    return rows


# figures of one pad-corner

def _checked_cases(cases):
    if not isinstance(cases, list) or not cases:
        raise CorrelationError("no cases to take figures from")
    for case in cases:
        if not isinstance(case, dict) or not isinstance(case.get("name"), str):
            raise CorrelationError(f"case {case!r} has no name")
        name = case["name"]
        if not isinstance(case.get("rows"), list):
            raise CorrelationError(f"case {name}: holds no list of rows")
        failures = case.get("case_failures")
        if not isinstance(failures, list) or not all(isinstance(text, str) for text in failures):
            raise CorrelationError(f"case {name}: case_failures is not a list of text")
        for row in case["rows"]:
            if not isinstance(row, dict):
                raise CorrelationError(f"case {name}: row {row!r} is not a table")
            label = f"case {name} {row.get('index')} {row.get('arc')}"
            cls = _class_of(row.get("index"), label)
            if row.get("class") != cls:
                raise CorrelationError(f"{label}: class {row.get('class')!r}, not {cls}")
            if row.get("failure") is not None:
                if not isinstance(row["failure"], str):
                    raise CorrelationError(f"{label}: failure {row['failure']!r} is not text")
                continue
            _number(row.get("figure"), f"{label} figure")
            if not isinstance(row.get("pass"), bool):
                raise CorrelationError(f"{label}: pass {row.get('pass')!r} is not true or false")
    return cases


def figures(cases):
    """Worst figure of each class over the cases of one pad-corner, and where it was found."""
    cases = _checked_cases(cases)
    worst = {}
    mismatches = 0
    shape_rows = 0
    failed = 0
    for case in cases:
        failed += len(case["case_failures"])
        for row in case["rows"]:
            if row.get("failure") is not None:
                failed += 1
                continue
            if row["class"] == "shape":
                shape_rows += 1
                mismatches += int(row["figure"])
                continue
            name = FIGURE_OF[row["class"]]
            if name not in worst or row["figure"] > worst[name]["value"]:
                worst[name] = {"case": case["name"], "index": row["index"], "arc": row["arc"],
                               "value": float(row["figure"])}

    # A class whose every row failed has no figure, and zero would read as a pass.
    for cls, name in FIGURE_OF.items():
        present = shape_rows if cls == "shape" else name in worst
        if not present:
            raise CorrelationError(f"{name}: no {cls} row has a value")

    result = {name: worst[name]["value"] for name in WORST_FIGURES}
    result["corr_shape_mismatch"] = mismatches
    result["corr_failed_arcs"] = failed
    result["where"] = {name: worst[name] for name in WORST_FIGURES}
    return result


# the method's table

def envelope(test, fast, typical, slow):
    """Comparative result of the method and the closest corner ("fast", "typ" or "slow")."""
    values = {"fast": fast, "typ": typical, "slow": slow}
    flags = [isinstance(value, bool) for value in (test, fast, typical, slow)]
    if any(flags):
        if not all(flags):
            raise CorrelationError(f"envelope of {test!r} in {fast!r}, {typical!r}, {slow!r} mixes "
                                   "true or false with numbers")
        return ("Equal" if test == fast == typical == slow else "Differs"), None

    test = _number(test, "test value")
    for corner, value in values.items():
        values[corner] = _number(value, f"{corner} value")
    fast, slow = values["fast"], values["slow"]

    if min(fast, slow) <= test <= max(fast, slow) or fast == slow:
        # typical first, so it wins a tie
        closest = min(("typ", "fast", "slow"), key=lambda corner: abs(test - values[corner]))
        if fast == slow and test != fast:
            return "Beyond Fast corner and Slow corner, which are equal", closest
        return f"Between Fast corner and Slow corner, closest to {CORNER_NAMES[closest]} corner", closest
    past_fast = test > fast if fast > slow else test < fast
    if past_fast:
        return "Beyond Fast corner", "fast"
    return "Beyond Slow corner", "slow"


def remark(test, closest_value, *, vddio, voltage):
    """(test - closest) / test in %, or None (printed NA) for a voltage too near 0 V."""
    test = _number(test, "test value")
    closest_value = _number(closest_value, "closest value")
    if voltage:
        if abs(test) < NA_FRACTION * _vddio(vddio):
            return None
    elif test == 0:
        raise CorrelationError("a timing test value of 0 has no relative error")
    return 100 * (test - closest_value) / test


def _short(reason):
    reason = " ".join(str(reason).split()).replace("|", "/")
    if len(reason) > SHORT_REASON:
        reason = reason[:SHORT_REASON - 3].rstrip() + "..."
    return reason


def _value_text(index, value):
    if CLASS_OF[index] == "shape":
        return "Yes" if value else "No"
    if CLASS_OF[index] == "timing":
        return f"{value * 1e9:.4f}"
    return f"{value:.3f}"


def _cell(entries, key, missing):
    """Printed text and value of one cell, with the problem that kept it from a value."""
    if missing:
        return "missing", None, "missing"
    entry = entries.get(key)
    if entry is None:
        return "failed: no entry", None, "failed"
    if entry.get("failure") is not None:
        return f"failed: {_short(entry['failure'])}", None, "failed"
    return _value_text(key[0], entry["value"]), entry["value"], None


def _method_rows(pad, case, reference_typ, playback_by_corner, vddio):
    """Printed cells of the method's index table, one list a row, and how many rows lie between the corners."""
    unknown = set(playback_by_corner) - set(CORNERS)
    if unknown:
        raise CorrelationError(f"{pad} {case}: unknown corners {sorted(unknown)}")
    sides = {"test value": (reference_typ, "reference")}
    sides.update((corner, (playback_by_corner.get(corner), f"{corner} playback")) for corner in CORNERS)
    entries = {name: ({} if data is None else _entries(data, f"{pad} {case} {label}"))
               for name, (data, label) in sides.items()}

    keys = list(entries["test value"])
    for corner in CORNERS:
        keys += [key for key in entries[corner] if key not in keys]

    rows = []
    between = 0
    for key in keys:
        index, arc = key
        cells = {name: _cell(entries[name], key, sides[name][0] is None) for name in sides}
        failed = [SIDE_NAMES[name] for name, cell in cells.items() if cell[2] == "failed"]
        missing = [SIDE_NAMES[name] for name, cell in cells.items() if cell[2] == "missing"]
        if failed or missing:
            notes = []
            if failed:
                notes.append(f"{', '.join(failed)} failed")
            if missing:
                notes.append(f"{', '.join(missing)} missing")
            verdict, remark_text = f"No verdict ({', '.join(notes)})", "failed" if failed else "missing"
        else:
            test = cells["test value"][1]
            verdict, closest = envelope(test, cells["fast"][1], cells["typ"][1], cells["slow"][1])
            if closest is None:
                remark_text = ""
            else:
                value = remark(test, cells[closest][1], vddio=vddio, voltage=index in VOLTAGE_INDEXES)
                remark_text = "NA" if value is None else f"{value:.2f} %"
            between += verdict.startswith("Between") or verdict == "Equal"
        row = [LABELS[index], arc] + [cells[name][0] for name in ("fast", "typ", "slow", "test value")]
        rows.append(row + [verdict, remark_text])
    return rows, between


def _between_text(between, count):
    return (f"{between} of {count} indexes lie between the fast and slow corners "
            "or, for monotony, agree at every corner.")


def method_table(pad, case, reference_typ, playback_by_corner, vddio):
    """The method's index table as Markdown. A corner given as None is printed as missing."""
    rows, between = _method_rows(pad, case, reference_typ, playback_by_corner, vddio)
    lines = [f"# {pad}, {case}", "", METHOD_NOTE, "",
             "| " + " | ".join(METHOD_HEADER) + " |", "|" + "---|" * len(METHOD_HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", _between_text(between, len(rows)), ""]
    return "\n".join(lines)


# error histograms

def _signed_error(document, case, row):
    cls = row["class"]
    if cls == "shape":
        return float(row["figure"])
    error = _number(row.get("error"), f"{row['index']} {row['arc']} error")
    if cls == "timing":
        reference = _number(row.get("reference"), f"{row['index']} {row['arc']} reference")
        if reference == 0:
            raise CorrelationError(f"case {case['name']} {row['index']} {row['arc']}: "
                                   "a timing reference of 0 has no relative error")
        return 100 * error / abs(reference)
    if cls == "level":
        return 100 * error / document["vddio"]
    return 100 * error / _number(case["reference"].get("swing"), f"{case['name']} reference swing")


def errors_by_index(documents):
    """Signed errors of every row with a value, per index, in its class's figure unit."""
    errors = {}
    for document in documents:
        where = document.get("path") or f"{document['pad']} at {document['corner']}"
        for case in document["cases"]:
            for row in case["rows"]:
                if row.get("failure") is None:
                    try:
                        value = _signed_error(document, case, row)
                    except CorrelationError as error:
                        raise CorrelationError(f"{where}: {error}") from None
                    errors.setdefault(row["index"], []).append(value)
    return {index: errors[index] for index in INDEXES if index in errors}


def _checked_errors(errors):
    if not isinstance(errors, dict):
        raise CorrelationError("errors must map index names to lists of values")
    for index, values in errors.items():
        _class_of(index, "histogram")
        for value in values:
            _number(value, f"{index} error")
    return [index for index in INDEXES if index in errors]


def _edges(cls):
    span = HISTOGRAM_SPAN[cls]
    step = span / BINS_PER_BOUND
    count = 4 * BINS_PER_BOUND
    return [-2 * span + step * number for number in range(count + 1)]


def histogram_text(errors):
    """Fixed-width text histograms, one block per index."""
    blocks = []
    for index in _checked_errors(errors):
        cls = CLASS_OF[index]
        values = errors[index]
        lines = [f"{index}, {HISTOGRAM_UNITS[cls]} ({len(values)} errors)"]
        if cls == "shape":
            differs = sum(1 for value in values if value)
            bins = [("equal", len(values) - differs), ("differs", differs)]
        else:
            edges = _edges(cls)
            bins = [(f"{'below':>7}    {edges[0]:7.2f}", sum(1 for value in values if value < edges[0]))]
            for low, high in zip(edges[:-1], edges[1:]):
                bins.append((f"{low:7.2f} to {high:7.2f}", sum(1 for value in values if low <= value < high)))
            bins.append((f"{edges[-1]:7.2f}{'and above':>11}", sum(1 for value in values if value >= edges[-1])))
        largest = max([count for _, count in bins] + [1])
        for label, count in bins:
            bar = "#" * math.ceil(BAR_WIDTH * count / largest)
            lines.append(f"  {label:>22} {count:6d} {bar}".rstrip())
        blocks.append("\n".join(lines))
    if not blocks:
        return "no errors\n"
    return "\n\n".join(blocks) + "\n"


def draw_histograms(errors, png_path):
    """One panel per index, with dashed lines at the class bound."""
    indexes = _checked_errors(errors)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 2
    rows = max(1, math.ceil(len(indexes) / columns))
    figure, axes = plt.subplots(rows, columns, figsize=(10, 2.6 * rows), squeeze=False)
    if not indexes:
        axes[0][0].text(0.5, 0.5, "no row has a value", ha="center", va="center")
    for axis, index in zip(axes.flat, indexes):
        cls = CLASS_OF[index]
        values = errors[index]
        axis.set_title(index, fontsize=10)
        axis.set_xlabel(HISTOGRAM_UNITS[cls], fontsize=8)
        if cls == "shape":
            differs = sum(1 for value in values if value)
            axis.bar(["equal", "differs"], [len(values) - differs, differs], color=["tab:green", "tab:red"])
            continue
        if values:
            axis.hist(values, bins=20, color="tab:blue")
        else:
            axis.text(0.5, 0.5, "no errors", ha="center", va="center", transform=axis.transAxes)
        bound = HISTOGRAM_SPAN[cls]
        for side in (-bound, bound):
            axis.axvline(side, color="tab:red", linestyle="--", linewidth=1)
        reach = max([abs(value) for value in values] + [bound]) * 1.1
        axis.set_xlim(-reach, reach)
    for axis in list(axes.flat)[max(1, len(indexes)):]:
        axis.set_visible(False)
    figure.tight_layout()
    save_png(figure, png_path, dpi=100)


def save_png(figure, png_path, dpi):
    """Write a matplotlib figure under a name of this process's own, close it, then rename it
    into place, so a reader never sees half a picture."""
    import matplotlib.pyplot as plt

    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = png_path.parent / f".{png_path.name}.{os.getpid()}.tmp"
    figure.savefig(temporary, format="png", dpi=dpi)
    plt.close(figure)
    os.replace(temporary, png_path)


# report

def _checked_document(document):
    """One pad-corner's correlation result, checked so far as the reports read it."""
    if not isinstance(document, dict):
        raise CorrelationError("holds no table")
    for field in ("kit", "pad", "corner", "column"):
        if not isinstance(document.get(field), str):
            raise CorrelationError(f"no {field}")
    corner = document["corner"]
    if corner not in COLUMN_OF:
        raise CorrelationError(f"unknown corner {corner!r}")
    if document["column"] != COLUMN_OF[corner]:
        raise CorrelationError(f"corner {corner} with column {document['column']!r}, "
                               f"not {COLUMN_OF[corner]}")
    document["vddio"] = _vddio(document.get("vddio"))
    _checked_cases(document.get("cases"))
    names = [case["name"] for case in document["cases"]]
    if len(set(names)) != len(names):
        raise CorrelationError("a case is listed twice")
    for case in document["cases"]:
        for side in ("reference", "playback"):
            _entries(case.get(side), f"case {case['name']} {side}")
        for row in case["rows"]:
            if row.get("failure") is None and row["class"] != "shape":
                _number(row.get("error"), f"case {case['name']} {row['index']} {row['arc']} error")
    return document


def _read_json(path, missing):
    path = Path(path)
    if not path.is_file():
        raise CorrelationError(f"{path}: {missing}")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CorrelationError(f"{path}: not readable JSON ({error})") from None


def _load(path):
    """One pad-corner's correlation file, checked so far as the report reads it."""
    path = Path(path)
    document = _read_json(path, "correlation file missing")
    try:
        _checked_document(document)
    except CorrelationError as error:
        raise CorrelationError(f"{path}: {error}") from None
    document["path"] = str(path)
    return document


def _load_played(path):
    """The playback of one written kit file, its columns by (pad, corner)."""
    path = Path(path)
    data = _read_json(path, "played kit file results missing")
    if not isinstance(data, dict) or not isinstance(data.get("file"), str):
        raise CorrelationError(f"{path}: names no played kit file")
    if not isinstance(data.get("columns"), list) or not data["columns"]:
        raise CorrelationError(f"{path}: holds no list of played columns")
    columns = {}
    for number, document in enumerate(data["columns"], 1):
        try:
            _checked_document(document)
        except CorrelationError as error:
            raise CorrelationError(f"{path}: column {number}: {error}") from None
        key = (document["pad"], document["corner"])
        if key in columns:
            raise CorrelationError(f"{path}: {key[0]} at {key[1]} is played twice")
        document["path"] = str(path)
        columns[key] = document
    return {"path": str(path), "file": data["file"], "columns": columns}


def _by_pad(documents):
    """Correlation results by pad and corner, refused when a pad-corner comes twice or a pad mixes kits."""
    pads = {}
    for document in documents:
        corners = pads.setdefault(document["pad"], {})
        if document["corner"] in corners:
            raise CorrelationError(f"{document['path']}: {document['pad']} at {document['corner']} "
                                   f"is also in {corners[document['corner']]['path']}")
        kits = {other["kit"] for other in corners.values()}
        if kits and document["kit"] not in kits:
            raise CorrelationError(f"{document['path']}: pad {document['pad']} of kit {document['kit']}, "
                                   f"and of {sorted(kits)[0]} in another file")
        corners[document["corner"]] = document
    return pads


def _method_inputs(pads):
    """(pad, case, reference, playbacks, vddio) of every pad and case, and the corners and cases missing."""
    missing = []
    inputs = []
    for pad in sorted(pads):
        corners = pads[pad]
        missing += [(pad, corner, "no correlation file given") for corner in CORNERS if corner not in corners]
        names = []
        for corner in ("typ", "fast", "slow"):
            if corner in corners:
                names += [case["name"] for case in corners[corner]["cases"] if case["name"] not in names]
        for name in names:
            cases = {corner: {case["name"]: case for case in document["cases"]}.get(name)
                     for corner, document in corners.items()}
            for corner in CORNERS:
                if corner in corners and cases[corner] is None:
                    missing.append((pad, corner, f"case {name} is not in {corners[corner]['path']}"))
            reference = cases.get("typ") and cases["typ"]["reference"]
            playbacks = {corner: (cases.get(corner) or {}).get("playback") for corner in CORNERS}
            vddio = corners["typ"]["vddio"] if "typ" in corners else None
            inputs.append((pad, name, reference, playbacks, vddio))
    return inputs, missing


def _failures(pads):
    """(pad, case, corner, index, arc, reason) of every case failure and every row that failed or missed."""
    failures = []
    for pad in sorted(pads):
        for corner in CORNERS:
            document = pads[pad].get(corner)
            if document is None:
                continue
            for case in document["cases"]:
                failures += [(pad, case["name"], corner, "case", "", reason) for reason in case["case_failures"]]
                failures += [(pad, case["name"], corner, row["index"], row["arc"], _miss_reason(row))
                             for row in case["rows"] if row["failure"] is not None or not row["pass"]]
    return failures


def _where_text(where):
    return f"{where['case']} {where['index']} {where['arc']}"


def _figure_cells(document):
    try:
        result = figures(document["cases"])
    except CorrelationError as error:
        return [f"failed: {_short(error)}"] + [""] * 7
    where = result["where"]
    return [f"{result['corr_timing_ratio']:.3f}", _where_text(where["corr_timing_ratio"]),
            f"{result['corr_level_pct']:.2f}", _where_text(where["corr_level_pct"]),
            f"{result['corr_shoot_pct']:.2f}", _where_text(where["corr_shoot_pct"]),
            str(result["corr_shape_mismatch"]), str(result["corr_failed_arcs"])]


def _miss_reason(row):
    if row["failure"] is not None:
        return row["failure"]
    cls = row["class"]
    if cls == "timing":
        return f"error {row['error'] * 1e12:.1f} ps is {row['figure']:.3f} times its allowance"
    if cls == "level":
        return f"error {row['error'] * 1e3:.1f} mV is {row['figure']:.2f} % of VDDIO, past {BOUNDS[cls]:g} %"
    if cls == "shoot":
        return (f"error {row['error'] * 1e3:.1f} mV is {row['figure']:.2f} % of the reference swing, "
                f"past {BOUNDS[cls]:g} %")
    return f"monotony {row['playback']} in playback, {row['reference']} in the reference"


BOUND_ROWS = (
    ("timing", "worst error over its allowance (5 % of the reference or 2 ps, whichever is larger)", "at most 1"),
    ("level", "worst high or low DC level error in % of VDDIO", "at most 2"),
    ("shoot", "worst overshoot or downshoot error in % of the reference swing", "at most 10"),
    ("shape", "edges whose monotony differs", "at most 0"),
)
FIGURE_HEADER = ("Timing ratio", "Worst timing arc", "Level (% of VDDIO)", "Worst level arc", "Shoot (% of swing)",
                 "Worst shoot arc", "Monotony mismatches", "Failed arcs")
FAILURE_HEADER = ("Pad", "Case", "Corner", "Index", "Arc", "Reason")
MISSING_HEADER = ("Pad", "Corner", "Reason")
ALL_PRESENT = "Every pad has all three corners and every case at each of them."
ALL_WITHIN = "Every row is within its bound."
HISTOGRAM_NOTE = "Errors are playback minus reference over every pad, corner, case and edge."


def comparison(correlation_files, out_folder):
    """The parameter comparison of a report: the method table of every pad and case and
    histograms.png are written to out_folder, and the markdown that shows them is returned."""
    documents = [_load(path) for path in correlation_files]
    if not documents:
        raise CorrelationError("no correlation files given")
    pads = _by_pad(documents)
    out_folder = Path(out_folder)

    # method tables
    inputs, missing = _method_inputs(pads)
    tables = []
    for pad, name, reference, playbacks, vddio in inputs:
        file_name = f"{pad}_{name}.md"
        shared.write_atomic(out_folder / file_name, method_table(pad, name, reference, playbacks, vddio))
        tables.append((pad, name, file_name))

    # figures per pad and corner
    lines = ["Playback of each corner's IBIS column is compared with the transistor-level reference of the "
             "same pad at the same corner and on the same load. Every figure below must stay within its "
             "class bound, and a row that could not be measured counts as a failed arc.", "",
             "| Class | Figure | Bound |", "|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in BOUND_ROWS]
    lines += ["", "### Figures", "",
              "| " + " | ".join(("Pad", "Corner", "Column") + FIGURE_HEADER) + " |",
              "|" + "---|" * (3 + len(FIGURE_HEADER))]
    for pad in sorted(pads):
        for corner in CORNERS:
            if corner in pads[pad]:
                document = pads[pad][corner]
                cells = [pad, corner, document["column"]] + _figure_cells(document)
            else:
                cells = [pad, corner, COLUMN_OF[corner], "missing"] + [""] * 7
            lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "### Missing corners and cases", ""]
    if missing:
        lines += ["| Pad | Corner | Reason |", "|---|---|---|"]
        lines += [f"| {pad} | {corner} | {reason} |" for pad, corner, reason in missing]
    else:
        lines.append(ALL_PRESENT)

    # failed rows
    lines += ["", "### Failed rows", ""]
    failures = _failures(pads)
    if failures:
        lines += ["| " + " | ".join(FAILURE_HEADER) + " |", "|---|---|---|---|---|---|"]
        lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in failure) + " |"
                  for failure in failures]
    else:
        lines.append(ALL_WITHIN)

    # histograms
    errors = errors_by_index(documents)
    lines += ["", "### Error histograms", "", HISTOGRAM_NOTE, "",
              "```text", histogram_text(errors).rstrip(), "```", "",
              "![Error histograms](histograms.png)", "",
              "### Method tables", ""]
    lines += [f"- [{pad}, {name}]({file_name})" for pad, name, file_name in tables]
    lines.append("")
    draw_histograms(errors, out_folder / "histograms.png")
    return lines


def write_report(correlation_files, out_folder):
    """report.md of the parameter comparison alone, with its method tables and histograms."""
    out_folder = Path(out_folder)
    lines = ["# Correlation report", ""] + comparison(correlation_files, out_folder)
    shared.write_atomic(out_folder / "report.md", "\n".join(lines))
    return out_folder / "report.md"


# results page in reStructuredText

def _rst_text(text):
    """Text that docutils prints as given, with inline markup, list markers and literal-block colons escaped."""
    text = " ".join(str(text).split())
    text = text.replace("\\", "\\\\")
    text = re.sub(r"([*`|])", r"\\\1", text)
    text = re.sub(r"_+(?=\W|$)", lambda match: "\\_" * len(match.group()), text)
    # A cell or title that begins like a list, a comment or a field would be parsed as one.
    text = re.sub(r"^([0-9]+|[A-Za-z]|[ivxlcdmIVXLCDM]+)([.)])(?=\s|$)", r"\1\\\2", text)
    if text and not text[0].isalnum() and text[0] != "\\" and not re.match(r"[-+][0-9]|/", text):
        text = "\\" + text
    if text.endswith("::"):
        text = text[:-1] + "\\:"
    return text


def _rst_heading(text, mark, over=False):
    text = _rst_text(text)
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule, ""]


def _rst_table(header, rows):
    """Grid table, which takes any cell text, an empty one too."""
    cells = [[_rst_text(cell) for cell in row] for row in [header] + list(rows)]
    widths = [max(len(row[number]) for row in cells) for number in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for number, row in enumerate(cells):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(rule.replace("-", "=") if number == 0 else rule)
    return lines + [""]


def _rst_literal(text):
    return ["::", ""] + [f"    {line}".rstrip() for line in text.rstrip().splitlines()] + [""]


def _wrapped_command(command, width=100):
    """The command in lines of about width characters, joined by shell continuations."""
    try:
        words = shlex.split(command)
    except ValueError:
        return command
    lines = [""]
    for word in map(shlex.quote, words):
        if lines[-1] and len(lines[-1]) + 1 + len(word) > width:
            lines.append("")
        lines[-1] = f"{lines[-1]} {word}".strip()
    return " \\\n    ".join(lines)


# heading marks under the title
KIT_MARK = "-"
PART_MARK = "~"
PAD_MARK = "^"
CASE_MARK = '"'


def _kit_of_pad(pads):
    return {pad: next(iter(corners.values()))["kit"] for pad, corners in pads.items()}


def _played_by_kit(played, kit_of):
    """The played records of each kit, refused when a column's pad is in no correlation file."""
    by_kit = {}
    for result in played:
        kits = set()
        for pad, corner in sorted(result["columns"]):
            if pad not in kit_of:
                raise CorrelationError(f"{result['path']}: pad {pad} belongs to no kit among the correlation files")
            column_kit = result["columns"][(pad, corner)]["kit"]
            if column_kit != kit_of[pad]:
                raise CorrelationError(f"{result['path']}: pad {pad} of kit {column_kit}, "
                                       f"and of {kit_of[pad]} in the correlation files")
            kits.add(kit_of[pad])
        for kit in kits:
            by_kit.setdefault(kit, []).append(result)
    return by_kit


def _overlays_by_kit(overlay_files, kit_of):
    """Overlay entries of each kit, refused when an entry's pad is in no correlation file."""
    by_kit = {}
    for path in overlay_files:
        entries = _read_json(path, "overlay record missing")
        if not isinstance(entries, list):
            raise CorrelationError(f"{path}: holds no list of overlays")
        for entry in entries:
            if not isinstance(entry, dict) or not isinstance(entry.get("pad"), str):
                raise CorrelationError(f"{path}: overlay {entry!r} names no pad")
            if entry["pad"] not in kit_of:
                raise CorrelationError(f"{path}: pad {entry['pad']} belongs to no kit among the correlation files")
            by_kit.setdefault(kit_of[entry["pad"]], []).append(entry)
    return by_kit


def _rst_kit(kit, pads, played, overlays):
    """The section of one kit: its figures, played files, gaps, failures, overlays, histograms and tables."""
    inputs, missing = _method_inputs(pads)
    lines = _rst_heading(f"Kit {kit}", KIT_MARK)

    # figures per pad and corner
    lines += _rst_heading(f"Figures of {kit}", PART_MARK)
    rows = []
    for pad in sorted(pads):
        for corner in CORNERS:
            if corner in pads[pad]:
                rows.append([pad, corner, pads[pad][corner]["column"]] + _figure_cells(pads[pad][corner]))
            else:
                rows.append([pad, corner, COLUMN_OF[corner], "missing"] + [""] * 7)
    lines += _rst_table(("Pad", "Corner", "Column") + FIGURE_HEADER, rows)

    # played kit files
    lines += _rst_heading(f"Played kit files of {kit}", PART_MARK)
    if played:
        lines += ["The merge plays each kit file it writes back on the cases of every corner, column by column, "
                  "and judges it by the same rows. The trial file holds every pad-corner, and the delivered file "
                  "leaves out the pad-corners listed in ``signoff/pending``. A pad-corner that a file does not "
                  "hold is marked as not played.", ""]
        rows = []
        for result in played:
            for pad in sorted(pads):
                for corner in CORNERS:
                    document = result["columns"].get((pad, corner))
                    cells = ["not played"] + [""] * 7 if document is None else _figure_cells(document)
                    rows.append([Path(result["file"]).name, pad, COLUMN_OF[corner], corner] + cells)
        lines += _rst_table(("Kit file", "Pad", "Column", "Cases of") + FIGURE_HEADER, rows)
    else:
        lines += ["No played kit file was given for this kit.", ""]

    lines += _rst_heading(f"Missing corners and cases of {kit}", PART_MARK)
    if missing:
        lines += _rst_table(MISSING_HEADER, missing)
    else:
        lines += [ALL_PRESENT, ""]

    lines += _rst_heading(f"Failed rows of {kit}", PART_MARK)
    failures = _failures(pads)
    if failures:
        lines += _rst_table(FAILURE_HEADER, failures)
    else:
        lines += [ALL_WITHIN, ""]

    # overlays
    lines += _rst_heading(f"Waveform overlays of {kit}", PART_MARK)
    if overlays:
        lines += [f"``make report`` draws two pages for every pad, case and corner under ``build/report/{kit}/"
                  "overlays/`` (generated, not committed): the corner's reference, shifted once onto the typ "
                  "column's playback at Vt, over the typ, min and max columns of the played kit file, and a window "
                  "around the worst arc. The table gives, for each pad, the page of its worst departure over every "
                  "case and corner.", ""]
        rows = []
        for pad in sorted({entry["pad"] for entry in overlays}):
            entry = max((item for item in overlays if item["pad"] == pad), key=lambda item: item["figure"])
            rows.append([pad, entry["case"], entry["corner"], f"{entry['index']} {entry['arc']}",
                         f"{entry['figure']:.3g}", entry["window_page"]])
        lines += _rst_table(("Pad", "Case", "Corner", "Worst arc", "Its figure", "Page"), rows)
    else:
        lines += ["No overlay record was given for this kit.", ""]

    # histograms
    errors = errors_by_index([document for corners in pads.values() for document in corners.values()])
    lines += _rst_heading(f"Error histograms of {kit}", PART_MARK)
    lines += [f"Errors are playback minus reference over every pad, corner, case and edge of {kit}. Each bin is "
              "half a class bound wide. The same errors are drawn, with the bounds as dashed lines, by "
              f"``python -m curvewatch.correlate report`` in ``build/report/{kit}/histograms.png``.", ""]
    lines += _rst_literal(histogram_text(errors))

    # method tables
    lines += _rst_heading(f"Method tables of {kit}", PART_MARK)
    lines += [METHOD_NOTE + " A corner or case without a correlation file is marked as missing.", ""]
    current = None
    for pad, name, reference, playbacks, vddio in inputs:
        if pad != current:
            lines += _rst_heading(f"Pad {pad}", PAD_MARK)
            current = pad
        method_rows, between = _method_rows(pad, name, reference, playbacks, vddio)
        lines += _rst_heading(f"{pad}, {name}", CASE_MARK)
        lines += _rst_table(METHOD_HEADER, method_rows)
        lines += [_between_text(between, len(method_rows)), ""]
    return lines


def results_rst(correlation_files, played_files, command, run=None, overlay_files=()):
    """doc/results.rst from pad-corner correlation files and the playback of written kit files,
    with a section for each kit. run, when given, names the run whose build folder the files
    come from, and overlay_files are the overlay records of the kits' reports."""
    documents = [_load(path) for path in correlation_files]
    if not documents:
        raise CorrelationError("no correlation files given")
    played = [_load_played(path) for path in played_files]
    pads = _by_pad(documents)
    kit_of = _kit_of_pad(pads)
    played_by_kit = _played_by_kit(played, kit_of)
    overlays_by_kit = _overlays_by_kit(overlay_files, kit_of)

    # provenance
    lines = [".. This file is generated. To update it, run the command under the title again.", "",
             *_rst_heading("Correlation results", "=", over=True),
             "This page is generated by the command below from the files in the table under it"
             + (f", written by {run}." if run else "."), "",
             *_rst_literal(_wrapped_command(command))]
    sources = [(document["path"], f"correlation of {document['pad']} at {document['corner']}")
               for document in documents]
    sources += [(result["path"], f"playback of the kit file {result['file']}") for result in played]
    sources += [(str(path), "the report's overlay record") for path in overlay_files]
    lines += _rst_table(("File", "Contents"), sources)

    # method and bounds
    lines += [
        "The transistor-level reference of every pad at each corner is compared with playback of that "
        "corner's candidate column (max at fast, typ at typ and min at slow) on the same load. The indexes, "
        "the comparative result and the remark follow \"IBIS Correlation Method Based on Product Board "
        "Measurement\", sections \"Index comparison\" and \"Index criteria\". Every figure must stay within "
        "its class bound, and a row that could not be measured counts as a failed arc.", ""]
    lines += _rst_table(("Class", "Figure", "Bound"), BOUND_ROWS)

    # a section for each kit
    for kit in sorted(set(kit_of.values())):
        kit_pads = {pad: corners for pad, corners in pads.items() if kit_of[pad] == kit}
        lines += _rst_kit(kit, kit_pads, played_by_kit.get(kit, []), overlays_by_kit.get(kit, []))
    return "\n".join(lines).rstrip() + "\n"


def write_results(correlation_files, played_files, out_path, command, run=None, overlay_files=()):
    text = results_rst(correlation_files, played_files, command, run, overlay_files)
    shared.write_atomic(out_path, text)
    return Path(out_path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m curvewatch.correlate")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help="method tables, summary and histograms")
    report.add_argument("--out", required=True)
    report.add_argument("files", nargs="+")
    results = commands.add_parser("results", help="the results page in reStructuredText")
    results.add_argument("--out", required=True)
    results.add_argument("--played", action="append", default=[], help="playback JSON of a written kit file")
    results.add_argument("--run", help="the run that wrote the files, for the page's first paragraph")
    results.add_argument("--overlays", action="append", default=[], help="overlay record of a kit's report")
    results.add_argument("files", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "report":
            write_report(args.files, args.out)
        else:
            write_results(args.files, args.played, args.out, f"{parser.prog} {shlex.join(argv)}", args.run,
                          args.overlays)
    except (CorrelationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
