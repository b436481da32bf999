"""Copy one ASAP7 standard cell into a file that ngspice can load, as its schematic or its extracted netlist."""

import functools
import os
import re
import sys
from pathlib import Path

LIBRARY = "asap7sc7p5t_28_L"


def _library(suffix):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / f"{LIBRARY}.{suffix}"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    return path


def cell_text(name, view="schematic"):
    """The cell with devices renamed for the OSDI model, its ports in the extracted netlist's order.

    The extracted view carries milliohm-scale resistors against attofarad capacitors. With trap
    integration those nodes stall the time step in long oscillator runs, so benches take the
    schematic view unless they ask for the other.
    """
    if view == "schematic":
        return _schematic(name)
    if view != "extracted":
        raise ValueError(f"no view named {view!r}")
    library = _library("sp")
    text = library.read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text)
    bodies = {match.group(1): match.group(0) for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text)}
    if name not in bodies:
        raise KeyError(f"{name} is not a cell of {library.name}")
    wanted = [key for key in blocks if key.startswith(f"PM_{name}%")] + [name]
    out = []
    for key in wanted:
        body = bodies[key]
        # OSDI devices need an N prefix, and BSIM-CMG takes nfin, not W
        body = re.sub(r"(?m)^M(\S+)", r"N\1", body)
        body = re.sub(r"\s+W=\S+", "", body)
        body = re.sub(r"\s+\$[XY]=\S+", "", body)
        out.append(body)
    return "\n".join(out) + "\n"


def _schematic(name):
    return _schematic_from(name, _library("sp"), _library("cdl"))


# Benches ask for the same cell once a deck, and each search of the library takes about 0.1 s.
@functools.lru_cache(maxsize=None)
def _schematic_from(name, netlist_path, cdl_path):
    ports = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist_path.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", cdl_path.read_text())
    if not ports or not body:
        raise KeyError(f"{name} is not a cell of {LIBRARY}")
    devices = [line for line in body.group(0).splitlines()[1:-1] if line.strip()]
    devices = [re.sub(r"\s+w=\S+", "", re.sub(r"^M", "N", line), flags=re.I) for line in devices]
    return f".subckt {name} {ports.group(1).strip()}\n" + "\n".join(devices) + "\n.ends\n"


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: kitcell.py CELL OUTPUT")
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(cell_text(sys.argv[1]))


if __name__ == "__main__":
    main()
