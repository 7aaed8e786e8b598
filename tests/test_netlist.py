import difflib
import os
import re
import shutil
from pathlib import Path

import pytest

from curvewatch import config, netlist

PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT_NETLIST = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
KIT_DIODES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
PADS = ("out4", "out16", "tri30")
CELLS = {"out4": "sg13g2_IOPadOut4mA", "out16": "sg13g2_IOPadOut16mA", "tri30": "sg13g2_IOPadTriOut30mA",
         "input": "sg13g2_IOPadIn"}
SUFFIX = "_tt0"


def blocks_of(text):
    """Subcircuits by name as lists of lines, and the lines outside any subcircuit."""
    blocks, outside, current = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
        else:
            outside.append(line)
    assert current is None, f"subcircuit {current} has no .ends"
    return blocks, outside


def fixes_of(text):
    """Token substitutions named by the '* fix:' header lines, as {kit token: prepared token}."""
    pairs = {}
    for line in text.splitlines():
        if line.startswith("* fix:"):
            pairs.update(re.findall(r"([\w!]+) -> ([\w!]+)", line.split("(")[0]))
    return pairs


def stated_count(text):
    counts = re.findall(r"^\* (\d+) kit lines changed", text, flags=re.M)
    assert len(counts) == 1, "the header must state the number of changed lines once"
    return int(counts[0])


def model_parameters(line):
    match = re.fullmatch(r"\.model\s+(\S+)\s+D\s*\((.*)\)\s*", line, flags=re.I)
    assert match, f"not a diode model line: {line}"
    pattern = r"(\w+)\s*=\s*([^\s=]+)"
    assert not re.sub(pattern, "", match.group(2)).strip(), f"unparsed text in {line}"
    return match.group(1), dict(re.findall(pattern, match.group(2)))


def kit_models(text):
    """One-line diode models of the kit library, the form the antenna diodes use."""
    models = {}
    for line in text.splitlines():
        if re.match(r"\.model\s+\S+\s+D\s*\(", line, flags=re.I):
            name, parameters = model_parameters(line)
            models[name] = parameters
    return models


@pytest.fixture(scope="module")
def kit_text():
    return KIT_NETLIST.read_text()


def config_with_pad(folder, name, cell):
    shutil.copy(config.CONFIG / "kits.toml", folder / "kits.toml")
    (folder / "pads.toml").write_text(
        f'[{name}]\nkit = "ihp-sg13g2"\ncell = "{cell}"\n'
        'ports = ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"]\ndata = "p2c"\n'
    )
    return folder


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    # The output pads reach no sub! line; the input pad's secondary protection has one.
    texts = {name: netlist.prepare(name) for name in PADS}
    texts["input"] = netlist.prepare("in")
    return texts


# kit fixes (design review R1)

@pytest.mark.parametrize("pad", PADS + ("input",))
def test_header_names_the_fixes(prepared, pad):
    assert fixes_of(prepared[pad]) == {"dantenna": "dantenna_tt0", "dpantenna": "dpantenna_tt0", "sub!": "0"}


@pytest.mark.parametrize("pad", PADS + ("input",))
def test_prepared_cells_differ_from_the_kit_only_by_the_fixes(kit_text, prepared, pad):
    text = prepared[pad]
    inverse = {new: old for old, new in fixes_of(text).items()}
    kit_blocks, _ = blocks_of(kit_text)
    blocks, _ = blocks_of(text)
    copies = {cell + SUFFIX for cell in ("dantenna", "dpantenna")}
    cells = [name for name in blocks if name not in copies]
    assert text.startswith(f"* {CELLS[pad]}: ")
    assert CELLS[pad] in cells

    changed = 0
    for name in cells:
        assert name in kit_blocks, f"{name} is not a kit subcircuit"
        ours, theirs = blocks[name], kit_blocks[name]
        assert len(ours) == len(theirs), f"{name}: {len(ours)} lines against the kit's {len(theirs)}"
        for line, kit_line in zip(ours, theirs):
            if line == kit_line:
                continue
            changed += 1
            tokens, kit_tokens = line.split(), kit_line.split()
            assert len(tokens) == len(kit_tokens), f"{name}: {line!r} against {kit_line!r}"
            undone = [inverse.get(token, token) if token != kit_token else token
                      for token, kit_token in zip(tokens, kit_tokens)]
            assert " ".join(undone) == kit_line, f"{name}: {line!r} against {kit_line!r}"

    assert changed == stated_count(text)
    assert changed > 0


