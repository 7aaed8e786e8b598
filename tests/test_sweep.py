from pathlib import Path

import numpy as np

from curvewatch import config, extract

KIT = "ihp-sg13g2"
PAD = Path(__file__).resolve().parent / "cases" / "diode_pad_rs.spice"


def diode_job(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    pad = {"name": "diode_pad_rs", "kit": KIT, "cell": "diode_pad_rs", "model_type": "Output",
           "ports": config.pad("out4")["ports"], "data": "c2p", "high_impedance": "none"}
    return extract.Job(KIT, pad, config.corner(KIT, "typ"), PAD, header, tmp_path)


def test_knees_are_bisected_on_one_shared_grid(tmp_path, monkeypatch):
    # At 1% of full scale a clamp knee never needs a split, so the test asks for 0.01%.
    monkeypatch.setattr(extract, "TABLE_TOLERANCE", 0.0001)
    job = diode_job(tmp_path)
    grid = extract.sweep_grid(KIT, job.vddio)
    sweeps, counts = extract.iv_sweeps(job)

    assert counts["iv_passes"] > 1
    assert not counts["iv_point_limit_reached"]
    voltages = sweeps["low"]["v"]
    assert counts["iv_points"] == len(voltages) > len(grid)
    assert set(np.round(grid, 6)) <= set(np.round(voltages, 6))
    for state in extract.STATES:
        assert np.array_equal(sweeps[state]["v"], voltages)
    assert np.min(np.diff(voltages)) >= 0.0125 - 1e-9

    # the new points sit at the knees, just past each rail
    added = np.setdiff1d(np.round(voltages, 6), np.round(grid, 6))
    assert np.all((np.abs(added + 0.7) < 0.5) | (np.abs(added - job.vddio - 0.7) < 0.5)), added


def test_point_limit_stops_the_bisection(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "TABLE_TOLERANCE", 0.0001)
    job = diode_job(tmp_path)
    grid = extract.sweep_grid(KIT, job.vddio)
    monkeypatch.setattr(extract, "MAX_SWEEP_POINTS", len(grid) + 1)
    sweeps, counts = extract.iv_sweeps(job)
    assert counts["iv_point_limit_reached"]
    assert counts["iv_points"] == len(grid)
    assert counts["iv_passes"] == 1
