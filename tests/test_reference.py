import re

import numpy as np
import pytest

from curvewatch import config, extract, netlist, reference, spice

PATTERN = "0110010100"


@pytest.fixture(scope="module")
def staged(tmp_path_factory):
    """Prepared netlists and the typ header of out4 and tri30, as the stage step writes them."""
    folders = {}
    header = spice.header_text("ihp-sg13g2", config.corner("ihp-sg13g2", "typ"))
    for pad in ("out4", "tri30"):
        folder = tmp_path_factory.mktemp(pad)
        (folder / "netlist.spice").write_text(netlist.prepare(pad))
        (folder / "header.spice").write_text(header)
        folders[pad] = folder
    return folders


def hand_case(**fields):
    """A correlation case of out4 with fields changed; a field given as None is left out."""
    case = {"pad": "out4", "name": "hand", "line_delay_ns": 0.5, "bit_time_ns": 10.0, "receiver_pf": 2.0}
    case.update(fields)
    return {key: value for key, value in case.items() if value is not None}


def config_case(pad, name):
    return next(case for case in reference.cases(pad) if case["name"] == name)


# stimulus

def half_points(t, v):
    """Time at which each ramp of a PWL corner list crosses its midpoint."""
    times = []
    for index in range(1, len(t) - 1, 2):
        middle = (v[index] + v[index + 1]) / 2
        share = (middle - v[index]) / (v[index + 1] - v[index])
        times.append(t[index] + share * (t[index + 1] - t[index]))
    return times


def test_pattern_corners_centre_every_edge_on_its_bit_boundary():
    bit_time, ramp, low, high = 7e-9, 0.3e-9, 0.2, 1.4
    t, v = reference.pattern_corners(PATTERN, bit_time, ramp, low, high)

    boundaries = [index for index in range(1, len(PATTERN)) if PATTERN[index] != PATTERN[index - 1]]
    assert boundaries == [1, 3, 5, 6, 7, 8]
    assert (t[0], v[0]) == (0.0, low)
    assert len(t) == len(v) == 1 + 2 * len(boundaries)
    np.testing.assert_allclose(half_points(t, v), [index * bit_time for index in boundaries], rtol=0, atol=1e-21)

    level = {"0": low, "1": high}
    for number, index in enumerate(boundaries):
        start = 1 + 2 * number
        assert t[start + 1] - t[start] == pytest.approx(ramp, rel=1e-9)
        assert (v[start], v[start + 1]) == (level[PATTERN[index - 1]], level[PATTERN[index]])
    assert np.all(np.diff(t) > 0)


@pytest.mark.parametrize("ramp", [7e-9, 9e-9])
def test_pattern_corners_ramp_not_shorter_than_the_bit(ramp):
    with pytest.raises(reference.ReferenceError, match="must be shorter than the bit time"):
        reference.pattern_corners(PATTERN, 7e-9, ramp, 0.0, 3.3)


def test_pattern_corners_ramp_just_shorter_than_the_bit():
    t, v = reference.pattern_corners(PATTERN, 7e-9, 7e-9 * (1 - 1e-6), 0.0, 3.3)
    np.testing.assert_allclose(half_points(t, v), [7e-9, 21e-9, 35e-9, 42e-9, 49e-9, 56e-9], rtol=1e-12)


# case rules

@pytest.mark.parametrize("key, value", [
    ("receiver_pf", 2.0), ("receiver_pf", 0.0), ("termination_ohm", 150.0), ("receiver_pad", "in"),
    ("source_ohm", 15.0),
])
def test_case_kind_of_each_receiver(key, value):
    assert reference.case_kind(hand_case(**{"receiver_pf": None, key: value})) == key


@pytest.mark.parametrize("fields, found", [
    ({"receiver_pf": None}, "has none"),
    ({"source_ohm": 15.0}, "has receiver_pf and source_ohm"),
    ({"termination_ohm": 50.0, "receiver_pad": "in"}, "has receiver_pf and termination_ohm and receiver_pad"),
])
def test_case_kind_needs_exactly_one_receiver(fields, found):
    with pytest.raises(reference.ReferenceError, match=f"out4 hand: needs exactly one of .*, {found}"):
        reference.case_kind(hand_case(**fields))


