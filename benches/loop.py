"""Loop bench: the whole PLL on transistors at N = 16, started with a phase error, against the model."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import kitcell  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
from blocks import (FREF, TREF, N_LOOP, START_TOLERANCE, cpu_seconds, filter_values, loop_parameters,  # noqa: E402
                    measure_blocks)
from model import loop as model  # noqa: E402

PHASE_STEP = 40e-12
SETTLE_REF_CYCLES = 56  # after the pump is enabled; the behavioural loop settles a 40 ps step in about 20, and the last 40 are the lock window
EDGE = 20e-12
DRIVE_OHMS = 1000
INVERTER = "INVx1_ASAP7_75t_L"
PREVIEW_FB_EDGES = 4
PREVIEWS = 3
# POWER-UP
# Every node starts at 0 V with the supply, so the first step is a consistent state. The ring is
# held by rst while VREG rises, which keeps it out of its even-loop latch state, and the loop
# filter starts charged to the start VCTRL as the preset leaves it.
RAMP = 1e-9
RST_RELEASE = 4e-9
SETTLED = 30e-9

# With a 2.5 ps cap the step collapsed at ff on a divider edge, where a TSPC node carries only its
# wire load; 1.25 ps held at every corner.
MAX_STEP = 1.25e-12


# CONTROL BITS

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def trim_bits(code):
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}


def nsel_bits(n):
    code = (n - 10) // 2
    return {"nsel0": code & 1, "nsel1": (code >> 1) & 1}


def drive(name, level, vdd, changes=()):
    """A control bit from a PWL source through a real source resistance; changes are (time, level).

    Every bit rises with the supply ramp, as the controller's outputs would."""
    points = [(0.0, 0), (RAMP, level)]
    for when, new in changes:
        points += [(when, points[-1][1]), (when + EDGE, new)]
    pwl = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
    return f"V{name} drv_{name} 0 PWL({pwl})\nR{name} drv_{name} {name} {DRIVE_OHMS}\n"


# DECKS

def loads(vdd):
    """Serializer inputs: a kit inverter each, with wire to 10 fF, on their own supply."""
    lines = []
    for out in ("ck_i", "ck_q", "ck_ib", "ck_qb"):
        lines.append(f"Xld_{out} 0 vser {out} ld_{out}_y {INVERTER}")
        lines.append(f"Cld_{out} {out} 0 9f")
        # the serializer's own next stage; a bare inverter output stalls trap integration
        lines.append(f"Cld_{out}_y ld_{out}_y 0 1f")
    return "\n".join(lines) + "\n"


def band_ic(vreg):
    """The band capacitors' switch terminals start where the running ring will leave them.

    They sit at VREG while the ring nodes average VREG/2, and the ring nodes start at 0 V, so the
    terminals start at VREG/2 and reach VREG as the ring comes up."""
    nodes = [f"v(xpll.xring.s{bit}_{phase})={vreg / 2:.6f}" for bit in range(4) for phase in range(8)]
    return "".join(f".ic {' '.join(nodes[start:start + 8])}\n" for start in range(0, len(nodes), 8))


def cp_ic(vctrl):
    """The pump's nodes that sit at VCTRL in operation start there: the replica node, parked on
    VCTRL, the dump node, which its buffer holds on VCTRL, and the steering midpoints."""
    nodes = " ".join(f"v(xpll.xcp.{node})={vctrl:.6f}" for node in ("vrep", "dump", "xu", "xd"))
    return f".ic {nodes}\n"


def supplies(vdd):
    ramp = f"PWL(0 0 {RAMP:.3e} {vdd})"
    return f"Vdd vdd 0 {ramp}\nVdrv vdrv 0 {ramp}\nVser vser 0 {ramp}\n"


# LOOP BENCH

