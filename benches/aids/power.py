"""Supply power of each block of the PLL in lock at 4.0 GHz, each block on its own ammeter."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

AIDS = Path(__file__).resolve().parent
ROOT = AIDS.parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import blocks  # noqa: E402
import kitcell  # noqa: E402
import loop  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
import trimsearch  # noqa: E402

# block, the supply pin it draws from, and its ammeter in benches/aids/power.sp
SUPPLIES = (("bias", "vdd", "vmbias"), ("reg", "vdd", "vmreg"), ("buf", "vdd", "vmbuf"),
            ("div", "vdd", "vmdiv"), ("pfd", "vdd", "vmpfd"), ("cp", "vdd", "vmcp"),
            ("ring", "vreg", "vmring"))
CYCLES = 2  # REF cycles averaged, which moved by 0.1% a cycle at tt
PUMP_LEAD = 0.3e-9
FREQUENCY_TOLERANCE = 0.01
SUM_TOLERANCE = 2e-3


class PowerError(ValueError):
    pass


# SPLIT SUPPLIES

def supply_net(block, pin):
    return f"{pin}_{block}"


def split_supplies(text):
    """ip/pll.sp with each block's supply pin on a net of its own, brought out as a port.

    The supply ports replace vdd at the head of the port list, in the order of SUPPLIES."""
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+pll\s", line)]
    if len(header) != 1:
        raise PowerError("the top level has no single .subckt pll line")
    words = lines[header[0]].split()
    if words[2:4] != ["vdd", "vss"]:
        raise PowerError("the top level's ports do not start with vdd vss")
    words[2:3] = [supply_net(block, pin) for block, pin, _ in SUPPLIES]
    lines[header[0]] = " ".join(words)

    found = set()
    for k, line in enumerate(lines):
        match = re.match(r"(?i)^X(\w+)\s+(\S+)(\s.*)$", line)
        if not match:
            continue
        block = match.group(1).lower()
        wanted = {name: pin for name, pin, _ in SUPPLIES}
        if block in wanted and match.group(2) == wanted[block]:
            lines[k] = f"X{match.group(1)} {supply_net(block, wanted[block])}{match.group(3)}"
            found.add(block)

    missing = {block for block, _, _ in SUPPLIES} - found
    if missing:
        raise PowerError(f"no instance draws its supply for {', '.join(sorted(missing))}")
    body = "\n".join(lines[header[0] + 1:])
    if re.search(r"(?m)\bvdd\b", body):
        raise PowerError("a block still reaches the shared vdd inside the top level")
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def block_powers(time_s, currents, vdd, start, stop):
    """Mean power in mW drawn through each ammeter over [start, stop].

    currents maps an ammeter name to its branch current, positive into the block, which is how
    an ammeter from vdd to the block's net reads in ngspice."""
    powers = {}
    for name, current in currents.items():
        try:
            # phase.power takes a supply source's sign, negative when it delivers
            powers[name] = phase.power(time_s, vdd, -np.asarray(current, dtype=float), start, stop) * 1e3
        except ValueError as problem:
            raise PowerError(f"{name}: {problem}") from None
        if powers[name] < 0:
            raise PowerError(f"{name} gives back {-powers[name]:.4f} mW, so its ammeter is reversed")
    return powers


def columns(names, vectors, wanted):
    """The wrdata vectors by name, i(vmbias) found as vmbias; a missing one fails."""
    if names is None:
        raise PowerError("the record has no line of names")
    by_name = {}
    for name, vector in zip(names, vectors):
        match = re.fullmatch(r"(?i)i\((\w+)\)|(\w+)#branch", name)
        if match:
            by_name[(match.group(1) or match.group(2)).lower()] = vector
    missing = [name for name in wanted if name not in by_name]
    if missing:
        raise PowerError(f"the record lacks {', '.join(missing)}")
    return {name: by_name[name] for name in wanted}


