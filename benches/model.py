"""Model bench: block measurements at the corner, and the sampled loop over N and mismatch seeds."""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

from model import sampled  # noqa: E402
import blocks  # noqa: E402
import budget  # noqa: E402
import kitcell  # noqa: E402
import rtl  # noqa: E402
import spicerun  # noqa: E402
import trimsearch  # noqa: E402

INVERTER = "INVx1_ASAP7_75t_L"
# The gain is read 5 ps either side of the balance, which lies within 1 ps of zero at every corner,
# so no skew beyond 12 ps is ever read.
MODEL_SKEWS = (-12e-12, -6e-12, -3e-12, 0.0, 3e-12, 6e-12, 12e-12)
RNM_NAMES = (["fref_hz"] + [f"ring_hz_b{band}" for band in range(16)]
             + ["ring_table_v", "ring_gain_per_v", "ring_curve_per_v2", "ring_stop_v", "reg_pole_hz", "reg_offset_v",
                "icp_up_a", "idn_code0_a", "idn_code31_a", "cal_offset_a", "preset_r_ohm",
                "vtap_low_v", "vtap_mid_v", "vtap_high_v", "lf_r_ohm", "lf_c1_f", "lf_c2_f",
                "div_delay_s", "pfd_reset_s"])

RNM_NOTES = {
    "ring_table_v": "VCTRL of the band frequencies above, the bias block's vmid tap",
    "ring_stop_v": "band 0 gives fewer than two edges in 8 ns below this (about 250 MHz)",
    "cal_offset_a": "from the trim code at the N = 16 lock VCTRL and the vmid currents, to half an LSB",
    "reg_offset_v": "after a 10 mV VCTRL step at the N = 16 lock point",
}


# TRIM

def trim_code(corner, vctrl, folder):
    """Trim code at VCTRL from comparator steps on transistors, started at the replica's operating-point code.

    The MSB-first search takes five transient steps. The operating point leaves out the comparator's
    offset but lands within a code of the transistor search at tt, ss and ff, so the walk from it
    usually needs two steps."""
    folder = Path(folder)
    guess, _ = trimsearch.binary_search(lambda trial: budget.replica_current(corner, vctrl, trial, folder) > 0)
    print(f"trim_code_op = {guess}")
    trace = []

    def decide(code):
        weak, swing = trimsearch.compare(corner, vctrl, code, folder)
        print(f"step {len(trace)}: code {code:2d} cmp_out {int(weak)} vrep-vctrl {swing:.1f} mV")
        trace.append(code)
        return weak

    code, pinned = trimsearch.flip_search(decide, guess)
    if pinned:
        raise trimsearch.TrimPinned(code)
    return code


# MEASUREMENTS

def measure(corner, folder):
    """Every block figure that the sampled loop and the real-number models take, at the corner."""
    found = {}

    # bands the search visits, ring gain, lock points
    vmid = blocks.vmid_tap(corner, folder / "bias")
    table = blocks.BandTable(corner, folder, vmid)
    band = blocks.controller_band(table.frequency, blocks.N_LOOP * blocks.FREF)
    gain, curve = blocks.ring_fit(corner, band, table, folder)
    points = blocks.fitted_lock_points(table, gain, curve)
    lock = points[blocks.N_LOOP]
    found |= {"vmid": vmid, "table": table, "gain": gain, "curve_per_v2": curve, "points": points}
    print(f"cpu_ring_s = {blocks.cpu_seconds():.1f}", flush=True)

    # trim and pump at the N = 16 lock
    code = trim_code(corner, lock["vctrl"], folder / "trim")
    sweep = blocks.pump_sweep(corner, lock["vctrl"], code, folder / "pump", MODEL_SKEWS)
    up, down = blocks.pump_dc(corner, lock["vctrl"], code, folder / "pump")
    found |= {"code": code, "charge": sweep["curve"], "pfd_delay": sweep["pfd_delay"],
              "pfd_reset": sweep["pfd_reset"], "icp": (up + down) / 2}
    print(f"cpu_pump_s = {blocks.cpu_seconds():.1f}", flush=True)

    # regulator with the ring as load
    pole, offset = blocks.reg_pole(corner, band, lock["vctrl"], table[band]["gate"], folder)
    found |= {"reg_pole": pole, "reg_offset": offset}
    print(f"cpu_regulator_s = {blocks.cpu_seconds():.1f}", flush=True)

    found["div_delay"] = blocks.divider_delay(corner, folder / "div")
    return found