def test_case_kind_receiver_pad_that_is_not_an_input_pad():
    with pytest.raises(reference.ReferenceError, match="receiver pad tri30 is not an Input model"):
        reference.case_kind(hand_case(receiver_pf=None, receiver_pad="tri30"))


def test_case_kind_unknown_receiver_pad():
    with pytest.raises((reference.ReferenceError, config.ConfigError), match="'nokit'"):
        reference.case_kind(hand_case(receiver_pf=None, receiver_pad="nokit"))


@pytest.mark.parametrize("key, value, message", [
    ("line_delay_ns", -0.1, "must be above zero"),
    ("line_delay_ns", 0.0, "must be above zero"),
    ("line_delay_ns", "0.5", "is not a number"),
    ("line_delay_ns", True, "is not a number"),
    ("line_delay_ns", float("nan"), "is not a number"),
    ("line_delay_ns", None, "is missing"),
    ("bit_time_ns", -10.0, "must be above zero"),
    ("receiver_pf", -1e-3, "must be at least zero"),
    ("source_ohm", 0.0, "must be above zero"),
])
def test_case_kind_refuses_a_bad_number(key, value, message):
    case = hand_case(**{key: value}) if key != "source_ohm" else hand_case(receiver_pf=None, source_ohm=value)
    with pytest.raises(reference.ReferenceError, match=f"out4 hand: {key}.*{message}"):
        reference.case_kind(case)


def test_case_kind_line_delay_just_above_zero():
    assert reference.case_kind(hand_case(line_delay_ns=1e-6)) == "receiver_pf"


@pytest.mark.parametrize("pad, name", [
    (pad, case["name"]) for pad in ("tri30", "out16", "out4", "in") for case in reference.cases(pad)])
def test_every_configured_case_has_a_kind(pad, name):
    assert reference.case_kind(config_case(pad, name)) in reference.RECEIVER_KINDS


def test_two_cases_of_one_name_fail(monkeypatch):
    doubled = {"correlation": {"case": [hand_case(), hand_case(receiver_pf=3.0)]}}
    monkeypatch.setattr(config, "loads", lambda: doubled)
    with pytest.raises(reference.ReferenceError, match="pad out4 has two correlation cases of one name"):
        reference.cases("out4")


def test_pad_without_cases_fails():
    with pytest.raises(reference.ReferenceError, match="no correlation case for pad nokit"):
        reference.cases("nokit")


@pytest.mark.parametrize("fields, probe", [
    ({}, "far"), ({"receiver_pf": None, "termination_ohm": 150.0}, "far"),
    ({"receiver_pf": None, "receiver_pad": "in"}, "far"), ({"receiver_pf": None, "source_ohm": 15.0}, "pad"),
])
def test_probe_of_each_kind(fields, probe):
    assert reference.probe(hand_case(**fields)) == probe


@pytest.mark.parametrize("pad, name, state", [
    ("tri30", "clamp", "off"),
    ("out4", "clamp", "low"),
    ("out16", "clamp", "low"),
    ("in", "clamp", "off"),
    ("in", "short_c", "off"),
    ("tri30", "short_c", "pattern"),
    ("out4", "term", "pattern"),
    ("tri30", "rx_pad", "pattern"),
])
def test_pad_state_of_each_case(pad, name, state):
    assert reference.pad_state(config.pad(pad), config_case(pad, name)) == state


def test_input_pad_without_a_source_fails():
    case = hand_case(pad="in", name="loaded")
    with pytest.raises(reference.ReferenceError, match="in loaded: an Input pad is driven from a source"):
        reference.pad_state(config.pad("in"), case)


# receiver netlist

DRIVER_NETLIST = """\
.subckt guard conn
R1 conn 0 1k
.ends guard
.model dant d (is=1e-15 n=1.0)
.subckt sg13g2_IOPadOut4mA pad
Xg pad guard
.ends sg13g2_IOPadOut4mA
"""

RECEIVER_NETLIST = """\
.subckt guard   conn
R1 conn  0 1k
.ends guard
.model dant d (is=1e-15  n=1.0)
.model drx d (is=2e-15)
.subckt sg13g2_IOPadIn pad
Xg pad guard
D1 0 pad dant
D2 pad 0 drx
.ends sg13g2_IOPadIn
"""


