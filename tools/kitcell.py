"""Copy one ASAP7 standard cell, with its parasitic subcircuits, into a file that ngspice can load."""

import os
import re
import sys
from pathlib import Path

LIBRARY = "asap7sc7p5t_28_L.sp"


def cell_text(name, library=None):
    """The cell's subcircuit and the PM_ subcircuits it calls, with devices renamed for the OSDI model."""
    library = Path(library or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / LIBRARY)
    if not library.exists():
        raise FileNotFoundError(f"{library} is missing")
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


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: kitcell.py CELL OUTPUT")
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(cell_text(sys.argv[1]))


if __name__ == "__main__":
    main()