def supply_shares(time_s, vectors, names, vdd, start, stop):
    """Each block's mW from VDD over [start, stop], and the supply's own total, from a power.sp record."""
    meters = columns(names, vectors, [meter for _, _, meter in SUPPLIES])
    powers = block_powers(time_s, meters, vdd, start, stop)
    try:
        total = phase.power(time_s, vdd, columns(names, vectors, ["vdd"])["vdd"], start, stop) * 1e3
    except ValueError as problem:
        raise PowerError(f"vdd: {problem}") from None
    return breakdown(powers, total), total


def voltage(names, vectors, node):
    wanted = f"v({node})"
    for name, vector in zip(names or [], vectors):
        if name.lower() == wanted:
            return vector
    raise PowerError(f"the record lacks {wanted}")


def breakdown(powers, total_mw):
    """Each block's share of VDD, the ring's drawn through the regulator's pass device.

    The meters must add up to the supply's own reading."""
    metered = sum(powers[meter] for block, pin, meter in SUPPLIES if pin == "vdd")
    if abs(metered / total_mw - 1) > SUM_TOLERANCE:
        raise PowerError(f"the meters add up to {metered:.4f} mW against {total_mw:.4f} mW from vdd")
    shares = {block: powers[meter] for block, pin, meter in SUPPLIES if pin == "vdd"}
    ring = powers["vmring"]
    if ring > shares["reg"]:
        raise PowerError("the ring takes more than the regulator passes")
    shares["ring"] = ring
    shares["reg"] -= ring
    return shares


# LOCK POINT

def lock_point(corner, folder):
    """Band, VCTRL and trim code where the loop locks at 4.0 GHz, as the model bench finds them,
    and the regulator's gate and offset at vmid in that band for the start."""
    table = blocks.BandTable(corner, folder, blocks.vmid_tap(corner, folder / "bias"))
    target = blocks.N_LOOP * blocks.FREF
    band = blocks.controller_band(table.frequency, target)
    gain, curve = blocks.ring_fit(corner, band, table, folder)
    vctrl, kvco = blocks.fitted_lock(table.frequency(band), gain, curve, target, table.vmid)
    code = trimsearch.search(corner, vctrl, folder / "trim")
    middle = table[band]
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "code": code, "gate": middle["gate"],
            "vreg": vctrl + middle["vreg"] - table.vmid}


# RUNS

def run_deck(corner, folder, name, point, ref_edges, pump_on, stop, step):
    state = {"vctrl": point["vctrl"], "nz": point["vctrl"], "vreg": point["vreg"], "gate": point["gate"]}
    values = loop.lock_values(corner, {"band": point["band"]}, point["code"], state, ref_edges, pump_on, stop, step)
    (folder / "power.inc").write_text(values)
    spicerun.run((AIDS / "power.sp").read_text(), folder, name)
    record = folder / f"{name}.txt"
    (folder / "power.txt").replace(record)
    return phase.read_wrdata(record)


def lock_run(corner, folder, point, step):
    """A preview with REF still and the pump off for the first FB edge, then CYCLES REF cycles on
    FB's edges with the pump on."""
    vdd = spicerun.corner_value(corner, "vdd")
    time_s, vectors, names = run_deck(corner, folder, "preview", point, [], None, loop.LOCK_PREVIEW, step)
    fb_edges = phase.rising_edges(time_s, voltage(names, vectors, "fb"), vdd / 2)
    if len(fb_edges) != 1 or fb_edges[0] < loop.LOCK_FIRST:
        raise spicerun.SimulationError(f"the preview gave FB edges at {fb_edges}, not one after {loop.LOCK_FIRST:.1e} s")

    delay = loop.reference_delay(corner, folder)
    start = fb_edges[0] - delay
    edges = [(start + k * blocks.TREF, start + (k + 0.5) * blocks.TREF) for k in range(CYCLES + 1)]
    stop = edges[-1][0] + delay + loop.LOCK_TAIL
    return run_deck(corner, folder, "lock", point, edges, start - PUMP_LEAD, stop, step)


