"""Project configuration: kits, pads and loads."""

import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import shared

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    column: str
    process: str
    vdd: float
    vddio: float
    temp: float
    res: str
    cap: str
    hbt: str


def _load(name):
    path = CONFIG / name
    if not path.is_file():
        raise ConfigError(f"{path}: missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: not readable TOML ({error})") from None


def expand(text):
    """Expand $PDK_ROOT and friends; an unset variable is an error."""
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise ConfigError(f"{text}: unset environment variable")
    return expanded


def kits():
    return _load("kits.toml")


def kit(name):
    table = kits()
    if name not in table:
        raise ConfigError(f"unknown kit {name!r} (config/kits.toml has {', '.join(table)})")
    return table[name]


def corners(kit_name):
    """Corners of a kit; a library part that a corner leaves out is typical, as the sign-off command reads it."""
    return [Corner(name=c["name"], column=c["column"], process=c["process"],
                   vdd=float(c["vdd"]), vddio=float(c["vddio"]), temp=float(c["temp"]),
                   res=c.get("res", "typ"), cap=c.get("cap", "typ"), hbt=c.get("hbt", "typ"))
            for c in kit(kit_name)["corner"]]


def raw_corner(kit_name, name):
    """A corner's table as written in config/kits.toml, with its numbers as typed."""
    for entry in kit(kit_name)["corner"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"kit {kit_name} has no corner {name!r}")


def corner(kit_name, name):
    for entry in corners(kit_name):
        if entry.name == name:
            return entry
    raise ConfigError(f"kit {kit_name} has no corner {name!r}")


CELL_PINS = "cell_pins"


def pads():
    return {name: entry for name, entry in _load("pads.toml").items() if name != CELL_PINS}


def cell_pins(cell):
    """Pins of a cell held in one state for every pad that uses it, as {pin: node}."""
    return dict(_load("pads.toml").get(CELL_PINS, {}).get(cell, {}))


def pad(name):
    table = pads()
    if name not in table:
        raise ConfigError(f"unknown pad {name!r} (config/pads.toml has {', '.join(table)})")
    entry = dict(table[name])
    entry["name"] = name
    return entry


def pads_of_kit(kit_name):
    kit(kit_name)
    return [name for name, entry in pads().items() if entry["kit"] == kit_name]


def shared_groups(kit_name):
    """Names of the shared high-impedance folders of a kit's pads, in pad order."""
    kit(kit_name)
    return list(dict.fromkeys(entry["shared"] for name, entry in pads().items()
                              if entry["kit"] == kit_name and "shared" in entry))


def shared_owner(name):
    """The pad whose pins build a shared folder: the first pad that names it."""
    for pad_name, entry in pads().items():
        if entry.get("shared") == name:
            return pad_name
    raise ConfigError(f"no pad shares {name!r} (config/pads.toml)")


def loads():
    return _load("loads.toml")


TRANSIENT_RUNS = ("vt", "tdr", "reference")
TRANSIENT_KEYS = ("max_step_ps", "trtol", "reltol")
# reference runs of cases driven from a source take a step of their own
REFERENCE_KEYS = TRANSIENT_KEYS + ("source_max_step_ps",)
DC_KEYS = ("gminfactor",)


def _positive_numbers(table, keys, label, required=True):
    if not isinstance(table, dict):
        raise ConfigError(f"{label}: not a table")
    unknown = sorted(set(table) - set(keys))
    missing = [key for key in keys if key not in table] if required else []
    if unknown or missing:
        raise ConfigError(f"{label}: unknown keys {unknown}, missing keys {missing}")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{label}: {key} = {value!r} is not a positive number")
    return {key: float(value) for key, value in table.items()}


# integration methods a kit's reference runs may name; the other runs take ngspice's default
METHODS = ("trap", "gear")


def transient(kit_name, run):
    """Maximum step, trtol and reltol of one kind of transient run of a kit, and for reference
    runs the step of the cases driven from a source and, where the kit names one, the
    integration method."""
    if run not in TRANSIENT_RUNS:
        raise ConfigError(f"no transient run type {run!r} (known: {', '.join(TRANSIENT_RUNS)})")
    table = kit(kit_name).get("transient", {}).get(run)
    if table is None:
        raise ConfigError(f"kit {kit_name} has no transient settings for {run} runs (config/kits.toml)")
    label = f"kit {kit_name}, transient.{run}"
    if not isinstance(table, dict):
        raise ConfigError(f"{label}: not a table")
    method = table.get("method") if run == "reference" else None
    if method is not None and method not in METHODS:
        raise ConfigError(f"{label}: method = {method!r} is not one of {', '.join(METHODS)}")
    numbers = {key: value for key, value in table.items() if not (key == "method" and run == "reference")}
    settings = _positive_numbers(numbers, REFERENCE_KEYS if run == "reference" else TRANSIENT_KEYS, label)
    if method is not None:
        settings["method"] = method
    return settings


