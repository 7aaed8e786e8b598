"""The pad-corner job and its deck states, which extraction and the reference runs share."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import config, netlist

STATES = ("low", "high", "off")
DRIVER_TYPES = ("Output", "3-state")
# Stop times are kept a quarter step off a whole number of steps. A 0.5 ps TDR run whose
# stop time was a whole number of steps aborted there with "Timestep too small" (6.25e-25 s).
STOP_OFFSET = 0.25


class JobError(RuntimeError):
    pass


@dataclass
class Job:
    kit: str
    pad: dict
    corner: config.Corner
    netlist: Path
    header: Path
    folder: Path
    step_scale: float = 1.0
    # one ngspice run per analysis, for the batching comparison
    one_per_run: bool = False
    # transient settings by run type, in place of the kit's, for the settings study
    settings: dict = field(default_factory=dict)

    @property
    def vddio(self):
        return self.corner.vddio

    @property
    def title(self):
        return f"{self.pad['name']} ({self.pad['cell']}) at {self.corner.name}"


def run_settings(job, run):
    """Maximum steps (scaled by the job's step scale), trtol and reltol of one kind of transient run."""
    settings = dict(job.settings.get(run) or config.transient(job.kit, run))
    for key in settings:
        if key.endswith("step_ps"):
            settings[key] *= job.step_scale
    return settings


def option_words(settings):
    """The .option words of a run's trtol, reltol and, where its settings name one, integration method."""
    words = f"trtol={settings['trtol']:g} reltol={settings['reltol']:g}"
    return f"{words} method={settings['method']}" if "method" in settings else words


def dc_option_words(job):
    """The kit's DC options, or the job's own ("dc" in its settings, empty for none)."""
    options = job.settings["dc"] if "dc" in job.settings else config.dc_options(job.kit)
    return " ".join(f"{name}={value:g}" for name, value in options.items())


def dc_compatibility(job):
    """ngspice compatibility mode of the job's sweeps: its own ("dc_compatibility" in its
    settings, None for the kit's start-up mode) or the kit's."""
    if "dc_compatibility" in job.settings:
        return job.settings["dc_compatibility"]
    return config.dc_compatibility(job.kit)


def is_driver(pad):
    return pad["model_type"] in DRIVER_TYPES


def pad_states(pad):
    """Sweep states of a pad: an input pad has only its high-impedance state."""
    return STATES if is_driver(pad) else ("off",)


def make_job(kit, pad_name, corner_name, netlist_path, header_path, folder):
    pad = config.pad(pad_name)
    if pad["kit"] != kit:
        raise JobError(f"pad {pad_name} belongs to kit {pad['kit']}, not {kit}")
    job = Job(kit, pad, config.corner(kit, corner_name), Path(netlist_path).resolve(),
              Path(header_path).resolve(), Path(folder))
    for path in (job.netlist, job.header):
        if not path.is_file():
            raise JobError(f"{path}: missing")
    return job


def read_netlist_text(path):
    """Netlist text with .include lines resolved.

    The sign-off command hands a wrapper of comments and .include lines. It is reduced to
    the included text, so the bench and a plain make run stage the same netlist.
    """
    text = Path(path).read_text()
    pattern = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.M | re.I)

    def included_text(match):
        included = Path(match.group(1).strip('"\''))
        if not included.is_absolute():
            included = Path(path).parent / included
        if not included.is_file():
            raise JobError(f"{path}: included netlist {included} is missing")
        return included.read_text()

    lines = [line for line in text.splitlines() if line.strip()]
    if lines and all(line.startswith("*") or pattern.match(line) for line in lines):
        text = "".join(included_text(match) for match in pattern.finditer(text))
    else:
        text = pattern.sub(included_text, text)
    if not any(line.strip() and not line.startswith("*") for line in text.splitlines()):
        raise JobError(f"{path}: the netlist holds nothing but comments")
    return text


