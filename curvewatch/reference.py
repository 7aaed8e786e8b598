"""Transistor-level reference runs of the correlation cases, one pad at one corner."""

import argparse
import hashlib
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import config, correlate, indexes, netlist, shared, spice
from .job import (STOP_OFFSET, JobError, common_values, is_driver, make_job, option_words, read_netlist_text,
                  run_settings, state_lines)

RECEIVER_KINDS = ("receiver_pf", "termination_ohm", "receiver_pad", "source_ohm")
PROBES = {"receiver_pf": "far", "termination_ohm": "far", "receiver_pad": "far", "source_ohm": "pad"}


class ReferenceError(RuntimeError):
    pass


# cases of config/loads.toml

def settings():
    return config.loads()["correlation"]


def cases(pad_name):
    found = [case for case in settings()["case"] if case.get("pad") == pad_name]
    if not found:
        raise ReferenceError(f"config/loads.toml has no correlation case for pad {pad_name}")
    names = [case.get("name") for case in found]
    if len(set(names)) != len(names):
        raise ReferenceError(f"config/loads.toml: pad {pad_name} has two correlation cases of one name")
    for case in found:
        case_kind(case)
    return found


def sample_cases(pad_name, sample=None, corner_name=None):
    """The cases that a run takes of a pad: every case, or the list of the sample where the
    pad's kit defines it. A corner outside the sample is refused by name."""
    found = cases(pad_name)
    if sample is None:
        return found
    kit = config.pad(pad_name)["kit"]
    chosen = config.sample(kit, sample)
    if chosen is None:
        return found
    if pad_name not in chosen["pads"]:
        raise ReferenceError(f"pad {pad_name} is outside the sample {sample} (its pads: {', '.join(chosen['pads'])})")
    if corner_name is not None and corner_name not in chosen["corners"]:
        raise ReferenceError(f"corner {corner_name} of pad {pad_name} is outside the sample {sample} "
                             f"(its corners: {', '.join(chosen['corners'])})")
    names = chosen["cases"][pad_name]
    return [case for case in found if case["name"] in names]


def case_of(pad_name, name, sample=None, corner_name=None):
    """One case of a pad by name, refused by name when the pad has no such case or the sample
    leaves it out."""
    chosen = sample_cases(pad_name, sample, corner_name)
    for case in chosen:
        if case["name"] == name:
            return case
    every = [case["name"] for case in cases(pad_name)]
    if name in every:
        raise ReferenceError(f"case {name} of pad {pad_name} at {corner_name or 'any corner'} is outside the sample "
                             f"{sample} (its cases: {', '.join(case['name'] for case in chosen)})")
    raise ReferenceError(f"pad {pad_name} has no correlation case {name} (its cases: {', '.join(every)})")


