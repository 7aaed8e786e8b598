import functools
import json
import re
import shutil
import subprocess
import sys

import pytest

from curvewatch import correlate
from curvewatch.correlate import CorrelationError

VDDIO = 3.3
ARCS = {
    "high_level": "bits 1-2", "low_level": "bits 3-4", "overshoot": "bit 1 rising", "downshoot": "bit 3 falling",
    "high_pulse": "bit 5", "low_pulse": "bit 6", "rise_time": "bit 1 rising", "fall_time": "bit 3 falling",
    "vmeas_delay": "bit 1 rising", "monotony": "bit 1 rising",
}
BASE = {
    "high_level": 3.28, "low_level": 0.02, "overshoot": 3.9, "downshoot": -0.5,
    "high_pulse": 9.6e-9, "low_pulse": 9.5e-9, "rise_time": 0.8e-9, "fall_time": 0.7e-9,
    "vmeas_delay": 1.4e-9, "monotony": True,
}
SWING = BASE["high_level"] - BASE["low_level"]
COLUMNS = {"typ": "typ", "slow": "min", "fast": "max"}
CORNER_VDDIO = {"typ": 3.3, "slow": 3.0, "fast": 3.6}


# hand-made measurements

def measurement(changes=None, failures=None, drop=(), swing="auto"):
    """Entries for every index on one arc each, with values changed, failed or left out by index."""
    values = dict(BASE, **(changes or {}))
    failures = failures or {}
    entries = []
    for index, value in values.items():
        if index in drop:
            continue
        failure = failures.get(index)
        entries.append({"index": index, "arc": ARCS[index], "class": correlate.CLASS_OF[index],
                        "value": None if failure else value, "failure": failure, "crossings": []})
    if swing == "auto":
        swing = values["high_level"] - values["low_level"]
    return {"vt_time": 2e-9, "high_level": values["high_level"], "low_level": values["low_level"],
            "swing": swing, "entries": entries}


def row_of(rows, index):
    [row] = [row for row in rows if row["index"] == index]
    return row


def compared(index, playback_value, reference_value=None):
    changes = {} if reference_value is None else {index: reference_value}
    reference = measurement(changes)
    playback = measurement(dict(changes, **{index: playback_value}))
    return row_of(correlate.compare(reference, playback, vddio=VDDIO), index)


# allowances

def test_allowance_of_each_class():
    assert correlate.allowance("timing", 1e-9, vddio=VDDIO, reference_swing=SWING) == pytest.approx(50e-12)
    assert correlate.allowance("timing", -1e-9, vddio=VDDIO, reference_swing=SWING) == pytest.approx(50e-12)
    assert correlate.allowance("timing", 20e-12, vddio=VDDIO, reference_swing=SWING) == 2e-12
    assert correlate.allowance("level", 3.28, vddio=VDDIO, reference_swing=SWING) == pytest.approx(0.066)
    assert correlate.allowance("shoot", 3.9, vddio=VDDIO, reference_swing=SWING) == pytest.approx(0.326)
    assert correlate.allowance("shape", True, vddio=VDDIO, reference_swing=SWING) is None


@pytest.mark.parametrize("swing, message", [(None, "reference swing missing"), (0.0, "is not positive"),
                                            (-0.2, "is not positive")])
def test_shoot_allowance_needs_a_positive_swing(swing, message):
    with pytest.raises(CorrelationError, match=message):
        correlate.allowance("shoot", 3.9, vddio=VDDIO, reference_swing=swing)


def test_unknown_class_fails():
    with pytest.raises(CorrelationError, match="unknown index class 'slew'"):
        correlate.allowance("slew", 1.0, vddio=VDDIO, reference_swing=SWING)


# bounds, just inside and just past

@pytest.mark.parametrize("index, reference, playback, figure, passes", [
    # 5 % of the reference
    ("rise_time", 1e-9, 1.049e-9, 0.98, True),
    ("rise_time", 1e-9, 1.051e-9, 1.02, False),
    ("fall_time", 1e-9, 0.951e-9, 0.98, True),
    ("fall_time", 1e-9, 0.949e-9, 1.02, False),
    ("vmeas_delay", 1e-9, 1.05e-9, 1.0, True),
    # 2 ps, larger than 5 % of 20 ps
    ("rise_time", 20e-12, 21.99e-12, 0.995, True),
    ("rise_time", 20e-12, 22.01e-12, 1.005, False),
    ("high_pulse", 20e-12, 18.01e-12, 0.995, True),
    ("high_pulse", 20e-12, 17.99e-12, 1.005, False),
])
def test_timing_bound(index, reference, playback, figure, passes):
    row = compared(index, playback, reference)
    assert row["figure"] == pytest.approx(figure, rel=1e-6)
    assert row["ratio"] == row["figure"]
    assert row["error"] == pytest.approx(playback - reference)
    assert row["pass"] is passes and row["failure"] is None


@pytest.mark.parametrize("index, error_pct, passes", [
    ("high_level", 1.99, True), ("high_level", 2.01, False), ("high_level", 2.0, True),
    ("low_level", -1.99, True), ("low_level", -2.01, False),
])
def test_level_bound(index, error_pct, passes):
    row = compared(index, BASE[index] + error_pct / 100 * VDDIO)
    assert row["figure"] == pytest.approx(abs(error_pct), rel=1e-9)
    assert row["allowance"] == pytest.approx(0.02 * VDDIO)
    assert row["pass"] is passes


@pytest.mark.parametrize("index, error_pct, passes", [
    ("overshoot", 9.9, True), ("overshoot", 10.1, False), ("overshoot", -10.0, True),
    ("downshoot", -9.9, True), ("downshoot", -10.1, False),
])
def test_shoot_bound(index, error_pct, passes):
    row = compared(index, BASE[index] + error_pct / 100 * SWING)
    assert row["figure"] == pytest.approx(abs(error_pct), rel=1e-9)
    assert row["pass"] is passes


@pytest.mark.parametrize("playback, figure, passes", [(True, 0, True), (False, 1, False)])
def test_shape_bound(playback, figure, passes):
    row = compared("monotony", playback)
    assert (row["error"], row["ratio"], row["figure"], row["pass"]) == (figure, figure, figure, passes)
    assert row["allowance"] is None


def test_one_row_per_reference_entry():
    rows = correlate.compare(measurement(), measurement(), vddio=VDDIO)
    assert [(row["index"], row["arc"]) for row in rows] == list(ARCS.items())
    assert all(row["pass"] and row["figure"] == 0 for row in rows)


# named failures of a row

