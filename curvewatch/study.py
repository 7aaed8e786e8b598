"""Transient settings study: each candidate setting of a run type against a run at a quarter of its step."""

import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import config, correlate, extract, indexes, reference, spice, tables

WAVEFORM_LIMIT_PCT = 0.1
FIGURE_SHARE = 0.2
STUDY_TRTOL = 1.0
STUDY_RELTOL = 1e-4
TIMING_SHARE = 0.05
TIMING_FLOOR = 2e-12
LEVEL_BOUND_PCT = 2.0
ENDPOINT_BOUND_PCT = 1.0
CCOMP_BOUND_PCT = 2.0

# Candidates of each kit and run type, as (max step in ps, trtol, reltol), with the corners where
# a candidate is run when not every one. A reference candidate gives the step of the cases driven
# from a source after the common one. The first is the setting the kit had before the study. On
# sky130 its quarter-step runs take hours, so it is run at typ alone and cannot be chosen.
CANDIDATES = {
    ("ihp-sg13g2", "vt"): [(5, 7, 1e-3), (5, 1, 1e-4), (20, 1, 1e-4), (50, 1, 1e-4)],
    ("ihp-sg13g2", "tdr"): [(1, 7, 1e-3), (1, 1, 1e-4), (4, 1, 1e-4), (10, 1, 1e-4)],
    ("ihp-sg13g2", "reference"): [(23, 4.7, 1, 1e-3), (11.5, 2.35, 1, 1e-4), (11.5, 1.175, 1, 1e-4),
                                  (7.7, 1.175, 1, 1e-4)],
    ("sky130", "vt"): [(50, 7, 1e-3, ("typ",)), (200, 1, 1e-4), (500, 1, 1e-4), (1000, 1, 1e-4)],
    ("sky130", "tdr"): [(1, 7, 1e-3, ("typ",)), (2, 1, 1e-4), (4, 1, 1e-4), (10, 1, 1e-4)],
}


class StudyError(RuntimeError):
    pass


def settings_of(candidate, run="vt"):
    numbers = [entry for entry in candidate if not isinstance(entry, tuple)]
    if run == "reference":
        step, source_step, trtol, reltol = numbers
        return {"max_step_ps": float(step), "source_max_step_ps": float(source_step), "trtol": float(trtol),
                "reltol": float(reltol)}
    step, trtol, reltol = numbers
    return {"max_step_ps": float(step), "trtol": float(trtol), "reltol": float(reltol)}


def fine_settings(settings):
    """The run a candidate is judged against: a quarter of its steps, trtol 1, and reltol no
    looser than 1e-4."""
    fine = {key: value / 4 for key, value in settings.items() if key.endswith("step_ps")}
    fine.update(trtol=STUDY_TRTOL, reltol=min(settings["reltol"], STUDY_RELTOL))
    return fine


def label(settings):
    source = f"_source{settings['source_max_step_ps']:g}ps" if "source_max_step_ps" in settings else ""
    return f"step{settings['max_step_ps']:g}ps{source}_trtol{settings['trtol']:g}_reltol{settings['reltol']:g}"


# comparisons

def waveform_difference(reference_t, reference_v, t, v):
    """Worst |v - reference| and its time over the span both runs cover, each waveform taken as
    piecewise linear between its own points, at the points of both."""
    reference_t = tables.increasing_axis("study reference time", reference_t)
    t = tables.increasing_axis("study time", t)
    reference_v = tables.finite_vector("study reference waveform", reference_v)
    v = tables.finite_vector("study waveform", v)
    if reference_v.shape != reference_t.shape or v.shape != t.shape:
        raise StudyError("a study waveform and its time axis differ in length")
    start, stop = max(reference_t[0], t[0]), min(reference_t[-1], t[-1])
    if not stop > start:
        raise StudyError("the two runs share no time span")
    grid = np.union1d(reference_t, t)
    grid = grid[(grid >= start) & (grid <= stop)]
    difference = np.abs(np.interp(grid, t, v) - np.interp(grid, reference_t, reference_v))
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(grid[worst])


def timing_share(reference_value, value):
    """A time's move over a fifth-able bound: 5 % of the reference or 2 ps, the larger."""
    bound = max(TIMING_SHARE * abs(reference_value), TIMING_FLOOR)
    return abs(value - reference_value) / bound