def test_substrate_fix_reaches_the_secondary_protection(prepared):
    cell = blocks_of(prepared["input"])[0]["sg13g2_SecondaryProtection"]
    assert not any("sub!" in line for line in cell)
    assert any(line.split()[:4] == ["XR", "pad", "core", "0"] for line in cell)


@pytest.mark.parametrize("pad", PADS + ("input",))
def test_prepared_file_holds_every_cell_it_instantiates(kit_text, prepared, pad):
    kit_blocks, _ = blocks_of(kit_text)
    blocks, _ = blocks_of(prepared[pad])
    for name, lines in blocks.items():
        for line in lines[1:]:
            if line[:1].upper() == "X":
                cell = [token for token in line.split() if "=" not in token][-1]
                if cell in kit_blocks or cell.endswith(SUFFIX):
                    assert cell in blocks, f"{name} instantiates {cell}, which the prepared file lacks"


@pytest.mark.parametrize("pad", PADS)
def test_antenna_copies_equal_the_kit_diodes_with_tt_zero(prepared, pad):
    text = prepared[pad]
    diode_text = KIT_DIODES.read_text()
    kit_blocks, _ = blocks_of(diode_text)
    blocks, outside = blocks_of(text)
    models = kit_models(diode_text)

    used = []
    for cell in ("dantenna", "dpantenna"):
        ours, theirs = blocks[cell + SUFFIX], kit_blocks[cell]
        assert len(ours) == len(theirs)
        renamed = rf"\b({cell}|{'|'.join(models)})\b"
        for line, kit_line in zip(ours, theirs):
            assert line == re.sub(renamed, rf"\1{SUFFIX}", kit_line)
        used += [line.split()[3] for line in theirs if line[:1].upper() == "D"]

    copied = {}
    for line in outside:
        if line.lower().startswith(".model"):
            name, parameters = model_parameters(line)
            copied[name] = parameters
    assert sorted(copied) == sorted(name + SUFFIX for name in used)
    for name in used:
        expected = dict(models[name])
        expected["tt"] = "0"
        assert copied[name + SUFFIX] == expected, name
    assert any(float(models[name].get("tt", 0)) > 0 for name in used)


# gate-off fixture

@pytest.mark.parametrize("pad", ["out4", "out16"])
def test_gate_off_removes_the_gate_drive_and_ties_the_gates(prepared, pad):
    text = prepared[pad]
    fixture = netlist.gate_off(text, pad)
    removed, added = [], []
    for line in difflib.ndiff(text.splitlines(), fixture.splitlines()):
        if line.startswith("- "):
            removed.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])

    assert len(removed) == 1 and removed[0].split()[0] == "Xgatelu"
    assert len(added) == 2
    ties = {}
    for line in added:
        name, first, second, value = line.split()
        assert name[0].upper() == "V" and float(value) == 0.0
        ties[first] = second
    assert ties == {"ngate": "iovss", "pgate": "iovdd"}

    cell = blocks_of(fixture)[0][CELLS[pad]]
    assert all(line in cell for line in added)