def input_levels(kit_name):
    """Vinl and Vinh of a kit without an Input pad, from its input_levels table, or None where
    the kit leaves them out."""
    table = kit(kit_name).get("input_levels")
    if table is None:
        return None
    return _positive_numbers(table, ("vinl", "vinh"), f"kit {kit_name}, input_levels")


# ngspice's compatibility modes that a kit's sweeps may switch to
DC_COMPATIBILITY = ("a", "ps", "lt", "kia", "spe")


def dc_options(kit_name):
    """ngspice options of a kit's I-V sweeps beyond the deck's own, as {name: value}."""
    table = kit(kit_name).get("dc", {})
    if not isinstance(table, dict):
        raise ConfigError(f"kit {kit_name}, dc: not a table")
    options = {key: value for key, value in table.items() if key != "compatibility"}
    return _positive_numbers(options, DC_KEYS, f"kit {kit_name}, dc", required=False)


def dc_compatibility(kit_name):
    """The compatibility mode a kit's sweeps switch ngspice to after reading the deck, or None."""
    mode = kit(kit_name).get("dc", {}).get("compatibility")
    if mode is not None and mode not in DC_COMPATIBILITY:
        raise ConfigError(f"kit {kit_name}, dc: compatibility = {mode!r} is not one of {', '.join(DC_COMPATIBILITY)}")
    return mode


SAMPLE_KEYS = ("corners", "pads", "signoff")


def samples(table=None):
    """Names of the samples that any kit of config/kits.toml defines."""
    table = kits() if table is None else table
    names = set()
    for kit_name, entry in table.items():
        defined = entry.get("sample", {})
        if not isinstance(defined, dict):
            raise ConfigError(f"kit {kit_name}: sample is not a table of named samples")
        names.update(defined)
    return sorted(names)


def _names(entry, key, own, label):
    given = entry.get(key)
    if not isinstance(given, list) or not given or not all(isinstance(name, str) for name in given):
        raise ConfigError(f"{label}: {key} must be a list of names, found {given!r}")
    foreign = [name for name in given if name not in own]
    if foreign or len(set(given)) < len(given):
        raise ConfigError(f"{label}: {key} {given} must name the kit's own {key} once each "
                          f"(not its own: {foreign}; its own: {own})")
    return [name for name in own if name in given]


def sample(kit_name, name, table=None):
    """Corners, pads and sign-off configuration of a named sample of a kit, or None where the
    kit defines no such sample and runs whole under it."""
    table = kits() if table is None else table
    known = samples(table)
    if name not in known:
        raise ConfigError(f"unknown sample {name!r} (config/kits.toml defines {', '.join(known) or 'none'})")
    if kit_name not in table:
        raise ConfigError(f"unknown kit {kit_name!r} (config/kits.toml has {', '.join(table)})")
    entry = table[kit_name].get("sample", {}).get(name)
    if entry is None:
        return None

    label = f"kit {kit_name}, sample {name}"
    if not isinstance(entry, dict) or set(entry) != set(SAMPLE_KEYS):
        raise ConfigError(f"{label}: must hold exactly the keys {', '.join(SAMPLE_KEYS)}")
    if not isinstance(entry["signoff"], str):
        raise ConfigError(f"{label}: signoff must name a sign-off configuration")
    own_corners = [corner["name"] for corner in table[kit_name]["corner"]]
    own_pads = [pad_name for pad_name, pad_entry in pads().items() if pad_entry["kit"] == kit_name]
    chosen = _names(entry, "pads", own_pads, label)

    # A receiver pad is built at the same corner as the pad it receives for.
    cases = loads().get("correlation", {}).get("case", [])
    receivers = {case["receiver_pad"] for case in cases if case.get("pad") in chosen and "receiver_pad" in case}
    if receivers - set(chosen):
        raise ConfigError(f"{label}: pads must hold the receiver pads {sorted(receivers - set(chosen))} too")
    return {"name": name, "kit": kit_name, "corners": _names(entry, "corners", own_corners, label),
            "pads": chosen, "signoff": entry["signoff"], "cases": sample_cases(name, chosen)}


def case_names(pad_name):
    """Names of a pad's correlation cases in config/loads.toml, in their order."""
    return [case.get("name") for case in loads().get("correlation", {}).get("case", [])
            if case.get("pad") == pad_name]


