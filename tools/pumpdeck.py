import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcell  # noqa: E402
import spicerun  # noqa: E402

ICP = 50e-6  # nominal pump current at vmid, the cp diode at 400 fins
EDGE = 15e-12
SETTLE_BAND = 5e-3
INVERTER = "INVx1_ASAP7_75t_L"
RING_LOAD_OHMS = 155  # VREG 0.45 V over the ring's 2.9 mA at tt (supply bench, band 8)


def code_bits(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 31:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def pwl(start, changes, vdd):
    """A PWL source text for a logic level starting at start and flipping at each (time, level)."""
    points = [(0.0, start)]
    for moment, level in changes:
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    return "pwl(" + " ".join(f"{moment:.4e} {level * vdd:g}" for moment, level in points) + ")"


def driven(name, start, changes, vdd):
    """Drive a pin through a kit inverter from a source of the opposite level."""
    inverse = [(moment, 1 - level) for moment, level in changes]
    return (f"V{name} s_{name} 0 {pwl(1 - start, inverse, vdd)}\n"
            f"Xd{name} 0 vdd s_{name} {name} {INVERTER}\n")


def fixture(corner, code, *, up=(0, []), dn=(0, []), cal_rst=(1, []), cal_clk=(0, []),
            pump_en=1, preset=(0, []), vtap=0.45):
    """The pump with its filter, real-edged inputs and a loaded cmp_out, ready for an analysis."""
    vdd = spicerun.corner_value(corner, "vdd")
    lines = [spicerun.header(corner), spicerun.netlist(["bias", "cp", "lf"]), kitcell.cell_text(INVERTER)]
    lines.append(f"Vsup vdd 0 {vdd}\n")

    # The default chgtol stalls the step at the comparator decision, where nodes carry only cwire.
    lines.append(".option method=trap chgtol=1e-16\n")

    # The decision latch is bistable, and an operating point at its metastable middle makes the
    # first steps regenerate so fast that the step collapses. Start it in one state.
    lines.append(f".ic v(cmp_out)=0 v(xcp.qb)={vdd}\n")

    # BIAS AND TAP
    lines.append(f"Vbias_en s_bias_en 0 {vdd}\nRbias_en s_bias_en bias_en 1k\n")
    lines.append("Rtsel0 tsel0 0 1k\nRtsel1 tsel1 0 1k\n")
    lines.append("Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap_bias bias\n")
    lines.append("Nireg ireg ireg 0 0 nmos_lvt l=42n nfin=4\n")
    lines.append(f"Vtap s_vtap 0 {vtap}\nRtap s_vtap vtap 10k\n")

    # STATIC CONTROLS
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"Vtrim{bit} s_trim{bit} 0 {level * vdd}\nRtrim{bit} s_trim{bit} trim{bit} 1k\n")
    lines.append(f"Ven s_pump_en 0 {pump_en * vdd}\nRen s_pump_en pump_en 1k\n")

    # CLOCKED CONTROLS
    lines.append(driven("up", up[0], up[1], vdd))
    lines.append(driven("upb", 1 - up[0], [(moment, 1 - level) for moment, level in up[1]], vdd))
    lines.append(driven("dn", dn[0], dn[1], vdd))
    lines.append(driven("dnb", 1 - dn[0], [(moment, 1 - level) for moment, level in dn[1]], vdd))
    lines.append(driven("cal_rst", cal_rst[0], cal_rst[1], vdd))
    lines.append(driven("cal_clk", cal_clk[0], cal_clk[1], vdd))
    lines.append(driven("preset", preset[0], preset[1], vdd))

    # PUMP, FILTER AND LOAD
    lines.append("Xcp vdd 0 up upb dn dnb vc icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap "
                 "cal_rst cal_clk cmp_out cp\n")
    lines.append("Xlf vctrl 0 lf\n")
    lines.append(f"Xload 0 vdd cmp_out cmp_load {INVERTER}\n")
    return "".join(lines)


def held(vctrl):
    """Hold VCTRL with a source; the ammeter sees the current the pump puts into it."""
    return f"Vam vc vctrl 0\nVhold vctrl 0 {vctrl}\n"


def pump_currents(corner, vctrl, code, folder):
    """Iup and Idn into VCTRL, each averaged over the flat part of a 10 ns pulse."""
    deck = (f"cp currents {corner} vctrl={vctrl} code={code}\n"
            + fixture(corner, code, up=(0, [(2e-9, 1), (12e-9, 0)]), dn=(0, [(14e-9, 1), (24e-9, 0)]))
            + held(vctrl)
            + ".control\ntran 5p 26n 0 20p\n"
            + "meas tran iup avg i(vam) from=5n to=12n\n"
            + "meas tran idn avg i(vam) from=17n to=24n\nprint iup idn\n.endc\n.end\n")
    result = spicerun.run(deck, folder, f"currents_{vctrl:.2f}_{code}")
    for name in ("iup", "idn"):
        if name not in result:
            raise spicerun.SimulationError(f"{name} was not measured")
    # i(vam) flows from vc to vctrl, so UP is positive and DN negative
    return result["iup"], -result["idn"]


def leakage(corner, vctrl, folder):
    """Current from the idle pump into VCTRL with preset low, from an operating point."""
    deck = (f"cp leakage {corner} vctrl={vctrl}\n" + fixture(corner, 16) + held(vctrl)
            + ".control\nop\nlet leak = i(vam)\nprint leak\n.endc\n.end\n")
    result = spicerun.run(deck, folder, f"leak_{vctrl:.2f}")
    if "leak" not in result:
        raise spicerun.SimulationError("leak was not printed")
    return result["leak"]


def settling_time(times, values, target, band=SETTLE_BAND):
    """Time after which values stay within band of target; None when the end is outside it."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform needs matching time and value columns")
    outside = [index for index, value in enumerate(values) if abs(value - target) > band]
    if not outside:
        return times[0]
    last = outside[-1]
    if last == len(values) - 1:
        return None
    return times[last + 1]


def preset_run(corner, vtap, folder, stop=1.5e-6, start=0.0, moved=""):
    """Move the filter from start to vtap with preset high from 1 ns; settling of VCTRL and of C1.

    moved holds .temp or .param lines that override the corner's header."""
    tag = f"preset_{start:.2f}_{vtap:.2f}"
    deck = (f"cp preset {corner} vtap={vtap} from {start}\n"
            + fixture(corner, 16, pump_en=0, preset=(0, [(1e-9, 1)]), vtap=vtap) + moved
            + f"Vam vc vctrl 0\n.ic v(vctrl)={start} v(xlf.nz)={start}\n"
            + f".tran 50p {stop:g} 0 0.5n\n"
            + f".control\nrun\nset wr_singlescale\nwrdata {tag}.txt v(vctrl) v(xlf.nz)\n.endc\n.end\n")
    spicerun.run(deck, folder, tag)
    table = spicerun.read_vectors(Path(folder) / f"{tag}.txt")
    times = [row[0] - 1e-9 for row in table]
    vctrl = [row[1] for row in table]
    stored = [row[2] for row in table]
    return settling_time(times, vctrl, vtap), settling_time(times, stored, vtap), vctrl[-1] - vtap
