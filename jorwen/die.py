"""Jorwen die on a simulated tester."""

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np

from jorwen.ngspice import NgspiceError, Session

ROOT = Path(__file__).resolve().parent.parent

LEAF_CELLS = ["rf_fet", "det_pair", "bb_pair", "thr_dac", "comparator", "bias_gen"]
PARENT_CELLS = ["rf_stage", "detector", "bb_amp", "jorwen", "offcore"]

CARRIER_HZ = 2.45e9
VCM_NOMINAL = 0.55
PIN_RESISTANCE = "1k"
DOUT_LOAD = "0.5p"
RC_LEVELS = {"typical": "nom", "low": "low", "high": "high"}

THR_PINS = [f"thr{bit}" for bit in range(6)]
BIAS_PINS = [f"bias{bit}" for bit in range(4)]
LOGIC_PINS = THR_PINS + BIAS_PINS + ["en", "test_en"]

SAVED = {
    "dout": "dout",
    "ref": "xdut.ref",
    "det": "xdut.det",
    "monitor": "vmon#branch",
    "supply": "vsupply#branch",
    "load_coil": "vld#branch",
}


# ngspice's names for the MOSFET models that the inventory counts
MOSFET_MODELS = {"Mos1", "Mos2", "Mos3", "Mos6", "Mos9", "BSIM1", "BSIM2", "BSIM3", "B3SOIFD",
                 "B3SOIDD", "B3SOIPD", "BSIM3v0", "BSIM3v1", "BSIM3v32", "BSIM4", "BSIM4v5",
                 "BSIM4v6", "BSIM4v7", "B4SOI", "HiSIM2", "HiSIMHV1", "HiSIMHV2", "VDMOS",
                 "BSIMCMG"}
_INVENTORY_ROW = re.compile(r"^(?:stdout\s+)?([A-Za-z][A-Za-z0-9_]*):\s*([0-9]+)\s*$")


def count_mosfets(lines):
    """MOSFET instances in the lines that ngspice's inventory command printed."""
    rows = [line.strip() for line in lines if line.strip()]
    header = [index for index, line in enumerate(rows) if line.endswith("Circuit Inventory")]
    if not header:
        raise NgspiceError("no circuit inventory in the output")
    counts = {}
    for line in rows[header[-1] + 1:]:
        match = _INVENTORY_ROW.match(line)
        if match is None:
            raise NgspiceError(f"unread inventory line: {line!r}")
        counts[match.group(1)] = int(match.group(2))
    if not counts:
        raise NgspiceError("the circuit inventory is empty")
    return sum(count for name, count in counts.items() if name in MOSFET_MODELS)


@dataclasses.dataclass
class Trial:
    ok: bool
    errors: list
    temperature: float
    plot: str
    time: np.ndarray
    vectors: dict
    transient_op: bool = False


def kit_header(corner="tt", seed=None, res="typical", cap="typical"):
    """Model lines for a run outside signoff, from the kit's own library files.

    These are the lines of the library's corner section, with the resistor and capacitor
    corners chosen apart from the transistors, and mismatch on when a seed is given.
    """
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not (combined / "sky130.lib.spice").exists():
        raise FileNotFoundError(f"kit library not found under {combined}")
    if corner not in ("tt", "ss", "ff", "sf", "fs") or res not in RC_LEVELS or cap not in RC_LEVELS:
        raise ValueError(f"no kit corner {corner} with res {res} and cap {cap}")
    mismatch = 0 if seed is None else 1
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner}.spice",
             f"continuous/parameters_res_{RC_LEVELS[res]}.spice",
             f"continuous/parameters_cap_{RC_LEVELS[cap]}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {combined / name}" for name in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def testbench_lines(saves=()):
    """The tester around the macro, with every pin driven through a source impedance.

    The port and the test inputs also carry small-signal sources, at zero until an AC or noise
    analysis sets them. The macro's supply and ground pins sit behind their package bonds, and
    the two grounds meet on the die through the deep n-well's path at its low estimate.
    """
    pins = " ".join(["vdd_pad", "vss_pad", "vss_rf_pad", "rf_in", "rf_load", "en", "test_en",
                     "test_p", "test_n"]
                    + THR_PINS + BIAS_PINS + ["ibias_mon", "dout"])
    lines = [
        f"xdut {pins} jorwen",
        "xoff port vdd_ld vdd 0 rf_in rf_load vdd_pad vss_pad vss_rf_pad offcore",
        "xground vdd_pad vss_pad vss_rf_pad die_ground estimate={ground_estimate}",
        "vsupply vdd 0 dc 1.8",
        "vld vdd vdd_ld dc 0",
        f"brf port_carrier 0 v = v(rf_amp) * v(rf_env) * sin({2 * math.pi * CARRIER_HZ:.10e} * time)",
        "vrfac port_carrier port_emf dc 0 ac 0",
        "rport port_emf port 50",
        "vrfamp rf_amp 0 dc 0",
        "venv rf_env 0 pwl(0 0 1 0)",
        f"vtp test_p_drive 0 pwl(0 {VCM_NOMINAL} 1 {VCM_NOMINAL}) ac 0",
        f"rtp test_p_drive test_p {PIN_RESISTANCE}",
        f"vtn test_n_drive 0 pwl(0 {VCM_NOMINAL} 1 {VCM_NOMINAL}) ac 0",
        f"rtn test_n_drive test_n {PIN_RESISTANCE}",
        "vmon ibias_mon 0 dc 0.9",
        f"cdout dout 0 {DOUT_LOAD}",
    ]
    for pin in LOGIC_PINS:
        lines.append(f"v{pin} {pin}_drive 0 dc 0")
        lines.append(f"r{pin} {pin}_drive {pin} {PIN_RESISTANCE}")
    lines.append(".save " + " ".join(
        f"i({name.split('#')[0]})" if name.endswith("#branch") else f"v({name})"
        for name in list(SAVED.values()) + list(saves)))
    return lines