def sample_cases(name, pad_names):
    """{pad: case names} that a sample runs of each of its pads with correlation cases.

    config/loads.toml lists them under [correlation.sample.NAME], one list a pad, and every
    sampled pad with cases must have its list: a sample never takes a pad's cases whole by
    default, so the list CI runs is always written down.
    """
    label = f"config/loads.toml, correlation.sample.{name}"
    table = loads().get("correlation", {}).get("sample", {})
    if not isinstance(table, dict):
        raise ConfigError("config/loads.toml: correlation.sample is not a table of named samples")
    lists = table.get(name, {})
    if not isinstance(lists, dict):
        raise ConfigError(f"{label}: not a table of case lists")
    unknown = sorted(set(lists) - set(pad_names))
    if unknown:
        raise ConfigError(f"{label}: {', '.join(unknown)} not among the sample's pads ({', '.join(pad_names)})")
    chosen = {}
    for pad_name in pad_names:
        own = case_names(pad_name)
        if not own:
            continue
        if pad_name not in lists:
            raise ConfigError(f"{label}: no case list of pad {pad_name} (its cases: {', '.join(own)})")
        chosen[pad_name] = _names(lists, pad_name, own, f"{label}, pad {pad_name}")
    return chosen


def shared_case(pad_name, case):
    """The shared folder in which a case's reference is run once for every pad of the folder,
    or None.

    A case driven from a source holds a 3-state pad in its high-impedance state, which is one
    circuit for every drive setting of a shared folder, as the folder's high-impedance sweep,
    TDR and AC runs are. Each pad of the folder must then give the case the same table.
    """
    entry = pads().get(pad_name, {})
    group = entry.get("shared")
    if group is None or entry.get("model_type") != "3-state" or "source_ohm" not in case:
        return None
    mine = {key: value for key, value in case.items() if key != "pad"}
    for other, other_entry in pads().items():
        if other_entry.get("shared") != group:
            continue
        theirs = [{key: value for key, value in entry_case.items() if key != "pad"}
                  for entry_case in loads().get("correlation", {}).get("case", [])
                  if entry_case.get("pad") == other and entry_case.get("name") == case.get("name")]
        if theirs != [mine]:
            raise ConfigError(f"config/loads.toml: case {case.get('name')} holds pad {other} of the shared folder "
                              f"{group} in its high-impedance state, so it must have the same table for "
                              f"{other} as for {pad_name}")
    return group


def write_settings(kit_name, path):
    """A kit's own table of config/kits.toml as JSON, rewritten only when it changes, so make
    reruns the steps of that kit alone when one of its settings changes."""
    text = json.dumps(kit(kit_name), indent=1, sort_keys=True) + "\n"
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    shared.write_atomic(path, text)
    return True


def main(argv=None):
    import sys

    args = sys.argv[1:] if argv is None else argv
    if len(args) == 2 and args[0] == "pads":
        print(" ".join(pads_of_kit(args[1])))
    elif len(args) == 1 and args[0] == "make":
        print("# Generated by python -m curvewatch.config make from config/*.toml")
        print(f"KITS := {' '.join(kits())}")
        for kit_name, entry in kits().items():
            print(f"PADS_{kit_name} := {' '.join(pads_of_kit(kit_name))}")
            print(f"SIGNOFF_{kit_name} := {entry['signoff']}")
            print(f"SHARED_{kit_name} := {' '.join(shared_groups(kit_name))}")
            for group in shared_groups(kit_name):
                print(f"SHARED_CELL_{group} := {pads()[shared_owner(group)]['cell']}")
                print(f"SHARED_OWNER_{group} := {shared_owner(group)}")
        for name, entry in pads().items():
            print(f"KIT_{name} := {entry['kit']}")
            print(f"CELL_{name} := {entry['cell']}")
            print(f"TYPE_{name} := {entry['model_type']}")
            print(f"SHARED_{name} := {entry.get('shared', '')}")
            cases = [case for case in loads().get("correlation", {}).get("case", []) if case.get("pad") == name]
            print(f"CASES_{name} := {len(cases) or ''}")
            print(f"RECEIVER_{name} := {' '.join(sorted({case['receiver_pad'] for case in cases if 'receiver_pad' in case}))}")
            print(f"CASE_NAMES_{name} := {' '.join(case_names(name))}")
            for case in cases:
                if "receiver_pad" in case:
                    print(f"CASE_RECEIVER_{name}_{case['name']} := {case['receiver_pad']}")
        print(f"SAMPLES := {' '.join(samples())}")
        for name in samples():
            for kit_name in kits():
                chosen = sample(kit_name, name)
                if chosen is not None:
                    print(f"SAMPLE_CORNERS_{kit_name}_{name} := {' '.join(chosen['corners'])}")
                    print(f"SAMPLE_PADS_{kit_name}_{name} := {' '.join(chosen['pads'])}")
                    print(f"SAMPLE_SIGNOFF_{kit_name}_{name} := {chosen['signoff']}")
                    for pad_name, names in chosen["cases"].items():
                        print(f"SAMPLE_CASES_{pad_name}_{name} := {' '.join(names)}")
    elif len(args) == 3 and args[0] == "settings":
        write_settings(args[1], args[2])
    else:
        raise ConfigError("usage: python -m curvewatch.config pads KIT | make | settings KIT PATH")


if __name__ == "__main__":
    main()