@pytest.mark.parametrize("pad", ["out4", "out16"])
@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Xpclamp iovss iovdd pad pgate", "Xpclamp iovss iovdd pad ngate"),
    lambda text: text.replace("Vgateoff_pgate pgate iovdd 0", "Vgateoff_pgate pgate iovss 0"),
    lambda text: text.replace("\n.ends ", "\nRextra guard 0 1e9\n.ends ", 1),
])
def test_gate_off_fixture_with_one_more_changed_line_fails(prepared, pad, edit):
    fixture = netlist.gate_off(prepared[pad], pad)
    changed = edit(fixture)
    assert changed != fixture
    with pytest.raises(netlist.NetlistError, match="gate-off fixture"):
        netlist.check_gate_off(prepared[pad], changed, pad)


def test_gate_off_without_a_fixture_raises(prepared):
    with pytest.raises(netlist.NetlistError, match="tri30"):
        netlist.gate_off(prepared["tri30"], "tri30")


def test_gate_off_with_the_instance_missing_raises(prepared):
    text = prepared["out4"].replace("Xgatelu ", "Xgateother ")
    with pytest.raises(netlist.NetlistError, match="Xgatelu"):
        netlist.gate_off(text, "out4")


# cells the kit lacks

def test_cell_not_in_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "CONFIG", config_with_pad(tmp_path, "ghost", "sg13g2_IOPadGhost"))
    with pytest.raises(netlist.NetlistError, match="sg13g2_IOPadGhost"):
        netlist.prepare("ghost")


def test_missing_kit_netlist_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="sg13g2_io.spi: missing"):
        netlist.prepare("out4")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(config.ConfigError, match="unset environment variable"):
        netlist.prepare("out4")


# sky130 gpiov2

SKY130_NETLIST = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice"
SKY130_MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
GPIO_CELL = "sky130_fd_io__top_gpiov2"
GPIO_PADS = ("gpio_fast", "gpio_slow")
ESD_MODEL = "sky130_fd_pr__esd_nfet_g5v0d10v5"
CORE_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
NARROW_LINE = "XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1"
NARROW_CELL = "sky130_fd_io__signal_5_sym_hv_local_5term"


