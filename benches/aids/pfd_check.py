"""Pulse widths, reset overlap and path skew of the phase-frequency detector at one corner."""

import argparse
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import kitcell  # noqa: E402
import spicerun  # noqa: E402

OFFSETS_PS = [-50, -10, 0, 10, 50]  # fb delay after ref; positive means ref leads
PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
EDGE = 15e-12
LOAD = 1.5e-15
MEASURE_AFTER = 2 * PERIOD + 0.2e-9  # third cycle, once the latches have settled
AREA_FROM = PERIOD + 0.2e-9           # second and third cycles
AREA_CYCLES = 2
EXTRA_LIMIT_PS = 10.0
EDGES = ["up_rise", "up_fall", "dn_rise", "dn_fall"]


# MEASUREMENT

def widths(edges):
    """UP and DN widths and their difference, in ps, from the four mid-rail crossing times of one cycle."""
    missing = [name for name in EDGES if name not in edges]
    if missing:
        raise ValueError(f"missing edge times: {', '.join(missing)}")
    up = edges["up_fall"] - edges["up_rise"]
    dn = edges["dn_fall"] - edges["dn_rise"]
    if up <= 0 or dn <= 0:
        raise ValueError(f"a pulse ends before it starts (up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps)")
    return up * 1e12, dn * 1e12, (up - dn) * 1e12


def overlap(edges):
    """Time in ps that UP and DN are both above mid-rail."""
    widths(edges)
    both = min(edges["up_fall"], edges["dn_fall"]) - max(edges["up_rise"], edges["dn_rise"])
    return max(both, 0.0) * 1e12


def zero_offset(offsets, nets):
    """Offset in ps at which UP minus DN crosses zero, interpolated between the bracketing points."""
    if len(offsets) != len(nets) or len(offsets) < 2:
        raise ValueError("need at least two offsets, each with one net width")
    pairs = sorted(zip(offsets, nets))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y0 == 0:
            return float(x0)
        if y0 < 0 < y1:
            return x0 - y0 * (x1 - x0) / (y1 - y0)
    if pairs[-1][1] == 0:
        return float(pairs[-1][0])
    raise ValueError("UP minus DN does not rise through zero over the offsets")


def slope(offsets, nets, low, high):
    """Change of UP minus DN per ps of offset between two of the offsets."""
    table = dict(zip(offsets, nets))
    if low not in table or high not in table or low == high:
        raise ValueError(f"offsets {low} and {high} ps are not both measured")
    return (table[high] - table[low]) / (high - low)


def extra_high_time(width_ps, area_ps, cycles=AREA_CYCLES, limit_ps=EXTRA_LIMIT_PS):
    """High time per cycle beyond the measured pulse, in ps, or raise when it passes the limit.

    area_ps is the time integral of the output over the cycles, divided by VDD. An arm latch
    that fails to clear sets its output again after the reset, and the edge measures, which
    take the first pulse of a cycle, do not see that."""
    if not all(math.isfinite(value) for value in (width_ps, area_ps)) or cycles < 1:
        raise ValueError("width and area must be finite numbers over at least one cycle")
    extra = area_ps / cycles - width_ps
    if extra > limit_ps:
        raise ValueError(f"output high {extra:.1f} ps a cycle beyond its {width_ps:.1f} ps pulse")
    return extra


def wrong_signs(offsets, nets):
    """Offsets whose net width has the wrong sign (UP must be wider when ref leads fb)."""
    return [offset for offset, net in zip(offsets, nets) if offset != 0 and net * offset <= 0]


# DECK