def rnm_measurements(corner, folder, found):
    """The real-number model figures that the loop itself does not need."""
    found["table"].complete()
    up, idn_code0 = blocks.pump_dc(corner, found["vmid"], 0, folder / "pump")
    _, idn_code31 = blocks.pump_dc(corner, found["vmid"], 31, folder / "pump")
    taps = blocks.preset_taps(corner, folder / "bias")
    return {"icp_up": up, "idn_code0": idn_code0, "idn_code31": idn_code31, "taps": taps,
            "preset_r": blocks.preset_resistance(corner, taps["mid"], folder / "pump"),
            "ring_stop": blocks.ring_stop(corner, folder)}


# SAMPLED LOOP

def loop_by_n(corner, found):
    delay = found["pfd_delay"] + found["div_delay"]
    return {n: blocks.loop_parameters(corner, found["icp"], point["kvco"], n, found["reg_pole"], delay)
            for n, point in found["points"].items()}


def worst_with_nominal(worst, nominal):
    """The seeds' worst figures, each replaced by the nominal loop's where that is worse (seed 0)."""
    worst = dict(worst)
    for key, pick in (("bw_min", min), ("bw_max", max), ("peaking_max", max)):
        seed_key = "peaking_seed" if key == "peaking_max" else f"{key}_seed"
        if pick(worst[key], nominal[key]) != worst[key]:
            worst[key], worst[seed_key] = nominal[key], 0
    return worst


# PARAMETER FILE

def rnm_values(corner, found, extra):
    r, c1, c2 = blocks.filter_values(corner)
    table = found["table"]
    # The search stops at the last code with DN too weak, so the decision changes half an LSB above it.
    lsb = (extra["idn_code31"] - extra["idn_code0"]) / 31
    cal_offset = extra["idn_code0"] + (found["code"] + 0.5) * lsb - extra["icp_up"]
    values = {"fref_hz": blocks.FREF}
    values |= {f"ring_hz_b{band}": table[band]["frequency"] for band in range(16)}
    values |= {"ring_table_v": table.vmid, "ring_gain_per_v": found["gain"], "ring_curve_per_v2": found["curve_per_v2"],
               "ring_stop_v": extra["ring_stop"], "reg_pole_hz": found["reg_pole"],
               "reg_offset_v": found["reg_offset"], "icp_up_a": extra["icp_up"],
               "idn_code0_a": extra["idn_code0"], "idn_code31_a": extra["idn_code31"],
               "cal_offset_a": cal_offset, "preset_r_ohm": extra["preset_r"],
               "vtap_low_v": extra["taps"]["low"], "vtap_mid_v": extra["taps"]["mid"],
               "vtap_high_v": extra["taps"]["high"], "lf_r_ohm": r, "lf_c1_f": c1, "lf_c2_f": c2,
               "div_delay_s": found["div_delay"], "pfd_reset_s": found["pfd_reset"]}
    return values


def rnm_text(values, first_line):
    missing = [name for name in RNM_NAMES if name not in values]
    if missing:
        raise ValueError(f"parameter file lacks {', '.join(missing)}")
    lines = [f"# {first_line}"] + [f"{name} {values[name]:.6e}" + (f"  # {RNM_NOTES[name]}" if name in RNM_NOTES else "")
                                    for name in RNM_NAMES]
    return "\n".join(lines) + "\n"