def off_netlist(job, folder):
    """Netlist for the high-impedance state: the gate-off fixture for output-only pads."""
    if job.pad["high_impedance"] != "gate_off":
        return job.netlist
    fixture = netlist.gate_off(read_netlist_text(job.netlist), job.pad["name"])
    path = Path(folder) / "gateoff.spice"
    netlist.write_if_changed(path, fixture)
    return path.resolve()


# deck pieces

def kit_rails(job):
    """Ground and I/O power rails of the clamp split, and the core rails that take no pad current."""
    kit = config.kit(job.kit)
    return kit["ground_rails"], kit["power_rails"], kit["core_ground_rails"], kit["core_power_rails"]


def all_rails(job):
    ground, power, core_ground, core_power = kit_rails(job)
    return list(ground) + list(power) + list(core_ground) + list(core_power)


def supply_lines(job):
    ground, power, core_ground, core_power = kit_rails(job)
    lines = [f"V{rail} {rail} 0 0" for rail in list(ground) + list(core_ground)]
    lines += [f"V{rail} {rail} 0 {job.vddio:g}" for rail in power]
    lines += [f"V{rail} {rail} 0 {job.corner.vdd:g}" for rail in core_power]
    return lines


def core_load_lines(pad):
    return [f"C{node} {node} 0 {pad['core_load_ff']:g}f" for node in pad.get("core_outputs", [])]


def control_levels(job, state):
    """Data and enable levels of a state, as {source name: (node, volts)}."""
    levels = {}
    if "data" in job.pad:
        levels[f"V{job.pad['data']}"] = (job.pad["data"], job.corner.vdd if state == "high" else 0.0)
    if "enable" in job.pad:
        active_high = job.pad.get("enable_active", "high") == "high"
        enabled = state != "off"
        levels[f"V{job.pad['enable']}"] = (job.pad["enable"], job.corner.vdd if enabled == active_high else 0.0)
    return levels


def state_lines(job, state):
    """Supplies, core-output loads and the data and enable sources of one pad state."""
    controls = [f"{name} {node} 0 {volts:g}" for name, (node, volts) in control_levels(job, state).items()]
    return supply_lines(job) + core_load_lines(job.pad) + controls


def alter_lines(job, state, previous):
    """ngspice alter commands that take a deck from one state to another."""
    before = control_levels(job, previous)
    return [f"alter {name} {volts:g}" for name, (node, volts) in control_levels(job, state).items()
            if before[name][1] != volts]


def cell_ports(netlist_path, cell):
    """Port names of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist_path).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, flags=re.M | re.I)
    if not match:
        raise JobError(f"{netlist_path}: no subcircuit {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def pad_ports(job, netlist_path):
    """Nodes on the cell's ports, in port order: the pad's ports list, or its pins by name."""
    if "ports" in job.pad:
        return list(job.pad["ports"])
    shared = config.cell_pins(job.pad["cell"])
    own = job.pad.get("pins", {})
    twice = sorted(set(shared) & set(own))
    if twice:
        raise JobError(f"pad {job.pad['name']}: pins {', '.join(twice)} are set by the pad and by its cell")
    pins = {**shared, **own}
    ports = cell_ports(netlist_path, job.pad["cell"])
    missing = [port for port in ports if port not in pins]
    unknown = sorted(set(pins) - set(ports))
    if missing or unknown:
        raise JobError(f"pad {job.pad['name']}: pins with no node: {', '.join(missing) or 'none'}; "
                              f"pins not on {job.pad['cell']}: {', '.join(unknown) or 'none'}")
    return [pins[port] for port in ports]


def common_values(job, netlist_path):
    return {
        "title": job.title,
        "header": str(job.header),
        "netlist": str(netlist_path),
        "gmin": f"{config.kit(job.kit)['gmin']:g}",
        "ports": " ".join(pad_ports(job, netlist_path)),
        "cell": job.pad["cell"],
    }
