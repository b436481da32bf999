#!/usr/bin/env python3
"""Pump balance: the REF-to-FB skew at which PFD and pump push no net charge into a held VCTRL.

Bias, regulator, PFD and pump on transistors; REF and FB come through kit inverters from 20 ps
PWL edges, VCTRL is a source at the lock voltage, and the regulator drives a resistor that draws
the ring's current in place of the ring (it only has to put the OTA's gate on VCTRL). The charge a
cycle is read over the last four of eight cycles at each skew; the balance is the static phase
error that the PFD and pump alone would give in lock (negative when FB leads). Design aid: it sized
the steering switches (doc/failures.md), and is not a sign-off bench.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "tools")]

import kitcell  # noqa: E402
import phase  # noqa: E402
import spicerun  # noqa: E402
from pumpdeck import RING_LOAD_OHMS  # noqa: E402

INVERTER = "INVx1_ASAP7_75t_L"
TREF = 4e-9
CYCLES = 8
FIRST = 1e-9
EDGE = 20e-12
SKEWS = (-20e-12, -10e-12, 0.0, 10e-12)


def clock(name, delay, vdd):
    """A 250 MHz clock through a kit inverter, its first rising edge at FIRST + delay."""
    points = [(0.0, vdd)]
    for k in range(CYCLES):
        rise = FIRST + k * TREF + delay
        points += [(rise, vdd), (rise + EDGE, 0.0), (rise + TREF / 2, 0.0), (rise + TREF / 2 + EDGE, vdd)]
    pwl = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    return f"V{name} s_{name} 0 PWL({pwl})\nX{name}_drv 0 vdd s_{name} {name} {INVERTER}\nC{name} {name} 0 {{cwire}}\n"


def deck(corner, vctrl, code, skew):
    vdd = spicerun.corner_value(corner, "vdd")
    trims = "".join(f"Vtrim{bit} trim{bit} 0 {((code >> bit) & 1) * vdd:g}\n" for bit in range(5))
    return f"""pump balance at skew {skew * 1e12:+.1f} ps
{spicerun.header(corner)}
{spicerun.netlist(['bias', 'reg', 'pfd', 'cp'])}
.include {INVERTER}.sp
Vdd vdd 0 {vdd}
Vctl vctrl 0 {vctrl}
{trims}Vbias_en bias_en 0 {vdd}
Vtsel0 tsel0 0 0
Vtsel1 tsel1 0 0
Vreg_en reg_en 0 {vdd}
Vpump_en pump_en 0 {vdd}
Vpreset preset 0 0
Vcal_rst cal_rst 0 {vdd}
Vcal_clk cal_clk 0 0
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Xreg vdd 0 vctrl vreg reg_en ireg reg
Rring vreg 0 {RING_LOAD_OHMS}
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb vctrl icp trim0 trim1 trim2 trim3 trim4 pump_en preset vtap cal_rst cal_clk cmp_out cp
Ccmp cmp_out 0 1f
{clock('ref', 0.0, vdd)}{clock('fb', skew, vdd)}
.ic v(cmp_out)=0 v(xcp.qb)={vdd}
.options method=trap chgtol=1e-16
.control
tran 1e-12 {FIRST + CYCLES * TREF:.4e} 0 1e-12
wrdata balance.txt i(vctl)
quit
.endc
.end
"""


def charge_at(corner, vctrl, code, skew, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    spicerun.run(deck(corner, vctrl, code, skew), folder, "balance")
    time, (current,), _ = phase.read_wrdata(folder / "balance.txt")
    start = FIRST + (CYCLES - 5) * TREF - TREF / 8
    return phase.pump_charge(time, current, start, start + 4 * TREF, TREF)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vctrl", type=float, default=0.45)
    parser.add_argument("--code", type=int, default=13)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    options = parser.parse_args()
    folder = Path(options.dir or f"build/pump_offset/{options.corner}").resolve()
    with ThreadPoolExecutor(max(1, min(options.jobs, len(SKEWS)))) as pool:
        charges = list(pool.map(lambda skew: charge_at(options.corner, options.vctrl, options.code, skew,
                                                       folder / f"skew{skew * 1e12:+.0f}"), SKEWS))
    for skew, charge in zip(SKEWS, charges):
        print(f"skew {skew * 1e12:+5.1f} ps: {charge * 1e15:+.4f} fC a cycle")
    print(f"balance_skew_ps = {phase.balance_skew(SKEWS, charges) * 1e12:.3f}")


if __name__ == "__main__":
    main()