def test_receiver_netlist_drops_what_the_driver_defines():
    text = reference.receiver_netlist_text(DRIVER_NETLIST, RECEIVER_NETLIST)
    lines = text.splitlines()
    assert ".subckt guard   conn" not in lines and "R1 conn  0 1k" not in lines
    assert not any(line.startswith(".model dant") for line in lines)
    assert "* subcircuit guard: defined in the driver's netlist" in lines
    assert "* model dant: defined in the driver's netlist" in lines
    for kept in (".model drx d (is=2e-15)", ".subckt sg13g2_IOPadIn pad", "D2 pad 0 drx", ".ends sg13g2_IOPadIn"):
        assert kept in lines
    assert len(lines) == 8


@pytest.mark.parametrize("old, new, named", [
    ("R1 conn  0 1k", "R1 conn 0 2k", "subcircuit guard"),
    ("(is=1e-15  n=1.0)", "(is=1e-15 n=1.1)", "model dant"),
])
def test_receiver_netlist_with_another_text_of_a_shared_name(old, new, named):
    with pytest.raises(reference.ReferenceError, match=f"{named} differs between the driver's and the receiver's"):
        reference.receiver_netlist_text(DRIVER_NETLIST, RECEIVER_NETLIST.replace(old, new))


@pytest.mark.parametrize("receiver_n", ["1.0", "1.1"])
def test_receiver_netlist_model_on_continuation_lines(receiver_n):
    driver = ".model dant d (is=1e-15\n+ n=1.0)\n"
    receiver = f".model dant d (is=1e-15\n+ n={receiver_n})\n.subckt rx pad\nD1 0 pad dant\n.ends rx\n"
    if receiver_n == "1.0":
        text = reference.receiver_netlist_text(driver, receiver)
        assert "+ n=1.0)" not in text
    else:
        with pytest.raises(reference.ReferenceError, match="model dant differs"):
            reference.receiver_netlist_text(driver, receiver)


# decks

def job_of(pad, folder, netlist_folder):
    return extract.make_job("ihp-sg13g2", pad, "typ", netlist_folder / "netlist.spice",
                            netlist_folder / "header.spice", folder)


