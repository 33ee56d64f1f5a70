"""Supply current of each block of the macro."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

FOLDER = Path("build/block_currents")
CONFIG = FOLDER / "block_currents.toml"
RECORD = Path("doc/block_currents.rst")
TOP = Path("spice/jorwen.spice")
MACRO = Path("benches/macro.inc")
CORNERS = ["tt", "ff_hot"]
FIGURE_LINE = re.compile(r"^(\w+)_ua\s*=\s*(\S+)")

# block instances of the top cell and what each holds
BLOCKS = {
    "xrf": "RF stage with its drain current, bias copy and cascode bias",
    "xdet": "detector gate bias and v_cm",
    "xbb": "baseband amplifier",
    "xdac": "threshold DAC",
    "xcmp": "comparator, hold timer and output",
    "xbias": "bias core, start-up, ready detector and mirrors",
}


class SplitError(ValueError):
    pass


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_supplies(text, cell="jorwen", bias="xbias"):
    """The top cell with every block on its own vdd line, each fed by a 0 V source.

    Each bias line that leaves the bias block also passes a 0 V source, so that a current
    sourced into a block can be counted with that block. Returns the new text, the block
    instances in their order, and each bias line with the blocks that it feeds.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    ends = [index for index, line in enumerate(lines)
            if line.lower().split()[:1] == [".ends"] and starts and index > starts[0]]
    if len(starts) != 1 or not ends:
        raise SplitError(f"no single subcircuit {cell} in the top netlist")
    start, end = starts[0], ends[0]
    if "vdd" not in lines[start].split()[2:]:
        raise SplitError(f"{cell} has no vdd pin")

    # instances and their nodes
    instances = {}
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            instances[tokens[0]] = [token for token in tokens[1:] if "=" not in token][:-1]
    blocks = [name for name, nodes in instances.items() if "vdd" in nodes]
    if not blocks:
        raise SplitError(f"no instance in {cell} takes vdd")
    if bias not in instances:
        raise SplitError(f"no bias block {bias} in {cell}")
    bias_lines = {node: [name for name, nodes in instances.items() if name != bias and node in nodes]
                  for node in instances[bias] if node.startswith("ib_")}

    # rename the split nets
    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0] in instances:
            name = tokens[0]
            renamed = {"vdd": f"vdd_{name}"}
            if name == bias:
                renamed.update({node: f"{node}_out" for node in bias_lines})
            line = " ".join([name] + [renamed.get(token, token) for token in tokens[1:]])
        body.append(line)
    sources = [f"v_{name} vdd vdd_{name} dc 0" for name in blocks]
    sources += [f"v_{node} {node}_out {node} dc 0" for node in bias_lines]
    new = lines[:start + 1] + body + ["* block supplies and bias lines"] + sources + lines[end:]
    return "\n".join(new) + "\n", blocks, bias_lines


def write_deck(root=Path(".")):
    """The macro idle and enabled at its nominal codes, with a current read for each block."""
    split, blocks, bias_lines = split_supplies((root / TOP).read_text())
    missing = sorted(set(blocks) - set(BLOCKS))
    if missing:
        raise SplitError(f"no description for block {', '.join(missing)}")
    folder = root / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "jorwen_split.spice").write_text(split)
    macro = (root / MACRO).read_text()
    if f".include {TOP}" not in macro:
        raise SplitError(f"{MACRO} does not include {TOP}")
    (folder / "macro_split.inc").write_text(
        macro.replace(f".include {TOP}", f".include {FOLDER}/jorwen_split.spice"))

    names = blocks + list(bias_lines) + ["rf_coil", "total"]
    reads = [f"meas tran {name} avg i(v.xdut.v_{name}) from=6u to=8u"
             for name in blocks + list(bias_lines)]
    reads.append("meas tran rf_coil avg i(vld) from=6u to=8u")
    reads.append("meas tran total avg i(vdd) from=6u to=8u")
    # Every source is drawn from the supply side, so a positive reading flows into its block.
    prints = [f"let {name}_ua = {'-' if name == 'total' else ''}{name} * 1e6" for name in names]
    deck = [
        "Supply current of each block, enabled and idle at the nominal codes",
        f".include {FOLDER}/macro_split.inc",
        "",
        "vdd vdd 0 {vdd}",
        "ren vdd en 1k",
        "rtest_en test_en 0 1k",
        "rport port 0 50",
        "",
        ".control",
        "tran 10n 8u",
        *reads,
        *prints,
        "print " + " ".join(f"{name}_ua" for name in names),
        ".endc",
        ".end",
    ]
    (folder / "block_currents.sp").write_text("\n".join(deck) + "\n")
    config = ['include = "signoff/jorwen.toml"', "", "[[bench]]", 'name = "block_currents"',
                   f'deck = "{FOLDER}/block_currents.sp"', ""]
    (root / CONFIG).write_text("\n".join(config))
    return blocks, bias_lines


