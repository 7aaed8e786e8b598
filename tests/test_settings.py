import re

import numpy as np
import pytest

from curvewatch import config, extract, reference, spice
from curvewatch import job as jobs

# distinct settings for each run type, so a deck shows whose it took
SETTINGS = {"vt": {"max_step_ps": 21.0, "trtol": 2.0, "reltol": 2e-4},
            "tdr": {"max_step_ps": 3.0, "trtol": 3.0, "reltol": 3e-4},
            "reference": {"max_step_ps": 44.0, "source_max_step_ps": 4.4, "trtol": 4.0, "reltol": 4e-4}}
DC = {"gminfactor": 55.0}
PADS = {"ihp-sg13g2": "tri30", "sky130": "gpio_fast"}


class Captured(Exception):
    pass


@pytest.fixture
def decks(monkeypatch, tmp_path):
    monkeypatch.setattr(config, "transient", lambda kit, run: dict(SETTINGS[run]))
    monkeypatch.setattr(config, "dc_options", lambda kit: dict(DC))
    monkeypatch.setattr(jobs, "pad_ports", lambda job, path: ["node"])

    def capture(kit, deck, folder, name, outputs, complex_values=False, files=None):
        raise Captured(deck)

    monkeypatch.setattr(spice, "run", capture)

    def deck_of(function, *arguments):
        with pytest.raises(Captured) as caught:
            function(*arguments)
        return str(caught.value)

    def rendered(kit):
        (tmp_path / "netlist.spice").write_text("* cell\n")
        (tmp_path / "header.spice").write_text("* corner\n")
        job = extract.make_job(kit, PADS[kit], "typ", tmp_path / "netlist.spice", tmp_path / "header.spice", tmp_path)
        texts = {"iv": deck_of(extract.run_sweeps, job, ["off"], np.array([0.0, 1.0]), tmp_path, "sweep"),
                 "vt": deck_of(extract._vt_run, job, [("rising", 0.0)], 10e-9, tmp_path, "fixture"),
                 "tdr": deck_of(extract.tdr_pad, job),
                 "calibration": deck_of(extract.tdr_calibration, kit, tmp_path)}
        cases = [case for case in config.loads()["correlation"]["case"] if case["pad"] == PADS[kit]]
        for case in cases:
            if reference.case_kind(case) in ("receiver_pf", "termination_ohm"):
                texts[f"reference {case['name']}"] = reference.deck(job, case)[0]
        return texts

    return rendered


def option_words(text):
    return [word for line in text.splitlines() if line.lower().startswith(".option") for word in line.split()[1:]]


def tran_step(text):
    return float(re.search(r"^tran (\S+)p ", text, flags=re.M).group(1))


@pytest.mark.parametrize("kit", sorted(PADS))
def test_each_setting_reaches_its_own_decks_and_no_other(decks, kit):
    texts = decks(kit)
    own_run = {"vt": "vt", "tdr": "tdr", "calibration": "tdr"}
    for name, text in texts.items():
        words = option_words(text)
        if name == "iv":
            assert "gminfactor=55" in words
            assert not [word for word in words if word.startswith("trtol")], words
            continue
        run = own_run.get(name, "reference")
        settings = SETTINGS[run]
        assert f"trtol={settings['trtol']:g}" in words and f"reltol={settings['reltol']:g}" in words, (name, words)
        others = [other for other in SETTINGS if other != run]
        for other in others:
            assert f"trtol={SETTINGS[other]['trtol']:g}" not in words, (name, words)
        assert not [word for word in words if word.startswith("gminfactor")], (name, words)
        if name in ("vt", "tdr", "calibration"):
            assert tran_step(text) == settings["max_step_ps"], name
    if kit == "ihp-sg13g2":
        assert any(name.startswith("reference") for name in texts)


def test_a_step_scale_scales_the_step_and_nothing_else(decks, tmp_path):
    (tmp_path / "netlist.spice").write_text("* cell\n")
    (tmp_path / "header.spice").write_text("* corner\n")
    job = extract.make_job("sky130", "gpio_fast", "typ", tmp_path / "netlist.spice", tmp_path / "header.spice",
                           tmp_path)
    job.step_scale = 0.5
    assert extract.run_settings(job, "vt") == dict(SETTINGS["vt"], max_step_ps=10.5)
    assert extract.run_settings(job, "reference") == dict(SETTINGS["reference"], max_step_ps=22.0,
                                                          source_max_step_ps=2.2)


def test_a_kit_without_reference_settings_says_so(monkeypatch):
    for kit in ("sky130", "ihp-sg13g2"):
        assert config.transient(kit, "reference")["trtol"] > 0
    table = config.kit("sky130")
    del table["transient"]["reference"]
    monkeypatch.setattr(config, "kit", lambda name: table)
    with pytest.raises(config.ConfigError, match="kit sky130 has no transient settings for reference runs"):
        config.transient("sky130", "reference")


@pytest.mark.parametrize("table, match", [
    ({"max_step_ps": 5, "trtol": 1}, "missing keys"),
    ({"max_step_ps": 5, "trtol": 1, "reltol": 1e-4, "method": 2}, "unknown keys"),
    ({"max_step_ps": 0, "trtol": 1, "reltol": 1e-4}, "not a positive number"),
    ({"max_step_ps": 5, "trtol": "fine", "reltol": 1e-4}, "not a positive number"),
    ({"max_step_ps": 5, "trtol": True, "reltol": 1e-4}, "not a positive number"),
])
def test_garbled_settings_fail(monkeypatch, table, match):
    monkeypatch.setattr(config, "kit", lambda name: {"transient": {"vt": table}, "dc": {"gminfactor": -1}})
    with pytest.raises(config.ConfigError, match=match):
        config.transient("ihp-sg13g2", "vt")
    with pytest.raises(config.ConfigError, match="not a positive number"):
        config.dc_options("ihp-sg13g2")


def test_an_unknown_run_type_or_dc_option_fails(monkeypatch):
    with pytest.raises(config.ConfigError, match="no transient run type"):
        config.transient("ihp-sg13g2", "ac")
    monkeypatch.setattr(config, "kit", lambda name: {"dc": {"itl2": 200}})
    with pytest.raises(config.ConfigError, match="unknown keys"):
        config.dc_options("sky130")


def test_reference_method_reaches_the_option_line(monkeypatch):
    table = {"transient": {"reference": {"max_step_ps": 500, "source_max_step_ps": 500, "trtol": 1, "reltol": 1e-4,
                                         "method": "gear"}}}
    monkeypatch.setattr(config, "kit", lambda name: table)
    settings = config.transient("sky130", "reference")
    assert settings["method"] == "gear"
    assert jobs.option_words(settings) == "trtol=1 reltol=0.0001 method=gear"
    del table["transient"]["reference"]["method"]
    assert jobs.option_words(config.transient("sky130", "reference")) == "trtol=1 reltol=0.0001"


@pytest.mark.parametrize("run, method, match", [
    ("reference", "be", "method = 'be' is not one of trap, gear"),
    ("vt", "gear", "unknown keys \\['method'\\]"),
])
def test_a_method_that_is_not_read_fails(monkeypatch, run, method, match):
    table = {"max_step_ps": 5, "trtol": 1, "reltol": 1e-4, "method": method}
    if run == "reference":
        table["source_max_step_ps"] = 5
    monkeypatch.setattr(config, "kit", lambda name: {"transient": {run: table}})
    with pytest.raises(config.ConfigError, match=match):
        config.transient("sky130", run)
