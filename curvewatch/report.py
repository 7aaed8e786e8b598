"""The correlation report of a kit in the sections of the product-board method, with the
waveform overlays of every pad, case and corner."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import config, correlate, correlation, ibis, indexes, playback, reference, shared, spice
from .job import JobError, is_driver

COLUMN_OF = correlation.COLUMN_OF
CORNERS = ("typ", "slow", "fast")
COLUMNS = ("typ", "min", "max")
PLAYED_STYLE = {"typ": ("tab:blue", "-"), "min": ("tab:green", "-"), "max": ("tab:red", "-")}
THRESHOLD_STYLE = {"Vmeas": ("tab:purple", "--"), "Vinh": ("tab:orange", ":"), "Vinl": ("tab:orange", ":"),
                   "20%": ("tab:gray", ":"), "80%": ("tab:gray", ":")}
# half the window of the second page: a few times the arc's own value, within half a bit
WINDOW_SPAN = 4.0
WINDOW_FLOOR = 200e-12


class ReportError(RuntimeError):
    pass


# inputs

def reference_waveform(case, entry):
    """The transistor-level probe waveform of one case at one corner, from the raw file that its
    record in reference.json names."""
    node = f"v({reference.probe(case)})"
    if not entry.get("raw"):
        raise ReportError(f"case {case['name']}: its reference record names no raw file")
    try:
        data = spice.read_raw(Path(entry["raw"]), ["time", node])
    except spice.SpiceError as error:
        raise ReportError(f"case {case['name']}: {error}") from None
    return data["time"], data[node]


def played_file(build, kit_name, pad, sample=None):
    """The kit file that a pad's overlays play, and its columns: the delivered file where it
    holds the pad, else the trial file of every pad-corner. Under a sample of the kit, no kit
    file is written, and the trial file of the sampled corner is played, whose columns all hold
    that corner's model, so its typ column alone is drawn."""
    kit = config.kit(kit_name)
    folder = Path(build) / "ibis"
    chosen = None if sample is None else config.sample(kit_name, sample)
    if chosen is not None:
        if len(chosen["corners"]) != 1:
            raise ReportError(f"sample {sample} of kit {kit_name}: the report draws a sample of one corner, "
                              f"not {', '.join(chosen['corners'])}")
        paths = [(folder / f"{kit['signoff']}_{chosen['corners'][0]}_trial.ibs", ("typ",))]
    else:
        paths = [(folder / f"{kit['signoff']}.ibs", COLUMNS), (folder / f"{kit['signoff']}_trial.ibs", COLUMNS)]
    for path, columns in paths:
        if path.is_file() and pad in ibis.read_ibis(path)["models"]:
            return path, columns
    raise ReportError(f"pad {pad}: none of {', '.join(str(path) for path, _ in paths)} holds the pad, so its "
                      f"columns cannot be played")


def played_columns(path, kit_name, pad_name, build, case_names, columns=None, corner_of=None):
    """{column: {case: (t, v)}}, the columns of the file played on the named cases of the pad,
    each at its own corner (corner_of, default COLUMN_OF reversed), with the receiver pad's
    candidate of that corner."""
    pad = config.pad(pad_name)
    reader = playback.read_driver if is_driver(pad) else playback.read_input
    receiver = correlation.receiver_pad_name(pad_name)
    corner_of = corner_of or {COLUMN_OF[corner]: corner for corner in CORNERS}
    played = {}
    for column in columns or COLUMNS:
        corner = corner_of[column]
        model = reader(path, pad_name, column)
        receiver_model = None
        if receiver is not None:
            folder = Path(build) / kit_name / pad_name / corner
            receiver_model = correlation.receiver_candidate(kit_name, receiver, corner, build, folder / "header.spice")
        played[column] = {case["name"]: correlation.play_case(pad, model, case, receiver_model)
                          for case in reference.cases(pad_name) if case["name"] in case_names}
    return played


# marks

def arc_time(entry, bit_time):
    """Where an arc is measured: the mean of its crossings, else the bits its name gives."""
    times = [crossing["time"] for crossing in entry.get("crossings", []) if crossing.get("time") is not None]
    if times:
        return float(np.mean(times))
    bits = [int(found) for found in re.findall(r"\d+", entry["arc"])]
    if not bits:
        raise ReportError(f"arc {entry['arc']!r} of {entry['index']} names no bit and has no crossing")
    if len(bits) > 1:
        # a level over bits N to M, at the middle of those bits
        return (bits[0] + bits[-1] + 1) / 2 * bit_time
    return bits[0] * bit_time


