"""Prepared pad netlists: the kit's subcircuits with the kit fixes applied."""

import argparse
import difflib
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import config, shared

FIXED_SUFFIX = "_tt0"
ANTENNA_CELLS = ("dantenna", "dpantenna")
FIX_MARK = "* fix:"

ESD_MODEL = "sky130_fd_pr__esd_nfet_g5v0d10v5"
CORE_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
FET_MODELS = "continuous/models_fet.spice"
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")
# Sizes in the sky130 netlist are in um, because models_global.spice sets scale=1.0u.
SKY130_UNIT = Decimal("1e-6")
FIX_LINE = re.compile(r"^\* fix: (\S+) -> (\S+) \(instance (\S+) of (\S+),")


class NetlistError(ValueError):
    pass


def read_subckts(text):
    """Subcircuit blocks of a SPICE file by name, in file order."""
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, flags=re.S | re.M | re.I):
        blocks[match.group(1)] = match.group(0)
    return blocks


def statements(block):
    """Lines of a block with continuation lines joined, as (text, indices of its lines).

    Comment and blank lines between a line and its continuations are passed over, as in ngspice.
    """
    result = []
    last = None
    for index, line in enumerate(block.splitlines()):
        stripped = line.strip()
        if stripped.startswith("+") and last is not None:
            text, indices = result[last]
            result[last] = (f"{text} {stripped[1:].strip()}", indices + [index])
            continue
        result.append((line, [index]))
        if stripped and not stripped.startswith("*"):
            last = len(result) - 1
    return result


def instance_cell(line):
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[-1]


def dependencies(blocks, top):
    """Subcircuits that top needs, top first; cells not in blocks are devices."""
    if top not in blocks:
        raise NetlistError(f"cell {top} is not in the kit netlist")
    order = []

    def visit(name):
        if name in order or name not in blocks:
            return
        order.append(name)
        for line, _ in statements(blocks[name])[1:]:
            if line[:1].upper() == "X":
                visit(instance_cell(line))

    visit(top)
    return order


def _diode_copies(diode_text):
    """Renamed copies of dantenna and dpantenna whose diode models have tt = 0."""
    cells = read_subckts(diode_text)
    lines = []
    model_names = []
    for cell in ANTENNA_CELLS:
        if cell not in cells:
            raise NetlistError(f"{cell} is not in the kit diode library")
        for line in cells[cell].splitlines():
            if line[:1].upper() == "D":
                model_names.append(line.split()[3])
    for name in model_names:
        match = re.search(rf"^\.model\s+{name}\s+D\s*\((.*)\)\s*$", diode_text, flags=re.M | re.I)
        if not match:
            raise NetlistError(f"diode model {name} is not in the kit diode library")
        parameters = re.sub(r"\btt\s*=\s*\S+", "", match.group(1)).split()
        lines.append(f".model {name}{FIXED_SUFFIX} D ({' '.join(parameters)} tt=0)")
    for cell in ANTENNA_CELLS:
        block = cells[cell].replace(cell, cell + FIXED_SUFFIX)
        for name in model_names:
            block = re.sub(rf"(\s){name}(\s)", rf"\g<1>{name}{FIXED_SUFFIX}\g<2>", block)
        lines.append(block)
    return "\n".join(lines)


def _fix_line(line):
    tokens = line.split()
    if line[:1].upper() == "X" and instance_cell(line) in ANTENNA_CELLS:
        cell = instance_cell(line)
        index = len(tokens) - 1 - tokens[::-1].index(cell)
        tokens[index] = cell + FIXED_SUFFIX
    tokens = ["0" if token == "sub!" else token for token in tokens]
    return " ".join(tokens)


# sky130

def parameters(line):
    """Parameters of one statement as {name: value text}, names in lower case."""
    return {name.lower(): value for name, value in re.findall(r"(?<![\w.])(\w+)\s*=\s*([^\s=]+)", line)}