def deck(corner, inverter):
    vdd = spicerun.corner_value(corner, "vdd")
    mid = vdd / 2
    lines = [
        f"pfd check at {corner}",
        spicerun.header(corner),
        f".include {inverter}",
        spicerun.netlist(["pfd"]),
        "Vsup vdd 0 {vdd}",
    ]
    for index, offset in enumerate(OFFSETS_PS):
        ref_delay = FIRST_EDGE
        fb_delay = FIRST_EDGE + offset * 1e-12
        width = PERIOD / 2 - EDGE
        # kit inverters give the inputs real edges, so the sources run inverted
        lines += [
            f"Vref{index} sref{index} 0 PULSE({{vdd}} 0 {ref_delay} {EDGE} {EDGE} {width} {PERIOD})",
            f"Vfb{index} sfb{index} 0 PULSE({{vdd}} 0 {fb_delay} {EDGE} {EDGE} {width} {PERIOD})",
            f"Xiref{index} 0 vdd sref{index} ref{index} INVx1_ASAP7_75t_L",
            f"Xifb{index} 0 vdd sfb{index} fb{index} INVx1_ASAP7_75t_L",
            f"Cref{index} ref{index} 0 {{cwire}}",
            f"Cfb{index} fb{index} 0 {{cwire}}",
            f"Xpfd{index} vdd 0 ref{index} fb{index} up{index} upb{index} dn{index} dnb{index} pfd",
        ]
        for port in ("up", "upb", "dn", "dnb"):
            lines.append(f"C{port}{index} {port}{index} 0 {{{LOAD}+cwire}}")
        for signal in ("up", "dn"):
            lines += [
                f".meas tran {signal}_rise_{index} WHEN v({signal}{index})={mid} RISE=1 TD={MEASURE_AFTER}",
                f".meas tran {signal}_fall_{index} WHEN v({signal}{index})={mid} FALL=1 TD={MEASURE_AFTER}",
                f".meas tran {signal}_max_{index} MAX v({signal}{index}) FROM={MEASURE_AFTER} TO={MEASURE_AFTER + PERIOD / 2}",
                f".meas tran {signal}_peak_{index} param='{signal}_max_{index}'",
                f".meas tran {signal}_integral_{index} INTEG v({signal}{index}) FROM={AREA_FROM} TO={AREA_FROM + AREA_CYCLES * PERIOD}",
                f".meas tran {signal}_area_{index} param='{signal}_integral_{index}'",
            ]
        if offset == 0:
            for signal in ("up", "dn"):
                lines += [
                    f".meas tran {signal}_cross_rise FIND v({signal}{index}) WHEN v({signal}{index})=v({signal}b{index}) CROSS=1 TD={MEASURE_AFTER}",
                    f".meas tran {signal}_cross_fall FIND v({signal}{index}) WHEN v({signal}{index})=v({signal}b{index}) CROSS=2 TD={MEASURE_AFTER}",
                ]
    lines += [
        ".option method=trap",
        f".tran 0.5p {AREA_FROM + AREA_CYCLES * PERIOD} 0 1p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    folder = Path(args.dir or ROOT / "build" / "pfd" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    inverter = folder / "inv.sp"
    inverter.write_text(kitcell.cell_text("INVx1_ASAP7_75t_L"))

    vdd = spicerun.corner_value(args.corner, "vdd")
    try:
        found = spicerun.run(deck(args.corner, inverter.name), folder, "pfd_check")
        nets, rows = [], []
        for index, offset in enumerate(OFFSETS_PS):
            edges = {name: found[f"{name}_{index}"] for name in EDGES if f"{name}_{index}" in found}
            up, dn, net = widths(edges)
            for signal, width in (("up", up), ("dn", dn)):
                extra_high_time(width, found[f"{signal}_area_{index}"] / vdd * 1e12)
            nets.append(net)
            rows.append((offset, up, dn, net))
            if offset == 0:
                both = overlap(edges)
        skew = zero_offset(OFFSETS_PS, nets)
        gain_inner = slope(OFFSETS_PS, nets, -10, 10)
        gain_outer = slope(OFFSETS_PS, nets, 10, 50)
        peak = min(found[f"{signal}_peak_{index}"] for signal in ("up", "dn") for index in range(len(OFFSETS_PS)))
        crossings = {name: found[name] for name in ("up_cross_rise", "up_cross_fall", "dn_cross_rise", "dn_cross_fall")}
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(f"pfd_check failed: {error}")
        return 1

    print(f"corner {args.corner}, schematic")
    print(f"{'fb delay (ps)':>14} {'up (ps)':>9} {'dn (ps)':>9} {'up-dn (ps)':>11}")
    for offset, up, dn, net in rows:
        print(f"{offset:>14} {up:>9.2f} {dn:>9.2f} {net:>11.2f}")
    print(f"overlap_ps = {both:.2f}")
    print(f"skew_ps = {skew:.2f}")
    print(f"gain_inner = {gain_inner:.3f}")
    print(f"gain_outer = {gain_outer:.3f}")
    print(f"peak_min_pct = {100 * peak / vdd:.1f}")
    for name, value in crossings.items():
        print(f"{name}_pct = {100 * value / vdd:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")

    wrong = wrong_signs(OFFSETS_PS, nets)
    if wrong:
        print(f"pfd_check failed: wrong sign at fb delay {wrong} ps")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