def marks(reference_measurement, rows, bit_time, shift):
    """One mark per row of a corner's comparison: its arc, time on the plot and axis.

    The reference is drawn shifted by shift onto the typ playback, so an aligned arc is marked
    at its reference time plus shift. A Vmeas delay is measured from the stimulus edge, so it
    is marked on the unaligned axis, where its error shows.
    """
    entries = {(entry["index"], entry["arc"]): entry for entry in reference_measurement["entries"]}
    found = []
    for row in rows:
        key = (row["index"], row["arc"])
        if key not in entries:
            raise ReportError(f"row {row['index']} {row['arc']} has no reference entry")
        unaligned = row["index"] == "vmeas_delay"
        time = arc_time(entries[key], bit_time)
        found.append({"index": row["index"], "arc": row["arc"], "pass": bool(row["pass"]),
                      "figure": row.get("figure"), "axis": "unaligned" if unaligned else "aligned",
                      "time": time if unaligned else time + shift, "value": row.get("reference")})
    return found


def worst(found):
    """The mark of the row furthest past, or nearest to, its bound."""
    scored = [mark for mark in found
              if isinstance(mark["figure"], (int, float)) and not isinstance(mark["figure"], bool)]
    if not scored:
        raise ReportError("no row has a figure to pick the worst arc by")
    return max(scored, key=lambda mark: mark["figure"])


def window(mark, bit_time):
    value = mark["value"] if isinstance(mark["value"], (int, float)) and not isinstance(mark["value"], bool) else 0.0
    half = min(max(WINDOW_SPAN * abs(value) if abs(value) < bit_time else 0.0, WINDOW_FLOOR), bit_time / 2)
    return mark["time"] - half, mark["time"] + half


# drawing

def draw(png_path, title, reference_wave, shift, played, thresholds, found, span=None, highlight=None,
         columns=COLUMNS):
    """One overlay page; returns what it drew: the curves by label and the marks, which are
    every arc past its bound and the highlighted one."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t_reference, v_reference = (np.asarray(values, dtype=float) for values in reference_wave)
    if t_reference.size < 2:
        raise ReportError(f"{title}: the reference waveform is empty")
    for column in columns:
        if column not in played or len(played[column][0]) < 2:
            raise ReportError(f"{title}: no playback of the {column} column")

    figure, axis = plt.subplots(figsize=(11, 5))
    curves = {}
    for column in columns:
        color, style = PLAYED_STYLE[column]
        t, v = (np.asarray(values, dtype=float) for values in played[column])
        axis.plot(t * 1e9, v, color=color, linestyle=style, linewidth=1, label=f"playback, {column} column")
        curves[f"playback {column}"] = (t, v)
    axis.plot((t_reference + shift) * 1e9, v_reference, color="black", linewidth=1.4,
              label=f"reference, shifted by {shift * 1e12:+.1f} ps onto typ at Vt")
    axis.plot(t_reference * 1e9, v_reference, color="black", linewidth=0.8, linestyle="--", alpha=0.5,
              label="reference, unaligned (Vmeas delays)")
    curves["reference aligned"] = (t_reference + shift, v_reference)
    curves["reference unaligned"] = (t_reference, v_reference)
    for name, level in thresholds.items():
        color, style = THRESHOLD_STYLE.get(name, ("tab:gray", ":"))
        axis.axhline(level, color=color, linestyle=style, linewidth=0.8)
        axis.annotate(name, (1.0, level), xycoords=("axes fraction", "data"), fontsize=7, color=color,
                      xytext=(2, 0), textcoords="offset points", va="center")
    drawn = []
    for mark in found:
        if mark["pass"] and mark is not highlight:
            continue
        wave = curves["reference unaligned" if mark["axis"] == "unaligned" else "reference aligned"]
        level = float(np.interp(mark["time"], *wave))
        axis.plot([mark["time"] * 1e9], [level], marker="x", color="tab:red" if not mark["pass"] else "tab:blue",
                  markersize=9, markeredgewidth=2)
        axis.annotate(f"{mark['index']} {mark['arc']}", (mark["time"] * 1e9, level), fontsize=7,
                      xytext=(4, 6), textcoords="offset points")
        drawn.append(mark)
    if span is not None:
        axis.set_xlim(span[0] * 1e9, span[1] * 1e9)
    axis.set_xlabel("time from the stimulus (ns)")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, loc="best")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    correlate.save_png(figure, png_path, dpi=90)
    return {"curves": sorted(curves), "marks": drawn, "span": span}


def overlay(out_folder, pad_name, case, corner, reference_measurement, reference_wave, played, thresholds, rows,
            columns=COLUMNS):
    """The two pages of one pad, case and corner: the whole pattern, and a window around the
    worst arc. Returns the worst arc's mark."""
    bit_time = case["bit_time_ns"] * 1e-9
    name = case["name"]
    if reference_measurement is None:
        raise ReportError(f"{pad_name} {name} at {corner}: the reference has no measurement")
    typ = played.get("typ")
    if typ is None:
        raise ReportError(f"{pad_name} {name} at {corner}: no playback of the typ column")
    settings = reference.settings()
    common = dict(pattern=settings["pattern"], bit_time=bit_time, vddio=thresholds["vddio"],
                  **{key: thresholds[key] for key in ("vmeas", "vinl", "vinh")})
    try:
        shift = indexes.alignment_shift(reference_measurement, indexes.measure(*typ, **common))
    except indexes.IndexMeasureError as error:
        raise ReportError(f"{pad_name} {name} at {corner}: no alignment at Vt: {error}") from None
    found = marks(reference_measurement, rows, bit_time, shift)
    levels = {"Vmeas": thresholds["vmeas"], "Vinh": thresholds["vinh"], "Vinl": thresholds["vinl"]}
    for entry in reference_measurement["entries"]:
        for crossing in entry.get("crossings", []):
            if crossing["threshold"] in ("20%", "80%"):
                levels[crossing["threshold"]] = crossing["level"]
    drawn = " and ".join([", ".join(columns[:-1]), columns[-1]] if len(columns) > 1 else columns)
    title = f"{pad_name}, case {name}: reference at {corner} and the {drawn} column{'s' if len(columns) > 1 else ''}"
    stem = Path(out_folder) / f"{pad_name}_{name}_{corner}"
    worst_mark = worst(found)
    draw(f"{stem}.png", title, reference_wave, shift, played, levels, found, columns=columns)
    draw(f"{stem}_worst.png", f"{title}, around {worst_mark['index']} {worst_mark['arc']}", reference_wave, shift,
         played, levels, found, span=window(worst_mark, bit_time), highlight=worst_mark, columns=columns)
    return dict(worst_mark, shift=shift)