def pwl(line):
    values = [float(word) for word in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return values[0::2], values[1::2]


def section(text, title, end):
    lines = text.splitlines()
    start = lines.index(title) + 1
    return [line for line in lines[start:lines.index(end, start)] if line]


def check_common(text, run_time, case, step_scale=1.0):
    values = config.loads()["correlation"]
    kit_settings = config.transient("ihp-sg13g2", "reference")
    bit_time = case["bit_time_ns"] * 1e-9
    max_step = reference.case_step_ps(case, kit_settings) * step_scale
    assert run_time == pytest.approx(10 * bit_time, rel=1e-12)
    assert (f".option gmin=1e-08 trtol={kit_settings['trtol']:g} reltol={kit_settings['reltol']:g}"
            in text.splitlines())
    assert any(line.startswith("Tline ") and line.endswith(f"rel={values['line_rel']:g} abs={values['line_abs']:g}")
               for line in text.splitlines())
    assert (f"Tline pin 0 far 0 z0=50 td={case['line_delay_ns']:g}n rel={values['line_rel']:g} "
            f"abs={values['line_abs']:g}") in text.splitlines()

    tran = re.search(r"^tran (\S+)p (\S+) 0 (\S+)p$", text, flags=re.M)
    assert float(tran.group(1)) == float(tran.group(3)) == pytest.approx(max_step, rel=1e-12)
    assert float(tran.group(2)) == pytest.approx(10 * bit_time + max_step * 1e-12 / 4, rel=1e-7)
    spice.check_nodes(text)


def check_corners(line, bit_time, high):
    t, v = pwl(line)
    expected_t, expected_v = reference.pattern_corners(PATTERN, bit_time, 100e-12, 0.0, high)
    np.testing.assert_allclose(t, expected_t, rtol=1e-6, atol=0)
    np.testing.assert_allclose(v, expected_v, rtol=1e-6, atol=0)


@pytest.mark.parametrize("name, receiver", [
    ("short_c", ["Crx far 0 {receiver_pf:g}p"]),
    ("long_open", ["Crx far 0 {receiver_pf:g}p"]),
    ("term", ["Rterm far term {termination_ohm:g}", "Vterm term 0 1.65"]),
])
def test_out4_deck_driven_by_the_pattern(tmp_path, staged, name, receiver):
    assert config.loads()["correlation"]["pattern"] == PATTERN
    case = config_case("out4", name)
    receiver = [line.format(**case) for line in receiver]
    text, run_time = reference.deck(job_of("out4", tmp_path, staged["out4"]), case)
    check_common(text, run_time, case)

    data = [line for line in text.splitlines() if line.startswith("Vc2p ")]
    assert len(data) == 1
    check_corners(data[0], case["bit_time_ns"] * 1e-9, 1.2)
    assert section(text, "* receiver at the far end", ".control") == receiver
    assert "* no receiver pad" in text.splitlines()


def test_out4_clamp_deck_holds_the_pad_low_and_drives_the_far_end(tmp_path, staged):
    case = config_case("out4", "clamp")
    text, run_time = reference.deck(job_of("out4", tmp_path, staged["out4"]), case)
    check_common(text, run_time, case)

    assert [line for line in text.splitlines() if line.startswith("Vc2p ")] == ["Vc2p c2p 0 0"]
    receiver = section(text, "* receiver at the far end", ".control")
    assert receiver[0] == f"Rsource far source {case['source_ohm']:g}"
    assert receiver[1].startswith("Vsource source 0 PWL(")
    check_corners(receiver[1], case["bit_time_ns"] * 1e-9, 3.3)


def test_tri30_decks_with_the_receiver_pad_and_in_high_impedance(tmp_path, staged):
    job = job_of("tri30", tmp_path, staged["tri30"])
    receiver_netlist = tmp_path / "receiver.spice"
    case = config_case("tri30", "rx_pad")
    text, run_time = reference.deck(job, case, receiver_netlist)
    check_common(text, run_time, case)
    assert f".include {receiver_netlist}" in text.splitlines()
    assert section(text, "* receiver at the far end", ".control") == [
        "Xrx vss vdd iovss iovdd rx_p2c far sg13g2_IOPadIn", "Crx_p2c rx_p2c 0 10f"]
    assert "Vc2p_en c2p_en 0 1.2" in text.splitlines()
    check_corners(next(line for line in text.splitlines() if line.startswith("Vc2p ")), case["bit_time_ns"] * 1e-9,
                  1.2)

    with pytest.raises(reference.ReferenceError, match="case rx_pad: the receiver pad's netlist is not given"):
        reference.deck(job, case)

    text, _ = reference.deck(job, config_case("tri30", "clamp"))
    assert {"Vc2p c2p 0 0", "Vc2p_en c2p_en 0 0"} <= set(text.splitlines())


def test_deck_at_half_the_step(tmp_path, staged):
    case = config_case("out4", "short_c")
    text, run_time = reference.deck(job_of("out4", tmp_path, staged["out4"]), case, step_scale=0.5)
    check_common(text, run_time, case, step_scale=0.5)


# reference runs

def staged_job(tmp_path, pad="out4"):
    folder = tmp_path / pad
    folder.mkdir()
    (folder / "netlist.spice").write_text(DRIVER_NETLIST)
    (folder / "header.spice").write_text("* typ\n")
    return folder


def fake_run(t, v, node):
    def run(kit, deck, folder, name, outputs):
        (raw,) = outputs
        assert outputs[raw] == ["time", node]
        return {raw: {"time": np.asarray(t), node: np.asarray(v)}}
    return run


def test_run_case_drops_repeated_time_points(tmp_path, monkeypatch):
    folder = staged_job(tmp_path)
    job = job_of("out4", folder, folder)
    case = config_case("out4", "short_c")
    stop = 10 * case["bit_time_ns"] * 1e-9
    t = [0.0, 1e-9, 1e-9, 2e-9, stop]
    monkeypatch.setattr(spice, "run", fake_run(t, [0.0, 0.1, 0.2, 0.3, 0.4], "v(far)"))
    got_t, got_v = reference.run_case(job, case, folder / "reference")
    np.testing.assert_array_equal(got_t, [0.0, 1e-9, 2e-9, stop])
    np.testing.assert_array_equal(got_v, [0.0, 0.1, 0.3, 0.4])


@pytest.mark.parametrize("end_share, fails", [(1 - 2e-6, True), (1 - 5e-7, False)])
def test_run_case_that_ends_before_the_pattern(tmp_path, monkeypatch, end_share, fails):
    folder = staged_job(tmp_path)
    job = job_of("out4", folder, folder)
    case = config_case("out4", "clamp")
    stop = 10 * case["bit_time_ns"] * 1e-9
    monkeypatch.setattr(spice, "run", fake_run([0.0, stop * end_share], [0.0, 0.0], "v(pad)"))
    if fails:
        with pytest.raises(reference.ReferenceError, match=rf"reference/ref_clamp\.raw ends at .* before {stop:.6g} s"):
            reference.run_case(job, case, folder / "reference")
    else:
        reference.run_case(job, case, folder / "reference")


def clean_probe(case, vddio=3.3):
    """A probe waveform of clean 1 ns edges 1 ns after the bit boundaries, well conditioned and settled."""
    bit_time = case["bit_time_ns"] * 1e-9
    corners_t, corners_v = reference.pattern_corners(PATTERN, bit_time, 1e-9, 0.0, vddio)
    t = np.linspace(0.0, 10 * bit_time, 20001)
    return t, np.interp(t, np.array(corners_t) + 1e-9, corners_v)


def test_build_keeps_running_after_an_aborted_case(tmp_path, monkeypatch):
    folder = staged_job(tmp_path)
    receiver = tmp_path / "in.spice"
    receiver.write_text(RECEIVER_NETLIST)
    asked = []

    def run_case(job, case, run_folder, receiver_netlist=None, step_scale=1.0):
        asked.append(case["name"])
        if case["name"] == "long_open":
            raise spice.SpiceError(f"{run_folder}/ref_long_open.sp: timestep too small; time = 2.1e-08\n"
                                   f"log tail line")
        return clean_probe(case)

    monkeypatch.setattr(reference, "run_case", run_case)
    result = reference.build("ihp-sg13g2", "out4", "typ", folder, receiver)

    names = [case["name"] for case in reference.cases("out4")]
    assert asked == names
    assert [entry["name"] for entry in result["cases"]] == names
    failed = next(entry for entry in result["cases"] if entry["name"] == "long_open")
    assert failed["measurement"] is None
    log = folder / "reference" / "ref_long_open.log"
    assert failed["failures"] == [f"reference run failed (log {log}): {folder}/reference/ref_long_open.sp: "
                                  f"timestep too small; time = 2.1e-08"]
    for entry in result["cases"]:
        if entry["name"] != "long_open":
            assert entry["measurement"] is not None and entry["failures"] == []
    assert result["thresholds"] == {"vmeas": 1.65, "vinl": 0.8, "vinh": 2.0}
    assert (folder / "reference" / "receiver.spice").is_file()


def test_build_without_the_receiver_netlist_fails(tmp_path):
    folder = staged_job(tmp_path)
    with pytest.raises(reference.ReferenceError, match="a case needs the receiver pad's netlist"):
        reference.build("ihp-sg13g2", "out4", "typ", folder)


def test_raw_file_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path))}/ref_term.raw: raw file missing"):
        spice.read_raw(tmp_path / "ref_term.raw", ["time", "v(far)"])