def pll_deck(corner, blocks, stop, ref_edges, pump_on, probe):
    vdd = spicerun.corner_value(corner, "vdd")
    vctrl = blocks["vctrl"]
    bits = ({"bias_en": 1, "reg_en": 1, "preset": 0, "tsel0": 0, "tsel1": 0, "cal_rst": 1, "cal_clk": 0}
            | band_bits(blocks["band"]) | trim_bits(blocks["code"]) | nsel_bits(N_LOOP))
    sources = "".join(drive(name, level, vdd) for name, level in bits.items())
    sources += drive("ring_rst", 1, vdd, [(RST_RELEASE, 0)])
    sources += drive("pump_en", 0, vdd, [(pump_on, 1)] if pump_on else [])
    if ref_edges:
        points = [(0.0, 0.0)]
        for rise, fall in ref_edges:
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        # the inverter drives REF, so its source is the complement
        ref_source = f"Vref refsrc 0 PWL({' '.join(f'{t:.6e} {vdd - v:g}' for t, v in points)})\n"
    else:
        ref_source = f"Vref refsrc 0 {vdd}\n"
    return f"""julep-clock loop at N = {N_LOOP}
{spicerun.header(corner)}
{spicerun.netlist()}
{(ROOT / 'ip' / 'pll.sp').read_text()}
.include {INVERTER}.sp
{supplies(vdd)}{ref_source}Xrefdrv 0 vdrv refsrc ref {INVERTER}
Cref ref 0 {{cwire}}
Xpll vdd 0 ref nsel0 nsel1 band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ bias_en reg_en ring_rst pump_en preset tsel0 tsel1 cal_rst cal_clk cmp_out
+ ck_i ck_q ck_ib ck_qb fb vctrl vreg pll
{sources}
{loads(vdd)}
.ic v(vctrl)={vctrl + blocks.get("boost", 0.0):.6f} v(xpll.xlf.nz)={vctrl:.6f}
{cp_ic(vctrl)}{band_ic(vctrl)}
.options method=trap chgtol=1e-16
.control
tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e} uic
wrdata {probe} v(ref) v(fb) v(vctrl) i(vdd) v(xpll.xlf.nz)
quit
.endc
.end
"""


def reference_delay(corner, folder):
    """Delay from the start of a REF source edge to the REF pin crossing VDD/2, through the kit
    inverter into the PFD, so that the bench can place the REF pin itself PHASE_STEP ahead of FB."""
    vdd = spicerun.corner_value(corner, "vdd")
    edge_at = 1e-9
    deck = f"""REF path delay
{spicerun.header(corner)}
{spicerun.netlist(['pfd'])}
.include {INVERTER}.sp
Vdd vdd 0 {vdd}
Vref refsrc 0 PWL(0 {vdd} {edge_at:.4e} {vdd} {edge_at + EDGE:.4e} 0)
Xrefdrv 0 vdd refsrc ref {INVERTER}
Cref ref 0 {{cwire}}
Vfb fb 0 0
Xpfd vdd 0 ref fb up upb dn dnb pfd
.options method=trap chgtol=1e-16
.control
tran 0.1p 2n 0 0.5p
wrdata refdelay.txt v(ref)
quit
.endc
.end
"""
    spicerun.run(deck, folder, "refdelay")
    time_s, (ref,), _ = phase.read_wrdata(folder / "refdelay.txt")
    edges = phase.rising_edges(time_s, ref, vdd / 2)
    if len(edges) != 1 or not 0 < edges[0] - edge_at < 100e-12:
        raise spicerun.SimulationError(f"the REF path gave rising edges at {edges}")
    return float(edges[0] - edge_at)


def reference_edges(fb_edges, first_index, delay=0.0):
    """REF source edges that put the REF pin PHASE_STEP ahead of each FB edge from first_index, given the
    REF path delay, with one extra early pulse to clear the PFD."""
    start = fb_edges[first_index] - PHASE_STEP - delay
    previous = fb_edges[first_index - 1] if first_index > 0 else 0.0
    extra = max(previous + 0.3e-9, start - 1.5e-9)
    if start - extra < 0.8e-9:
        raise spicerun.SimulationError("no room for the clearing REF pulse before the first paired edge")
    edges = [(extra, extra + 0.4e-9)]
    for k in range(SETTLE_REF_CYCLES + 4):
        rise = start + k * TREF
        edges.append((rise, rise + TREF / 2))
    return edges