# report.md

def _buffer_lines(kit_name, pads, played_paths):
    kit = config.kit(kit_name)
    lines = ["## 1 Buffer", "", "| Model | Cell | Model_type | Kit | Kit file played |", "|---|---|---|---|---|"]
    for pad in sorted(pads):
        entry = config.pad(pad)
        lines.append(f"| {pad} | {entry['cell']} | {entry['model_type']} | {kit_name} | {played_paths[pad][0]} |")
    lines += ["", "| Corner | Column | Process | VDD (V) | VDDIO (V) | T (°C) |", "|---|---|---|---|---|---|"]
    for corner in config.corners(kit_name):
        lines.append(f"| {corner.name} | {corner.column} | {corner.process} | {corner.vdd:g} | {corner.vddio:g} "
                     f"| {corner.temp:g} |")
    return lines + [""]


def _topology_lines(pads):
    package = config.loads()["package"]
    settings = reference.settings()
    lines = ["## 2 Topology", "",
             f"Every case has the assumed package (R_pkg {package['r_pkg']:g} ohm, L_pkg {package['l_pkg'] * 1e9:g} nH "
             f"and C_pkg {package['c_pkg'] * 1e12:g} pF) and a lossless line of Z0 = {settings['z0']:g} ohm, and the "
             f"pattern {settings['pattern']}.", "",
             "| Pad | Case | Line td (ns) | Far end | Bit time (ns) | Probe |", "|---|---|---|---|---|---|"]
    for pad in sorted(pads):
        for case in reference.cases(pad):
            kind = reference.case_kind(case)
            far = {"receiver_pf": lambda: f"{case['receiver_pf']:g} pF",
                   "termination_ohm": lambda: f"{case['termination_ohm']:g} ohm to {reference.termination_text(case)}",
                   "source_ohm": lambda: f"source behind {case['source_ohm']:g} ohm",
                   "receiver_pad": lambda: f"the {case['receiver_pad']} pad"}.get(kind, lambda: kind)()
            lines.append(f"| {pad} | {case['name']} | {case['line_delay_ns']:g} | {far} | {case['bit_time_ns']:g} "
                         f"| {reference.probe(case)} |")
    return lines + [""]


def _file_lines(kit_name, build, pads, played_paths):
    lines = ["## 3 Files", "", "| Pad | Netlist | Reference decks | Kit file and columns |", "|---|---|---|---|"]
    for pad in sorted(pads):
        cell = config.pad(pad)["cell"]
        decks = f"{Path(build) / kit_name / pad}/CORNER/reference/CASE/ref_CASE.sp"
        group = config.pad(pad).get("shared")
        if group is not None:
            decks += f", and those of its shared cases in {Path(build) / kit_name / group}/CORNER/reference/"
        path, columns = played_paths[pad]
        lines.append(f"| {pad} | {Path(build) / 'netlists' / cell}.spice | {decks} | {path}, "
                     f"{', '.join(columns)} |")
    return lines + [""]