def verdict(record):
    """(passes, reasons) of one candidate record: every waveform within 0.1 % of VDDIO of its
    fine run and every derived figure moving less than a fifth of its bound."""
    reasons = []
    if not record.get("waveforms"):
        reasons.append("no waveform compared")
    for name, entry in record.get("waveforms", {}).items():
        if not entry["worst_pct"] <= WAVEFORM_LIMIT_PCT:
            reasons.append(f"{name} is {entry['worst_pct']:.4f} % of VDDIO off at {entry['at_s'] * 1e9:.4g} ns")
    for name, entry in record.get("figures", {}).items():
        if not entry["share"] < FIGURE_SHARE:
            reasons.append(f"{name} moves {entry['share']:.3f} of its bound")
    for failure in record.get("failures", []):
        reasons.append(failure)
    return not reasons, reasons


def choose(records):
    """The candidate that was run and passes at every item, at the least CPU time in all.

    records is {item: [candidate record, ...]} for one kit and run type. A candidate run at
    some items only (the old setting, say, where its fine run is long) is reported but cannot
    be chosen.
    """
    if not records:
        raise StudyError("no study records")
    labels = list(dict.fromkeys(record["label"] for found in records.values() for record in found))
    totals = {name: 0.0 for name in labels}
    passing = set(labels)
    for found in records.values():
        present = {record["label"] for record in found}
        passing &= present
        for record in found:
            totals[record["label"]] += record["cpu_s"]
            if not verdict(record)[0]:
                passing.discard(record["label"])
    if not passing:
        raise StudyError("no candidate passes at every item")
    return min(passing, key=lambda name: (totals[name], labels.index(name))), totals


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function, *arguments):
    start = cpu_seconds()
    result = function(*arguments)
    return result, cpu_seconds() - start


def job_in(kit, pad, corner, stage, folder, run, settings):
    job = extract.make_job(kit, pad, corner, Path(stage) / "netlist.spice", Path(stage) / "header.spice", folder)
    job.settings = {run: settings}
    return job


def vt_runs(kit, pad, corner, stage, folder, settings):
    job = job_in(kit, pad, corner, stage, folder, "vt", settings)
    waves, seconds = timed(extract.vt_waveforms, job)
    named = {extract.waveform_tag(wave["edge"], wave["v_fixture"]): (np.asarray(wave["t"]), np.asarray(wave["v"]))
             for wave in waves}
    ramp = extract.ramp_of(job, waves)
    return named, {"ramp": ramp}, seconds, job.vddio


def vt_figures(job_vddio, coarse, fine):
    figures = {}
    waves, extra = coarse
    fine_waves, fine_extra = fine
    for key in ("dt_r", "dt_f"):
        figures[f"[Ramp] {key}"] = timing_share(fine_extra["ramp"][key], extra["ramp"][key])
    for key in ("dv_r", "dv_f"):
        figures[f"[Ramp] {key}"] = abs(extra["ramp"][key] - fine_extra["ramp"][key]) / (LEVEL_BOUND_PCT / 100 * job_vddio)
    for name, (t, v) in waves.items():
        figures[f"end point {name}"] = abs(v[-1] - fine_waves[name][1][-1]) / (ENDPOINT_BOUND_PCT / 100 * job_vddio)
    return figures


def tdr_runs(kit, pad, corner, stage, folder, settings):
    job = job_in(kit, pad, corner, stage, folder, "tdr", settings)
    c_comp, seconds = timed(extract.tdr_pad, job)
    data = spice.read_raw(job.folder / "tdr" / "tdr.raw", ["time", "v(near)"])
    t, v = _strictly_increasing(data["time"], data["v(near)"])
    return {"near": (t, v)}, {"c_comp": c_comp}, seconds, job.vddio


def calibration_runs(kit, folder, settings):
    folder = Path(folder)
    results, seconds = timed(extract.tdr_calibration, kit, folder, settings)
    vectors = [f"v(near_{index})" for index in range(len(results))]
    data = spice.read_raw(folder / "tdr_cal.raw", ["time"] + vectors)
    waves = {f"{entry['nominal_pf']:g} pF": _strictly_increasing(data["time"], data[vector])
             for entry, vector in zip(results, vectors)}
    return waves, {"measured_pf": {f"{entry['nominal_pf']:g} pF": entry["measured_pf"] for entry in results}}, \
        seconds, config.corners(kit)[0].vddio