def test_raw_file_of_junk(tmp_path):
    path = tmp_path / "ref_term.raw"
    path.write_bytes(b"\x00\x13junk\xff\xfe")
    with pytest.raises(spice.SpiceError, match=re.escape(str(path))):
        spice.read_raw(path, ["time", "v(far)"])


RAW_HEADER = (b"Title: * curvewatch reference run\nDate: today\nCommand: ngspice-45\nPlotname: Transient Analysis\n"
              b"Flags: real\nNo. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n"
              b"\t1\tv(far)\tvoltage\nBinary:\n")


def test_raw_file_whole(tmp_path):
    path = tmp_path / "ref_term.raw"
    path.write_bytes(RAW_HEADER + np.arange(200, dtype="<f8").tobytes())
    data = spice.read_raw(path, ["time", "v(far)"])
    np.testing.assert_array_equal(data["v(far)"][-2:], [197.0, 199.0])


def test_raw_file_cut_short(tmp_path):
    path = tmp_path / "ref_term.raw"
    path.write_bytes(RAW_HEADER + np.arange(41, dtype="<f8").tobytes())
    with pytest.raises(spice.SpiceError, match=re.escape(str(path))):
        spice.read_raw(path, ["time", "v(far)"])


def test_a_source_case_takes_the_source_step():
    case = {"pad": "in", "name": "own", "line_delay_ns": 1.0, "source_ohm": 15.0, "bit_time_ns": 20}
    kit_settings = {"max_step_ps": 23.0, "source_max_step_ps": 4.7, "trtol": 1.0, "reltol": 1e-3}
    assert reference.case_step_ps(case, kit_settings) == 4.7
    driven = {"pad": "out4", "name": "own", "line_delay_ns": 1.0, "receiver_pf": 1.0, "bit_time_ns": 20}
    assert reference.case_step_ps(driven, kit_settings) == 23.0


