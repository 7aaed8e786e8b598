"""Playback of the correlation cases against their transistor-level references."""

import argparse
import hashlib
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import config, correlate, ibis, indexes, playback, reference, shared
from .job import JobError, is_driver, read_netlist_text

COLUMN_OF = {"typ": "typ", "slow": "min", "fast": "max"}


class CorrelationRunError(RuntimeError):
    pass


# circuits

def circuit(case):
    """Package, line, stimulus, step and stop of a case, as the solver takes them."""
    values = reference.settings()
    loads = config.loads()
    package = playback.Package(**{key: loads["package"][f"{key}_pkg"] for key in ("r", "l", "c")})
    line = playback.Line(z0=values["z0"], td=case["line_delay_ns"] * 1e-9)
    stimulus = playback.Stimulus(values["pattern"], case["bit_time_ns"] * 1e-9)
    step = loads["playback"]["step_ps"] * 1e-12
    return package, line, stimulus, step, len(stimulus.pattern) * stimulus.bit_time


def play_case(pad, model, case, receiver_model=None):
    """Probe waveform (t, v) of one case played back from an IBIS model."""
    package, line, stimulus, step, stop = circuit(case)
    kind = reference.case_kind(case)
    if kind == "source_ohm":
        source = playback.Source(case["source_ohm"], reference.settings()["input_ramp_ps"] * 1e-12)
        if isinstance(model, playback.InputModel):
            result = playback.simulate_input(model, package, line, source, stimulus, step, stop)
        else:
            result = playback.simulate_held(model, package, line, source, stimulus, step, stop,
                                            reference.pad_state(pad, case))
        return result.t, result.v_die
    if kind == "receiver_pf":
        receiver = playback.Capacitor(case["receiver_pf"] * 1e-12)
    elif kind == "termination_ohm":
        receiver = playback.Resistor(case["termination_ohm"], reference.termination_v(case, model.vddio))
    else:
        if receiver_model is None:
            raise CorrelationRunError(f"case {case['name']}: no receiver model to play back")
        receiver = receiver_model
    result = playback.simulate(model, package, line, receiver, stimulus, step, stop)
    return result.t, result.v_receiver


def correlate_case(pad, model, case, reference_case, thresholds, vddio, receiver_model=None):
    """One case: playback, its indexes aligned on the reference, and the rows against the reference."""
    entry = {"name": case["name"], "reference": reference_case.get("measurement"), "playback": None,
             "rows": [], "case_failures": list(reference_case.get("failures", []))}
    if entry["reference"] is None:
        return entry
    try:
        t, v = play_case(pad, model, case, receiver_model)
    except (playback.PlaybackError, CorrelationRunError) as error:
        entry["case_failures"].append(f"playback failed: {error}")
        return entry
    common = dict(pattern=reference.settings()["pattern"], bit_time=case["bit_time_ns"] * 1e-9, vddio=vddio,
                  **thresholds)
    unaligned = indexes.measure(t, v, **common)
    try:
        shift = indexes.alignment_shift(entry["reference"], unaligned)
    except indexes.IndexMeasureError as error:
        entry["case_failures"].append(f"no alignment at Vt: {error}")
        shift = 0.0
    entry["shift"] = shift
    entry["playback"] = indexes.measure(t, v, **common, shift=shift)
    entry["rows"] = correlate.compare(entry["reference"], entry["playback"], vddio=vddio)
    return entry


def correlate_pad(pad_name, corner, model, references, receiver_model=None):
    """Every case of one pad-corner; model is the Driver or InputModel of the column played."""
    pad = config.pad(pad_name)
    vddio = references["vddio"]
    if abs(model.vddio - vddio) > 1e-9:
        raise CorrelationRunError(f"{pad_name}/{corner}: the model's VDDIO {model.vddio:g} V is not the "
                                  f"reference's {vddio:g} V")
    by_name = {entry["name"]: entry for entry in references["cases"]}
    cases = []
    # the cases of the run that made the references: every case, or its sample's list
    for case in reference.sample_cases(pad_name, references.get("sample"), corner):
        if case["name"] not in by_name:
            raise CorrelationRunError(f"{pad_name}/{corner}: no reference for case {case['name']}")
        cases.append(correlate_case(pad, model, case, by_name[case["name"]], references["thresholds"], vddio,
                                    receiver_model))
    return {"kit": pad["kit"], "pad": pad_name, "corner": corner, "column": COLUMN_OF[corner], "vddio": vddio,
            "cases": cases, "figures": correlate.figures(cases)}