@pytest.mark.parametrize("reference, playback, failure", [
    (measurement(), measurement(drop=("rise_time",)), "playback has no entry"),
    (measurement(failures={"rise_time": "no crossing of the 80 % point"}), measurement(),
     "reference: no crossing of the 80 % point"),
    (measurement(), measurement(failures={"rise_time": "ill-conditioned crossing at Vmeas"}),
     "playback: ill-conditioned crossing at Vmeas"),
    (measurement(failures={"rise_time": "no settled level"}), measurement(drop=("rise_time",)),
     "reference: no settled level"),
])
def test_missing_or_failed_entry_is_a_named_failure(reference, playback, failure):
    rows = correlate.compare(reference, playback, vddio=VDDIO)
    row = row_of(rows, "rise_time")
    assert row["failure"] == failure
    assert row["figure"] is None and row["pass"] is False
    assert all(other["failure"] is None for other in rows if other is not row)


def test_entry_only_in_the_playback_is_a_named_failure():
    rows = correlate.compare(measurement(drop=("fall_time",)), measurement(), vddio=VDDIO)
    row = row_of(rows, "fall_time")
    assert row["failure"] == "reference has no entry"
    assert row["playback"] == BASE["fall_time"] and row["pass"] is False


@pytest.mark.parametrize("swing, failure", [(None, "reference swing missing"),
                                            (-0.1, "reference swing -0.1 V is not positive")])
def test_shoot_row_without_swing_is_a_named_failure(swing, failure):
    rows = correlate.compare(measurement(swing=swing), measurement(), vddio=VDDIO)
    for index in ("overshoot", "downshoot"):
        assert row_of(rows, index)["failure"] == failure
        assert row_of(rows, index)["figure"] is None
    assert row_of(rows, "high_level")["pass"]


def garbled(change):
    data = measurement()
    change(data)
    return data


@pytest.mark.parametrize("reference, message", [
    ({"entries": None}, "reference: holds no list of entries"),
    (garbled(lambda data: data["entries"].append(dict(data["entries"][0]))), "measured twice"),
    (garbled(lambda data: data["entries"][0].update({"class": "timing"})), "class 'timing', not level"),
    (garbled(lambda data: data["entries"][0].update({"index": "slew"})), "unknown index 'slew'"),
    (garbled(lambda data: data["entries"][0].update({"value": None})), "no value and no failure"),
    (garbled(lambda data: data["entries"][0].update({"value": "3.28"})), "is not a finite number"),
    (garbled(lambda data: data["entries"][0].update({"value": float("nan")})), "is not a finite number"),
    (garbled(lambda data: data["entries"][-1].update({"value": 1})), "is not true or false"),
])
def test_garbled_measurement_fails(reference, message):
    with pytest.raises(CorrelationError, match=message):
        correlate.compare(reference, measurement(), vddio=VDDIO)


@pytest.mark.parametrize("vddio", [0, -3.3, None])
def test_compare_needs_a_positive_vddio(vddio):
    with pytest.raises(CorrelationError, match="vddio"):
        correlate.compare(measurement(), measurement(), vddio=vddio)


# figures of one pad-corner

def case(name, rows, case_failures=()):
    return {"name": name, "rows": rows, "case_failures": list(case_failures)}


def rows_with(changes):
    return correlate.compare(measurement(), measurement(changes), vddio=VDDIO)


@pytest.mark.parametrize("figure, index, small, large, expected", [
    ("corr_timing_ratio", "rise_time", 0.81e-9, 0.83e-9, 0.03e-9 / (0.05 * 0.8e-9)),
    ("corr_level_pct", "high_level", 3.29, 3.31, 0.03 / VDDIO * 100),
    ("corr_shoot_pct", "downshoot", -0.52, -0.45, 0.05 / SWING * 100),
])
@pytest.mark.parametrize("order", ["large last", "large first"])
def test_worst_figure_in_both_orders(figure, index, small, large, expected, order):
    cases = [case("short_c", rows_with({index: small})), case("long_open", rows_with({index: large}))]
    if order == "large first":
        cases.reverse()
    result = correlate.figures(cases)
    assert result[figure] == pytest.approx(expected, rel=1e-9)
    assert result["where"][figure] == {"case": "long_open", "index": index, "arc": ARCS[index],
                                       "value": pytest.approx(expected, rel=1e-9)}


@pytest.mark.parametrize("order", ["larger last", "larger first"])
def test_worst_timing_figure_across_indexes_in_one_case(order):
    changes = {"rise_time": 0.82e-9, "vmeas_delay": 1.47e-9}
    if order == "larger first":
        changes = {"rise_time": 0.86e-9, "vmeas_delay": 1.42e-9}
    result = correlate.figures([case("short_c", rows_with(changes))])
    worst = "vmeas_delay" if order == "larger last" else "rise_time"
    assert result["where"]["corr_timing_ratio"]["index"] == worst


def test_shape_mismatches_and_failed_arcs_are_counted():
    cases = [case("short_c", rows_with({"monotony": False}), ["probe did not settle to 2 % of VDDIO"]),
             case("long_open", correlate.compare(measurement(), measurement(
                 {"monotony": False}, failures={"high_pulse": "no crossing of Vinh"}), vddio=VDDIO)),
             case("term", rows_with({}))]
    result = correlate.figures(cases)
    assert result["corr_shape_mismatch"] == 2
    assert result["corr_failed_arcs"] == 2


@pytest.mark.parametrize("indexes, figure", [
    (("high_pulse", "low_pulse", "rise_time", "fall_time", "vmeas_delay"), "corr_timing_ratio"),
    (("high_level", "low_level"), "corr_level_pct"),
    (("overshoot", "downshoot"), "corr_shoot_pct"),
    (("monotony",), "corr_shape_mismatch"),
])
def test_class_without_a_value_is_an_error(indexes, figure):
    failures = {index: "no crossing" for index in indexes}
    rows = correlate.compare(measurement(), measurement(failures=failures), vddio=VDDIO)
    with pytest.raises(CorrelationError, match=f"{figure}: no .* row has a value"):
        correlate.figures([case("short_c", rows)])


@pytest.mark.parametrize("cases, message", [
    ([], "no cases"),
    ([{"rows": []}], "has no name"),
    ([{"name": "short_c", "rows": None, "case_failures": []}], "no list of rows"),
    ([{"name": "short_c", "rows": [], "case_failures": "none"}], "not a list of text"),
    ([case("short_c", [dict(rows_with({})[0], figure=None)])], "figure = None"),
    ([case("short_c", [dict(rows_with({})[0], index="slew")])], "unknown index"),
])
def test_garbled_cases_fail(cases, message):
    with pytest.raises(CorrelationError, match=message):
        correlate.figures(cases)


# envelope verdict

RISE = (0.18e-9, 0.23e-9, 0.28e-9)   # fast, typ, slow: the fast corner is smaller
HIGH = (3.6, 3.3, 3.0)               # the fast corner is larger