def _positive(case, key, allow_zero=False):
    label = f"correlation case {case.get('pad')} {case.get('name')}"
    if key not in case:
        raise ReferenceError(f"{label}: {key} is missing")
    value = case[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ReferenceError(f"{label}: {key} = {value!r} is not a number")
    if value < 0 or (value == 0 and not allow_zero):
        raise ReferenceError(f"{label}: {key} = {value!r} must be {'at least' if allow_zero else 'above'} zero")
    return float(value)


CASE_KEYS = ("pad", "name", "line_delay_ns", "bit_time_ns", "termination_share") + RECEIVER_KINDS
# the termination voltage as a share of VDDIO, where a case leaves it out
TERMINATION_SHARE = 0.5


def case_kind(case):
    """The receiver key of a case; each case has exactly one, and no key beyond CASE_KEYS."""
    unknown = sorted(set(case) - set(CASE_KEYS))
    if unknown:
        raise ReferenceError(f"correlation case {case.get('pad')} {case.get('name')}: unknown key "
                             f"{', '.join(unknown)} (the keys are {', '.join(CASE_KEYS)})")
    if not isinstance(case.get("name"), str) or not case["name"]:
        raise ReferenceError(f"correlation case of pad {case.get('pad')}: name is missing")
    kinds = [key for key in RECEIVER_KINDS if key in case]
    if len(kinds) != 1:
        raise ReferenceError(f"correlation case {case.get('pad')} {case.get('name')}: needs exactly one of "
                             f"{', '.join(RECEIVER_KINDS)}, has {' and '.join(kinds) or 'none'}")
    kind = kinds[0]
    if kind == "receiver_pad":
        receiver = config.pad(case[kind])
        if receiver["model_type"] != "Input":
            raise ReferenceError(f"correlation case {case['pad']} {case['name']}: receiver pad {case[kind]} "
                                 f"is not an Input model")
    else:
        _positive(case, kind, allow_zero=kind == "receiver_pf")
    _positive(case, "line_delay_ns")
    _positive(case, "bit_time_ns")
    if "termination_share" in case:
        label = f"correlation case {case['pad']} {case['name']}"
        if kind != "termination_ohm":
            raise ReferenceError(f"{label}: termination_share needs termination_ohm")
        share = _positive(case, "termination_share", allow_zero=True)
        if share > 1:
            raise ReferenceError(f"{label}: termination_share = {share:g} must be at most 1")
    return kind


def termination_v(case, vddio):
    """Voltage behind a case's termination: its share of VDDIO, VDDIO/2 where it gives none."""
    return case.get("termination_share", TERMINATION_SHARE) * vddio


def termination_text(case):
    """Where a case's termination goes, in words."""
    share = case.get("termination_share", TERMINATION_SHARE)
    return {0.0: "ground", 0.5: "VDDIO/2", 1.0: "VDDIO"}.get(float(share), f"{share:g} x VDDIO")


def case_step_ps(case, kit_settings):
    """Maximum step of a case's reference run: the kit's step of the cases driven from a
    source, or its common one."""
    return kit_settings["source_max_step_ps" if case_kind(case) == "source_ohm" else "max_step_ps"]


def probe(case):
    """The receiver node, or the die where a source drives the pad."""
    return PROBES[case_kind(case)]


def pad_state(pad, case):
    """Pad state of a case: the pattern drives a driver, and a source case holds it still."""
    if case_kind(case) != "source_ohm":
        if not is_driver(pad):
            raise ReferenceError(f"correlation case {pad['name']} {case['name']}: an Input pad is driven "
                                 f"from a source, and the case has no source_ohm")
        return "pattern"
    if not is_driver(pad):
        return "off"
    # output-only pads have no high-impedance state, so they drive low
    return "low" if pad["high_impedance"] == "gate_off" else "off"


# stimulus

def pattern_corners(pattern, bit_time, ramp, low, high):
    """Corner points (t, v) of a pattern whose edges are ramps centred on the bit boundaries."""
    if ramp >= bit_time:
        raise ReferenceError(f"input ramp {ramp:g} s must be shorter than the bit time {bit_time:g} s")
    level = {"0": low, "1": high}
    t, v = [0.0], [level[pattern[0]]]
    for index in range(1, len(pattern)):
        if pattern[index] != pattern[index - 1]:
            t += [index * bit_time - ramp / 2, index * bit_time + ramp / 2]
            v += [level[pattern[index - 1]], level[pattern[index]]]
    return t, v


def pwl_text(t, v):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in zip(t, v))


# receiver pad netlist

def _blocks(text):
    """Subcircuit blocks and model lines by name, from a prepared netlist."""
    subcircuits = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", text, flags=re.M | re.S | re.I):
        subcircuits[match.group(1).lower()] = match.group(0)
    models = {match.group(1).lower(): match.group(0)
              for match in re.finditer(r"^\.model\s+(\S+)[^\n]*(?:\n\+[^\n]*)*", text, flags=re.M | re.I)}
    return subcircuits, models