def _number(text, where):
    try:
        return Decimal(text)
    except InvalidOperation:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def model_bins(model_text, model, source):
    """Size range of every bin of a model subcircuit, as (lmin, lmax, wmin, wmax) in metres."""
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b", model_text, flags=re.S | re.M | re.I)
    if not match:
        raise NetlistError(f"{source}: model {model} missing")
    bins = []
    for line, _ in statements(match.group(0)):
        if not re.match(r"\.model\s", line, flags=re.I):
            continue
        name = line.split()[1]
        values = parameters(line)
        missing = [key for key in BIN_LIMITS if key not in values]
        if missing:
            raise NetlistError(f"{source}: bin {name} has no {', '.join(missing)}")
        bins.append(tuple(_number(values[key], f"{source}: bin {name} {key}") for key in BIN_LIMITS))
    if not bins:
        raise NetlistError(f"{source}: model {model} has no bins")
    return bins


def _cell_line(lines, indices, cell):
    """Index of the line, among those of one statement, that holds the instance's cell."""
    for index in reversed(indices):
        if re.search(rf"(?<!\S){re.escape(cell)}(?!\S)", lines[index]):
            return index
    raise NetlistError(f"{cell} is not on a line of its statement")


def _replace_cell(line, old, new):
    return re.sub(rf"(?<!\S){re.escape(old)}(?!\S)", new, line, count=1)


def narrow_instances(blocks, model, smallest_width):
    """Instances of model narrower than its smallest bin, as (subcircuit, line index, instance, w, l),
    with w and l in um as the kit writes them."""
    found = []
    for name, block in blocks.items():
        lines = block.splitlines()
        for line, indices in statements(block)[1:]:
            if line[:1].upper() != "X" or instance_cell(line) != model:
                continue
            instance = line.split()[0]
            values = parameters(line)
            where = f"{name} {instance}"
            sizes = []
            for key in ("w", "l"):
                if key not in values:
                    raise NetlistError(f"{where}: no {key}")
                sizes.append(_number(values[key], f"{where} {key}"))
            # Bins are chosen by the width of one finger, which this rule does not work out.
            if _number(values.get("nf", "1"), f"{where} nf") != 1:
                raise NetlistError(f"{where}: nf = {values['nf']}, only nf = 1 is handled")
            if sizes[0] * SKY130_UNIT < smallest_width:
                found.append((name, _cell_line(lines, indices, model), instance, *sizes))
    return found


def _prepare_sky130(pad, kit):
    kit_path = Path(config.expand(kit["netlist"]))
    model_path = Path(config.expand(kit["models"])) / FET_MODELS
    for path in (kit_path, model_path):
        if not path.is_file():
            raise NetlistError(f"{path}: missing")
    kit_text = kit_path.read_text()
    blocks = read_subckts(kit_text)
    needed = dependencies(blocks, pad["cell"])
    used = {name: block for name, block in blocks.items() if name in needed}

    model_text = model_path.read_text()
    smallest = min(limits[2] for limits in model_bins(model_text, ESD_MODEL, model_path.name))
    smallest_um = f"{(smallest / SKY130_UNIT).normalize():f}"
    narrow = narrow_instances(used, ESD_MODEL, smallest)
    if not narrow:
        raise NetlistError(f"{pad['cell']}: no {ESD_MODEL} instance is narrower than the model's smallest bin "
                           f"(wmin = {smallest_um} um), so the fix to {CORE_MODEL} finds nothing to change")

    # The replacement model must take the size, or ngspice stops on the same message.
    core_bins = model_bins(model_text, CORE_MODEL, model_path.name)
    for name, _, instance, width, length in narrow:
        width_m, length_m = width * SKY130_UNIT, length * SKY130_UNIT
        if not any(l_min <= length_m <= l_max and w_min <= width_m <= w_max
                   for l_min, l_max, w_min, w_max in core_bins):
            raise NetlistError(f"{name} {instance}: no bin of {CORE_MODEL} takes w = {width} um, l = {length} um")

    body = []
    for name, block in used.items():
        lines = block.splitlines()
        for subckt, index, _, _, _ in narrow:
            if subckt == name:
                lines[index] = _replace_cell(lines[index], ESD_MODEL, CORE_MODEL)
        body += lines

    header = [
        f"* {pad['cell']}: prepared by curvewatch from the kit netlist {kit_path.name}",
        "* Kit fixes, one line each below:",
    ]
    for name, _, instance, width, _ in narrow:
        header.append(f"{FIX_MARK} {ESD_MODEL} -> {CORE_MODEL} (instance {instance} of {name}, w = {width} um "
                      f"is below the ESD model's smallest bin of wmin = {smallest_um} um, same size kept)")
    header += [f"* {len(narrow)} kit lines changed by these fixes.", ""]
    text = "\n".join(header + body) + "\n"
    check_prepared(kit_text, text, pad["name"])
    return text