def test_source_cases_take_a_finer_step_than_the_rest():
    for pad in ("out4", "out16", "tri30", "in"):
        for case in reference.cases(pad):
            kit_settings = config.transient("ihp-sg13g2", "reference")
            finer = reference.case_step_ps(case, kit_settings) < kit_settings["max_step_ps"]
            assert finer == (reference.case_kind(case) == "source_ohm"), (pad, case["name"])


# case rules on a reference

def rc_wave(bit_time, tau, vddio=3.3, plateau=None, points=40000):
    """The pattern as RC edges between 0 V and VDDIO; plateau=(level, length) holds the first rising edge there."""
    t = np.linspace(0.0, len(PATTERN) * bit_time, points)
    v = np.zeros_like(t)
    level = 0.0
    for index, bit in enumerate(PATTERN):
        start = index * bit_time
        inside = (t >= start) & (t < start + bit_time)
        target = vddio if bit == "1" else 0.0
        v[inside] = target + (level - target) * np.exp(-(t[inside] - start) / tau)
        level = v[inside][-1] if inside.any() else target
    if plateau is not None:
        height, length = plateau
        edge = bit_time
        reach = edge - tau * np.log(1 - height / vddio)
        held = (t >= reach) & (t < reach + length)
        after = t >= reach + length
        v[held] = height
        first = after & (t < 3 * bit_time)
        v[first] = vddio + (height - vddio) * np.exp(-(t[first] - reach - length) / tau)
    return t, v


def test_clean_reference_breaks_no_case_rule(tmp_path, staged):
    job = job_of("out4", tmp_path, staged["out4"])
    case = config_case("out4", "short_c")
    t, v = rc_wave(case["bit_time_ns"] * 1e-9, 0.3e-9)
    assert reference.measure_case(job, case, t, v)["failures"] == []


def test_plateau_on_vmeas_is_a_named_failure_of_its_arc(tmp_path, staged):
    job = job_of("out4", tmp_path, staged["out4"])
    case = config_case("out4", "short_c")
    t, v = rc_wave(case["bit_time_ns"] * 1e-9, 0.3e-9, plateau=(job.vddio / 2 + 0.004, 2e-9))
    failures = reference.measure_case(job, case, t, v)["failures"]
    assert any(failure.startswith("ill-conditioned vmeas_delay bit 1 rising at Vmeas = 1.65 V") for failure in failures)
    assert not any("bit 5 rising" in failure for failure in failures)


def test_unsettled_run_is_a_named_failure(tmp_path, staged):
    job = job_of("out4", tmp_path, staged["out4"])
    case = config_case("out4", "short_c")
    bit_time = case["bit_time_ns"] * 1e-9
    t, v = rc_wave(bit_time, bit_time / 3)
    failures = reference.measure_case(job, case, t, v)["failures"]
    assert any(failure.startswith("not settled in bits 1-2") for failure in failures), failures
