"""Merged extraction of the drawn cells."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

LAYOUT = Path("build/layout")
FOLDER = Path("build/extract")
PROBES = FOLDER / "probes.inc"
CELLS = {"rf_fet": "spice/rf_fet.spice", "det_pair": "spice/det_pair.spice",
         "bb_pair": "spice/bb_pair.spice"}
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# Areas and perimeters agree when they differ by less than this, since Magic rounds them.
AREA_TOLERANCE = 1e-3

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
flatten {cell}_flat
load {cell}_flat
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {fingers}
ext2spice merge conservative
ext2spice -o {merged}
quit -noprompt
"""


class ExtractError(Exception):
    pass


class Device:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.model = model
        self.parameters = parameters

    def value(self, key, default=None):
        value = self.parameters.get(key, default)
        if value is None:
            raise ExtractError(f"{self.name} has no {key}")
        return value

    @property
    def shorted(self):
        """A dummy with drain, gate and source on one net, which LVS drops."""
        return self.drain == self.gate == self.source

    def key(self, rename=lambda net: net):
        """Fingers in parallel share a key whichever way round their channel is drawn."""
        ends = tuple(sorted((rename(self.drain), rename(self.source))))
        return (self.model, round(self.value("w"), 4), round(self.value("l"), 4),
                rename(self.gate), rename(self.body), ends)