def receiver_netlist_text(dut_text, receiver_text):
    """The receiver pad's netlist less what the driver's netlist already defines.

    ngspice refuses a subcircuit or model given twice, and both IHP pads carry the same
    guard rings, diodes and renamed antenna models. A shared name must have the same text.
    """
    dut_subcircuits, dut_models = _blocks(dut_text)
    subcircuits, models = _blocks(receiver_text)
    text = receiver_text
    for kind, own, theirs in (("subcircuit", subcircuits, dut_subcircuits), ("model", models, dut_models)):
        for name, block in own.items():
            if name not in theirs:
                continue
            if " ".join(block.split()) != " ".join(theirs[name].split()):
                raise ReferenceError(f"{kind} {name} differs between the driver's and the receiver's netlist")
            text = text.replace(block, f"* {kind} {name}: defined in the driver's netlist")
    return text


# deck

def _receiver_lines(job, case, corner, stimulus_values):
    kind = case_kind(case)
    if kind == "receiver_pf":
        return [f"Crx far 0 {case['receiver_pf']:g}p"]
    if kind == "termination_ohm":
        return [f"Rterm far term {case['termination_ohm']:g}", f"Vterm term 0 {termination_v(case, corner.vddio):g}"]
    if kind == "source_ohm":
        return [f"Rsource far source {case['source_ohm']:g}", f"Vsource source 0 PWL({stimulus_values})"]
    receiver = config.pad(case["receiver_pad"])
    nodes = {"pad": "far", **{node: f"rx_{node}" for node in receiver.get("core_outputs", [])}}
    ports = [nodes.get(port, port) for port in receiver["ports"]]
    loads = [f"Crx_{node} rx_{node} 0 {receiver['core_load_ff']:g}f" for node in receiver.get("core_outputs", [])]
    return [f"Xrx {' '.join(ports)} {receiver['cell']}"] + loads


def deck(job, case, receiver_netlist=None, step_scale=1.0):
    """Deck text and run time of one case."""
    values = settings()
    corner = job.corner
    kind = case_kind(case)
    pattern = values["pattern"]
    bit_time = case["bit_time_ns"] * 1e-9
    ramp = values["input_ramp_ps"] * 1e-12
    state = pad_state(job.pad, case)

    if state == "pattern":
        t, v = pattern_corners(pattern, bit_time, ramp, 0.0, corner.vdd)
        sources = [line for line in state_lines(job, "high")
                   if not line.startswith(f"V{job.pad['data']} ")]
        stimulus = f"V{job.pad['data']} {job.pad['data']} 0 PWL({pwl_text(t, v)})"
        source_values = None
    else:
        t, v = pattern_corners(pattern, bit_time, ramp, 0.0, corner.vddio)
        sources = state_lines(job, state)
        stimulus = "* the source at the far end carries the pattern"
        source_values = pwl_text(t, v)

    include = "* no receiver pad"
    if kind == "receiver_pad":
        if receiver_netlist is None:
            raise ReferenceError(f"case {case['name']}: the receiver pad's netlist is not given")
        include = f".include {receiver_netlist}"

    package = config.loads()["package"]
    kit_settings = run_settings(job, "reference")
    max_step = case_step_ps(case, kit_settings) * step_scale
    deck_values = common_values(job, job.netlist)
    deck_values.update(
        title=f"{job.title}, case {case['name']}", receiver_include=include, sources="\n".join(sources),
        stimulus=stimulus, r_pkg=f"{package['r_pkg']:g}", l_pkg=f"{package['l_pkg']:g}",
        c_pkg=f"{package['c_pkg']:g}", z0=f"{values['z0']:g}", line_delay=f"{case['line_delay_ns']:g}n",
        receiver="\n".join(_receiver_lines(job, case, corner, source_values)), max_step=f"{max_step:g}p",
        options=option_words(kit_settings), line_breakpoints=f"rel={values['line_rel']:g} abs={values['line_abs']:g}",
        stop=f"{len(pattern) * bit_time + STOP_OFFSET * max_step * 1e-12:.7e}",
        raw=f"ref_{case['name']}.raw")
    return spice.render("reference.sp", deck_values), len(pattern) * bit_time


