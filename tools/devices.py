"""Measure nmos_lvt and pmos_lvt at each corner and write doc/devices.md."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

LENGTHS = ["21n", "42n"]
ITH_PER_FIN = 100e-9  # constant-current threshold
VDS_ANALOG = 0.35
VGS_ANALOG = 0.45


def deck(corner, kind, length):
    sign = 1 if kind == "nmos" else -1
    vdd = spicerun.corner_value(corner, "vdd")
    source = "0" if kind == "nmos" else "vdd"
    body = "0" if kind == "nmos" else "vdd"
    return f"""device sweep {kind} {length}
{spicerun.header(corner)}
Vsup vdd 0 {vdd}
Vg g 0 0
Vd d 0 0
N1 d g {source} {body} {kind}_lvt l={length} nfin=1
.control
set wr_singlescale
set wr_vecnames
* transfer at low and full drain bias, then output at the analog gate bias
let vs = {0 if kind == 'nmos' else vdd}
alter vd = {f'vs + {sign}*0.05'}
dc vg 0 {vdd} 0.005
wrdata lin.txt -i(vd)
alter vd = {vdd if kind == 'nmos' else 0}
dc vg 0 {vdd} 0.005
wrdata sat.txt -i(vd)
alter vd = {f'vs + {sign}*{VDS_ANALOG}'}
dc vg 0 {vdd} 0.005
wrdata ana.txt -i(vd)
alter vg = {f'vs + {sign}*{VGS_ANALOG}'}
dc vd 0 {vdd} 0.005
wrdata out.txt -i(vd)
quit
.endc
.end
"""


def load(folder, name):
    table = np.array(spicerun.read_vectors(Path(folder) / name))
    return table[:, 0], table[:, 1]


def measure(corner, kind, length, folder):
    spicerun.run(deck(corner, kind, length), folder, "sweep")
    vdd = spicerun.corner_value(corner, "vdd")
    sign = 1 if kind == "nmos" else -1

    def overdrive(v):
        return v if kind == "nmos" else vdd - v

    vg, i_lin = load(folder, "lin.txt")
    vgs = overdrive(vg)
    order = np.argsort(vgs)
    vgs, i_lin = vgs[order], np.abs(i_lin[order])
    vth = float(np.interp(ITH_PER_FIN, i_lin, vgs))

    vg, i_sat = load(folder, "sat.txt")
    i_on = float(np.max(np.abs(i_sat)))

    vg, i_ana = load(folder, "ana.txt")
    vgs = overdrive(vg)
    order = np.argsort(vgs)
    vgs, i_ana = vgs[order], np.abs(i_ana[order])
    gm = np.gradient(i_ana, vgs)
    i_bias = float(np.interp(VGS_ANALOG, vgs, i_ana))
    gm_id = float(np.interp(VGS_ANALOG, vgs, gm / np.maximum(i_ana, 1e-15)))

    vd, i_out = load(folder, "out.txt")
    vds = vd if kind == "nmos" else vdd - vd
    order = np.argsort(vds)
    vds, i_out = vds[order], np.abs(i_out[order])
    gds = float(np.interp(VDS_ANALOG, vds, np.gradient(i_out, vds)))
    gain = gm_id * i_bias / gds if gds > 0 else float("inf")
    return {"vth": vth, "ion": i_on, "ibias": i_bias, "gmid": gm_id, "ro": 1 / gds, "gain": gain}


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/devices")
    rows = []
    for corner in ["tt", "ss", "ff"]:
        for kind in ["nmos", "pmos"]:
            for length in LENGTHS:
                result = measure(corner, kind, length, out / f"{corner}_{kind}_{length}")
                rows.append((corner, kind, length, result))
                print(f"{corner} {kind} {length} " + " ".join(f"{k}={v:.4g}" for k, v in result.items()))
    lines = [
        "# ASAP7 LVT device data",
        "",
        "Made by `make devices` (tools/devices.py), one fin, at each corner's process, supply and temperature.",
        "All figures are from ngspice on the kit's BSIM-CMG models (schematic).",
        "",
        f"- Vth is the gate voltage at {ITH_PER_FIN * 1e9:.0f} nA per fin with |Vds| = 50 mV.",
        "- Ion is the drain current at |Vgs| = |Vds| = VDD.",
        f"- Ibias, gm/Id and ro are taken at |Vgs| = {VGS_ANALOG} V and |Vds| = {VDS_ANALOG} V; gain is gm·ro there.",
        "",
        "| corner | device | L | Vth (mV) | Ion (uA/fin) | Ibias (uA/fin) | gm/Id (1/V) | ro (kOhm) | gm·ro |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, kind, length, r in rows:
        lines.append(f"| {corner} | {kind}_lvt | {length} | {r['vth'] * 1e3:.0f} | {r['ion'] * 1e6:.1f} | "
                     f"{r['ibias'] * 1e6:.2f} | {r['gmid']:.1f} | {r['ro'] / 1e3:.0f} | {r['gain']:.1f} |")
    Path("doc").mkdir(exist_ok=True)
    Path("doc/devices.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