def write(kit_name, correlation_files, build, out_folder, sample=None):
    """report.md, the method tables, the histograms and every overlay of a kit."""
    out_folder = Path(out_folder)
    documents = []
    for path in correlation_files:
        if not Path(path).is_file():
            raise ReportError(f"{path}: correlation file missing")
        documents.append(json.loads(Path(path).read_text()))
    pads = sorted({document["pad"] for document in documents})
    comparison = correlate.comparison(correlation_files, out_folder)

    played_paths, overlay_rows = {}, []
    for pad in pads:
        path, columns = played_paths[pad] = played_file(build, kit_name, pad, sample)
        names = {entry["name"] for document in documents if document["pad"] == pad for entry in document["cases"]}
        chosen = None if sample is None else config.sample(kit_name, sample)
        corner_of = None if chosen is None else {"typ": chosen["corners"][0]}
        played = played_columns(path, kit_name, pad, build, names, columns, corner_of)
        for document in (d for d in documents if d["pad"] == pad):
            corner = document["corner"]
            folder = Path(build) / kit_name / pad / corner
            references = correlation.read_references(folder)
            thresholds = dict(references["thresholds"], vddio=references["vddio"])
            by_name = {case["name"]: case for case in references["cases"]}
            for entry in document["cases"]:
                case = next(case for case in reference.cases(pad) if case["name"] == entry["name"])
                if entry["name"] not in by_name:
                    raise ReportError(f"{folder}/reference.json: no case {entry['name']}")
                waves = {column: played[column][entry["name"]] for column in played}
                mark = overlay(out_folder / "overlays", pad, case, corner, by_name[entry["name"]].get("measurement"),
                               reference_waveform(case, by_name[entry["name"]]), waves, thresholds, entry["rows"],
                               columns)
                overlay_rows.append((pad, entry["name"], corner, document.get("figures", {}), mark))
    record = [{"pad": pad, "case": name, "corner": corner, "index": mark["index"], "arc": mark["arc"],
               "figure": mark["figure"], "pass": mark["pass"], "axis": mark["axis"], "time": mark["time"],
               "page": str(out_folder / "overlays" / f"{pad}_{name}_{corner}.png"),
               "window_page": str(out_folder / "overlays" / f"{pad}_{name}_{corner}_worst.png")}
              for pad, name, corner, _, mark in overlay_rows]
    shared.write_json(out_folder / "overlays.json", record)

    lines = ["# Correlation report", "",
             f"Kit {kit_name}. The transistor-level ngspice waveform of each pad stands where the product-board "
             f"method puts the scope trace, and the typ, min and max columns of the kit file are played where it "
             f"puts the fast, typical and slow simulations.", ""]
    lines += _buffer_lines(kit_name, pads, played_paths)
    lines += _topology_lines(pads)
    lines += _file_lines(kit_name, build, pads, played_paths)
    lines += ["## 4 Waveforms", "",
              "Each page shows one corner's reference, shifted once onto the typ column's playback at Vt, over the "
              "typ, min and max columns on the stimulus time axis. The dashed reference is the unaligned one, on "
              "which a Vmeas delay is marked. A cross marks every arc past its bound, and the second page of each "
              "pad, case and corner is a window around its worst arc.", "",
              "| Pad | Case | Corner | Worst arc | Its figure | Whole pattern | Worst arc |",
              "|---|---|---|---|---|---|---|"]
    for pad, case_name, corner, _, mark in overlay_rows:
        stem = f"overlays/{pad}_{case_name}_{corner}"
        figure = f"{mark['figure']:.3g}" if isinstance(mark["figure"], (int, float)) else str(mark["figure"])
        lines.append(f"| {pad} | {case_name} | {corner} | {mark['index']} {mark['arc']} | {figure} "
                     f"| [page]({stem}.png) | [page]({stem}_worst.png) |")
    lines += ["", "## 5 Parameter comparison", ""] + comparison
    lines += ["", "## Verdict", "", "| Pad | Corner | Verdict |", "|---|---|---|"]
    for document in sorted(documents, key=lambda d: (d["pad"], CORNERS.index(d["corner"]))):
        figures = document.get("figures", {})
        failed = [name for name, bound in correlation.BOUNDS.items() if name not in figures or figures[name] > bound]
        verdict = "within every class bound" if not failed else "misses " + ", ".join(failed)
        lines.append(f"| {document['pad']} | {document['corner']} | {verdict} |")
    shared.write_atomic(out_folder / "report.md", "\n".join(lines) + "\n")
    return out_folder / "report.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m curvewatch.report", description="a kit's correlation report")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--sample", help="a sample of config/kits.toml, whose trial file is played")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    try:
        path = write(args.kit, args.files, args.build, args.out, args.sample)
    except (ReportError, correlate.CorrelationError, correlation.CorrelationRunError, playback.PlaybackError,
            reference.ReferenceError, indexes.IndexMeasureError, ibis.IbisError, shared.SharedError,
            config.ConfigError, JobError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} and its overlays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