def run_case(job, case, folder, receiver_netlist=None, step_scale=1.0):
    """Probe waveform of one case; a run that aborts raises with its log named."""
    text, stop = deck(job, case, receiver_netlist, step_scale)
    node = f"v({probe(case)})"
    raw = f"ref_{case['name']}.raw"
    data = spice.run(job.kit, text, folder, f"ref_{case['name']}", {raw: ["time", node]})[raw]
    t, v = data["time"], data[node]
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, v = t[keep], v[keep]
    if t[-1] < stop * (1 - 1e-6):
        raise ReferenceError(f"{folder}/ref_{case['name']}.raw ends at {t[-1]:.6g} s, before {stop:.6g} s")
    return t, v


# indexes on the reference alone

def thresholds(job):
    """Vmeas, Vinl and Vinh of a kit. Vmeas is VDDIO/2. The input levels are those of the kit's
    Input pad, or, in a kit without one, those of its input_levels table."""
    receivers = [pad for pad in config.pads_of_kit(job.kit) if config.pad(pad)["model_type"] == "Input"]
    levels = config.input_levels(job.kit)
    if receivers and levels is not None:
        raise ReferenceError(f"kit {job.kit}: input levels are given twice, by the Input pad {receivers[0]} and by "
                             f"the kit's input_levels")
    if levels is None:
        if len(receivers) != 1:
            raise ReferenceError(f"kit {job.kit}: the input levels need exactly one Input pad or the kit's "
                                 f"input_levels, has {len(receivers)} Input pads and no input_levels")
        receiver = config.pad(receivers[0])
        levels = {"vinl": float(receiver["vinl"]), "vinh": float(receiver["vinh"])}
    return {"vmeas": job.vddio / 2, "vinl": levels["vinl"], "vinh": levels["vinh"]}


def measure_case(job, case, t, v):
    """Indexes of one reference, with the case rules: settling and crossing conditioning."""
    values = settings()
    levels = thresholds(job)
    common = dict(pattern=values["pattern"], bit_time=case["bit_time_ns"] * 1e-9, vddio=job.vddio)
    measured = indexes.measure(t, v, **common, **levels)
    settled = indexes.settling(t, v, measured, **common, tolerance_frac=values["settle_pct"] / 100)
    conditioned = indexes.conditioning(t, v, measured, vddio=job.vddio,
                                       offset_frac=values["offset_pct"] / 100)
    failures = []
    for record in settled:
        if not record["ok"]:
            failures.append(f"not settled in {record['arc']}: " + (
                record.get("failure") or f"{record['worst'] * 1e3:.1f} mV from its level against "
                                        f"{record['limit'] * 1e3:.1f} mV"))
    for record in conditioned:
        if not record["ok"]:
            failures.append(f"ill-conditioned {record['index']} {record['arc']} at {record['threshold']} = "
                            f"{record['level']:.4g} V: moves {record['shift'] * 1e12:.1f} ps under a "
                            f"{values['offset_pct']:g} % of VDDIO offset, limit {record['limit'] * 1e12:.1f} ps")
    return {"measurement": measured, "settling": settled, "conditioning": conditioned, "failures": failures,
            "points": int(t.size)}


def receiver_netlist(job, folder, source):
    """The receiver pad's netlist for the rx_pad case, written into the run folder."""
    if source is None:
        return None
    path = Path(source)
    if not path.is_file():
        raise ReferenceError(f"{path}: the receiver pad's netlist is missing")
    text = receiver_netlist_text(job.netlist.read_text(), read_netlist_text(path))
    target = Path(folder) / "receiver.spice"
    netlist.write_if_changed(target, text)
    return target.resolve()