def reference_runs(kit, pad, corner, stage, folder, settings, receiver_source=None):
    """The cases of one pad-corner."""
    job = job_in(kit, pad, corner, stage, folder, "reference", settings)
    receiver = None
    if any(reference.case_kind(case) == "receiver_pad" for case in reference.cases(pad)):
        receiver = reference.receiver_netlist(job, job.folder, receiver_source)
    waves, measured, failures = {}, {}, []
    seconds = 0.0
    for case in reference.cases(pad):
        try:
            (t, v), spent = timed(reference.run_case, job, case, job.folder, receiver)
        except (spice.SpiceError, reference.ReferenceError) as error:
            failures.append(f"case {case['name']} did not run: {str(error).splitlines()[0]}")
            continue
        seconds += spent
        waves[case["name"]] = (t, v)
        measured[case["name"]] = reference.measure_case(job, case, t, v)["measurement"]
    return waves, {"measurement": measured, "failures": failures}, seconds, job.vddio


def reference_figures(vddio, coarse, fine):
    figures, failures = {}, list(coarse[1]["failures"]) + list(fine[1]["failures"])
    for name, measurement in coarse[1]["measurement"].items():
        other = fine[1]["measurement"].get(name)
        if other is None:
            failures.append(f"case {name} has no fine run")
            continue
        for row in correlate.compare(other, measurement, vddio=vddio):
            key = f"{name} {row['index']} {row['arc']}"
            if row["failure"] is not None:
                failures.append(f"{key}: {row['failure']}")
            elif row["class"] == "shape":
                figures[key] = math.inf if row["ratio"] else 0.0
            else:
                figures[key] = row["ratio"]
    return figures, failures


def _strictly_increasing(t, v):
    keep = np.concatenate([[True], np.diff(t) > 0])
    return np.asarray(t)[keep], np.asarray(v)[keep]


def compare_runs(vddio, coarse_waves, fine_waves):
    compared = {}
    for name, (t, v) in coarse_waves.items():
        if name not in fine_waves:
            raise StudyError(f"waveform {name} is missing from the fine run")
        worst, at = waveform_difference(*fine_waves[name], t, v)
        compared[name] = {"worst_pct": 100 * worst / vddio, "at_s": at}
    return compared


def study_item(run, kit, folder, candidates, pad=None, corner=None, stage=None, receiver_source=None):
    """Candidate records of one run type at one pad-corner (or the kit's calibration)."""
    folder = Path(folder)
    records = []
    fine_cache = {}
    for candidate in candidates:
        settings = settings_of(candidate, run)
        fine = fine_settings(settings)
        runs = []
        for chosen in (settings, fine):
            name = label(chosen)
            if name in fine_cache and chosen is fine:
                runs.append(fine_cache[name])
                continue
            if run == "vt":
                result = vt_runs(kit, pad, corner, stage, folder / name, chosen)
            elif run == "tdr":
                result = tdr_runs(kit, pad, corner, stage, folder / name, chosen)
            elif run == "calibration":
                result = calibration_runs(kit, folder / name, chosen)
            elif run == "reference":
                result = reference_runs(kit, pad, corner, stage, folder / name, chosen, receiver_source)
            else:
                raise StudyError(f"no study of {run} runs")
            fine_cache.setdefault(name, result)
            runs.append(result)
        (coarse_waves, coarse_extra, seconds, vddio), (fine_waves, fine_extra, fine_seconds, _) = runs
        record = {"label": label(settings), "settings": settings, "fine_settings": fine, "cpu_s": seconds,
                  "fine_cpu_s": fine_seconds, "waveforms": compare_runs(vddio, coarse_waves, fine_waves),
                  "figures": {}, "failures": []}
        if run == "vt":
            shares = vt_figures(vddio, (coarse_waves, coarse_extra), (fine_waves, fine_extra))
        elif run == "tdr":
            shares = {"C_comp": abs(coarse_extra["c_comp"] / fine_extra["c_comp"] - 1) * 100 / CCOMP_BOUND_PCT}
            record["c_comp_ff"] = [1e15 * coarse_extra["c_comp"], 1e15 * fine_extra["c_comp"]]
        elif run == "calibration":
            shares = {f"C {name}": abs(value / fine_extra["measured_pf"][name] - 1) * 100 / CCOMP_BOUND_PCT
                      for name, value in coarse_extra["measured_pf"].items()}
        else:
            shares, record["failures"] = reference_figures(vddio, (coarse_waves, coarse_extra),
                                                            (fine_waves, fine_extra))
        record["figures"] = {name: {"share": share} for name, share in shares.items()}
        record["passes"], record["reasons"] = verdict(record)
        records.append(record)
    return records


# DC options

DC_SHARE = 1e-3