def parse_currents(text, names):
    """Currents in uA by name; every one must be printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable current in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    return {name: found[name] for name in names}


def attribute(currents, blocks, bias_lines, bias="xbias", coil_block="xrf"):
    """Each block's share of the supply.

    A current that the bias block sources into a block is counted with that block, and a sunk
    one is already in the block's own supply line. The load coil feeds the RF stage.
    """
    shares = {name: currents[name] for name in blocks}
    for node, consumers in bias_lines.items():
        if currents[node] > 0:
            if len(consumers) != 1:
                raise ValueError(f"sourced bias line {node} feeds {len(consumers)} blocks")
            shares[consumers[0]] += currents[node]
            shares[bias] -= currents[node]
    shares[coil_block] += currents["rf_coil"]
    return shares


def simulate(corner, names):
    print(f"running block_currents at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", str(CONFIG), "block_currents", "--corner", corner],
                            capture_output=True, text=True)
    run_log = Path(f"build/signoff/{CONFIG.stem}.sim.block_currents/spec/block_currents/"
                   f"{corner}/run.log")
    if result.returncode != 0 or not run_log.exists():
        raise RuntimeError(f"block_currents at {corner} failed (exit {result.returncode}): "
                           + (result.stdout + result.stderr)[-400:])
    return parse_currents(run_log.read_text(errors="replace"), names)


def record_lines(shares, totals):
    lines = [
        ".. Generated by `make block-currents` (python3 -m jorwen.block_currents); do not edit.",
        "",
        "Block currents",
        "==============",
        "",
        "Each block's supply current was read from a 0 V source in its own vdd line, in an 8 us",
        "transient of the macro with en high, test_en low, no RF, the port terminated and the",
        "nominal codes of benches/macro.inc, averaged from 6 to 8 us. A bias current that the",
        "bias generator sources into a block is counted with that block, and the RF stage's",
        "drain current through the off-core load coil with the RF stage. Drawn cells are",
        "extracted, as `signoff sim` gives them.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Contents",
    ]
    corners = list(shares)
    lines += [f"     - {corner} (uA)" for corner in corners]
    for name in shares[corners[0]]:
        lines += [f"   * - ``{name}``", f"     - {BLOCKS[name]}"]
        lines += [f"     - {shares[corner][name]:.2f}" for corner in corners]
    lines += ["   * - total", "     - whole macro, from the supply"]
    lines += [f"     - {totals[corner]:.2f}" for corner in corners]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jorwen.block_currents",
                                     description="Record each block's supply current.")
    parser.parse_args(argv)
    blocks, bias_lines = write_deck()
    names = blocks + list(bias_lines) + ["rf_coil", "total"]
    shares, totals = {}, {}
    for corner in CORNERS:
        currents = simulate(corner, names)
        shares[corner] = attribute(currents, blocks, bias_lines)
        totals[corner] = currents["total"]
        print(f"{corner}: blocks add up to {sum(shares[corner].values()):.2f} uA of "
              f"{totals[corner]:.2f} uA", flush=True)
    RECORD.write_text("\n".join(record_lines(shares, totals)))
    print(f"record written to {RECORD}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