def run_entry(job, case, run_folder, rx_netlist=None, step_scale=1.0):
    """One case run and measured, as the record that reference.json holds for it.

    A run that aborts, or whose raw file is missing or garbled, is a failure of the case with
    its log named, never a value. run_s is the wall time of the run and its reading.
    """
    entry = {"name": case["name"], "probe": probe(case), "bit_time": case["bit_time_ns"] * 1e-9,
             "max_step_ps": case_step_ps(case, run_settings(job, "reference")) * step_scale,
             "raw": str(Path(run_folder).resolve() / f"ref_{case['name']}.raw")}
    started = time.perf_counter()
    try:
        t, v = run_case(job, case, run_folder, rx_netlist, step_scale)
    except (spice.SpiceError, ReferenceError) as error:
        log = Path(run_folder) / f"ref_{case['name']}.log"
        entry.update(measurement=None, failures=[f"reference run failed (log {log}): {str(error).splitlines()[0]}"])
    else:
        entry.update(measure_case(job, case, t, v))
    entry["run_s"] = round(time.perf_counter() - started, 3)
    return entry


def case_job(job, case):
    """The job whose pins a case runs with: the shared folder's owner for a shared case, whose
    high-impedance state is one circuit for every pad of the folder, else the pad's own."""
    group = config.shared_case(job.pad["name"], case)
    if group is None:
        return job
    owner = make_job(job.kit, config.shared_owner(group), job.corner.name, job.netlist, job.header, job.folder)
    owner.step_scale = job.step_scale
    return owner


# Modules of the reference runs beyond the extraction code of the shared key.
CASE_CODE = ("correlate.py", "indexes.py", "reference.py", "decks/reference.sp")


def case_key(job, case, group):
    """Key of a shared case's reference: the netlist, header and code of the shared key, the
    reference code, and the case's own table."""
    inputs = shared.inputs_key(job.netlist.read_text(), job.header.read_text(), kit=job.kit)
    code = "".join((shared.ROOT / "curvewatch" / name).read_text() for name in CASE_CODE)
    table = json.dumps({name: value for name, value in case.items() if name != "pad"}, sort_keys=True)
    digest = hashlib.sha256(f"{inputs}\0{code}\0{group}\0{table}".encode()).hexdigest()
    return digest if job.step_scale == 1.0 else f"{digest}-step{job.step_scale:g}"


def shared_entry(job, case, group):
    """A shared case's record, run once a corner in the shared folder under its own lock.

    The first pad of the folder to ask runs it with the owner's pins; every other pad waits
    for that run and reads the written file, which is refused when it was made from another
    netlist, header, code or case table.
    """
    folder = job.folder.parent.parent / group / job.corner.name
    folder.mkdir(parents=True, exist_ok=True)
    # a run at another step scale keeps its own record and run folder
    stem = case["name"] if job.step_scale == 1.0 else f"{case['name']}_step{job.step_scale:g}"
    name = f"ref_{stem}.json"
    key = case_key(job, case, group)

    def builder():
        run_folder = folder / "reference" / stem
        (run_folder / "runtime.tsv").unlink(missing_ok=True)
        owner = case_job(job, case)
        return dict(run_entry(owner, case, run_folder), pins_of=owner.pad["name"])

    def serialise(data):
        return json.dumps(data, indent=1, default=shared.plain_json)

    # The shared folder's staged inputs are not read, so the folder is staged as it stands.
    built = shared.build_results(folder, key, {name: builder}, serialise, lambda: True, lambda: None)
    entry = shared.read(folder / name, key)
    entry.pop(shared.KEY_FIELD)
    entry.update(shared=f"{group}/{job.corner.name}", built_for_this_pad=bool(built))
    return entry


def build_case(kit, pad_name, corner_name, case_name, folder, receiver_source=None, sample=None, step_scale=1.0):
    """The record of one case of one pad-corner, ref_CASE.json in the pad-corner's folder.

    A shared case is taken from the shared folder (shared_entry), every other case runs in
    reference/CASE/ of the pad-corner's own folder.
    """
    folder = Path(folder)
    case = case_of(pad_name, case_name, sample, corner_name)
    job = make_job(kit, pad_name, corner_name, folder / "netlist.spice", folder / "header.spice", folder)
    job.step_scale = step_scale
    group = config.shared_case(pad_name, case)
    if group is not None:
        return shared_entry(job, case, group)
    run_folder = folder / "reference" / case_name
    rx_netlist = None
    if case_kind(case) == "receiver_pad":
        if receiver_source is None:
            raise ReferenceError(f"{job.title}: case {case_name} needs the receiver pad's netlist (--receiver-netlist)")
        rx_netlist = receiver_netlist(job, run_folder, receiver_source)
    (run_folder / "runtime.tsv").unlink(missing_ok=True)
    return run_entry(job, case, run_folder, rx_netlist)