@pytest.mark.parametrize("corners, test, verdict, closest", [
    (RISE, 0.19e-9, "Between Fast corner and Slow corner, closest to Fast corner", "fast"),
    (RISE, 0.22e-9, "Between Fast corner and Slow corner, closest to Typical corner", "typ"),
    (RISE, 0.24e-9, "Between Fast corner and Slow corner, closest to Typical corner", "typ"),
    (RISE, 0.27e-9, "Between Fast corner and Slow corner, closest to Slow corner", "slow"),
    (RISE, 0.18e-9, "Between Fast corner and Slow corner, closest to Fast corner", "fast"),
    (RISE, 0.28e-9, "Between Fast corner and Slow corner, closest to Slow corner", "slow"),
    (RISE, 0.17e-9, "Beyond Fast corner", "fast"),
    (RISE, 0.38e-9, "Beyond Slow corner", "slow"),
    (HIGH, 3.55, "Between Fast corner and Slow corner, closest to Fast corner", "fast"),
    (HIGH, 3.25, "Between Fast corner and Slow corner, closest to Typical corner", "typ"),
    (HIGH, 3.05, "Between Fast corner and Slow corner, closest to Slow corner", "slow"),
    (HIGH, 3.7, "Beyond Fast corner", "fast"),
    (HIGH, 2.9, "Beyond Slow corner", "slow"),
])
def test_envelope_in_every_position(corners, test, verdict, closest):
    assert correlate.envelope(test, *corners) == (verdict, closest)


def test_envelope_of_equal_fast_and_slow():
    assert correlate.envelope(1.2e-9, 1e-9, 1.1e-9, 1e-9) == (
        "Beyond Fast corner and Slow corner, which are equal", "typ")


@pytest.mark.parametrize("values, verdict", [((True, True, True, True), "Equal"),
                                             ((True, True, False, True), "Differs"),
                                             ((False, True, True, True), "Differs")])
def test_envelope_of_monotony(values, verdict):
    assert correlate.envelope(*values) == (verdict, None)


@pytest.mark.parametrize("values", [(True, 1.0, 1.0, 1.0), (1.0, None, 1.0, 1.0)])
def test_envelope_of_mixed_or_missing_values_fails(values):
    with pytest.raises(CorrelationError):
        correlate.envelope(*values)


# remark

def test_remark_is_relative_to_the_test_value():
    assert correlate.remark(3.18, 3.3, vddio=VDDIO, voltage=True) == pytest.approx(-0.12 / 3.18 * 100)
    assert correlate.remark(0.38e-9, 0.28e-9, vddio=VDDIO, voltage=False) == pytest.approx(10 / 38 * 100)


@pytest.mark.parametrize("test, na", [(0.049 * VDDIO, True), (-0.049 * VDDIO, True), (0.0, True),
                                      (0.051 * VDDIO, False), (-0.051 * VDDIO, False)])
def test_na_rule_at_five_percent_of_vddio(test, na):
    value = correlate.remark(test, 0.1, vddio=VDDIO, voltage=True)
    assert (value is None) is na
    if not na:
        assert value == pytest.approx((test - 0.1) / test * 100)


def test_small_timing_value_is_never_na():
    assert correlate.remark(1e-12, 2e-12, vddio=VDDIO, voltage=False) == pytest.approx(-100)


def test_timing_test_value_of_zero_fails():
    with pytest.raises(CorrelationError, match="timing test value of 0"):
        correlate.remark(0.0, 1e-12, vddio=VDDIO, voltage=False)


# method table