def shared_charge(time_s, vctrl, nz, r, c2, until):
    """Charge that VCTRL lost at power-up, from the record of VCTRL and the filter's C1 node.

    The supply ramp charges the gates on VCTRL (the regulator's input pair above all) from C2, and
    R then refills C2 from C1. What R has carried up to until, plus what C2 still lacks there, is
    the charge the gates took."""
    time_s, vctrl, nz = (np.asarray(x, dtype=float) for x in (time_s, vctrl, nz))
    if not time_s[0] <= until <= time_s[-1]:
        raise ValueError("the record does not reach the time asked for")
    inside = time_s <= until
    carried = np.trapezoid((nz[inside] - vctrl[inside]) / r, time_s[inside])
    lacking = c2 * float(np.interp(until, time_s, nz - vctrl))
    return float(carried + lacking)


def preview(corner, start, folder):
    """The whole deck with the pump off: FB edges, the first one after SETTLED, the FB frequency
    error, and the VCTRL start that makes up for the charge the power-up takes from C2."""
    vdd = spicerun.corner_value(corner, "vdd")
    preview_stop = SETTLED + (PREVIEW_FB_EDGES + 0.5) * TREF
    spicerun.run(pll_deck(corner, start, preview_stop, [], None, "preview.txt"), folder, "preview")
    time_s, (ref, fb, vctrl, current, nz), _ = phase.read_wrdata(folder / "preview.txt")
    fb_edges = phase.rising_edges(time_s, fb, vdd / 2)
    first = int(np.searchsorted(fb_edges, SETTLED))
    if len(fb_edges) - first < 3:
        raise spicerun.SimulationError(f"the free-running PLL gave {len(fb_edges)} FB edges")
    # positive when FB is slow
    start_error = float(np.mean(np.diff(fb_edges[first + 1:]))) * FREF - 1
    r, _, c2 = filter_values(corner)
    c2 += spicerun.corner_value(corner, "cwire")
    boost = start.get("boost", 0.0) + shared_charge(time_s, vctrl, nz, r, c2, SETTLED) / c2
    return fb_edges, first, start_error, boost


def start_state(corner, blocks, folder):
    """Free-running previews with the pump off, which set where the closed-loop run starts.

    With every node at 0 V, the supply ramp takes charge from C2 into the nodes around VCTRL, and
    R refills C2 from C1 over several R*C2 (about 6 ns), so VCTRL would still creep when the loop
    closes. The pump's nodes that sit at VCTRL in operation (replica, dump node, steering midpoints)
    therefore start there (cp_ic), which cut the drop from 37 to 17 mV at ss. The first preview
    measures the charge the rest took, and later runs start C2 that much higher (the boost). Its
    frequency is taken while VCTRL still creeps, so the filter's start voltage is trimmed from the
    second preview on, until FB is within START_TOLERANCE (DR-6), in at most PREVIEWS runs.
    Returns the start, the last preview's FB edges, the first of them after SETTLED and the FB
    frequency error there."""
    start = dict(blocks)
    for attempt in range(PREVIEWS):
        fb_edges, first, start_error, boost = preview(corner, start, folder)
        print(f"preview {attempt}: vctrl {start['vctrl']:.6f} V, boost {start.get('boost', 0.0) * 1e3:.2f} mV,"
              f" FB frequency error {start_error * 100:+.4f}%")
        if attempt == 0:
            start["boost"] = boost
            continue
        if abs(start_error) < START_TOLERANCE or attempt == PREVIEWS - 1:
            break
        start["vctrl"] += start_error * N_LOOP * FREF / blocks["kvco"]
    return start, fb_edges, first, start_error


