"""Chain at typical outside signoff, for a quick look."""

import sys
from pathlib import Path

from jorwen import benches
from jorwen.die import kit_header


def main():
    folder = Path("build/demo").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(kit_header("tt") + [".temp 27"]) + "\n")
    setting = {"header": str(header), "netlist": None, "folder": folder, "vdd": 1.8,
               "temperature": 27.0, "corner": "tt", "seed": ""}
    print("chain at tt, 1.8 V, 27 C with the kit's own library (about 30 minutes)", flush=True)
    return benches.run("chain", setting)


if __name__ == "__main__":
    sys.exit(main())