def table_row(text, label, arc):
    [line] = [line for line in text.splitlines() if line.startswith(f"| {label} | {arc} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


def corner_measurements(**failures):
    scale = {"fast": 0.8, "typ": 1.0, "slow": 1.25}
    out = {}
    for corner, factor in scale.items():
        out[corner] = measurement({"rise_time": 0.8e-9 * factor, "high_level": CORNER_VDDIO[corner] - 0.02},
                                  failures=failures.get(corner))
    return out


def test_method_table_rows():
    playbacks = corner_measurements()
    reference = measurement({"rise_time": 0.9e-9, "high_level": 3.2})
    text = correlate.method_table("tri30", "short_c", reference, playbacks, VDDIO)
    assert text.startswith("# tri30, short_c")
    assert table_row(text, "Rise time (ns)", "bit 1 rising") == [
        "Rise time (ns)", "bit 1 rising", "0.6400", "0.8000", "1.0000", "0.9000",
        "Between Fast corner and Slow corner, closest to Typical corner", "11.11 %"]
    assert table_row(text, "High DC level (V)", "bits 1-2")[2:] == [
        "3.580", "3.280", "2.980", "3.200", "Between Fast corner and Slow corner, closest to Typical corner",
        "-2.50 %"]
    # 20 mV is within 5 % of VDDIO of 0 V
    assert table_row(text, "Low DC level (V)", "bits 3-4")[-1] == "NA"
    assert table_row(text, "Edge monotony", "bit 1 rising")[2:] == ["Yes"] * 4 + ["Equal", ""]


def test_method_table_prints_a_failed_value_with_its_reason():
    playbacks = corner_measurements(slow={"rise_time": "no crossing of the 80 % point"})
    reference = measurement(failures={"low_level": "probe did not settle"})
    text = correlate.method_table("tri30", "short_c", reference, playbacks, VDDIO)
    rise = table_row(text, "Rise time (ns)", "bit 1 rising")
    assert rise[4] == "failed: no crossing of the 80 % point"
    assert rise[6:] == ["No verdict (slow failed)", "failed"]
    low = table_row(text, "Low DC level (V)", "bits 3-4")
    assert low[5] == "failed: probe did not settle"
    assert low[6:] == ["No verdict (test value failed)", "failed"]
    assert "NA" not in rise + low


def test_method_table_marks_a_missing_corner_and_entry():
    playbacks = corner_measurements()
    playbacks["fast"] = measurement(drop=("vmeas_delay",))
    playbacks["slow"] = None
    text = correlate.method_table("out16", "term", measurement(), playbacks, VDDIO)
    delay = table_row(text, "Vmeas delay (ns)", "bit 1 rising")
    assert delay[2:5] == ["failed: no entry", "1.4000", "missing"]
    assert delay[6:] == ["No verdict (fast failed, slow missing)", "failed"]


# histograms

def test_histogram_text_bins():
    errors = {"rise_time": [-12.0, -10.0, -0.1, 0.0, 2.49, 2.5, 9.99, 10.0, 31.0],
              "high_level": [0.3, -0.3], "monotony": [0, 1, 0, 0]}
    text = correlate.histogram_text(errors)
    blocks = text.strip().split("\n\n")
    assert [block.split(",")[0] for block in blocks] == ["high_level", "rise_time", "monotony"]

    counts = {}
    for line in blocks[1].splitlines()[1:]:
        label, count = line.split("#")[0].rstrip().rsplit(None, 1)
        counts[" ".join(label.split())] = int(count)
    assert counts == {"below -10.00": 1, "-10.00 to -7.50": 1, "-7.50 to -5.00": 0, "-5.00 to -2.50": 0,
                      "-2.50 to 0.00": 1, "0.00 to 2.50": 2, "2.50 to 5.00": 1, "5.00 to 7.50": 0,
                      "7.50 to 10.00": 1, "10.00 and above": 2}
    assert "rise_time, signed % of the reference value (9 errors)" in text
    assert "high_level, signed % of VDDIO (2 errors)" in text
    assert [line.split()[:2] for line in blocks[2].splitlines()[1:]] == [["equal", "3"], ["differs", "1"]]


@pytest.mark.parametrize("errors, message", [({"slew": [1.0]}, "unknown index"),
                                             ({"rise_time": [float("nan")]}, "not a finite number"),
                                             ([1.0], "must map index names")])
def test_garbled_errors_fail(errors, message):
    with pytest.raises(CorrelationError, match=message):
        correlate.histogram_text(errors)


def test_draw_histograms_writes_a_png(tmp_path):
    path = tmp_path / "figures" / "histograms.png"
    correlate.draw_histograms({"rise_time": [1.0, -2.0], "overshoot": [], "monotony": [0, 1]}, path)
    assert path.read_bytes().startswith(b"\x89PNG")


def test_signed_errors_in_their_class_units():
    reference = measurement()
    playback = measurement({"rise_time": 0.84e-9, "low_level": 0.02 - 0.033, "overshoot": 3.9 + 0.163,
                            "monotony": False})
    document = {"pad": "tri30", "corner": "typ", "vddio": VDDIO,
                "cases": [{"name": "short_c", "reference": reference, "playback": playback,
                           "rows": correlate.compare(reference, playback, vddio=VDDIO), "case_failures": []}]}
    errors = correlate.errors_by_index([document])
    assert errors["rise_time"] == [pytest.approx(5.0)]
    assert errors["low_level"] == [pytest.approx(-1.0)]
    assert errors["overshoot"] == [pytest.approx(100 * 0.163 / SWING)]
    assert errors["monotony"] == [1.0]


# report

def correlation(pad, corner, cases=("short_c", "long_open"), playback_failures=None, case_failures=None,
                with_figures=True, playback_changes=None, kit="ihp-sg13g2"):
    vddio = CORNER_VDDIO[corner]
    scale = {"fast": 0.8, "typ": 1.0, "slow": 1.25}[corner]
    listed = []
    for name in cases:
        values = {"high_level": vddio - 0.02, "rise_time": 0.8e-9 * scale, "fall_time": 0.7e-9 * scale}
        reference = measurement(values)
        playback = measurement(dict(values, rise_time=values["rise_time"] * 1.02,
                                    **(playback_changes or {}).get(name, {})),
                               failures=(playback_failures or {}).get(name))
        listed.append({"name": name, "reference": reference, "playback": playback,
                       "rows": correlate.compare(reference, playback, vddio=vddio),
                       "case_failures": (case_failures or {}).get(name, [])})
    document = {"kit": kit, "pad": pad, "corner": corner, "column": COLUMNS[corner], "vddio": vddio,
                "cases": listed}
    if with_figures:
        document["figures"] = correlate.figures(listed)
    return document


def write(tmp_path, document):
    path = tmp_path / "build" / document["kit"] / document["pad"] / document["corner"] / "correlation.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document))
    return path


def test_write_report(tmp_path):
    files = [write(tmp_path, correlation("tri30", corner)) for corner in ("typ", "slow", "fast")]
    files.append(write(tmp_path, correlation(
        "out16", "typ", playback_failures={"long_open": {"fall_time": "no crossing of the 20 % point"}},
        case_failures={"short_c": ["probe did not settle to 2 % of VDDIO"]})))
    files.append(write(tmp_path, correlation("out16", "fast")))
    out = tmp_path / "report"
    correlate.write_report(files, out)

    assert sorted(path.name for path in out.iterdir()) == [
        "histograms.png", "out16_long_open.md", "out16_short_c.md", "report.md", "tri30_long_open.md",
        "tri30_short_c.md"]
    png = (out / "histograms.png").read_bytes()
    assert len(png) > 1000 and png.startswith(b"\x89PNG")

    report = (out / "report.md").read_text()
    assert "| out16 | slow | no correlation file given |" in report
    assert "| out16 | slow | min | missing |" in report
    assert "| tri30 | typ | typ | 0.400 | short_c rise_time bit 1 rising |" in report
    assert "| out16 | long_open | typ | fall_time | bit 3 falling | playback: no crossing of the 20 % point |" \
        in report
    assert "| out16 | short_c | typ | case |  | probe did not settle to 2 % of VDDIO |" in report
    assert "rise_time, signed % of the reference value (10 errors)" in report
    assert "| tri30 | slow |" not in report.split("## Failed rows")[0].split("## Missing")[1]

    table = (out / "out16_long_open.md").read_text()
    fall = table_row(table, "Fall time (ns)", "bit 3 falling")
    assert fall[2:5] == ["0.5600", "failed: no crossing of the 20 % point", "missing"]
    assert fall[6:] == ["No verdict (typical failed, slow missing)", "failed"]
    rise = table_row((out / "tri30_short_c.md").read_text(), "Rise time (ns)", "bit 1 rising")
    assert rise[2:6] == ["0.6528", "0.8160", "1.0200", "0.8000"]


def test_report_lists_rows_past_their_bounds(tmp_path):
    changes = {"term": {"high_level": 2.98 + 0.09, "overshoot": 3.9 + 0.3, "vmeas_delay": 1.47e-9,
                        "monotony": False}}
    document = correlation("tri30", "slow", cases=("short_c", "term"), playback_changes=changes)
    correlate.write_report([write(tmp_path, document)], tmp_path / "report")
    report = (tmp_path / "report" / "report.md").read_text()
    failed = report.split("## Failed rows")[1].split("##")[0]
    assert "| tri30 | term | slow | high_level | bits 1-2 | error 90.0 mV is 3.00 % of VDDIO, past 2 % |" in failed
    assert "| overshoot | bit 1 rising | error 300.0 mV is 10.14 % of the reference swing, past 10 % |" in failed
    assert "| vmeas_delay | bit 1 rising | error 70.0 ps is 1.000 times its allowance |" not in failed
    assert "| monotony | bit 1 rising | monotony False in playback, True in the reference |" in failed
    assert "| tri30 | slow | min | 1.000 | term vmeas_delay bit 1 rising | 3.00 | term high_level bits 1-2 " \
        "| 10.14 | term overshoot bit 1 rising | 1 | 0 |" in report


def test_report_names_a_case_missing_at_one_corner(tmp_path):
    files = [write(tmp_path, correlation("tri30", "typ")),
             write(tmp_path, correlation("tri30", "slow", cases=("short_c",))),
             write(tmp_path, correlation("tri30", "fast"))]
    correlate.write_report(files, tmp_path / "report")
    report = (tmp_path / "report" / "report.md").read_text()
    assert "| tri30 | slow | case long_open is not in" in report


def test_report_states_a_pad_corner_without_figures(tmp_path):
    document = correlation("tri30", "typ", playback_failures={
        name: {"overshoot": "no edge", "downshoot": "no edge"} for name in ("short_c", "long_open")},
        with_figures=False)
    correlate.write_report([write(tmp_path, document)], tmp_path / "report")
    report = (tmp_path / "report" / "report.md").read_text()
    assert "| tri30 | typ | typ | failed: corr_shoot_pct: no shoot row has a value |" in report


@pytest.mark.parametrize("content, message", [
    ("{not json", "not readable JSON"),
    ("[]", "holds no table"),
    (json.dumps(dict(correlation("tri30", "typ"), column="max")), "corner typ with column 'max', not typ"),
    (json.dumps(dict(correlation("tri30", "typ"), corner="ss")), "unknown corner 'ss'"),
    (json.dumps(dict(correlation("tri30", "typ"), vddio=None)), "vddio"),
    (json.dumps(dict(correlation("tri30", "typ"), cases=[])), "no cases"),
])
def test_garbled_correlation_file_fails_with_its_path(tmp_path, content, message):
    path = tmp_path / "correlation.json"
    path.write_text(content)
    with pytest.raises(CorrelationError, match=message) as raised:
        correlate.write_report([path], tmp_path / "report")
    assert str(path) in str(raised.value)


def test_missing_correlation_file_fails_with_its_path(tmp_path):
    path = tmp_path / "build" / "ihp-sg13g2" / "tri30" / "slow" / "correlation.json"
    with pytest.raises(CorrelationError, match=f"{path}: correlation file missing"):
        correlate.write_report([path], tmp_path / "report")


def test_same_pad_corner_twice_fails(tmp_path):
    first = write(tmp_path, correlation("tri30", "typ"))
    second = tmp_path / "copy.json"
    second.write_text(first.read_text())
    with pytest.raises(CorrelationError, match="tri30 at typ is also in"):
        correlate.write_report([first, second], tmp_path / "report")


def test_main(tmp_path, capsys):
    files = [str(write(tmp_path, correlation("tri30", corner))) for corner in ("typ", "slow", "fast")]
    assert correlate.main(["report", "--out", str(tmp_path / "report"), *files]) == 0
    assert (tmp_path / "report" / "report.md").is_file()

    absent = str(tmp_path / "absent.json")
    assert correlate.main(["report", "--out", str(tmp_path / "report"), absent]) == 1
    assert capsys.readouterr().err == f"error: {absent}: correlation file missing\n"


def test_timing_reference_of_zero_in_a_histogram_fails_with_its_path(tmp_path):
    document = correlation("tri30", "typ")
    reference = measurement({"rise_time": 0.0})
    document["cases"][0]["rows"] = correlate.compare(reference, measurement({"rise_time": 1e-12}), vddio=VDDIO)
    path = write(tmp_path, document)
    with pytest.raises(CorrelationError, match=f"{path}: case short_c rise_time bit 1 rising: a timing reference"):
        correlate.write_report([path], tmp_path / "report")


def test_no_errors_give_a_plain_histogram():
    assert correlate.histogram_text({}) == "no errors\n"


# results page

DOCUTILS_CHECK = """
import io, json, sys
import docutils.core, docutils.nodes
stream = io.StringIO()
tree = docutils.core.publish_doctree(sys.stdin.read(), source_path="results.rst",
                                     settings_overrides={"report_level": 1, "halt_level": 5,
                                                         "warning_stream": stream})
cells = [entry.astext() for entry in tree.findall(docutils.nodes.entry)]
sections = []
for node in tree.findall(docutils.nodes.section):
    depth = 0
    parent = node.parent
    while parent is not None:
        depth += isinstance(parent, docutils.nodes.section)
        parent = parent.parent
    sections.append([depth, node[0].astext()])
print(json.dumps({"messages": stream.getvalue(), "cells": cells, "title": tree.get("title"),
                  "sections": sections}))
"""


@functools.lru_cache(maxsize=None)
def docutils_python():
    for candidate in (sys.executable, shutil.which("python3"), "/usr/bin/python3"):
        if candidate and subprocess.run([candidate, "-c", "import docutils"], capture_output=True).returncode == 0:
            return candidate
    return None


def parsed_rst(text):
    python = docutils_python()
    if python is None:
        pytest.fail(f"docutils is importable in none of {sys.executable}, python3 on PATH and /usr/bin/python3")
    done = subprocess.run([python, "-c", DOCUTILS_CHECK], input=text, capture_output=True, text=True, check=True)
    return json.loads(done.stdout)


def grid_rows(text):
    """Cells of every grid-table row in the text, header rows included."""
    return [[cell.strip() for cell in line[1:-1].split(" | ")] for line in text.splitlines()
            if line.startswith("| ") and line.endswith(" |")]


def section(text, title):
    return text.split(f"\n{title}\n", 1)[1]


def kit_section(text, kit):
    """The lines of one kit's section, up to the next kit's title."""
    part = section(text, f"Kit {kit}")
    return re.split(r"\nKit \S+\n-+\n", part, maxsplit=1)[0]


def kit_part(text, kit, title):
    """One subsection of a kit's section, up to the next subsection or kit."""
    body = section(text, f"{title} of {kit}").split("\n", 1)[1]
    return re.split(r"\n[^\n]+\n(?:~+|-+)\n", body, maxsplit=1)[0]


def case_table(text, title):
    return section(text, title).split('\n"""', 1)[0]


def played(tmp_path, documents, name="sg13g2_io_trial"):
    path = tmp_path / "report" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    kit_file = f"build/ibis/{name}.ibs"
    path.write_text(json.dumps({"file": kit_file, "columns": [dict(document, file=kit_file)
                                                             for document in documents]}))
    return path


ODD_REASON = "probe *did* not `settle` | see bit_ and - x::"


def results_inputs(tmp_path):
    documents = [correlation("tri30", corner, case_failures={"short_c": [ODD_REASON]} if corner == "typ" else None)
                 for corner in ("typ", "slow", "fast")]
    documents += [correlation("out16", "typ", playback_failures={"long_open": {"fall_time": "no crossing"}}),
                  correlation("out16", "fast")]
    files = [write(tmp_path, document) for document in documents]
    return files, [played(tmp_path, documents[:3])]


def test_results_rst_parses_without_messages(tmp_path):
    files, played_files = results_inputs(tmp_path)
    text = correlate.results_rst(files, played_files, "python -m curvewatch.correlate results")
    result = parsed_rst(text)
    assert result["messages"] == ""
    assert ODD_REASON in result["cells"]
    assert "-2.5 %" not in text and "\\-0." not in text


def test_results_header_names_the_command_and_files(tmp_path):
    files, played_files = results_inputs(tmp_path)
    command = ("python -m curvewatch.correlate results --out doc/results.rst --played "
               + " ".join(map(str, played_files + files)))
    text = correlate.results_rst(files, played_files, command)
    assert text.startswith(".. This file is generated.")
    head = text.split("\nKit ihp-sg13g2\n")[0]
    assert f"::\n\n    {command}\n" in head.replace(" \\\n        ", " ")
    listed = [row[0] for row in grid_rows(head)]
    assert [str(path) for path in files + played_files] == listed[1:len(files) + 2]
    assert re.search(r"\b20[0-9]{2}-[0-9]{2}-[0-9]{2}\b", text) is None


def test_results_state_a_missing_corner_case_and_played_column(tmp_path):
    files, played_files = results_inputs(tmp_path)
    files[1] = write(tmp_path, correlation("tri30", "slow", cases=("short_c",)))
    text = correlate.results_rst(files, played_files, "command")

    figures = grid_rows(section(text, "Figures of ihp-sg13g2"))
    assert ["out16", "slow", "min", "missing"] + [""] * 7 in figures
    missing = grid_rows(section(text, "Missing corners and cases of ihp-sg13g2"))
    assert ["out16", "slow", "no correlation file given"] in missing
    assert any(row[:2] == ["tri30", "slow"] and row[2].startswith("case long_open is not in") for row in missing)
    trial = grid_rows(section(text, "Played kit files of ihp-sg13g2"))
    assert ["sg13g2_io_trial.ibs", "out16", "min", "slow", "not played"] + [""] * 7 in trial
    table = grid_rows(case_table(text, "tri30, long_open"))
    rise = [row for row in table if row[:2] == ["Rise time (ns)", "bit 1 rising"]][0]
    assert rise[4] == "missing" and rise[6:] == ["No verdict (slow missing)", "missing"]


def test_results_state_when_nothing_is_missing_or_failed(tmp_path):
    files = [write(tmp_path, correlation("tri30", corner)) for corner in ("typ", "slow", "fast")]
    text = correlate.results_rst(files, [], "command")
    assert "Every pad has all three corners and every case at each of them." in text
    assert "Every row is within its bound." in text
    assert "No played kit file was given for this kit." in text
    assert "No overlay record was given for this kit." in text


@pytest.mark.parametrize("order", ["worst last", "worst first"])
def test_results_figures_pick_the_worst_in_both_orders(tmp_path, order):
    changes = {"short_c": {"vmeas_delay": 1.41e-9, "high_level": 3.29, "overshoot": 3.9 + 0.1},
               "long_open": {"vmeas_delay": 1.43e-9, "high_level": 3.31, "overshoot": 3.9 - 0.2}}
    cases = ("short_c", "long_open") if order == "worst last" else ("long_open", "short_c")
    document = correlation("tri30", "typ", cases=cases, playback_changes=changes)
    text = correlate.results_rst([write(tmp_path, document)], [played(tmp_path, [document])], "command")

    swing = 3.28 - BASE["low_level"]
    worst = [f"{0.03 / 0.07:.3f}", "long_open vmeas_delay bit 1 rising",
             f"{0.03 / VDDIO * 100:.2f}", "long_open high_level bits 1-2",
             f"{0.2 / swing * 100:.2f}", "long_open overshoot bit 1 rising", "0", "0"]
    assert ["tri30", "typ", "typ"] + worst in grid_rows(section(text, "Figures of ihp-sg13g2"))
    trial = grid_rows(section(text, "Played kit files of ihp-sg13g2"))
    assert ["sg13g2_io_trial.ibs", "tri30", "typ", "typ"] + worst in trial


def test_results_method_tables_agree_with_the_markdown(tmp_path):
    files, played_files = results_inputs(tmp_path)
    text = correlate.results_rst(files, played_files, "command")
    documents = {corner: json.loads(path.read_text()) for corner, path in zip(("typ", "slow", "fast"), files[:3])}
    cases = {corner: document["cases"][0] for corner, document in documents.items()}
    markdown = correlate.method_table("tri30", "short_c", cases["typ"]["reference"],
                                      {corner: case["playback"] for corner, case in cases.items()}, VDDIO)
    expected = [[cell.strip() for cell in line.strip("|").split("|")] for line in markdown.splitlines()
                if line.startswith("| ") and not line.startswith("| Index")]
    table = case_table(text, "tri30, short_c").split("\n\n")[1]
    rows = grid_rows(table)
    assert rows[0] == list(correlate.METHOD_HEADER)
    assert rows[1:] == expected
    assert "10 of 10 indexes lie between the fast and slow corners" in section(text, "tri30, short_c")


def test_results_list_every_failed_row_and_case_failure(tmp_path):
    files, played_files = results_inputs(tmp_path)
    text = correlate.results_rst(files, played_files, "command")
    failed = grid_rows(section(text, "Failed rows of ihp-sg13g2").split("\nWaveform overlays of")[0])
    assert failed[0] == ["Pad", "Case", "Corner", "Index", "Arc", "Reason"]
    assert ["out16", "long_open", "typ", "fall_time", "bit 3 falling", "playback: no crossing"] in failed
    assert ["tri30", "short_c", "typ", "case", "", correlate._rst_text(ODD_REASON)] in failed


def test_results_histograms_in_a_literal_block(tmp_path):
    files, played_files = results_inputs(tmp_path)
    text = correlate.results_rst(files, played_files, "command")
    histograms = section(text, "Error histograms of ihp-sg13g2").split("\nMethod tables of")[0]
    assert "``build/report/ihp-sg13g2/histograms.png``" in histograms
    block = histograms.split("::\n\n", 1)[1]
    assert block.startswith("    high_level, signed % of VDDIO (")
    assert "    rise_time, signed % of the reference value (10 errors)" in block


@pytest.mark.parametrize("which, content, message", [
    ("correlation", "{not json", "not readable JSON"),
    ("correlation", json.dumps(dict(correlation("tri30", "typ"), corner="ss")), "unknown corner 'ss'"),
    ("played", "{not json", "not readable JSON"),
    ("played", json.dumps({"columns": []}), "names no played kit file"),
    ("played", json.dumps({"file": "build/ibis/nokit.ibs", "columns": []}), "holds no list of played columns"),
    ("played", json.dumps({"file": "build/ibis/nokit.ibs", "columns": [dict(correlation("tri30", "typ"),
                                                                           column="max")]}),
     "column 1: corner typ with column 'max', not typ"),
    ("played", json.dumps({"file": "build/ibis/nokit.ibs", "columns": [correlation("tri30", "typ")] * 2}),
     "tri30 at typ is played twice"),
])
def test_results_garbled_input_fails_naming_the_file(tmp_path, which, content, message):
    path = tmp_path / f"{which}.json"
    path.write_text(content)
    good = write(tmp_path, correlation("tri30", "typ"))
    files, played_files = ([path], []) if which == "correlation" else ([good], [path])
    with pytest.raises(CorrelationError, match=message) as raised:
        correlate.results_rst(files, played_files, "command")
    assert str(raised.value).startswith(f"{path}: ")


@pytest.mark.parametrize("which, message", [("correlation", "correlation file missing"),
                                            ("played", "played kit file results missing")])
def test_results_missing_input_fails_naming_the_file(tmp_path, which, message):
    path = tmp_path / "absent.json"
    good = write(tmp_path, correlation("tri30", "typ"))
    files, played_files = ([good, path], []) if which == "correlation" else ([good], [path])
    with pytest.raises(CorrelationError, match=f"{path}: {message}"):
        correlate.results_rst(files, played_files, "command")


def test_results_need_a_correlation_file():
    with pytest.raises(CorrelationError, match="no correlation files given"):
        correlate.results_rst([], [], "command")


@pytest.mark.parametrize("text, escaped", [
    ("-2.686", "-2.686"), ("+1.5 %", "+1.5 %"), ("build/a.json", "build/a.json"), ("- x", "\\- x"),
    (".. x", "\\.. x"), ("1. x", "1\\. x"),
    ("a) x", "a\\) x"), ("high_level", "high_level"), ("bit_ x", "bit\\_ x"), ("a__", "a\\_\\_"),
    ("*x* `y` |z|", "\\*x\\* \\`y\\` \\|z\\|"), ("x::", "x:\\:"), ("a\\b", "a\\\\b"), ("", ""),
])
def test_rst_text_escapes_only_what_docutils_would_parse(text, escaped):
    assert correlate._rst_text(text) == escaped


def test_main_results_writes_the_page(tmp_path, capsys):
    files, played_files = results_inputs(tmp_path)
    out = tmp_path / "doc" / "results.rst"
    argv = ["results", "--out", str(out), "--played", str(played_files[0]), *map(str, files)]
    assert correlate.main(argv) == 0
    text = out.read_text()
    assert "python -m curvewatch.correlate results --out" in text
    assert [path.name for path in out.parent.iterdir()] == ["results.rst"]

    absent = str(tmp_path / "absent.json")
    assert correlate.main(["results", "--out", str(out), absent]) == 1
    assert capsys.readouterr().err == f"error: {absent}: correlation file missing\n"
    assert out.read_text() == text


@pytest.mark.parametrize("order", [1, -1])
def test_results_name_the_worst_overlay_of_each_pad(tmp_path, order):
    files, played_files = results_inputs(tmp_path)
    entries = [{"pad": "out16", "case": case, "corner": corner, "index": "fall_time", "arc": f"bit {bit} falling",
                "figure": figure, "pass": figure <= 1, "axis": "aligned", "time": 1e-9,
                "page": f"{case}_{corner}.png", "window_page": f"out16_{case}_{corner}_worst.png"}
               for case, corner, bit, figure in (("clamp", "typ", 8, 5.39), ("term", "fast", 3, 0.4))]
    record = tmp_path / "overlays.json"
    record.write_text(json.dumps(entries[::order]))
    text = correlate.results_rst(files, played_files, "command", overlay_files=[record])
    overlays = section(text, "Waveform overlays of ihp-sg13g2").split("\nError histograms of")[0]
    assert "out16_clamp_typ_worst.png" in overlays and "fall_time bit 8 falling" in overlays
    assert "out16_term_fast_worst.png" not in overlays
    with pytest.raises(correlate.CorrelationError, match="overlay record missing"):
        correlate.results_rst(files, played_files, "command", overlay_files=[tmp_path / "none.json"])


# a section for each kit

def two_kit_inputs(tmp_path, ihp_corners=("typ", "slow", "fast"), sky130_corners=("typ", "slow", "fast")):
    """tri30 and out16 of ihp-sg13g2 with two cases each, and gpio_fast and gpio_slow of sky130 with one."""
    documents = [correlation(pad, corner) for pad in ("tri30", "out16") for corner in ihp_corners]
    documents += [correlation(pad, corner, cases=("short_c",), kit="sky130")
                  for pad in ("gpio_fast", "gpio_slow") for corner in sky130_corners]
    return documents, [write(tmp_path, document) for document in documents]


KIT_PADS = {"ihp-sg13g2": ("out16", "tri30"), "sky130": ("gpio_fast", "gpio_slow")}


def test_results_put_each_pad_under_its_own_kit(tmp_path):
    documents, files = two_kit_inputs(tmp_path)
    ihp_played = played(tmp_path, [document for document in documents if document["kit"] == "ihp-sg13g2"])
    overlay = {"case": "short_c", "corner": "typ", "index": "rise_time", "arc": "bit 1 rising", "figure": 0.4,
               "pass": True, "axis": "aligned", "time": 1e-9, "page": "page.png"}
    records = []
    for kit, pads in KIT_PADS.items():
        record = tmp_path / "report" / kit / "overlays.json"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps([dict(overlay, pad=pad, window_page=f"{pad}_short_c_typ_worst.png")
                                      for pad in pads]))
        records.append(record)
    text = correlate.results_rst(files[::-1], [ihp_played], "command", overlay_files=records[::-1])

    result = parsed_rst(text)
    assert result["messages"] == ""
    assert result["title"] == "Correlation results"
    kits = [title for depth, title in result["sections"] if depth == 0]
    assert kits == ["Kit ihp-sg13g2", "Kit sky130"]

    # nothing of a kit comes before the first kit's title
    head = text.split("\nKit ihp-sg13g2\n")[0]
    assert text.count("\nKit ihp-sg13g2\n") == 1 and text.count("\nKit sky130\n") == 1
    assert not any(row[0] in KIT_PADS["ihp-sg13g2"] + KIT_PADS["sky130"] for row in grid_rows(head))

    for kit, pads in KIT_PADS.items():
        (other,) = set(KIT_PADS) - {kit}
        part = kit_section(text, kit)
        assert not any(pad in part for pad in KIT_PADS[other])
        assert f"build/report/{other}/" not in part
        figures = grid_rows(kit_part(text, kit, "Figures"))
        assert sorted({row[0] for row in figures[1:]}) == list(pads)
        assert [row[:3] for row in figures[1:]] == [[pad, corner, COLUMNS[corner]] for pad in pads
                                                   for corner in ("fast", "typ", "slow")]
        overlays = grid_rows(kit_part(text, kit, "Waveform overlays"))
        assert [row[0] for row in overlays[1:]] == list(pads)
        methods = [title for depth, title in result["sections"]
                   if depth == 3 and title.split(",")[0] in pads]
        assert methods == [f"{pad}, {name}" for pad in pads
                           for name in (("short_c", "long_open") if kit == "ihp-sg13g2" else ("short_c",))]

    # the subsections of each kit, the pads below them and the cases below those
    depths = {title: depth for depth, title in result["sections"]}
    for kit in KIT_PADS:
        for part in ("Figures", "Played kit files", "Missing corners and cases", "Failed rows", "Waveform overlays",
                     "Error histograms", "Method tables"):
            assert depths[f"{part} of {kit}"] == 1
        assert all(depths[f"Pad {pad}"] == 2 for pad in KIT_PADS[kit])
    assert depths["gpio_slow, short_c"] == 3 and depths["tri30, long_open"] == 3

    played_rows = grid_rows(kit_part(text, "ihp-sg13g2", "Played kit files"))
    assert sorted({row[1] for row in played_rows[1:]}) == ["out16", "tri30"]
    assert "No played kit file was given for this kit." in kit_section(text, "sky130")
    assert "No played kit file was given" not in kit_section(text, "ihp-sg13g2")


def test_results_histogram_of_a_kit_counts_its_own_errors(tmp_path):
    # twelve rise_time errors in ihp-sg13g2 (two pads, two cases, three corners) and one in sky130
    _, files = two_kit_inputs(tmp_path, sky130_corners=("typ",))
    files = [path for path in files if "gpio_slow" not in str(path)]
    text = correlate.results_rst(files, [], "command")

    counts = {}
    for kit in KIT_PADS:
        histograms = kit_part(text, kit, "Error histograms")
        assert f"``build/report/{kit}/histograms.png``" in histograms
        assert "histograms.png" not in histograms.replace(f"``build/report/{kit}/histograms.png``", "")
        counts[kit] = re.findall(r"rise_time, signed % of the reference value \(([0-9]+) errors\)", histograms)
    assert counts == {"ihp-sg13g2": ["12"], "sky130": ["1"]}


@pytest.mark.parametrize("with_ihp", [False, True])
def test_results_kit_with_its_typ_corner_alone(tmp_path, with_ihp):
    _, files = two_kit_inputs(tmp_path, sky130_corners=("typ",))
    if not with_ihp:
        files = [path for path in files if "sky130" in str(path)]
    text = correlate.results_rst(files, [], "command")
    result = parsed_rst(text)
    assert result["messages"] == ""
    assert [title for depth, title in result["sections"] if depth == 0] == (
        ["Kit ihp-sg13g2"] if with_ihp else []) + ["Kit sky130"]

    part = kit_section(text, "sky130")
    figures = grid_rows(kit_part(text, "sky130", "Figures"))
    for pad in KIT_PADS["sky130"]:
        assert [pad, "fast", "max", "missing"] + [""] * 7 in figures
        assert [pad, "slow", "min", "missing"] + [""] * 7 in figures
        assert [row for row in figures if row[:2] == [pad, "typ"]][0][3] != "missing"
    missing = grid_rows(kit_part(text, "sky130", "Missing corners and cases"))
    assert missing[1:] == [[pad, corner, "no correlation file given"] for pad in KIT_PADS["sky130"]
                           for corner in ("fast", "slow")]
    rise = [row for row in grid_rows(case_table(part, "gpio_fast, short_c"))
            if row[:2] == ["Rise time (ns)", "bit 1 rising"]][0]
    assert rise[2] == rise[4] == "missing"
    assert rise[6:] == ["No verdict (fast, slow missing)", "missing"]
    if with_ihp:
        assert "Every pad has all three corners" in kit_section(text, "ihp-sg13g2")


def test_results_played_record_of_a_pad_in_no_kit_fails(tmp_path):
    _, files = two_kit_inputs(tmp_path)
    ihp_files = [path for path in files if "ihp-sg13g2" in str(path)]
    record = played(tmp_path, [correlation("tri30", "typ"), correlation("gpio_fast", "typ", kit="sky130")])
    with pytest.raises(CorrelationError) as raised:
        correlate.results_rst(ihp_files, [record], "command")
    assert str(raised.value) == f"{record}: pad gpio_fast belongs to no kit among the correlation files"

    # the same record passes once sky130 is correlated, and is listed under both kits
    text = correlate.results_rst(files, [record], "command")
    for kit in KIT_PADS:
        rows = grid_rows(kit_part(text, kit, "Played kit files"))
        assert {row[1] for row in rows[1:]} == set(KIT_PADS[kit])


def test_results_played_column_of_another_kit_fails(tmp_path):
    _, files = two_kit_inputs(tmp_path)
    record = played(tmp_path, [correlation("tri30", "typ", kit="sky130")])
    with pytest.raises(CorrelationError, match=f"{re.escape(str(record))}: pad tri30 of kit sky130, "
                                               "and of ihp-sg13g2 in the correlation files"):
        correlate.results_rst(files, [record], "command")


@pytest.mark.parametrize("content, message", [
    ([{"pad": "out4", "figure": 0.4}], "pad out4 belongs to no kit among the correlation files"),
    ([{"figure": 0.4}], "names no pad"),
    ({"pad": "tri30"}, "holds no list of overlays"),
])
def test_results_overlay_of_a_pad_in_no_kit_fails(tmp_path, content, message):
    _, files = two_kit_inputs(tmp_path)
    record = tmp_path / "overlays.json"
    record.write_text(json.dumps(content))
    with pytest.raises(CorrelationError, match=message) as raised:
        correlate.results_rst(files, [], "command", overlay_files=[record])
    assert str(raised.value).startswith(f"{record}: ")


def test_results_page_of_two_kits_parses_in_docutils(tmp_path):
    documents, files = two_kit_inputs(tmp_path, sky130_corners=("typ",))
    page = tmp_path / "results.rst"
    page.write_text(correlate.results_rst(files, [played(tmp_path, documents[:6])], "command"))
    python = docutils_python()
    check = ("import docutils.core, sys; docutils.core.publish_doctree(open(sys.argv[1]).read(), "
             "settings_overrides={'report_level': 2, 'halt_level': 2})")
    done = subprocess.run([python, "-c", check, str(page)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == "", done.stderr