def run_loop(corner, blocks, folder):
    vdd = spicerun.corner_value(corner, "vdd")
    start, fb_edges, first, start_error = start_state(corner, blocks, folder)

    # closed loop: pump on just after the first paired FB edge
    delay = reference_delay(corner, folder)
    print(f"ref_path_ps = {delay * 1e12:.3f}")
    edges = reference_edges(list(fb_edges), first, delay)
    pump_on = fb_edges[first] + 0.3e-9
    stop = edges[1][0] + (SETTLE_REF_CYCLES + 0.5) * TREF
    spicerun.run(pll_deck(corner, start, stop, edges, pump_on, "loop.txt"), folder, "loop")
    time_s, (ref, fb, vctrl, current, _), _ = phase.read_wrdata(folder / "loop.txt")
    t_ref = phase.rising_edges(time_s, ref, vdd / 2)
    t_fb = phase.rising_edges(time_s, fb, vdd / 2)
    t_ref, t_fb = t_ref[t_ref > pump_on], t_fb[t_fb > pump_on]
    figures = phase.lock_figures(t_ref, t_fb, tref=TREF, window=phase.LOCK_WINDOW, t_stop=time_s[-1])
    window_start = time_s[-1] - phase.LOCK_WINDOW * TREF
    power = phase.power(time_s, vdd, current, window_start, time_s[-1])
    edges, errors = phase.phase_errors(t_ref, t_fb, TREF, time_s[-1])
    write_lock_record(folder / "lock.csv", time_s, vctrl, edges, errors)
    vctrl_end = float(np.mean(vctrl[time_s > window_start]))
    return figures | {"start_error": start_error, "power": power, "vctrl_end": vctrl_end, "vctrl_ic": start["vctrl"],
                      "errors": errors}


def model_agreement(corner, blocks, start_error, measured):
    """The linear model's response to the same start against the transistor loop's phase errors.

    The model takes the pump current and Kvco measured at this corner, the 40 ps step, and the
    start frequency error that the preview measured on the whole deck (positive when FB is slow).
    Both records start at the first REF edge that the pump answers."""
    p = loop_parameters(corner, blocks["icp"], blocks["kvco"], N_LOOP)
    cycles = len(measured) - 1
    offset_hz = -start_error * N_LOOP * FREF
    modelled = (model.phase_step_response(p, PHASE_STEP, cycles).error
                + model.frequency_step_response(p, offset_hz, cycles).error)
    return {"model_error_pct": phase.model_error_pct(modelled, measured, PHASE_STEP),
            "model_half_cycles": phase.half_time(modelled), "loop_half_cycles": phase.half_time(measured),
            "model_errors": modelled}


def write_lock_record(path, time_s, vctrl, ref_edges, errors):
    """time, vctrl and the phase error at each REF edge (empty between edges), for the lock plot."""
    step = max(1, len(time_s) // 4000)
    rows = {float(t): (float(v), "") for t, v in zip(time_s[::step], vctrl[::step])}
    for edge, error in zip(ref_edges, errors):
        rows[float(edge)] = (float(np.interp(edge, time_s, vctrl)), f"{error:.6e}")
    lines = ["time,vctrl,error"] + [f"{t:.6e},{v:.6f},{e}" for t, (v, e) in sorted(rows.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    folder = Path(options.dir or f"build/loop/{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    (folder / "trim").mkdir(exist_ok=True)
    (folder / "trim" / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    began = time.time()

    blocks = measure_blocks(options.corner, folder)
    print(f"band = {blocks['band']}")
    print(f"vctrl_start = {blocks['vctrl']:.6f}")
    print(f"f_start_ghz = {blocks['frequency'] / 1e9:.6f}")
    print(f"kvco_ghz_per_v = {blocks['kvco'] / 1e9:.4f}")
    print(f"trim_code = {blocks['code']}")
    print(f"icp_ua = {blocks['icp'] * 1e6:.3f}")

    result = run_loop(options.corner, blocks, folder)
    print(f"start_error_pct = {result['start_error'] * 100:.5f}")
    print(f"locked = {int(result['locked'])}")
    print(f"spe_ps = {result['spe_ps']:.3f}")
    print(f"spe_sign = {result['spe_sign']:+d}")
    print(f"drift_ps_per_cycle = {result['drift_ps_per_cycle']:.4f}")
    print(f"vctrl_ic = {result['vctrl_ic']:.6f}")
    print(f"vctrl_lock = {result['vctrl_end']:.5f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    agreement = model_agreement(options.corner, blocks, result["start_error"], result["errors"])
    np.savetxt(folder / "agreement.csv", np.column_stack([agreement["model_errors"], result["errors"]]),
               delimiter=",", header="model_error_s,loop_error_s", comments="")
    print(f"model_half_cycles = {agreement['model_half_cycles']:.3f}")
    print(f"loop_half_cycles = {agreement['loop_half_cycles']:.3f}")
    print(f"model_error_pct = {agreement['model_error_pct']:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