def collect(kit, pad_name, corner_name, folder, sample=None):
    """reference.json of one pad-corner from the ref_CASE.json of every case the run takes."""
    folder = Path(folder)
    job = make_job(kit, pad_name, corner_name, folder / "netlist.spice", folder / "header.spice", folder)
    entries = []
    for case in sample_cases(pad_name, sample, corner_name):
        path = folder / f"ref_{case['name']}.json"
        if not path.is_file():
            raise ReferenceError(f"{path}: missing")
        try:
            entry = json.loads(path.read_text())
        except ValueError as error:
            raise ReferenceError(f"{path}: not readable JSON ({error})") from None
        if not isinstance(entry, dict) or entry.get("name") != case["name"] or "failures" not in entry:
            raise ReferenceError(f"{path}: not the record of case {case['name']}")
        entries.append(entry)
    chosen = None if sample is None else config.sample(kit, sample)
    return {"kit": kit, "pad": pad_name, "corner": corner_name, "vddio": job.vddio, "step_scale": 1.0,
            "step_scale_of_cases": 1.0, "thresholds": thresholds(job),
            "sample": None if chosen is None else sample, "cases": entries}


def build(kit, pad_name, corner_name, folder, receiver_source=None, step_scale=1.0):
    """reference.json of one pad-corner with every case run in one job, for the step study.

    A shared case runs here too, with the owner's pins, so the study compares one circuit. A
    case whose run aborts, or whose raw file is missing or garbled, is a failure of that case
    with the log named, and the other cases still run.
    """
    folder = Path(folder)
    job = make_job(kit, pad_name, corner_name, folder / "netlist.spice", folder / "header.spice", folder)
    run_folder = folder / ("reference" if step_scale == 1.0 else f"reference_step{step_scale:g}")
    needs_receiver = any(case_kind(case) == "receiver_pad" for case in cases(pad_name))
    if needs_receiver and receiver_source is None:
        raise ReferenceError(f"{job.title}: a case needs the receiver pad's netlist (--receiver-netlist)")
    rx_netlist = receiver_netlist(job, run_folder, receiver_source) if needs_receiver else None
    (run_folder / "runtime.tsv").unlink(missing_ok=True)
    results = [run_entry(case_job(job, case), case, run_folder, rx_netlist, step_scale)
               for case in cases(pad_name)]
    return {"kit": kit, "pad": pad_name, "corner": corner_name, "vddio": job.vddio, "step_scale": step_scale,
            "step_scale_of_cases": step_scale, "thresholds": thresholds(job), "sample": None,
            "cases": results}


STUDY_SHARE = 0.2


def step_study(full, half):
    """Index moves between the reference step and half of it, each over its class bound.

    Returns one record per case with the worst move as a share of the bound, and a list of
    moves past a fifth of the bound, which fail the study. A case that either step could not
    measure fails too.
    """
    halves = {case["name"]: case for case in half["cases"]}
    records, failures = [], []
    for case in full["cases"]:
        other = halves.get(case["name"])
        label = f"{full['pad']}/{full['corner']} {case['name']}"
        if other is None or case.get("measurement") is None or other.get("measurement") is None:
            failures.append(f"{label}: not measured at both steps")
            continue
        rows = correlate.compare(case["measurement"], other["measurement"], vddio=full["vddio"])
        worst = None
        for row in rows:
            if row["failure"] is not None:
                failures.append(f"{label} {row['index']} {row['arc']}: {row['failure']}")
                continue
            share = row["ratio"] if row["class"] != "shape" else (math.inf if row["ratio"] else 0.0)
            if worst is None or share > worst[0]:
                worst = (share, row["index"], row["arc"])
            if share > STUDY_SHARE:
                failures.append(f"{label} {row['index']} {row['arc']}: moves {share:.3f} of its bound")
        if worst is not None:
            records.append({"pad": full["pad"], "corner": full["corner"], "case": case["name"],
                            "worst_share": worst[0], "index": worst[1], "arc": worst[2]})
    return records, failures