class Netlist:
    def __init__(self, name, ports, devices, others):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.others = others


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"unreadable number {text!r}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ExtractError(f"unreadable number {text!r}")
    return value


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        # Magic marks a capacitor to the untapped substrate with a trailing comment.
        line = re.sub(r"\s[$;*].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    """The one subcircuit of a flat netlist: ports, MOSFETs and the other elements."""
    name, ports, devices, others, closed = None, None, [], [], False
    for line in join_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ExtractError("more than one subcircuit")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            if name is None:
                raise ExtractError(".ends before .subckt")
            closed = True
        elif name is None or closed:
            raise ExtractError(f"line outside the subcircuit: {line}")
        elif head.startswith("x") and len(words) >= 6 and "fet" in words[5]:
            parameters = {}
            for word in words[6:]:
                if "=" not in word:
                    raise ExtractError(f"unreadable parameter {word!r} on {words[0]}")
                key, value = word.split("=", 1)
                parameters[key.lower()] = number(value)
            devices.append(Device(words[0], words[1:5], words[5], parameters))
        elif head[0] in "cr":
            if len(words) < 4:
                raise ExtractError(f"short element line: {line}")
            number(words[3])
            others.append(line)
        else:
            raise ExtractError(f"unexpected line: {line}")
    if name is None or not closed:
        raise ExtractError("no complete subcircuit")
    if not devices:
        raise ExtractError(f"{name} holds no MOSFET")
    return Netlist(name, ports, devices, others)


def finger_groups(netlist):
    """Sum the fingers of each parallel group: count, width, and area and perimeter on each end."""
    groups = {}
    for device in netlist.devices:
        if device.shorted:
            continue
        fingers = round(device.parameters.get("m", 1))
        group = groups.setdefault(device.key(), {"count": 0, "mult": 0, "area": defaultdict(float),
                                                 "perimeter": defaultdict(float)})
        group["count"] += fingers
        group["mult"] += round(device.parameters.get("mult", 1))
        group["area"][device.drain] += device.value("ad") * fingers
        group["area"][device.source] += device.value("as") * fingers
        group["perimeter"][device.drain] += device.value("pd") * fingers
        group["perimeter"][device.source] += device.value("ps") * fingers
    return groups


def merge(fingers, merged):
    """Magic's merged devices with mult = m and each end's summed area shared over the fingers."""
    groups = finger_groups(fingers)
    lines = []
    for device in merged.devices:
        if device.shorted:
            continue
        group = groups.get(device.key())
        if group is None:
            raise ExtractError(f"{device.name} of the merged netlist has no fingers")
        count = group["count"]
        written = round(device.parameters.get("m", 1))
        if written != count:
            raise ExtractError(f"{device.name} is written with m = {written} for {count} fingers")
        ends = {"ad": group["area"][device.drain], "as": group["area"][device.source],
                "pd": group["perimeter"][device.drain], "ps": group["perimeter"][device.source]}
        if device.drain == device.source:
            raise ExtractError(f"{device.name} has its channel ends on one net")
        shares = " ".join(f"{key}={value / count:.6g}" for key, value in ends.items())
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} w={device.value('w'):.6g} l={device.value('l'):.6g} "
                     f"m={count} mult={count} {shares}")
    return lines


def compare(fingers, merged):
    """Every difference between the per-finger and the merged netlist, group by group."""
    expected, found = finger_groups(fingers), finger_groups(merged)
    differences = []
    for key in sorted(set(expected) | set(found), key=str):
        if key not in found:
            differences.append(f"{key}: missing from the merged netlist")
            continue
        if key not in expected:
            differences.append(f"{key}: not in the per-finger netlist")
            continue
        want, have = expected[key], found[key]
        if want["count"] != have["count"]:
            differences.append(f"{key}: {have['count']} fingers against {want['count']}")
        if have["mult"] != want["count"]:
            differences.append(f"{key}: mult sums to {have['mult']} against {want['count']} fingers")
        for kind in ("area", "perimeter"):
            for net in sorted(set(want[kind]) | set(have[kind])):
                if abs(want[kind][net] - have[kind][net]) > AREA_TOLERANCE * max(1.0, abs(want[kind][net])):
                    differences.append(f"{key}: {kind} on {net} {have[kind][net]:.4g} against "
                                       f"{want[kind][net]:.4g}")
    return differences


def device_map(schematic, extracted):
    """Schematic device name to extracted device name, matched on model, size and port nets."""
    ports = set(extracted.ports)

    def rename(net):
        return net if net in ports else "*"

    candidates = defaultdict(list)
    for device in extracted.devices:
        if not device.shorted:
            candidates[device.key(rename)].append(device.name)
    mapping = {}
    for device in schematic.devices:
        if device.shorted:
            continue
        names = candidates.get(device.key(rename), [])
        if len(names) != 1:
            raise ExtractError(f"{device.name} matches {len(names)} extracted devices")
        mapping[device.name.lower()] = names[0].lower()
    return mapping


def run_magic(cell, folder):
    gds = LAYOUT / f"{cell}.gds"
    if not gds.exists():
        raise ExtractError(f"no layout {gds}; run make layout")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell}.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell, fingers=f"{cell}.magic_fingers.spice",
                                          merged=f"{cell}.magic_merged.spice"))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    log = folder / f"{cell}.magic.log"
    with log.open("w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    names = (f"{cell}.magic_fingers.spice", f"{cell}.magic_merged.spice")
    for name in names:
        if result.returncode != 0 or not (folder / name).exists():
            raise ExtractError(f"Magic wrote no {name} (exit {result.returncode}), see {log}")
    return tuple((folder / name).read_text() for name in names)


def with_ports(netlist, cell, ports, label):
    """The flattened cell's netlist under the cell's name and the schematic's port order."""
    nets = {net for device in netlist.devices for net in (device.drain, device.gate, device.source,
                                                            device.body)}
    nets |= {word for line in netlist.others for word in line.split()[1:3]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractError(f"{cell} ({label}) has no net for port {', '.join(missing)}")
    netlist.name, netlist.ports = cell, list(ports)
    return netlist


def clean_names(lines):
    """Magic's names of unlabelled nets hold characters that ngspice may misread.

    A cell with no substrate tap of its own (bb_pair, all in n-well) couples to Magic's VSUBS,
    which is the macro's ground. Left as a net of its own it holds only capacitors, so ngspice's
    operating point fails on a singular matrix, and it is tied to node 0 instead.
    """
    lines = [re.sub(r"(?<=\s)VSUBS(?=\s)", "0", line) for line in lines]
    return [re.sub(r"[^\w.=+\- ]", "_", line) for line in lines]


def write(netlist_lines, cell, ports, others, path, note):
    body = clean_names(netlist_lines + others)
    text = [f"* {cell}, {note}", f".subckt {cell} {' '.join(ports)}"] + body + [f".ends {cell}"]
    path.write_text("\n".join(text) + "\n")


def extract(cell, folder=FOLDER):
    print(f"extract: {cell}", flush=True)
    schematic = parse(Path(CELLS[cell]).read_text())
    fingers_text, magic_text = run_magic(cell, folder)
    fingers = with_ports(parse(fingers_text), cell, schematic.ports, "per finger")
    magic = with_ports(parse(magic_text), cell, schematic.ports, "merged")
    fingers_path, merged_path = folder / f"{cell}.fingers.spice", folder / f"{cell}.spice"
    write([line for line in join_lines(fingers_text) if line[0] in "xX"], cell, schematic.ports,
          fingers.others, fingers_path, "extracted by Magic (capacitance only), one device a finger")
    write(merge(fingers, magic), cell, schematic.ports, magic.others, merged_path,
          "extracted by Magic (capacitance only), parallel fingers merged by jorwen.extract")
    merged = check_files(fingers_path, merged_path)
    mapping = device_map(schematic, merged)
    (folder / f"{cell}.map").write_text("".join(f"{name} {target}\n" for name, target in mapping.items()))
    print(f"extract: {cell} {len(fingers.devices)} fingers, {len(merged.devices)} merged devices",
          flush=True)
    return mapping


def check_files(fingers_path, merged_path):
    """The merged netlist, once it agrees with the per-finger one group by group."""
    for path in (fingers_path, merged_path):
        if not Path(path).exists():
            raise ExtractError(f"no netlist {path}")
    merged = parse(Path(merged_path).read_text())
    differences = compare(parse(Path(fingers_path).read_text()), merged)
    if differences:
        raise ExtractError(f"{merged.name}: merged netlist differs from the per-finger one: "
                           + "; ".join(differences))
    return merged


def probe_lines(mappings):
    """ngspice variables naming each schematic device's extracted device, for the benches."""
    lines = ["* Extracted device names of the drawn cells, written by jorwen.extract", ".control"]
    for cell, mapping in mappings.items():
        lines += [f"set {cell}_{name} = {target}" for name, target in sorted(mapping.items())]
    return lines + [".endc"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.extract",
                                     description="Extract the drawn cells with parallel fingers merged.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to extract")
    arguments = parser.parse_args(argv)
    mappings = {}
    try:
        for cell in arguments.cells:
            if cell not in CELLS:
                raise ExtractError(f"unknown cell {cell}; the drawn cells are {', '.join(CELLS)}")
            mappings[cell] = extract(cell)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    if set(mappings) == set(CELLS):
        PROBES.write_text("\n".join(probe_lines(mappings)) + "\n")
        print(f"extract: device names written to {PROBES}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
