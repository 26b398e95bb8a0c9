"""Terminal voltages of the bootstrap devices in a whole-circuit run, against the supply and the junctions."""

import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SAMPLER = ROOT / "spice" / "sampler.spice"
TOP_LEVEL = ROOT / "spice" / "crest_hold.spice"
STIMULUS = ROOT / "bench" / "stimulus.spice"

# bootstrap devices, and the switch NMOS that they drive
WATCHED = re.compile(r"^(xboot_|xinput_nmos_|dboot_)", re.IGNORECASE)
GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: dict


def statements(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"continuation line '{stripped}' with nothing before it")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """Ports and element lines of one .subckt."""
    body = None
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            body = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body[1].append(line)
    raise MeasureError(f"no .subckt {name} in the netlist")


def instances(lines, cell):
    """Instance names and nets of every X line of cell."""
    found = {}
    for line in lines:
        words = [word.lower() for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] == cell:
            found[words[0]] = words[1:-1]
    return found


def device(line):
    words = [word.lower() for word in line.split() if "=" not in word]
    name, model = words[0], words[-1]
    if name.startswith("d") or "diode" in model:
        # diode, as an element or as one of the kit's diode subcircuits: anode, cathode, model
        if len(words) != 4:
            raise MeasureError(f"cannot read diode '{line}'")
        return Device(name, model, {"anode": words[1], "cathode": words[2]})
    if "fet" in model:
        if len(words) != 6:
            raise MeasureError(f"cannot read transistor '{line}'")
        return Device(name, model, dict(zip(("d", "g", "s", "b"), words[1:5])))
    if "cap" in model:
        if len(words) != 4:
            raise MeasureError(f"cannot read capacitor '{line}'")
        return Device(name, model, {"top": words[1], "bottom": words[2]})
    raise MeasureError(f"'{line}' is neither a transistor, a capacitor nor a diode")


def watched(sampler_text):
    ports, lines = subcircuit(sampler_text, "sampler")
    devices = [device(line) for line in lines if WATCHED.match(line)]
    if not any(item.name.startswith("xboot_") for item in devices):
        raise MeasureError("the sampler holds no bootstrap device (no instance named Xboot_...)")
    return ports, devices


class Nodes:
    """Names of a sampler instance's nets in a run of crest_hold as xdut."""

    def __init__(self, path, sampler_ports, top_text, stimulus_text):
        top_ports, top_lines = subcircuit(top_text, "crest_hold")
        samplers = instances(top_lines, "sampler")
        if path not in samplers:
            raise MeasureError(f"crest_hold has no sampler instance {path}")
        duts = instances(statements(stimulus_text), "crest_hold")
        if "xdut" not in duts:
            raise MeasureError("the bench has no crest_hold instance xdut")
        bench = dict(zip(top_ports, duts["xdut"]))
        self.path = path
        self.outer = {}
        for port, net in zip(sampler_ports, samplers[path]):
            self.outer[port] = bench[net] if net in bench else f"xdut.{net}"

    def __call__(self, net):
        return self.outer.get(net, f"xdut.{self.path}.{net}")


def voltage(record, name):
    if name in GROUND:
        return np.zeros_like(record.t)
    if name not in record.plot:
        raise MeasureError(f"the run saved no v({name}), which a bootstrap device touches")
    return record[name]


def junctions(item, vdd, vss):
    """(p side, n side) of every junction of a device, p-well to deep n-well included."""
    terminals = item.terminals
    if item.name.startswith("d"):
        return [(terminals["anode"], terminals["cathode"])]
    if "nfet" in item.model:
        found = [(terminals["b"], terminals["d"]), (terminals["b"], terminals["s"])]
        if terminals["b"] != vss:
            # an isolated p-well, in a deep n-well on vdd
            found.append((terminals["b"], vdd))
        return found
    if "pfet" in item.model:
        found = [(terminals["d"], terminals["b"]), (terminals["s"], terminals["b"])]
        if terminals["b"] != vdd:
            # an n-well of its own, on the p substrate
            found.append((vss, terminals["b"]))
        return found
    return []


def figures(record, sampler_text=None, top_text=None, stimulus_text=None, paths=("xsa", "xsb")):
    """boot_overstress_mv and boot_forward_mv, worst over the whole record and every sampler."""
    sampler_text = sampler_text if sampler_text is not None else SAMPLER.read_text()
    top_text = top_text if top_text is not None else TOP_LEVEL.read_text()
    stimulus_text = stimulus_text if stimulus_text is not None else STIMULUS.read_text()
    ports, devices = watched(sampler_text)
    for port in ("vdd", "vss"):
        if port not in ports:
            raise MeasureError(f"the sampler has no port {port}")
    supply = float(record["vdd"][-1])

    overstress = -np.inf
    forward = -np.inf
    for path in paths:
        nodes = Nodes(path, ports, top_text, stimulus_text)
        for item in devices:
            levels = {net: voltage(record, nodes(net)) for net in item.terminals.values()}
            for first, second in combinations(set(item.terminals.values()), 2):
                across = float(np.max(np.abs(levels[first] - levels[second])))
                overstress = max(overstress, across - supply)
            for anode, cathode in junctions(item, "vdd", "vss"):
                bias = voltage(record, nodes(anode)) - voltage(record, nodes(cathode))
                forward = max(forward, float(np.max(bias)))
    return {"boot_overstress_mv": 1000 * overstress, "boot_forward_mv": 1000 * forward}