def dc_sweep(kit, pad, corner, stage, folder, state, options):
    """One state of a pad swept over the start grid with the given DC options (empty for none)."""
    job = job_in(kit, pad, corner, stage, folder, "dc", dict(options))
    voltages = extract.sweep_grid(kit, job.vddio)
    sweep, seconds = timed(extract.run_sweep, job, state, voltages, job.folder, "dc")
    return {"kit": kit, "pad": pad, "corner": corner, "state": state, "options": dict(options),
            "vddio": job.vddio, "cpu_s": seconds, **{key: np.asarray(value).tolist() for key, value in sweep.items()}}


def dc_agreement(plain, optioned):
    """Worst share of a thousandth of the reduction tolerance by which an option moves the pad,
    ground-rail and power-rail currents of one state, with where it is."""
    for document in (plain, optioned):
        for key in ("v", "i_pad", "i_ground", "i_power", "vddio", "state"):
            if key not in document:
                raise StudyError(f"DC sweep of {document.get('state', '?')}: {key} is missing")
    if plain["state"] != optioned["state"] or plain["vddio"] != optioned["vddio"]:
        raise StudyError("the two DC sweeps are not of one state and corner")
    if not np.array_equal(np.asarray(plain["v"]), np.asarray(optioned["v"])):
        raise StudyError(f"DC sweeps of {plain['state']}: not on one grid")
    worst = None
    for current in ("i_pad", "i_ground", "i_power"):
        agreement = extract.setting_agreement(plain["v"], plain[current], optioned[current], plain["vddio"])
        share = agreement["worst_ratio"] / DC_SHARE
        if worst is None or share > worst["share"]:
            worst = {"share": share, "current": current, "at_v": agreement["at_v"],
                     "difference_a": agreement["difference_a"], "limit_a": agreement["limit_a"] * DC_SHARE}
    return worst


# report

def worst_of(entries, key):
    if not entries:
        return None, None
    name = max(entries, key=lambda item: entries[item][key])
    return name, entries[name][key]


def summary(paths):
    """Table rows of every study file, and the choice of each kit and run type."""
    groups = {}
    rows = []
    for path in paths:
        document = json.loads(Path(path).read_text())
        # the calibration takes the kit's TDR settings, so it is judged with the pads' TDR runs
        key = (document["kit"], "tdr" if document["run"] == "calibration" else document["run"])
        # a second study file of one item (more candidates, run later) adds to its records
        groups.setdefault(key, {}).setdefault(document["item"], []).extend(document["records"])
        for record in document["records"]:
            wave, wave_pct = worst_of(record["waveforms"], "worst_pct")
            figure, share = worst_of(record["figures"], "share")
            rows.append({"kit": document["kit"], "run": document["run"], "item": document["item"],
                         "label": record["label"], "cpu_s": record["cpu_s"], "fine_cpu_s": record["fine_cpu_s"],
                         "wave": wave, "wave_pct": wave_pct, "figure": figure, "share": share,
                         "passes": record["passes"], "reasons": record["reasons"]})
    choices = {}
    for key, records in groups.items():
        try:
            choices[key] = choose(records)
        except StudyError as error:
            choices[key] = (None, str(error))
    return rows, choices