def check_prepared(kit_text, prepared_text, pad_name):
    """The prepared netlist must hold the subcircuits that the pad cell needs, in kit order, and
    differ from the kit's text of them in exactly the lines that its fix lines list."""
    pad = config.pad(pad_name)
    cell = pad["cell"]
    kit_blocks = read_subckts(kit_text)
    needed = dependencies(kit_blocks, cell)
    order = [name for name in kit_blocks if name in needed]
    found = list(read_subckts(prepared_text))
    if found != order:
        missing = [name for name in order if name not in found]
        extra = [name for name in found if name not in order]
        raise NetlistError(f"{cell} prepared netlist: subcircuits not in kit order, missing {missing}, extra {extra}")

    lines = prepared_text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() and not line.startswith("*")),
                 len(lines))
    header, body = lines[:start], lines[start:]
    expected_removed, expected_added = [], []
    for line in header:
        if not line.startswith(FIX_MARK):
            continue
        match = FIX_LINE.match(line)
        if not match:
            raise NetlistError(f"{cell} prepared netlist: fix line {line!r} does not name its instance")
        old, new, instance, subckt = match.groups()
        if subckt not in kit_blocks:
            raise NetlistError(f"{cell} prepared netlist: fix of {instance} names {subckt}, not a kit subcircuit")
        block_lines = kit_blocks[subckt].splitlines()
        matches = [(text, indices) for text, indices in statements(kit_blocks[subckt])
                   if text.split()[:1] == [instance]]
        if len(matches) != 1 or instance_cell(matches[0][0]) != old:
            raise NetlistError(f"{cell} prepared netlist: {subckt} has no single instance {instance} of {old}")
        index = _cell_line(block_lines, matches[0][1], old)
        expected_removed.append(block_lines[index])
        expected_added.append(_replace_cell(block_lines[index], old, new))
    counts = re.findall(r"^\* (\d+) kit lines changed", "\n".join(header), flags=re.M)
    if counts != [str(len(expected_removed))]:
        raise NetlistError(f"{cell} prepared netlist: the header states {counts} changed lines for "
                           f"{len(expected_removed)} fix lines")

    kit_lines = [line for name in order for line in kit_blocks[name].splitlines()]
    removed, added = [], []
    for line in list(difflib.unified_diff(kit_lines, body, lineterm="", n=0))[2:]:
        if line.startswith("-"):
            removed.append(line[1:])
        elif line.startswith("+"):
            added.append(line[1:])
    for seen, expected, kind in ((added, expected_added, "line"), (removed, expected_removed, "kit line")):
        extra = [line for line in seen if line not in expected]
        if extra:
            raise NetlistError(f"{cell} prepared netlist: {kind} {extra[0]!r} differs, and no fix lists it")
        absent = [line for line in expected if line not in seen]
        if absent or len(seen) != len(expected):
            raise NetlistError(f"{cell} prepared netlist: listed fix {absent[:1] or expected} is not applied "
                               "exactly once")