def die_deck(header_lines, netlist=None, root=ROOT, saves=()):
    """The whole deck of one die: models, cells, tester."""
    lines = ["* Jorwen die on the tester"]
    lines += header_lines
    if netlist is not None:
        lines.append(f".include {netlist}")
    else:
        lines += [f".include {root / 'spice' / (cell + '.spice')}" for cell in LEAF_CELLS]
    lines += [f".include {root / 'spice' / (cell + '.spice')}" for cell in PARENT_CELLS]
    lines += testbench_lines(saves)
    lines.append(".options klu")
    lines.append(".end")
    return lines


class NgspiceDie:
    """A die in a shared-library session, driven through its bench sources with alter."""

    def __init__(self, deck_lines, log=None, progress=None):
        self.session = Session(log=log)
        self.progress = progress
        # the settings that signoff gives its own decks
        # ng_nomodcheck skips the model checks that call some of the kit's pfet bins fatal at ss.
        for setting in ("num_threads=1", "ng_nomodcheck", "norefvalue", "ngbehavior=hsa"):
            self.session.command(f"set {setting}")
        self.session.load(deck_lines)
        # Go straight to gmin stepping. Plain Newton iteration from zero does not converge on the
        # macro at tt, ss_cold or ff_hot, and its failed iterations cost a fifth of a trial.
        self.session.command("option noopiter")
        self.vdd = 1.8
        self.levels = {pin: 0 for pin in LOGIC_PINS}

    def set_supply(self, volts):
        self.vdd = volts
        self.session.command(f"alter @vsupply[dc] = {volts}")
        for pin, level in self.levels.items():
            self.set_pin(pin, level)

    def set_temperature(self, celsius):
        self.session.command(f"option temp = {celsius}")

    def set_pin(self, pin, level):
        self.levels[pin] = level
        self.session.command(f"alter @v{pin}[dc] = {self.vdd if level else 0}")

    def set_test_input(self, points):
        """Drive the differential test input about the nominal v_cm, points in (s, V)."""
        for source, sign in (("vtp", 0.5), ("vtn", -0.5)):
            values = " ".join(f"{time:.6e} {VCM_NOMINAL + sign * volts:.9f}" for time, volts in points)
            self.session.command(f"alter @{source}[pwl] = [ {values} ]")

    def set_carrier(self, emf_peak, envelope):
        """Set the port's carrier EMF and its envelope, points in (s, 0..1)."""
        self.session.command(f"alter @vrfamp[dc] = {emf_peak}")
        values = " ".join(f"{time:.9e} {level:.6f}" for time, level in envelope)
        self.session.command(f"alter @venv[pwl] = [ {values} ]")

    def mosfets(self):
        """MOSFET instances in the loaded circuit, each drawn finger one of them."""
        return count_mosfets(self.session.command("inventory"))

    def set_option(self, text):
        self.session.command(f"option {text}")

    def tran(self, stop, step=None, max_step=None, report_progress=False):
        step = step or stop / 100
        text = f"tran {step:.4e} {stop:.6e}"
        if max_step:
            text += f" 0 {max_step:.4e}"
        self.session.progress = self.progress if report_progress else None
        try:
            result = self.session.run_analysis(text)
        except NgspiceError as error:
            return Trial(False, [str(error)], math.nan, "", np.array([]), {})
        vectors = {}
        time = np.array([])
        if result["ok"]:
            try:
                time = self.session.vector("time")
                for key, name in SAVED.items():
                    vectors[key] = self.session.vector(name)
            except NgspiceError as error:
                result["ok"] = False
                result["errors"].append(str(error))
        if "ref" in vectors and "det" in vectors:
            vectors["gate_diff"] = vectors["ref"] - vectors["det"]
        return Trial(result["ok"], result["errors"], result["temperature"], result["plot"],
                     time, vectors, result.get("transient_op", False))
