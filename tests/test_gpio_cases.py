"""The gpiov2 correlation cases: their file, the CI sample's list, the shared clamp-case reference
and the input levels of a kit without an Input pad."""

import json
import multiprocessing
import shlex
import shutil
import subprocess
import time
import tomllib

import numpy as np
import pytest

from curvewatch import config, job as job_module, reference, shared
from test_reference import PATTERN, rc_wave
from test_sample import bench_arguments, make

ROOT = config.ROOT
GPIO_PADS = ("gpio_fast", "gpio_slow")
CASE_NAMES = ["short_c", "long_open", "term", "clamp"]


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def own_config(tmp_path, monkeypatch):
    """A copy of config/ that a test may edit, read in place of the project's."""
    folder = tmp_path / "config"
    shutil.copytree(config.CONFIG, folder)
    monkeypatch.setattr(config, "CONFIG", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {path.name}"
    path.write_text(text.replace(old, new))


def gpio_case_text(pad, name):
    """The table of one case as config/loads.toml writes it, to be edited."""
    text = (ROOT / "config" / "loads.toml").read_text()
    blocks = text.split("[[correlation.case]]\n")
    found = [block for block in blocks[1:] if block.startswith(f'pad = "{pad}"\nname = "{name}"\n')]
    assert len(found) == 1, (pad, name)
    return found[0].split("\n\n")[0]


# the case file

def test_every_gpio_pad_has_the_architecture_cases():
    for pad in GPIO_PADS:
        assert [case["name"] for case in reference.cases(pad)] == CASE_NAMES
        assert reference.case_kind(next(case for case in reference.cases(pad) if case["name"] == "term")) \
            == "termination_ohm"


@pytest.mark.parametrize("old, new, message", [
    ("bit_time_ns = ", "bit_tme_ns = ", "unknown key bit_tme_ns"),
    ("line_delay_ns = ", "# line_delay_ns = ", "line_delay_ns is missing"),
    ("receiver_pf = 3.0", 'receiver_pf = "3 pF"', "receiver_pf = '3 pF' is not a number"),
])
def test_gpio_case_with_a_bad_key_fails_by_name(own_config, old, new, message):
    block = gpio_case_text("gpio_slow", "short_c")
    edit(own_config / "loads.toml", block, block.replace(old, new, 1))
    with pytest.raises(reference.ReferenceError, match=f"correlation case gpio_slow short_c: {message}"):
        reference.cases("gpio_slow")


def test_gpio_case_file_that_is_not_toml_fails_by_name(own_config):
    edit(own_config / "loads.toml", "[correlation.sample.ci]", "[correlation.sample.ci")
    with pytest.raises(config.ConfigError, match=r"loads.toml: not readable TOML"):
        reference.cases("gpio_fast")


def test_clamp_case_of_the_shared_folder_must_agree_between_settings(own_config):
    block = gpio_case_text("gpio_slow", "clamp")
    edit(own_config / "loads.toml", block, block.replace("source_ohm = 15.0", "source_ohm = 20.0"))
    case = next(case for case in reference.cases("gpio_fast") if case["name"] == "clamp")
    with pytest.raises(config.ConfigError, match="case clamp holds pad gpio_slow of the shared folder gpiov2_common"):
        config.shared_case("gpio_fast", case)


def test_only_the_high_impedance_cases_of_a_shared_folder_are_shared():
    for pad in GPIO_PADS:
        shared_names = [case["name"] for case in reference.cases(pad) if config.shared_case(pad, case)]
        assert shared_names == ["clamp"]
    # an IHP pad has no shared folder, and its clamp case runs in its own folder
    for pad in ("out4", "tri30", "in"):
        assert not [case for case in reference.cases(pad) if config.shared_case(pad, case)]


# the settling rule against each setting's edge

def gpio_job(pad, corner="typ"):
    """A job of a gpiov2 pad, enough for the case rules, which read no netlist."""
    return job_module.Job("sky130", config.pad(pad), config.corner("sky130", corner), ROOT / "no.spice",
                          ROOT / "no.spice", ROOT / "build")


# 20 % to 80 % times of each setting's rising edge on the short_c line at typ, from the
# project's own reference runs (doc/method.rst, section "Cases"); an RC edge of time constant
# tau takes tau * ln 4 for it.
EDGE_20_80_NS = {"gpio_fast": 0.98, "gpio_slow": 6.9}


@pytest.mark.parametrize("pad", GPIO_PADS)
def test_configured_bit_settles_on_its_setting_edge(pad):
    case = next(case for case in reference.cases(pad) if case["name"] == "short_c")
    tau = EDGE_20_80_NS[pad] * 1e-9 / np.log(4)
    t, v = rc_wave(case["bit_time_ns"] * 1e-9, tau)
    failures = reference.measure_case(gpio_job(pad), case, t, v)["failures"]
    assert not [failure for failure in failures if failure.startswith("not settled")], failures


def test_bit_too_short_for_the_slow_setting_edge_fails_the_settling_rule_by_name():
    """gpio_slow's edge behind gpio_fast's bit time: the second bit of each run is still moving."""
    case = dict(next(case for case in reference.cases("gpio_slow") if case["name"] == "short_c"))
    case["bit_time_ns"] = next(case for case in reference.cases("gpio_fast")
                               if case["name"] == "short_c")["bit_time_ns"] / 2
    tau = EDGE_20_80_NS["gpio_slow"] * 1e-9 / np.log(4)
    t, v = rc_wave(case["bit_time_ns"] * 1e-9, tau)
    failures = reference.measure_case(gpio_job("gpio_slow"), case, t, v)["failures"]
    assert any(failure.startswith("not settled in bits 1-2") for failure in failures), failures


# input levels of a kit without an Input pad

def test_gpio_thresholds_come_from_the_kit_input_levels():
    assert reference.thresholds(gpio_job("gpio_fast")) == {"vmeas": 1.65, "vinl": 0.8, "vinh": 2.0}
    assert reference.thresholds(gpio_job("gpio_slow", "fast"))["vmeas"] == pytest.approx(1.8)


def test_input_levels_given_twice_fail(own_config):
    edit(own_config / "kits.toml", 'pdk_env = "ihp-sg13g2"', 'pdk_env = "ihp-sg13g2"\ninput_levels = {vinl = 0.8, vinh = 2.0}')
    job = job_module.Job("ihp-sg13g2", config.pad("out4"), config.corner("ihp-sg13g2", "typ"), ROOT, ROOT, ROOT)
    with pytest.raises(reference.ReferenceError, match="input levels are given twice, by the Input pad in"):
        reference.thresholds(job)


def test_kit_without_input_levels_or_input_pad_fails(own_config):
    edit(own_config / "kits.toml", "input_levels = {vinl = 0.8, vinh = 2.0}\n", "")
    with pytest.raises(reference.ReferenceError, match="kit sky130: the input levels need exactly one Input pad"):
        reference.thresholds(gpio_job("gpio_fast"))


def test_garbled_input_levels_fail(own_config):
    edit(own_config / "kits.toml", "input_levels = {vinl = 0.8, vinh = 2.0}", "input_levels = {vinl = 0.8, vih = 2.0}")
    with pytest.raises(config.ConfigError, match="kit sky130, input_levels: unknown keys"):
        reference.thresholds(gpio_job("gpio_fast"))


# CI's sample of cases

def test_sample_list_of_cases():
    chosen = config.sample("sky130", "ci")
    lists = read_toml(ROOT / "config" / "loads.toml")["correlation"]["sample"]["ci"]
    assert chosen["cases"] == {pad: lists[pad] for pad in GPIO_PADS}
    for pad in GPIO_PADS:
        names = [case["name"] for case in reference.sample_cases(pad, "ci", "typ")]
        assert names == [name for name in CASE_NAMES if name in lists[pad]]
        assert names and len(names) < len(CASE_NAMES)
    # a kit without the sample takes every case under it
    assert [case["name"] for case in reference.sample_cases("out4", "ci")] == \
        [case["name"] for case in reference.cases("out4")]


@pytest.mark.parametrize("old, new, message", [
    ('gpio_fast = ["', 'gpio_fst = ["', "gpio_fst not among the sample's pads"),
    ('gpio_fast = ["', 'gpio_fast = ["nocase", "', "pad gpio_fast: gpio_fast .* must name the kit's own"),
    ('gpio_fast = [', 'gpio_fast_list = [', "gpio_fast_list not among"),
])
def test_sample_case_list_with_a_bad_entry_fails_by_name(own_config, old, new, message):
    edit(own_config / "loads.toml", old, new)
    with pytest.raises(config.ConfigError, match=f"correlation.sample.ci.*{message}"):
        config.sample("sky130", "ci")


def test_sample_without_a_pad_list_fails_by_name(own_config):
    text = (own_config / "loads.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith("gpio_slow = ["))
    edit(own_config / "loads.toml", line + "\n", "")
    with pytest.raises(config.ConfigError, match="no case list of pad gpio_slow"):
        config.sample("sky130", "ci")


def test_case_outside_the_sample_fails_by_name():
    outside = next(name for name in CASE_NAMES if name not in config.sample("sky130", "ci")["cases"]["gpio_fast"])
    with pytest.raises(reference.ReferenceError, match=f"case {outside} of pad gpio_fast at typ is outside the sample ci"):
        reference.case_of("gpio_fast", outside, "ci", "typ")
    with pytest.raises(reference.ReferenceError, match="corner slow of pad gpio_fast is outside the sample ci"):
        reference.case_of("gpio_fast", "short_c", "ci", "slow")
    with pytest.raises(reference.ReferenceError, match="pad gpio_fast has no correlation case nocase"):
        reference.case_of("gpio_fast", "nocase", "ci", "typ")


def reference_commands(output):
    return [shlex.split(line) for line in output.splitlines() if "curvewatch.reference case " in line]


@pytest.mark.parametrize("configuration, sample", [("sky130_gpiov2_ci.toml", "ci"), ("sky130_gpiov2.toml", None)])
def test_case_list_reaches_every_bench(tmp_path, configuration, sample):
    benches = [bench for bench in read_toml(ROOT / "signoff" / configuration)["bench"] if bench["name"] in GPIO_PADS]
    assert len(benches) == 2
    for bench in benches:
        result = make(tmp_path, *bench_arguments(bench["command"], tmp_path, "typ"))
        assert result.returncode == 0, result.stderr
        commands = reference_commands(result.stdout)
        asked = [words[words.index("--case") + 1] for words in commands]
        wanted = config.sample("sky130", "ci")["cases"][bench["name"]] if sample else CASE_NAMES
        assert asked == wanted, bench["name"]
        for words in commands:
            assert words[words.index("--pad") + 1] == bench["name"]
            assert ("--sample" in words) == (sample is not None)
            if sample:
                assert words[words.index("--sample") + 1] == sample
        collect = [line for line in result.stdout.splitlines() if "curvewatch.reference collect " in line]
        assert len(collect) == 1 and (f"--sample {sample}" in collect[0]) == (sample is not None)


def test_bench_asked_for_a_case_outside_the_sample_fails_by_name(tmp_path):
    outside = next(name for name in CASE_NAMES if name not in config.sample("sky130", "ci")["cases"]["gpio_slow"])
    target = tmp_path / "build" / "sky130" / "gpio_slow" / "typ" / f"ref_{outside}.json"
    result = make(tmp_path, str(target), "SAMPLE=ci")
    assert result.returncode != 0
    assert f"ref_{outside}.json" in result.stderr
    # and the step itself, asked directly
    run = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "curvewatch.reference", "case", "--kit",
                          "sky130", "--pad", "gpio_slow", "--corner", "typ", "--case", outside, "--out",
                          str(tmp_path), "--sample", "ci"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"case {outside} of pad gpio_slow at typ is outside the sample ci" in run.stderr


# the shared clamp-case reference

def staged_gpio(tmp_path):
    """Pad-corner folders of both settings at typ with the same staged texts, as the stage step
    leaves them for one netlist and header."""
    folders = {}
    for pad in GPIO_PADS:
        folder = tmp_path / "build" / "sky130" / pad / "typ"
        folder.mkdir(parents=True)
        (folder / "netlist.spice").write_text(".subckt sky130_fd_io__top_gpiov2 pad\n.ends\n")
        (folder / "header.spice").write_text("* typ header\n")
        folders[pad] = folder
    return folders


def slow_run_case(job, case, folder, receiver_netlist=None, step_scale=1.0):
    """A stand-in run: records who ran it, holds the lock a while, and returns an RC pattern."""
    with open(folder.parent.parent.parent / "runs.txt", "a") as record:
        record.write(f"{job.pad['name']} {case['name']}\n")
    time.sleep(1.0)
    return rc_wave(case["bit_time_ns"] * 1e-9, 0.5e-9)


def _bench(pad, folder, queue):
    reference.run_case = slow_run_case
    try:
        entry = reference.build_case("sky130", pad, "typ", "clamp", folder)
        queue.put((pad, entry))
    except Exception as error:  # the parent names it
        queue.put((pad, repr(error)))


def test_shared_clamp_reference_is_built_once_for_both_settings_side_by_side(tmp_path):
    folders = staged_gpio(tmp_path)
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    processes = [context.Process(target=_bench, args=(pad, folders[pad], queue)) for pad in GPIO_PADS]
    for process in processes:
        process.start()
    results = dict(queue.get(timeout=60) for _ in processes)
    for process in processes:
        process.join(timeout=60)
    assert all(isinstance(entry, dict) for entry in results.values()), results

    shared_folder = tmp_path / "build" / "sky130" / "gpiov2_common" / "typ"
    runs = (shared_folder.parent / "runs.txt").read_text().splitlines()
    # one run, with the folder owner's pins, whichever setting asked first
    assert runs == ["gpio_fast clamp"]
    assert sorted(entry["built_for_this_pad"] for entry in results.values()) == [False, True]
    written = json.loads((shared_folder / "ref_clamp.json").read_text())
    for entry in results.values():
        assert entry["shared"] == "gpiov2_common/typ" and entry["pins_of"] == "gpio_fast"
        assert entry["measurement"] == written["measurement"]
        assert entry["failures"] == []
    assert not [path for path in tmp_path.rglob("*") if path.name.endswith(".tmp")]


def test_shared_clamp_reference_of_another_netlist_is_run_again(tmp_path, monkeypatch):
    folders = staged_gpio(tmp_path)
    monkeypatch.setattr(reference, "run_case", slow_run_case)
    reference.build_case("sky130", "gpio_fast", "typ", "clamp", folders["gpio_fast"])
    (folders["gpio_slow"] / "netlist.spice").write_text(".subckt sky130_fd_io__top_gpiov2 pad\n* edited\n.ends\n")
    entry = reference.build_case("sky130", "gpio_slow", "typ", "clamp", folders["gpio_slow"])
    assert entry["built_for_this_pad"]
    assert len((tmp_path / "build" / "sky130" / "gpiov2_common" / "runs.txt").read_text().splitlines()) == 2


def test_shared_clamp_reference_cut_short_is_run_again_never_read(tmp_path, monkeypatch):
    folders = staged_gpio(tmp_path)
    monkeypatch.setattr(reference, "run_case", slow_run_case)
    first = reference.build_case("sky130", "gpio_fast", "typ", "clamp", folders["gpio_fast"])
    path = tmp_path / "build" / "sky130" / "gpiov2_common" / "typ" / "ref_clamp.json"
    path.write_text(path.read_text()[:-20])
    entry = reference.build_case("sky130", "gpio_slow", "typ", "clamp", folders["gpio_slow"])
    assert entry["built_for_this_pad"] and entry["measurement"] == first["measurement"]
    assert len((path.parent.parent / "runs.txt").read_text().splitlines()) == 2
    json.loads(path.read_text())


def test_shared_clamp_reference_at_another_step_keeps_its_own_record(tmp_path, monkeypatch):
    folders = staged_gpio(tmp_path)
    monkeypatch.setattr(reference, "run_case", slow_run_case)
    reference.build_case("sky130", "gpio_fast", "typ", "clamp", folders["gpio_fast"])
    finer = reference.build_case("sky130", "gpio_slow", "typ", "clamp", folders["gpio_slow"], step_scale=0.5)
    shared_folder = tmp_path / "build" / "sky130" / "gpiov2_common" / "typ"
    assert finer["built_for_this_pad"]
    assert (shared_folder / "ref_clamp.json").is_file() and (shared_folder / "ref_clamp_step0.5.json").is_file()
    assert finer["raw"] == str(shared_folder / "reference" / "clamp_step0.5" / "ref_clamp.raw")
    again = reference.build_case("sky130", "gpio_slow", "typ", "clamp", folders["gpio_slow"])
    assert not again["built_for_this_pad"]


# collecting the cases

def test_collect_takes_the_sample_cases_and_names_a_missing_one(tmp_path, monkeypatch):
    folders = staged_gpio(tmp_path)
    monkeypatch.setattr(reference, "run_case", slow_run_case)
    folder = folders["gpio_fast"]
    names = config.sample("sky130", "ci")["cases"]["gpio_fast"]
    with pytest.raises(reference.ReferenceError, match=f"ref_{names[0]}.json: missing"):
        reference.collect("sky130", "gpio_fast", "typ", folder, "ci")
    for name in names:
        shared.write_json(folder / f"ref_{name}.json", reference.build_case("sky130", "gpio_fast", "typ", name, folder,
                                                                              sample="ci"))
    result = reference.collect("sky130", "gpio_fast", "typ", folder, "ci")
    assert [case["name"] for case in result["cases"]] == names and result["sample"] == "ci"
    assert result["thresholds"] == {"vmeas": 1.65, "vinl": 0.8, "vinh": 2.0}
    # a whole run needs every case
    missing = next(name for name in CASE_NAMES if name not in names)
    with pytest.raises(reference.ReferenceError, match=f"ref_{missing}.json: missing"):
        reference.collect("sky130", "gpio_fast", "typ", folder)
    (folder / f"ref_{names[0]}.json").write_text("{\"name\": \"other\"")
    with pytest.raises(reference.ReferenceError, match=f"ref_{names[0]}.json: not readable JSON"):
        reference.collect("sky130", "gpio_fast", "typ", folder, "ci")


def test_pattern_is_the_one_the_rc_stand_in_follows():
    assert config.loads()["correlation"]["pattern"] == PATTERN