def prepare(pad_name):
    """Text of the prepared netlist of one pad."""
    pad = config.pad(pad_name)
    kit = config.kit(pad["kit"])
    if pad["kit"] == "sky130":
        return _prepare_sky130(pad, kit)
    if pad["kit"] != "ihp-sg13g2":
        raise NetlistError(f"netlist preparation for kit {pad['kit']} is not built")
    kit_path = Path(config.expand(kit["netlist"]))
    diode_path = Path(config.expand(kit["diode_models"]))
    for path in (kit_path, diode_path):
        if not path.is_file():
            raise NetlistError(f"{path}: missing")
    blocks = read_subckts(kit_path.read_text())
    order = [name for name in blocks if name in dependencies(blocks, pad["cell"])]

    body = []
    changed = []
    for name in order:
        for line in blocks[name].splitlines():
            fixed = _fix_line(line) if line.strip() else line
            if fixed != " ".join(line.split()):
                changed.append((line, fixed))
                body.append(fixed)
            else:
                body.append(line)

    header = [
        f"* {pad['cell']}: prepared by curvewatch from the kit netlist {kit_path.name}",
        "* Kit fixes (design review R1 and the sub! trap), one line each below:",
        f"{FIX_MARK} dantenna -> dantenna{FIXED_SUFFIX}, dpantenna -> dpantenna{FIXED_SUFFIX}"
        " (renamed copies at the end, diode models with tt = 0)",
        f"{FIX_MARK} sub! -> 0 (substrate net made global and tied to ground)",
        f"* {len(changed)} kit lines changed by these fixes.",
        "",
    ]
    copies = ["", f"* Renamed copies of the kit's antenna diodes with tt = 0, from {diode_path.name}",
              _diode_copies(diode_path.read_text())]
    return "\n".join(header + body + copies) + "\n"


def gate_off(text, pad_name):
    """The gate-off fixture: the gate drive removed and the final-stage gates tied off."""
    pad = config.pad(pad_name)
    instance = pad.get("gate_drive")
    ties = pad.get("gate_ties")
    if not instance or not ties:
        raise NetlistError(f"pad {pad_name} has no gate-off fixture in config/pads.toml")
    blocks = read_subckts(text)
    if pad["cell"] not in blocks:
        raise NetlistError(f"cell {pad['cell']} is not in the netlist")
    block = blocks[pad["cell"]]
    lines = block.splitlines()
    kept = [line for line in lines if line.split()[:1] != [instance]]
    if len(kept) != len(lines) - 1:
        raise NetlistError(f"{pad['cell']}: expected one instance {instance}, found {len(lines) - len(kept)}")
    tie_lines = [f"Vgateoff_{net} {net} {rail} 0" for net, rail in ties.items()]
    fixture = "\n".join(kept[:-1] + tie_lines + kept[-1:])
    result = text.replace(block, fixture)
    check_gate_off(text, result, pad_name)
    return result


def check_gate_off(text, fixture, pad_name):
    """The fixture must differ from the cell in exactly the listed lines: the gate-drive
    instance removed and one 0 V tie per gate net added, inside the pad cell."""
    pad = config.pad(pad_name)
    instance, ties = pad["gate_drive"], pad["gate_ties"]
    removed, added = [], []
    for line in difflib.ndiff(text.splitlines(), fixture.splitlines()):
        if line.startswith("- "):
            removed.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    expected = {f"Vgateoff_{net} {net} {rail} 0" for net, rail in ties.items()}
    if [line.split()[:1] for line in removed] != [[instance]]:
        raise NetlistError(f"{pad['cell']} gate-off fixture: removed lines {removed}, expected the one "
                           f"instance {instance}")
    if sorted(added) != sorted(expected):
        raise NetlistError(f"{pad['cell']} gate-off fixture: added lines {added}, expected {sorted(expected)}")
    cell = read_subckts(fixture).get(pad["cell"], "")
    if not all(line in cell.splitlines() for line in added):
        raise NetlistError(f"{pad['cell']} gate-off fixture: the ties are not inside the cell")


def write_if_changed(path, text):
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    # two benches may stage the same file at once
    shared.write_atomic(path, text)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="write prepared pad netlists")
    parser.add_argument("--out", default="build/netlists")
    parser.add_argument("pads", nargs="*")
    args = parser.parse_args(argv)
    names = args.pads or list(config.pads())
    for name in names:
        pad = config.pad(name)
        text = prepare(name)
        write_if_changed(Path(args.out) / f"{pad['cell']}.spice", text)
        if pad.get("high_impedance") == "gate_off":
            write_if_changed(Path(args.out) / f"{pad['cell']}_gateoff.spice", gate_off(text, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