def loop_case(p, curve, corner):
    """The N = 16 loop and its charge curve as `name value` and `curve SKEW CHARGE` lines."""
    lines = [f"# sampled loop at N = {p.n}, {corner}, from benches/model.py (schematic block runs)"]
    lines += [f"{name} {getattr(p, name):.6e}" for name in ("r", "c1", "c2", "kvco_hz_per_v", "n", "f_reg_pole", "t_delay")]
    lines += [f"curve {skew:.6e} {charge:.6e}" for skew, charge in zip(curve.skew_s, curve.charge_c)]
    return "\n".join(lines) + "\n"


# BENCH

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    corner = options.corner
    folder = Path(options.dir or f"build/model/{corner}").resolve()
    for place in (folder, folder / "trim", folder / "coldstart"):
        place.mkdir(parents=True, exist_ok=True)
    (folder / "inverter.sp").write_text(kitcell.cell_text(INVERTER))
    (folder / "trim" / f"{INVERTER}.sp").write_text(kitcell.cell_text(INVERTER))
    began = time.time()

    # the nominal netlist, read once before the seeds point SIGNOFF_NETLIST at their own copies
    cells = spicerun.netlist()
    found = measure(corner, folder)
    by_n = loop_by_n(corner, found)
    nominal = sampled.sweep(by_n, found["charge"])
    lock = found["points"][blocks.N_LOOP]
    print(f"trim_code = {found['code']}")
    print(f"icp_ua = {found['icp'] * 1e6:.3f}")
    print(f"gain_ua = {nominal['gain'] * 1e6:.3f}")
    print(f"balance_ps = {found['charge'].balance() * 1e12:.3f}")
    print(f"pfd_delay_ps = {found['pfd_delay'] * 1e12:.2f}")
    print(f"pfd_reset_ps = {found['pfd_reset'] * 1e12:.2f}")
    print(f"div_delay_ps = {found['div_delay'] * 1e12:.2f}")
    print(f"reg_pole_mhz = {found['reg_pole'] / 1e6:.1f}")
    print(f"ring_gain_per_v = {found['gain']:.4f}")
    print(f"vmid_v = {found['vmid']:.4f}")
    for n in blocks.N_ALL:
        point = found["points"][n]
        print(f"band_n{n} = {point['band']}")
        print(f"vctrl_n{n} = {point['vctrl']:.4f}")
        print(f"kvco_ghz_per_v_n{n} = {point['kvco'] / 1e9:.3f}")
        print(f"bw_mhz_n{n} = {nominal['bandwidths'][n] / 1e6:.3f}")
        print(f"peaking_db_n{n} = {nominal['peaking'][n]:.3f}")
    print(f"bw_min_nominal_mhz = {nominal['bw_min'] / 1e6:.3f}")
    print(f"bw_max_nominal_mhz = {nominal['bw_max'] / 1e6:.3f}")
    print(f"peaking_nominal_db = {nominal['peaking_max']:.3f}")

    # The rows take the worst of the nominal loop and the seeds, so a nominal loop that already
    # misses one ends the bench here, before the seeds, the noise budget and the cold start.
    figures = {"bw_min_mhz": nominal["bw_min"] / 1e6, "bw_max_mhz": nominal["bw_max"] / 1e6,
               "peaking_db": nominal["peaking_max"]}
    missed = spicerun.missed_rows("model", figures)
    if missed:
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
        print(f"model bench: the nominal loop misses {', '.join(missed)}, so the seeds, the noise budget and "
              "the cold start were not run", file=sys.stderr)
        print(f"cpu_s = {blocks.cpu_seconds():.1f}")
        return

    # MISMATCH SEEDS
    # Each seed's pump at the N = 16 lock VCTRL with the code its own replica trims to, by operating
    # points; its gain is the nominal curve's scaled by its Icp.
    before = blocks.cpu_seconds()
    pumps = budget.seed_gains(corner, folder / "seeds", lock["vctrl"], found["icp"], nominal["gain"], cells)
    gains = {seed: pump["gain"] for seed, pump in pumps.items()}
    worst = sampled.seed_sweep(by_n, gains, budget.SEEDS)
    for seed, pump in pumps.items():
        print(f"trim_code_s{seed} = {pump['code']}")
        print(f"icp_ua_s{seed} = {pump['icp'] * 1e6:.3f}")
        print(f"gain_ua_s{seed} = {pump['gain'] * 1e6:.3f}")
        print(f"bw_min_mhz_s{seed} = {worst['by_seed'][seed]['bw_min'] / 1e6:.3f}")
        print(f"bw_max_mhz_s{seed} = {worst['by_seed'][seed]['bw_max'] / 1e6:.3f}")
        print(f"peaking_db_s{seed} = {worst['by_seed'][seed]['peaking_max']:.3f}")
    currents = [pump["icp"] for pump in pumps.values()]
    print(f"icp_min_ua = {min(currents) * 1e6:.3f}")
    print(f"icp_max_ua = {max(currents) * 1e6:.3f}")
    worst = worst_with_nominal(worst, nominal)
    print(f"bw_min_seed = {worst['bw_min_seed']}")
    print(f"bw_max_seed = {worst['bw_max_seed']}")
    print(f"peaking_seed = {worst['peaking_seed']}")
    print(f"bw_min_mhz = {worst['bw_min'] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max'] / 1e6:.3f}")
    print(f"peaking_db = {worst['peaking_max']:.3f}")
    print(f"cpu_seeds_s = {blocks.cpu_seconds() - before:.1f}")
    print(f"loop_cpu_s = {blocks.cpu_seconds():.1f}", flush=True)

    # A loop that already misses its bandwidth or peaking is not worth a noise budget or a cold start.
    figures = {"bw_min_mhz": worst["bw_min"] / 1e6, "bw_max_mhz": worst["bw_max"] / 1e6,
               "peaking_db": worst["peaking_max"]}
    missed = spicerun.missed_rows("model", figures)
    if missed:
        print(f"model bench: the loop misses {', '.join(missed)}, so the noise budget and the cold start "
              "were not run", file=sys.stderr)
        print(f"cpu_s = {blocks.cpu_seconds():.1f}")
        return

    # NOISE BUDGET
    before = blocks.cpu_seconds()
    point = budget.from_model(found, by_n[blocks.N_LOOP], nominal["gain"])
    jitter = budget.seed_jitter(corner, folder / "budget", point, gains)
    budget.report_seeds(jitter)
    print(f"cpu_budget_s = {blocks.cpu_seconds() - before:.1f}", flush=True)

    (folder / "sampled_loop.txt").write_text(loop_case(by_n[blocks.N_LOOP], found["charge"], corner))

    extra = rnm_measurements(corner, folder, found)
    values = rnm_values(corner, found, extra)
    params = folder / "rnm_params.txt"
    params.write_text(rnm_text(values, f"written by benches/model.py at {corner} from its own block runs (schematic)"))

    # COLD START
    # The real-number models around the RTL take the parameters just measured. Their cold start at
    # N = 16 must pick the band that the loop above was measured in.
    starts = {blocks.N_LOOP: rtl.cold_start_result(folder / "coldstart", params, blocks.N_LOOP)}
    blocks.require_band(corner, lock["band"], starts[blocks.N_LOOP]["band"])
    print(f"band_check_n{blocks.N_LOOP} = {lock['band']}")
    starts |= {n: rtl.cold_start_result(folder / "coldstart", params, n) for n in blocks.N_ALL if n != blocks.N_LOOP}
    for n, result in sorted(starts.items()):
        print(f"coldstart_band_n{n} = {result['band']}")
        print(f"lock_time_us_n{n} = {result['lock_us']:.4f}")
    print(f"lock_time_us = {max(result['lock_us'] for result in starts.values()):.4f}")
    print(f"cpu_s = {blocks.cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, trimsearch.TrimPinned, rtl.BenchError, ValueError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
