import json

import numpy as np
import pytest

from curvewatch import correlate, indexes, reference
from curvewatch import report

VDDIO = 3.3
BIT = 5e-9
THRESHOLDS = {"vmeas": VDDIO / 2, "vinl": 0.8, "vinh": 2.0, "vddio": VDDIO}
CASE = {"name": "synthetic", "bit_time_ns": BIT * 1e9}


def pattern_wave(delay=0.0, edge=200e-12, step=1e-12):
    """The correlation pattern as straight edges of the given 0-100 % time, each edge starting
    delay after its bit boundary."""
    pattern = reference.settings()["pattern"]
    t = np.arange(0, len(pattern) * BIT, step)
    v = np.zeros(t.size)
    level = VDDIO if pattern[0] == "1" else 0.0
    v[:] = level
    for index in range(1, len(pattern)):
        if pattern[index] == pattern[index - 1]:
            continue
        start = index * BIT + delay
        target = VDDIO if pattern[index] == "1" else 0.0
        ramp = np.clip((t - start) / edge, 0, 1)
        after = t >= start
        v[after] = level + (target - level) * ramp[after]
        level = target
    return t, v


def measured(wave, shift=0.0):
    common = dict(pattern=reference.settings()["pattern"], bit_time=BIT,
                  **{key: THRESHOLDS[key] for key in ("vddio", "vmeas", "vinl", "vinh")})
    return indexes.measure(*wave, **common, shift=shift)


def played(typ, spread=30e-12):
    return {"typ": typ, "min": pattern_wave(delay=100e-12 + spread), "max": pattern_wave(delay=100e-12 - spread)}


def test_vmeas_miss_is_marked_on_the_unaligned_axis(tmp_path):
    # the playback trails the reference by 100 ps: aligned at Vt every edge agrees, and every
    # Vmeas delay is 100 ps long, past its allowance
    reference_wave = pattern_wave()
    typ = pattern_wave(delay=100e-12)
    unaligned = measured(typ)
    shift = indexes.alignment_shift(measured(reference_wave), unaligned)
    assert shift == pytest.approx(100e-12, abs=2e-12)
    rows = correlate.compare(measured(reference_wave), measured(typ, shift=shift), vddio=VDDIO)
    vmeas_rows = [row for row in rows if row["index"] == "vmeas_delay"]
    assert vmeas_rows and not any(row["pass"] for row in vmeas_rows)
    assert all(row["pass"] for row in rows if row["index"] in ("rise_time", "fall_time"))

    worst = report.overlay(tmp_path, "out4", CASE, "typ", measured(reference_wave), reference_wave, played(typ),
                           THRESHOLDS, rows)
    assert worst["index"] == "vmeas_delay" and worst["axis"] == "unaligned"
    assert (tmp_path / "out4_synthetic_typ.png").is_file() and (tmp_path / "out4_synthetic_typ_worst.png").is_file()

    found = report.marks(measured(reference_wave), rows, BIT, shift)
    for mark in found:
        entry = next(e for e in measured(reference_wave)["entries"] if (e["index"], e["arc"]) == (mark["index"],
                                                                                                    mark["arc"]))
        at = report.arc_time(entry, BIT)
        if mark["index"] == "vmeas_delay":
            # on the unaligned reference, 100 ps before the playback's own crossing
            assert mark["time"] == pytest.approx(at) and mark["axis"] == "unaligned"
        else:
            assert mark["time"] == pytest.approx(at + shift) and mark["axis"] == "aligned"


@pytest.mark.parametrize("figures", [(0.3, 2.5), (2.5, 0.3)])
def test_worst_arc_is_marked_at_its_time(tmp_path, figures):
    reference_wave = pattern_wave()
    base = measured(reference_wave)
    rows = correlate.compare(base, measured(reference_wave), vddio=VDDIO)
    rise = [row for row in rows if row["index"] == "rise_time"][:2]
    for row, figure in zip(rise, figures):
        row.update(figure=figure)
        row["pass"] = figure <= 1
    found = report.marks(base, rows, BIT, 0.0)
    chosen = report.worst(found)
    expected = rise[int(np.argmax(figures))]
    assert (chosen["index"], chosen["arc"]) == (expected["index"], expected["arc"])
    entry = next(e for e in base["entries"] if (e["index"], e["arc"]) == (chosen["index"], chosen["arc"]))
    low, high = report.window(chosen, BIT)
    assert low < report.arc_time(entry, BIT) < high
    assert (low + high) / 2 == pytest.approx(report.arc_time(entry, BIT))

    drawn = report.draw(tmp_path / "page.png", "worst", reference_wave, 0.0, played(reference_wave), {"Vmeas": 1.65},
                        found, span=(low, high), highlight=chosen)
    assert any((mark["index"], mark["arc"]) == (chosen["index"], chosen["arc"]) for mark in drawn["marks"])
    # a passing arc is drawn only when it is the one highlighted
    plain = report.draw(tmp_path / "plain.png", "whole", reference_wave, 0.0, played(reference_wave), {}, found)
    assert [mark["pass"] for mark in plain["marks"]] == [False] * len(plain["marks"])
    assert len(plain["marks"]) == int(max(figures) > 1)