def measure(corner, folder, point):
    vdd = spicerun.corner_value(corner, "vdd")
    for step in (loop.LOCK_STEP, loop.LOCK_STEP / 2):
        try:
            time_s, vectors, names = lock_run(corner, folder, point, step)
            break
        except spicerun.SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or step < loop.LOCK_STEP:
                raise
            print(f"power run: the step collapsed with a {step * 1e12:.2f} ps cap, rerun with half")

    t_ref = phase.rising_edges(time_s, voltage(names, vectors, "ref"), vdd / 2)
    t_fb = phase.rising_edges(time_s, voltage(names, vectors, "fb"), vdd / 2)
    if len(t_ref) != CYCLES + 1:
        raise spicerun.SimulationError(f"{len(t_ref)} REF edges, {CYCLES + 1} expected")
    start, stop = t_ref[0], t_ref[-1]
    inside = t_fb[(t_fb > start - blocks.TREF / 2) & (t_fb < stop + blocks.TREF / 2)]
    if len(inside) != CYCLES + 1:
        raise spicerun.SimulationError(f"{len(inside)} FB edges beside {CYCLES + 1} REF edges")
    ring_hz = blocks.N_LOOP * CYCLES / (inside[-1] - inside[0])
    if abs(ring_hz / (blocks.N_LOOP * blocks.FREF) - 1) > FREQUENCY_TOLERANCE:
        raise spicerun.SimulationError(f"the ring ran at {ring_hz / 1e9:.4f} GHz")

    shares, total = supply_shares(time_s, vectors, names, vdd, start, stop)
    ring = columns(names, vectors, ["vmring"])["vmring"]
    vreg = voltage(names, vectors, "vreg")
    ring_at_vreg = phase.power(time_s, vreg, -ring, start, stop) * 1e3
    return {"shares": shares, "total": total, "ring_at_vreg": ring_at_vreg, "ring_hz": ring_hz,
            "skew": float(np.mean(inside - t_ref))}


# BENCH

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, help="a mismatch seed for every run, as the loop bench takes one")
    options = parser.parse_args()
    corner = options.corner
    folder = Path(options.dir or f"build/power/{corner}").resolve()
    (folder / "trim").mkdir(parents=True, exist_ok=True)
    began = time.time()

    # FIXTURES
    cells = None
    if options.seed is not None:
        # the band table and the trim search read the mismatched copy through SIGNOFF_NETLIST
        cells = spicerun.mismatched(spicerun.netlist(), options.seed)
        (folder / "mismatched.sp").write_text(cells)
        os.environ["SIGNOFF_NETLIST"] = str(folder / "mismatched.sp")
    inverter = kitcell.cell_text(loop.INVERTER)
    (folder / "inverter.sp").write_text(inverter)
    (folder / "trim" / f"{loop.INVERTER}.sp").write_text(inverter)
    loop.write_fixtures(corner, folder, cells)
    (folder / "split.inc").write_text(split_supplies((ROOT / "ip" / "pll.sp").read_text()))
    (folder / "loads.inc").write_text(loop.loads(spicerun.corner_value(corner, "vdd")))

    # LOCK POINT
    point = lock_point(corner, folder)
    print(f"band = {point['band']}")
    print(f"vctrl = {point['vctrl']:.5f}")
    print(f"trim_code = {point['code']}")
    print(f"cpu_lock_point_s = {spicerun.cpu_seconds():.1f}", flush=True)

    # POWER IN LOCK
    result = measure(corner, folder, point)
    shares = result["shares"]
    print(f"ring_ghz = {result['ring_hz'] / 1e9:.4f}")
    print(f"fb_lag_ps = {result['skew'] * 1e12:.2f}")
    for block, name in (("bias", "bias"), ("reg", "regulator"), ("ring", "ring"), ("buf", "buffers"),
                        ("div", "divider"), ("pfd", "pfd"), ("cp", "pump")):
        print(f"{name}_mw = {shares[block]:.4f}")
    print(f"ring_at_vreg_mw = {result['ring_at_vreg']:.4f}")
    print(f"total_mw = {result['total']:.4f}")
    print(f"wall_s = {time.time() - began:.1f}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, trimsearch.TrimPinned, PowerError, ValueError, OSError) as problem:
        print(f"power bench: {problem}", file=sys.stderr)
        sys.exit(1)