def main(argv=None):
    parser = argparse.ArgumentParser(description="transient settings study")
    parser.add_argument("run", choices=["vt", "tdr", "calibration", "reference", "summary", "dc", "dc-summary"])
    parser.add_argument("--kit")
    parser.add_argument("--pad")
    parser.add_argument("--corner")
    parser.add_argument("--stage", help="pad-corner folder holding netlist.spice and header.spice")
    parser.add_argument("--receiver-netlist")
    parser.add_argument("--candidate", action="append", default=[],
                        help="STEP_PS:TRTOL:RELTOL (reference: STEP_PS:SOURCE_STEP_PS:TRTOL:RELTOL); "
                             "default: the study's list for the kit and run type")
    parser.add_argument("--state", help="pad state of a DC sweep")
    parser.add_argument("--dc-option", action="append", default=[], help="NAME=VALUE of a DC sweep; none for plain")
    parser.add_argument("--out", required=True)
    parser.add_argument("files", nargs="*")
    args = parser.parse_intermixed_args(argv)

    if args.run == "dc":
        options = {}
        for text in args.dc_option:
            name, _, value = text.partition("=")
            try:
                options[name] = float(value)
            except ValueError:
                raise StudyError(f"DC option {text!r} is not NAME=VALUE") from None
        document = dc_sweep(args.kit, args.pad, args.corner, args.stage, args.out, args.state, options)
        extract.write_json(Path(args.out) / "dc.json", document)
        print(f"{args.pad}/{args.corner} {args.state} with {options or 'no option'}: {document['cpu_s']:.1f} s")
        return 0

    if args.run == "dc-summary":
        documents = [json.loads(Path(path).read_text()) for path in args.files]
        plain = {(d["corner"], d["state"]): d for d in documents if not d["options"]}
        optioned = {(d["corner"], d["state"]): d for d in documents if d["options"]}
        if not plain or set(plain) != set(optioned):
            raise StudyError(f"DC sweeps without options {sorted(plain)} and with {sorted(optioned)} do not pair")
        print("| Corner | State | Options | CPU plain (s) | CPU with (s) | Worst share of a thousandth "
              "of the tolerance | Current | At (V) | Difference (A) |")
        print("|---|---|---|---|---|---|---|---|---|")
        results, failed = [], False
        for key in sorted(plain):
            worst = dc_agreement(plain[key], optioned[key])
            options = " ".join(f"{name}={value:g}" for name, value in optioned[key]["options"].items())
            print(f"| {key[0]} | {key[1]} | {options} | {plain[key]['cpu_s']:.1f} | {optioned[key]['cpu_s']:.1f} "
                  f"| {worst['share']:.3g} | {worst['current']} | {worst['at_v']:g} | {worst['difference_a']:.3g} |")
            results.append(dict(worst, corner=key[0], state=key[1], options=options,
                                plain_cpu_s=plain[key]["cpu_s"], optioned_cpu_s=optioned[key]["cpu_s"]))
            failed = failed or not worst["share"] <= 1
        Path(args.out).write_text(json.dumps(results, indent=1) + "\n")
        return 1 if failed else 0

    if args.run == "summary":
        rows, choices = summary(args.files)
        print("| Kit | Run | Item | Candidate | CPU (s) | Fine run CPU (s) | Worst waveform (% VDDIO) "
              "| Worst figure (share of bound) | Passes |")
        print("|---|---|---|---|---|---|---|---|---|")
        for row in rows:
            wave = "none" if row["wave"] is None else f"{row['wave_pct']:.4f} ({row['wave']})"
            figure = "none" if row["figure"] is None else f"{row['share']:.3f} ({row['figure']})"
            print(f"| {row['kit']} | {row['run']} | {row['item']} | {row['label']} | {row['cpu_s']:.1f} "
                  f"| {row['fine_cpu_s']:.1f} | {wave} | {figure} | {'yes' if row['passes'] else 'no'} |")
        failed = False
        for (kit, run), (chosen, detail) in sorted(choices.items()):
            if chosen is None:
                failed = True
                print(f"{kit} {run}: {detail}")
            else:
                totals = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in detail.items())
                print(f"{kit} {run}: chosen {chosen} (CPU in all: {totals})")
        Path(args.out).write_text(json.dumps({"rows": rows, "choices": {
            f"{kit} {run}": chosen for (kit, run), (chosen, _) in choices.items()}}, indent=1) + "\n")
        return 1 if failed else 0

    run_key = "tdr" if args.run == "calibration" else args.run
    if args.candidate:
        candidates = []
        count = 4 if args.run == "reference" else 3
        for text in args.candidate:
            try:
                numbers = tuple(float(part) for part in text.split(":"))
            except ValueError:
                numbers = ()
            if len(numbers) != count:
                raise StudyError(f"candidate {text!r} is not {count} numbers separated by colons") from None
            candidates.append(numbers)
    else:
        listed = CANDIDATES.get((args.kit, run_key))
        if listed is None:
            raise StudyError(f"no candidates for {args.kit} {run_key} runs")
        candidates = []
        for entry in listed:
            corners = [part for part in entry if isinstance(part, tuple)]
            if not corners or args.run == "calibration" or args.corner in corners[0]:
                candidates.append(entry)
    item = "calibration" if args.run == "calibration" else f"{args.pad}/{args.corner}"
    records = study_item(args.run, args.kit, args.out, candidates, args.pad, args.corner, args.stage,
                         args.receiver_netlist)
    document = {"kit": args.kit, "run": args.run, "item": item, "records": records}
    extract.write_json(Path(args.out) / "study.json", document)
    for record in records:
        print(f"{args.kit} {args.run} {item} {record['label']}: {'passes' if record['passes'] else 'fails'}, "
              f"{record['cpu_s']:.1f} s" + ("" if record["passes"] else f" ({'; '.join(record['reasons'][:3])})"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, extract.ExtractionError, spice.SpiceError, tables.TableError, config.ConfigError,
            reference.ReferenceError, indexes.IndexMeasureError, correlate.CorrelationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