def test_arc_time_of_a_level_and_of_a_shoot():
    assert report.arc_time({"index": "high_level", "arc": "bits 1-2", "crossings": []}, BIT) == pytest.approx(2 * BIT)
    assert report.arc_time({"index": "overshoot", "arc": "after bit 3 rising", "crossings": []}, BIT) == \
        pytest.approx(3 * BIT)
    with pytest.raises(report.ReportError, match="names no bit"):
        report.arc_time({"index": "overshoot", "arc": "after the edge", "crossings": []}, BIT)


def test_missing_playback_fails_by_name(tmp_path):
    reference_wave = pattern_wave()
    waves = played(reference_wave)
    del waves["min"]
    with pytest.raises(report.ReportError, match="no playback of the min column"):
        report.draw(tmp_path / "page.png", "out4 synthetic", reference_wave, 0.0, waves, {}, [])
    assert not (tmp_path / "page.png").exists()
    with pytest.raises(report.ReportError, match="no playback of the typ column"):
        report.overlay(tmp_path, "out4", CASE, "typ", measured(reference_wave), reference_wave,
                       {"min": reference_wave, "max": reference_wave}, THRESHOLDS, [])


def test_report_with_a_missing_correlation_file_names_it(tmp_path):
    present = tmp_path / "present.json"
    present.write_text(json.dumps({"pad": "out4"}))
    missing = tmp_path / "ihp-sg13g2" / "out4" / "slow" / "correlation.json"
    with pytest.raises(report.ReportError, match=f"{missing}: correlation file missing"):
        report.write("ihp-sg13g2", [present, missing], tmp_path, tmp_path / "report")


# the files a page reads

def test_reference_waveform_needs_the_raw_file_its_record_names(tmp_path):
    case = {"pad": "gpio_fast", "name": "short_c", "line_delay_ns": 0.25, "receiver_pf": 3.0, "bit_time_ns": 10}
    with pytest.raises(report.ReportError, match="case short_c: its reference record names no raw file"):
        report.reference_waveform(case, {"name": "short_c"})
    with pytest.raises(report.ReportError, match=f"case short_c: {tmp_path}/ref_short_c.raw: raw file missing"):
        report.reference_waveform(case, {"name": "short_c", "raw": str(tmp_path / "ref_short_c.raw")})


@pytest.mark.parametrize("sample, name, columns", [
    (None, "sky130_gpiov2_trial.ibs", ("typ", "min", "max")),
    ("ci", "sky130_gpiov2_typ_trial.ibs", ("typ",)),
])
def test_played_file_of_a_whole_run_and_of_a_sample(tmp_path, monkeypatch, sample, name, columns):
    (tmp_path / "ibis").mkdir()
    for file_name in ("sky130_gpiov2_trial.ibs", "sky130_gpiov2_typ_trial.ibs"):
        (tmp_path / "ibis" / file_name).write_text(file_name)
    monkeypatch.setattr(report.ibis, "read_ibis", lambda path: {"models": {"gpio_fast": {}}})
    assert report.played_file(tmp_path, "sky130", "gpio_fast", sample) == (tmp_path / "ibis" / name, columns)
    (tmp_path / "ibis" / name).unlink()
    with pytest.raises(report.ReportError, match=f"pad gpio_fast: none of .*{name} holds the pad"):
        report.played_file(tmp_path, "sky130", "gpio_fast", sample)


def test_page_of_a_sample_draws_its_typ_column_alone(tmp_path):
    wave = pattern_wave()
    found = report.marks(measured(wave), [], BIT, 0.0)
    drawn = report.draw(tmp_path / "page.png", "sample page", wave, 0.0, {"typ": wave}, {"Vmeas": VDDIO / 2}, found,
                        columns=("typ",))
    assert drawn["curves"] == ["playback typ", "reference aligned", "reference unaligned"]
    with pytest.raises(report.ReportError, match="no playback of the min column"):
        report.draw(tmp_path / "page.png", "whole page", wave, 0.0, {"typ": wave}, {"Vmeas": VDDIO / 2}, found)