def joined(lines):
    """Statements of a list of lines, continuation lines joined."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:]
        elif not line.startswith("*"):
            result.append(line)
    return result


def changed_lines(old, new):
    removed, added = [], []
    for line in difflib.ndiff(old, new):
        if line.startswith("- "):
            removed.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    return removed, added


def sky130_root(folder, netlist_text=None):
    """A PDK_ROOT holding the real sky130 models and the kit netlist, or the given text in its place."""
    spice = folder / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice"
    spice.mkdir(parents=True)
    if netlist_text is not None:
        (spice / SKY130_NETLIST.name).write_text(netlist_text)
    (folder / "sky130A" / "libs.tech").mkdir(parents=True)
    (folder / "sky130A" / "libs.tech" / "combined").symlink_to(SKY130_MODELS)
    return folder


@pytest.fixture(scope="module")
def sky130_text():
    return SKY130_NETLIST.read_text()


@pytest.fixture(scope="module")
def gpio_prepared():
    return {name: netlist.prepare(name) for name in GPIO_PADS}


def test_gpio_pads_share_one_prepared_netlist(gpio_prepared):
    assert gpio_prepared["gpio_fast"] == gpio_prepared["gpio_slow"]
    assert gpio_prepared["gpio_fast"].startswith(f"* {GPIO_CELL}: ")


def test_gpio_header_names_the_fix(gpio_prepared):
    text = gpio_prepared["gpio_fast"]
    assert fixes_of(text) == {ESD_MODEL: CORE_MODEL}
    fix_lines = [line for line in text.splitlines() if line.startswith("* fix:")]
    assert len(fix_lines) == 1
    assert f"instance XI1 of {NARROW_CELL}" in fix_lines[0]
    assert stated_count(text) == 1


def test_gpio_netlist_differs_from_the_kit_only_by_the_fix(sky130_text, gpio_prepared):
    text = gpio_prepared["gpio_fast"]
    kit_blocks, _ = blocks_of(sky130_text)
    blocks, outside = blocks_of(text)
    assert list(blocks) == [name for name in kit_blocks if name in blocks]
    assert all(not line.strip() or line.startswith("*") for line in outside)

    kit_lines = [line for name in blocks for line in kit_blocks[name]]
    lines = [line for name in blocks for line in blocks[name]]
    removed, added = changed_lines(kit_lines, lines)
    assert removed == [NARROW_LINE]
    assert added == [NARROW_LINE.replace(ESD_MODEL, CORE_MODEL)]
    assert len(removed) == stated_count(text)

    # The instance keeps its continuation line, as every other kit line is kept.
    cell = blocks[NARROW_CELL]
    assert cell[cell.index(added[0]) + 1].startswith("+ sa=0.0 sb=0.0")


def test_gpio_netlist_holds_every_cell_it_instantiates(sky130_text, gpio_prepared):
    kit_blocks, _ = blocks_of(sky130_text)
    blocks, _ = blocks_of(gpio_prepared["gpio_fast"])
    used = set()
    for name, lines in blocks.items():
        for line in joined(lines[1:]):
            if line[:1].upper() == "X":
                cell = [token for token in line.split() if "=" not in token][-1]
                if cell in kit_blocks:
                    assert cell in blocks, f"{name} instantiates {cell}, which the prepared file lacks"
                    used.add(cell)
    assert set(blocks) - used == {GPIO_CELL}


def test_statements_join_continuations_across_comments():
    block = ".SUBCKT a x y\n+ z\n*.PININFO x:I\nXI1 x y\n* note\n+ b m=1\n.ENDS"
    assert netlist.statements(block) == [(".SUBCKT a x y z", [0, 1]), ("*.PININFO x:I", [2]),
                                         ("XI1 x y b m=1", [3, 5]), ("* note", [4]), (".ENDS", [6])]


def test_esd_bin_limit_is_read_from_the_model_file():
    bins = netlist.model_bins((SKY130_MODELS / "continuous" / "models_fet.spice").read_text(), ESD_MODEL, "fets")
    assert min(limits[2] for limits in bins) == netlist.Decimal("17.495e-6")


@pytest.mark.parametrize("width, selected", [("17.494", True), ("17.495", False), ("5.4", True), ("40.31", False)])
def test_narrow_rule_at_the_smallest_bin(width, selected):
    # The size is on a continuation line, as in the kit.
    block = f".SUBCKT probe a b\nXN a b a a {ESD_MODEL} m=1\n+ w={width} l=0.55 mult=1\n.ENDS probe"
    found = netlist.narrow_instances({"probe": block}, ESD_MODEL, netlist.Decimal("17.495e-6"))
    expected = [("probe", 1, "XN", netlist.Decimal(width), netlist.Decimal("0.55"))]
    assert found == (expected if selected else [])


@pytest.mark.parametrize("size, message", [("w=5,4 l=0.6", "not a number"), ("l=0.6", "no w"),
                                           ("w=5.4 l=0.6 nf=2", "nf = 2")])
def test_narrow_rule_with_a_garbled_instance_raises(size, message):
    block = f".SUBCKT probe a b\nXN a b a a {ESD_MODEL} m=1 {size}\n.ENDS probe"
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.narrow_instances({"probe": block}, ESD_MODEL, netlist.Decimal("17.495e-6"))


@pytest.mark.parametrize("edit, extra", [
    (lambda text: text.replace("+ sb=0.265 sd=0.28 ", "+ sb=0.265 sd=0.29 ", 1), "sd=0.29"),
    (lambda text: text.replace("\n.ENDS ", "\nRextra guard 0 1e9\n.ENDS ", 1), "Rextra guard 0 1e9"),
    (lambda text: text + "* trailing note\n", "* trailing note"),
])
def test_gpio_netlist_with_one_more_changed_line_fails(sky130_text, gpio_prepared, edit, extra):
    text = gpio_prepared["gpio_fast"]
    changed = edit(text)
    assert changed != text
    netlist.check_prepared(sky130_text, text, "gpio_fast")
    with pytest.raises(netlist.NetlistError, match=re.escape(extra)):
        netlist.check_prepared(sky130_text, changed, "gpio_fast")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(NARROW_LINE.replace(ESD_MODEL, CORE_MODEL), NARROW_LINE), "not applied"),
    (lambda text: text.replace("* 1 kit lines changed", "* 2 kit lines changed"), "states"),
    (lambda text: re.sub(r"\(instance XI1 of \w+,", "(XI1,", text), "does not name its instance"),
    (lambda text: re.sub(rf"^\.SUBCKT {NARROW_CELL} .*?^\.ENDS[^\n]*\n", "", text, flags=re.M | re.S),
     NARROW_CELL),
])
def test_gpio_netlist_with_a_broken_fix_fails(sky130_text, gpio_prepared, edit, message):
    changed = edit(gpio_prepared["gpio_fast"])
    assert changed != gpio_prepared["gpio_fast"]
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.check_prepared(sky130_text, changed, "gpio_fast")


def test_gpio_netlist_just_below_the_bin_is_still_fixed(tmp_path, monkeypatch, sky130_text):
    text = sky130_text.replace(NARROW_LINE, NARROW_LINE.replace("w=5.4", "w=17.494"))
    assert text.count("w=17.494 l=0.6") == 1
    monkeypatch.setenv("PDK_ROOT", str(sky130_root(tmp_path, text)))
    prepared = netlist.prepare("gpio_fast")
    assert f"{CORE_MODEL} m=1 w=17.494 l=0.6" in prepared
    assert stated_count(prepared) == 1


def test_gpio_netlist_at_the_bin_finds_nothing_and_raises(tmp_path, monkeypatch, sky130_text):
    text = sky130_text.replace(NARROW_LINE, NARROW_LINE.replace("w=5.4", "w=17.495"))
    monkeypatch.setenv("PDK_ROOT", str(sky130_root(tmp_path, text)))
    with pytest.raises(netlist.NetlistError, match=f"no {ESD_MODEL} instance is narrower"):
        netlist.prepare("gpio_fast")


def test_missing_sky130_netlist_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(sky130_root(tmp_path)))
    with pytest.raises(netlist.NetlistError, match="sky130_fd_io.spice: missing"):
        netlist.prepare("gpio_fast")


def test_missing_sky130_models_raise(tmp_path, monkeypatch, sky130_text):
    spice = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice"
    spice.mkdir(parents=True)
    (spice / SKY130_NETLIST.name).write_text(sky130_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="models_fet.spice: missing"):
        netlist.prepare("gpio_fast")


def test_gpio_command_writes_one_netlist_once(tmp_path, gpio_prepared):
    assert netlist.main(["--out", str(tmp_path), *GPIO_PADS]) == 0
    assert [path.name for path in tmp_path.iterdir()] == [f"{GPIO_CELL}.spice"]
    assert (tmp_path / f"{GPIO_CELL}.spice").read_text() == gpio_prepared["gpio_fast"]
    assert not netlist.write_if_changed(tmp_path / f"{GPIO_CELL}.spice", gpio_prepared["gpio_slow"])


# kits without a netlist preparation

def nokit_config(folder, with_table):
    kits = (config.CONFIG / "kits.toml").read_text()
    if with_table:
        kits += '\n[nokit]\nnetlist = "$PDK_ROOT/nokit/pads.spice"\n'
    (folder / "kits.toml").write_text(kits)
    (folder / "pads.toml").write_text('[ghost]\nkit = "nokit"\ncell = "ghost_pad"\nmodel_type = "Input"\n')
    return folder


def test_unknown_kit_is_refused_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "CONFIG", nokit_config(tmp_path, with_table=False))
    with pytest.raises(config.ConfigError, match="unknown kit 'nokit'"):
        netlist.prepare("ghost")


def test_kit_without_a_preparation_is_refused_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "CONFIG", nokit_config(tmp_path, with_table=True))
    with pytest.raises(netlist.NetlistError, match="kit nokit is not built"):
        netlist.prepare("ghost")