def _pad_corner_parser(command, description):
    parser = argparse.ArgumentParser(prog=f"python -m curvewatch.reference {command}", description=description)
    for name in ("--kit", "--pad", "--corner", "--out"):
        parser.add_argument(name, required=True)
    parser.add_argument("--sample", help="a sample of config/kits.toml; a case outside its list is refused")
    return parser


def case_main(argv):
    """python -m curvewatch.reference case: ref_CASE.json of one case of one pad-corner."""
    parser = _pad_corner_parser("case", "the reference run of one case of one pad at one corner")
    parser.add_argument("--case", required=True)
    parser.add_argument("--receiver-netlist")
    parser.add_argument("--step-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    entry = build_case(args.kit, args.pad, args.corner, args.case, args.out, args.receiver_netlist, args.sample,
                       args.step_scale)
    shared.write_json(Path(args.out) / f"ref_{args.case}.json", entry)
    where = f" (shared, {entry['shared']})" if entry.get("shared") else ""
    print(f"{args.pad}/{args.corner} reference {args.case}{where}: {len(entry['failures'])} case failures")
    for line in entry["failures"]:
        print(f"  {line}")
    return 0


def collect_main(argv):
    """python -m curvewatch.reference collect: reference.json of one pad-corner from its cases."""
    args = _pad_corner_parser("collect", "reference.json of one pad at one corner from its case records").parse_args(argv)
    result = collect(args.kit, args.pad, args.corner, args.out, args.sample)
    shared.write_json(Path(args.out) / "reference.json", result)
    failed = sum(len(case["failures"]) for case in result["cases"])
    print(f"{args.pad}/{args.corner}: {len(result['cases'])} reference cases, {failed} case failures")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    commands = {"study": study_main, "case": case_main, "collect": collect_main}
    if argv and argv[0] in commands:
        return commands[argv[0]](argv[1:])
    parser = argparse.ArgumentParser(description="every reference run of one pad at one corner in one job, "
                                                 "for the step study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--pad", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--receiver-netlist")
    parser.add_argument("--step-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    result = build(args.kit, args.pad, args.corner, args.out, args.receiver_netlist, args.step_scale)
    name = "reference.json" if args.step_scale == 1.0 else f"reference_step{args.step_scale:g}.json"
    shared.write_json(Path(args.out) / name, result)
    failed = [f"{case['name']}: {failure}" for case in result["cases"] for failure in case["failures"]]
    print(f"{args.pad}/{args.corner}: {len(result['cases'])} reference cases, {len(failed)} case failures")
    for line in failed:
        print(f"  {line}")
    return 0


def study_main(argv):
    """python -m curvewatch.reference study FOLDER...: each pad-corner folder's reference.json
    against its reference_step0.5.json."""
    if not argv:
        raise ReferenceError("usage: python -m curvewatch.reference study PAD_CORNER_FOLDER...")
    failures = []
    print("| Pad | Corner | Case | Worst move over bound | Index | Arc |")
    print("|---|---|---|---|---|---|")
    for folder in argv:
        documents = []
        for name in ("reference.json", "reference_step0.5.json"):
            path = Path(folder) / name
            if not path.is_file():
                raise ReferenceError(f"{path}: missing")
            documents.append(json.loads(path.read_text()))
        records, missed = step_study(*documents)
        failures += missed
        for record in records:
            print(f"| {record['pad']} | {record['corner']} | {record['case']} | {record['worst_share']:.3f} "
                  f"| {record['index']} | {record['arc']} |")
    for failure in failures:
        print(f"study miss: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReferenceError, JobError, spice.SpiceError, config.ConfigError,
            indexes.IndexMeasureError, netlist.NetlistError, shared.SharedError, correlate.CorrelationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
