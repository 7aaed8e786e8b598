import json

import pytest

from curvewatch import config, extract, twin

DRIVER = config.pad("out4")
INPUT = config.pad("in")
MODEL_FIGURES = {"sink_ma": 4.0, "source_ma": 3.9, "endpoint_pct": 0.1, "ccomp_ff": 105.0,
                 "ccomp_ac_100mhz_ff": 104.5, "ccomp_ac_1ghz_ff": 75.0, "ccomp_ac_error_pct": 0.48,
                 "network_order": 2, "network_fit_pct": 2.4, "network_total_error_pct": 0.7}
PLAYBACK_FIGURES = {"replay_pct": 0.02, "twin_vdiff_pct": 0.01, "twin_cross_ratio": 0.001}
CORRELATION_FIGURES = {"corr_timing_ratio": 0.8, "corr_level_pct": 0.1, "corr_shoot_pct": 1.5,
                       "corr_shape_mismatch": 0, "corr_failed_arcs": 0}


def write(folder, model=None, playback=None, correlation=CORRELATION_FIGURES):
    if model is not None:
        (folder / "model.json").write_text(json.dumps({"figures": model}))
    if playback is not None:
        (folder / "playback.json").write_text(json.dumps({"figures": playback}))
    if correlation is not None:
        figures = dict(correlation, where={"corr_timing_ratio": {"case": "short_c"}})
        (folder / "correlation.json").write_text(json.dumps({"figures": figures}))


def test_bench_prints_every_figure(tmp_path):
    write(tmp_path, MODEL_FIGURES, PLAYBACK_FIGURES)
    figures = extract.bench_figures(tmp_path, DRIVER)
    assert figures == {**MODEL_FIGURES, **PLAYBACK_FIGURES, **CORRELATION_FIGURES}


def test_bench_without_correlation_fails(tmp_path):
    write(tmp_path, MODEL_FIGURES, PLAYBACK_FIGURES, correlation=None)
    with pytest.raises(extract.ExtractionError, match="correlation.json"):
        extract.bench_figures(tmp_path, DRIVER)


def test_pad_without_cases_has_no_correlation_figures(tmp_path):
    # every configured pad has cases, so a driver of another name stands for one without
    write(tmp_path, MODEL_FIGURES, PLAYBACK_FIGURES, correlation=None)
    without_cases = dict(config.pad("gpio_fast"), name="gpio_without_cases")
    assert extract.bench_figures(tmp_path, without_cases) == {**MODEL_FIGURES, **PLAYBACK_FIGURES}


def test_input_bench_prints_its_own_figures(tmp_path):
    write(tmp_path, MODEL_FIGURES, {"twin_vdiff_pct": 0.01, "twin_cross_ratio": 0.001})
    assert extract.bench_figures(tmp_path, INPUT) == {
        "ccomp_ff": 105.0, "ccomp_ac_100mhz_ff": 104.5, "ccomp_ac_1ghz_ff": 75.0, "ccomp_ac_error_pct": 0.48,
        "network_order": 2, "network_fit_pct": 2.4, "network_total_error_pct": 0.7,
        "twin_vdiff_pct": 0.01, "twin_cross_ratio": 0.001, **CORRELATION_FIGURES}
    write(tmp_path, {"sink_ma": 4.0}, {"twin_vdiff_pct": 0.01, "twin_cross_ratio": 0.001})
    with pytest.raises(extract.ExtractionError, match="ccomp_ff"):
        extract.bench_figures(tmp_path, INPUT)


def test_bench_without_playback_fails(tmp_path):
    write(tmp_path, MODEL_FIGURES)
    with pytest.raises(extract.ExtractionError, match="playback.json"):
        extract.bench_figures(tmp_path, DRIVER)


@pytest.mark.parametrize("missing", ["endpoint_pct", "twin_cross_ratio"])
def test_bench_with_a_missing_figure_fails(tmp_path, missing):
    model = {key: value for key, value in MODEL_FIGURES.items() if key != missing}
    playback = {key: value for key, value in PLAYBACK_FIGURES.items() if key != missing}
    write(tmp_path, model, playback)
    with pytest.raises(extract.ExtractionError, match=missing):
        extract.bench_figures(tmp_path, DRIVER)


def test_bench_with_garbled_json_fails(tmp_path):
    (tmp_path / "model.json").write_text("{")
    write(tmp_path, playback=PLAYBACK_FIGURES)
    with pytest.raises(json.JSONDecodeError):
        extract.bench_figures(tmp_path, DRIVER)


def test_twin_cases_of_each_pad():
    for pad in ("out4", "out16", "tri30"):
        names = [case["name"] for case in twin.twin_cases(pad)]
        assert names == ["short_c", "long_open"]
    assert [case["name"] for case in twin.twin_cases("in")] == ["source_short"]


def test_twin_cases_of_an_unknown_pad_fail():
    with pytest.raises(twin.TwinError, match="nokit"):
        twin.twin_cases("nokit")


def test_signoff_corner_must_agree_with_the_configuration():
    from curvewatch import config

    slow = config.corner("ihp-sg13g2", "slow")
    extract.check_signoff_corner(slow, {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08",
                                        "SIGNOFF_VDDIO": "3.0", "SIGNOFF_TEMP": "125"})
    extract.check_signoff_corner(slow, {})
    with pytest.raises(extract.ExtractionError, match="SIGNOFF_VDDIO"):
        extract.check_signoff_corner(slow, {"SIGNOFF_VDDIO": "3.3"})
    with pytest.raises(extract.ExtractionError, match="SIGNOFF_TEMP"):
        extract.check_signoff_corner(slow, {"SIGNOFF_TEMP": "25"})
    with pytest.raises(extract.ExtractionError, match="not slow"):
        extract.check_signoff_corner(slow, {"SIGNOFF_CORNER": "fast"})


def test_unknown_twin_case_fails():
    with pytest.raises(twin.TwinError, match="no twin case 'nocase'"):
        twin.solve_case("ihp-sg13g2", "out4", "candidate.ibs", "nocase")
