import json
import subprocess
import sys
import tomllib

import pytest

from curvewatch import config

KIT = "ihp-sg13g2"
KITS = config.ROOT / "config" / "kits.toml"
LIMITS = config.ROOT / "signoff" / "sg13g2_io.limits.toml"
SKY130_LIMITS = config.ROOT / "signoff" / "sky130_gpiov2.limits.toml"
FIELDS = ("process", "vdd", "temp", "res", "cap", "hbt", "vddio")


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def by_name(rows, source):
    table = {}
    for row in rows:
        if "name" not in row:
            raise ValueError(f"{source}: corner without a name")
        if row["name"] in table:
            raise ValueError(f"{source}: corner {row['name']} appears twice")
        table[row["name"]] = row
    return table


def corner_differences(kits_path, limits_path, kit_name=KIT):
    """Every way the project's corners of one kit differ from the locked limits file."""
    ours = by_name(read_toml(kits_path)[kit_name]["corner"], kits_path)
    locked_rows = []
    for row in read_toml(limits_path)["corner"]:
        row = dict(row)
        row.update(row.pop("params", {}))
        locked_rows.append(row)
    locked = by_name(locked_rows, limits_path)

    differences = []
    for name in sorted(set(locked) - set(ours)):
        differences.append(f"corner {name} missing from {kits_path.name}")
    for name in sorted(set(ours) - set(locked)):
        differences.append(f"corner {name} missing from {limits_path.name}")
    for name in sorted(set(ours) & set(locked)):
        for field in FIELDS:
            mine, theirs = ours[name].get(field), locked[name].get(field)
            if mine != theirs:
                differences.append(f"corner {name} {field}: {mine!r} against {theirs!r}")
    return differences


def edited_copy(source, target, old, new):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {source.name}"
    target.write_text(text.replace(old, new))
    return target


# corners against the locked limits

@pytest.mark.parametrize("kit_name, limits", [(KIT, LIMITS), ("sky130", SKY130_LIMITS)])
def test_corners_equal_the_limits_file(kit_name, limits):
    assert corner_differences(KITS, limits, kit_name) == []
    assert [entry.name for entry in config.corners(kit_name)] == ["typ", "slow", "fast"]
    assert read_toml(limits)["kit"] == {"ihp-sg13g2": "ihp-sg13g2", "sky130": "sky130"}[kit_name]


def test_sky130_corner_changes_are_caught(tmp_path):
    limits = edited_copy(SKY130_LIMITS, tmp_path / "limits.toml", 'cap = "low"', 'cap = "high"')
    assert corner_differences(KITS, limits, "sky130") == ["corner fast cap: 'low' against 'high'"]
    kits = edited_copy(KITS, tmp_path / "kits.toml", "vdd = 1.95", "vdd = 1.9")
    assert corner_differences(kits, SKY130_LIMITS, "sky130") == ["corner fast vdd: 1.9 against 1.95"]


def test_changed_limits_value_is_caught(tmp_path):
    limits = edited_copy(LIMITS, tmp_path / "limits.toml", "params = {vddio = 3.0}", "params = {vddio = 3.05}")
    assert corner_differences(KITS, limits) == ["corner slow vddio: 3.0 against 3.05"]


def test_changed_kits_value_is_caught(tmp_path):
    kits = edited_copy(KITS, tmp_path / "kits.toml", "vdd = 1.32", "vdd = 1.35")
    assert corner_differences(kits, LIMITS) == ["corner fast vdd: 1.35 against 1.32"]


def test_changed_library_section_is_caught(tmp_path):
    kits = edited_copy(KITS, tmp_path / "kits.toml", 'res = "wcs"', 'res = "typ"')
    assert corner_differences(kits, LIMITS) == ["corner slow res: 'typ' against 'wcs'"]


def test_corner_missing_from_limits_is_caught(tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[corner]]\nname = "fast"')
    end = text.index("params = {vddio = 3.6}", start) + len("params = {vddio = 3.6}")
    limits = tmp_path / "limits.toml"
    limits.write_text(text[:start] + text[end:])
    assert corner_differences(KITS, limits) == ["corner fast missing from limits.toml"]


def test_corner_missing_from_kits_is_caught(tmp_path):
    text = KITS.read_text()
    start = text.index('[[ihp-sg13g2.corner]]\nname = "slow"')
    end = text.index("vddio = 3.0", start) + len("vddio = 3.0")
    kits = tmp_path / "kits.toml"
    kits.write_text(text[:start] + text[end:])
    assert corner_differences(kits, LIMITS) == ["corner slow missing from kits.toml"]


def test_corner_field_missing_is_caught(tmp_path):
    limits = edited_copy(LIMITS, tmp_path / "limits.toml", 'hbt = "bcs"\n', "")
    assert corner_differences(KITS, limits) == ["corner fast hbt: 'bcs' against None"]


def test_comparison_of_a_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        corner_differences(KITS, tmp_path / "absent.toml")


def test_comparison_of_a_garbled_file_raises(tmp_path):
    limits = edited_copy(LIMITS, tmp_path / "limits.toml", 'name = "slow"', 'name = "slow')
    with pytest.raises(tomllib.TOMLDecodeError):
        corner_differences(KITS, limits)


# unknown names

def test_unknown_kit_raises_with_its_name():
    with pytest.raises(config.ConfigError, match="nokit"):
        config.kit("nokit")


def test_unknown_pad_raises_with_its_name():
    with pytest.raises(config.ConfigError, match="nokit"):
        config.pad("nokit")


def test_unknown_corner_raises_with_its_name():
    with pytest.raises(config.ConfigError, match="nocorner"):
        config.corner(KIT, "nocorner")


# make variables

def test_make_variables_list_pads_and_cells():
    result = subprocess.run([sys.executable, "-m", "curvewatch.config", "make"], cwd=config.ROOT,
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    pads = {name: entry for name, entry in read_toml(config.ROOT / "config" / "pads.toml").items()
            if name != config.CELL_PINS}
    for kit_name in ("ihp-sg13g2", "sky130"):
        assert f"PADS_{kit_name} := {' '.join(name for name in pads if pads[name]['kit'] == kit_name)}" in lines
    assert "SHARED_sky130 := gpiov2_common" in lines
    assert "SHARED_gpio_slow := gpiov2_common" in lines
    for name, entry in pads.items():
        assert f"CELL_{name} := {entry['cell']}" in lines
    assert "CELL_out4 := sg13g2_IOPadOut4mA" in lines
    assert "CELL_tri30 := sg13g2_IOPadTriOut30mA" in lines


def test_config_without_a_command_raises():
    with pytest.raises(config.ConfigError, match="usage"):
        config.main([])


def test_kit_settings_are_rewritten_only_when_the_kit_changes(tmp_path, monkeypatch):
    path = tmp_path / "settings" / "sky130.json"
    assert config.write_settings("sky130", path) is True
    first = path.read_text()
    assert json.loads(first) == config.kit("sky130")
    assert config.write_settings("sky130", path) is False
    kits = config.kits()
    kits["ihp-sg13g2"]["gmin"] = 2e-8
    monkeypatch.setattr(config, "kits", lambda: kits)
    assert config.write_settings("sky130", path) is False
    kits["sky130"]["gmin"] = 2e-12
    assert config.write_settings("sky130", path) is True
    assert json.loads(path.read_text())["gmin"] == 2e-12
    with pytest.raises(config.ConfigError, match="unknown kit 'nokit'"):
        config.write_settings("nokit", tmp_path / "nokit.json")