# inputs

def read_references(folder):
    path = Path(folder) / "reference.json"
    if not path.is_file():
        raise CorrelationRunError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise CorrelationRunError(f"{path}: not readable JSON ({error})") from None
    for key in ("vddio", "thresholds", "cases"):
        if key not in data:
            raise CorrelationRunError(f"{path}: {key} is missing")
    return data


def receiver_pad_name(pad_name):
    names = {case["receiver_pad"] for case in reference.cases(pad_name) if "receiver_pad" in case}
    if len(names) > 1:
        raise CorrelationRunError(f"pad {pad_name}: cases name several receiver pads")
    return names.pop() if names else None


def receiver_candidate(kit, receiver, corner, build, header):
    """The receiver pad's candidate at a corner, built by its own locked step, refused when stale."""
    folder = Path(build) / kit / receiver / corner
    source = Path(build) / "netlists" / f"{config.pad(receiver)['cell']}.spice"
    if not source.is_file():
        raise CorrelationRunError(f"{source}: the receiver pad's netlist is missing")
    key = shared.receiver_key(read_netlist_text(source), Path(header).read_text(), kit)
    with shared.locked(folder):
        record = shared.read(folder / "candidate.key", key)
        candidate = folder / "candidate.ibs"
        if not candidate.is_file():
            raise CorrelationRunError(f"{candidate}: missing, though {folder / 'candidate.key'} is current")
        if hashlib.sha256(candidate.read_text().encode()).hexdigest() != record.get("sha256"):
            raise CorrelationRunError(f"{candidate}: differs from the candidate its key file records")
        return playback.read_input(candidate, receiver, "typ")


def candidate_correlation(kit, pad_name, corner, folder, build):
    folder = Path(folder)
    references = read_references(folder)
    pad = config.pad(pad_name)
    if is_driver(pad):
        model = playback.read_driver(folder / "candidate.ibs", pad_name, "typ")
    else:
        model = playback.read_input(folder / "candidate.ibs", pad_name, "typ")
    receiver = receiver_pad_name(pad_name)
    receiver_model = None
    if receiver is not None:
        receiver_model = receiver_candidate(kit, receiver, corner, build, folder / "header.spice")
    result = correlate_pad(pad_name, corner, model, references, receiver_model)
    result["receiver"] = None if receiver is None else f"{receiver} candidate at {corner}"
    return result


# the written kit file

def _file_job(arguments):
    path, kit, pad_name, corner, build = arguments
    column = COLUMN_OF[corner]
    folder = Path(build) / kit / pad_name / corner
    references = read_references(folder)
    pad = config.pad(pad_name)
    reader = playback.read_driver if is_driver(pad) else playback.read_input
    model = reader(path, pad_name, column)
    receiver = receiver_pad_name(pad_name)
    receiver_model = None
    if receiver is not None:
        # Every playback takes the receiver pad's candidate at the same corner, whatever
        # column of its own the file delivers, so a trial and a delivered file see one receiver.
        receiver_model = receiver_candidate(kit, receiver, corner, build, folder / "header.spice")
    result = correlate_pad(pad_name, corner, model, references, receiver_model)
    result["receiver"] = None if receiver is None else f"{receiver} candidate at {corner}"
    return result


def play_file(path, kit, pad_corners, build, workers=None):
    """Each listed column of a written kit file played on every case of its corner; {(pad, corner): result}."""
    jobs = [(str(path), kit, pad, corner, str(build)) for pad, corner in pad_corners]
    workers = workers or min(len(jobs), os.cpu_count() or 1) or 1
    if workers == 1:
        results = list(map(_file_job, jobs))
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(_file_job, jobs))
    return {(job[2], job[3]): result for job, result in zip(jobs, results)}


