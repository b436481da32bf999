"""Corner headers, ngspice runs and figure parsing shared by the benches."""

import math
import os
import re
import resource
import subprocess
import tomllib
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "julep.limits.toml"
CONFIG = ROOT / "signoff" / "julep.toml"
BLOCKS = ["bias", "reg", "ring", "buf", "div", "pfd", "cp", "lf"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)

# ngspice keeps going after these, so a run that printed one is void
FATAL = [
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"doAnalyses: .*",
    r"^Error[: ].*",
    r"error: measure\s+\S+",
    r"meas\w*\s+\w+\s+\S+.*failed!",
    r"unknown subckt",
    r"could not find a valid modelname",
    # a stale initial condition leaves the node to the operating point, which the bench did not mean
    r"IC on non-existent node.*",
]


class SimulationError(RuntimeError):
    pass


def use(name):
    """Point the limits, configuration and default block list at one IP's configuration, whose
    [library] cells are the blocks. The deskew DLL's benches call use("deskew") first."""
    global LIMITS, CONFIG, BLOCKS
    config, limits = ROOT / "signoff" / f"{name}.toml", ROOT / "signoff" / f"{name}.limits.toml"
    if not (config.is_file() and limits.is_file()):
        raise SimulationError(f"no configuration named {name!r}")
    cells = tomllib.loads(config.read_text()).get("library", {}).get("cells")
    if not cells:
        raise SimulationError(f"{config.name} lists no [library] cells")
    LIMITS, CONFIG, BLOCKS = limits, config, list(cells)


def corners():
    """The corners of the locked limits, by name, with signoff's --at values on the corner it runs."""
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table["corner"]}
    running = found.get(os.environ.get("SIGNOFF_CORNER", ""))
    if running:
        for key in ("vdd", "temp"):
            running[key] = _environment_number(key, running[key])
        running["params"] = {name: _environment_number(name, value) for name, value in running["params"].items()}
    return found


def _environment_number(key, default):
    text = os.environ.get(f"SIGNOFF_{key.upper()}")
    if text is None or text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{key.upper()}={text!r} is not a number") from None


def header(corner_name, seed=1):
    """The model, temperature and parameter lines of one corner, as signoff writes them."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner_name:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        corner = corners()[corner_name]
    except KeyError:
        raise SimulationError(f"no corner named {corner_name!r} in {LIMITS.name}") from None
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* {corner_name}",
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    lines += [f'.include "{ROOT / path}"' for path in includes()]
    return "\n".join(lines) + "\n"


def includes():
    """The [spice] include files of the configuration, which signoff adds to its own header."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("include", [])


def netlist(blocks=None):
    """The subcircuits of the named blocks: signoff's copy when it runs us, else ip/."""
    blocks = BLOCKS if blocks is None else blocks
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join((ROOT / "ip" / f"{block}.sp").read_text() + "\n" for block in blocks)


def corner_value(corner_name, key):
    """vdd, temp or a corner parameter such as cscale."""
    corner = corners()[corner_name]
    if key in ("vdd", "temp", "process"):
        return corner[key]
    return corner["params"][key]


def filter_values(corner):
    """R, C1 and C2 of the filter in the netlist that the bench runs (signoff's copy, else ip/lf.sp),
    scaled to the corner, so that no bench writes them again."""
    block = re.search(r"(?ims)^\.subckt\s+lf\b.*?^\.ends\b", netlist(["lf"]))
    if not block:
        raise SimulationError("the netlist has no lf subcircuit")
    text = block.group(0)
    found = {}
    for name in ("R1", "C1", "C2"):
        match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpf]?)\*(rscale|cscale)\}}", text)
        if not match:
            raise SimulationError(f"ip/lf.sp has no {name} of the form {{VALUE*scale}}")
        value = float(match.group(1)) * {"k": 1e3, "p": 1e-12, "f": 1e-15, "": 1.0}[match.group(2)]
        found[name] = value * corner_value(corner, match.group(3))
    return found["R1"], found["C1"], found["C2"]


def _spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    )
    return str(folder)


def run(deck, folder, name="run"):
    """Run one deck in batch mode and return its printed figures; raise on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=_spiceinit(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(done.stdout)
    check(done.stdout, done.returncode, log_path)
    return figures(done.stdout)


def check(text, returncode=0, where="ngspice"):
    """Raise SimulationError when a log shows an abort, an error or a failed measure."""
    for pattern in FATAL:
        found = re.search(pattern, text, re.I | re.M)
        if found:
            raise SimulationError(f"{where}: {found.group(0).strip()}")
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited {returncode}")
    if "Doing analysis at TEMP" not in text and "Initial Transient Solution" not in text:
        raise SimulationError(f"{where}: no analysis ran")


def figures(text):
    """Every 'name = number' line, the last value of each name winning."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def read_vectors(path):
    """Rows of numbers from an ngspice wrdata file, past its line of names if it has one."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"{path.name} is empty")
    if rows[0] and not re.fullmatch(NUMBER, rows[0][0]):
        rows = rows[1:]
    try:
        table = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise SimulationError(f"{path.name} holds a line that is not numbers") from None
    return table


def mismatched(netlist, seed):
    """The netlist with a seeded delvtrand on every transistor, sigma 10 mV*sqrt(2/nfin).

    Each subcircuit draws from its own stream, keyed by the seed and its name, so a block carries
    the same offsets for a seed whichever other blocks a bench puts in its netlist."""
    generator = np.random.default_rng([seed, 0])
    lines = []
    for line in netlist.splitlines():
        block = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if block:
            generator = np.random.default_rng([seed, zlib.crc32(block.group(1).lower().encode())])
        device = re.match(r"(?i)^(N\S*\s[^$]*?\bnfin=(\d+)[^$]*?)(\s*\$.*)?$", line)
        if device:
            # ngspice takes the last of repeated instance parameters, so a second pass would
            # silently replace the first seed's offsets
            if "delvtrand=" in device.group(1).lower():
                raise ValueError(f"the netlist already carries an offset: {line.strip()}")
            sigma = 10e-3 * math.sqrt(2 / int(device.group(2)))
            line = f"{device.group(1)} delvtrand={generator.normal(0.0, sigma):.6f}{device.group(3) or ''}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def missed_rows(bench, figures, limits_text=None):
    """Names of the locked rows on this bench's figures that the figures already miss. A bench that
    has lost a row can stop there, since its other figures can't bring the row back."""
    table = tomllib.loads(LIMITS.read_text() if limits_text is None else limits_text)
    missed = []
    for row in table.get("spec", []):
        owner, _, name = row.get("figure", "").partition(".")
        if owner != bench or name not in figures:
            continue
        value = figures[name]
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            missed.append(row["name"])
    return missed


def cpu_seconds():
    """CPU of this process and of every ngspice run it has waited for, as each bench prints it."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