def file_player(kit, build, report_folder):
    """play(path, pad_corners) for the merge: each written column of a pad with cases, played
    back on its corner's cases; the results go to REPORT_FOLDER/NAME.json beside the report."""
    with_cases = set(correlated_pads(kit))

    def play(path, pad_corners):
        chosen = [(pad, corner) for pad, corner in pad_corners if pad in with_cases]
        try:
            results = play_file(path, kit, chosen, build)
        except (CorrelationRunError, correlate.CorrelationError, playback.PlaybackError, reference.ReferenceError,
                indexes.IndexMeasureError, shared.SharedError, JobError) as error:
            raise ibis.IbisError(f"{path}: playback of the written file failed: {error}") from None
        record = [dict(result, file=str(path)) for result in results.values()]
        shared.write_json(Path(report_folder) / f"{Path(path).stem}.json", {"file": str(path), "columns": record})
        for (pad, corner), result in sorted(results.items()):
            figures = result["figures"]
            receiver = f" (receiver: the {result['receiver']})" if result.get("receiver") else ""
            print(f"  {Path(path).name} {pad} {result['column']} on the {corner} cases{receiver}: " +
                  ", ".join(f"{name} {figures[name]:.3g}" for name in FIGURES))
        return {key: {name: result["figures"][name] for name in FIGURES} for key, result in results.items()}

    return play


BOUNDS = {"corr_timing_ratio": correlate.BOUNDS["timing"], "corr_level_pct": correlate.BOUNDS["level"],
          "corr_shoot_pct": correlate.BOUNDS["shoot"], "corr_shape_mismatch": correlate.BOUNDS["shape"],
          "corr_failed_arcs": 0}


def bound_rows(kit):
    """The class bounds as rows (figure, min, max, corners) for every pad of a kit with cases."""
    return [(f"{pad}.{name}", None, float(bound), None) for pad in correlated_pads(kit)
            for name, bound in BOUNDS.items()]


def correlated_pads(kit):
    """Pads of a kit that have correlation cases."""
    return [pad for pad in config.pads_of_kit(kit)
            if any(case.get("pad") == pad for case in reference.settings()["case"])]


FIGURES = ("corr_timing_ratio", "corr_level_pct", "corr_shoot_pct", "corr_shape_mismatch", "corr_failed_arcs")


def check_figure(path, name):
    """Exit status 1 when one figure of a correlation.json passes its class bound."""
    if not Path(path).is_file():
        raise CorrelationRunError(f"{path}: missing")
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        value = float(figures[name])
    except (ValueError, KeyError, TypeError) as error:
        raise CorrelationRunError(f"{path}: no readable figure {name} ({error})") from None
    where = figures.get("where", {}).get(name)
    place = f" ({where['case']} {where['index']} {where['arc']})" if where else ""
    verdict = "within" if value <= BOUNDS[name] else "past"
    print(f"{name} = {value:.6g}{place}, {verdict} its bound {BOUNDS[name]:g}")
    return 0 if value <= BOUNDS[name] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="correlation of one candidate with its references")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--pad", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--check", choices=FIGURES,
                        help="judge one figure of the folder's correlation.json by its class bound")
    args = parser.parse_args(argv)
    if args.check:
        return check_figure(Path(args.out) / "correlation.json", args.check)
    result = candidate_correlation(args.kit, args.pad, args.corner, args.out, args.build)
    shared.write_json(Path(args.out) / "correlation.json", result)
    figures = result["figures"]
    print(f"{args.pad}/{args.corner} correlation: " + ", ".join(f"{name} {figures[name]:.3g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CorrelationRunError, correlate.CorrelationError, playback.PlaybackError, reference.ReferenceError,
            indexes.IndexMeasureError, shared.SharedError, JobError, ibis.IbisError,
            config.ConfigError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
