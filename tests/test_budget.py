import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import budget  # noqa: E402
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 250e-12


# IMPULSE SENSITIVITY

def kicked_edges(shifts, gap=3, drift=0.0):
    """Rising crossings of a ring of PERIOD whose edges move by shifts[k] after kick k, with a slow
    quadratic drift of the period, and the kick times a third of a period after an edge."""
    count = (len(shifts) + 1) * gap + 1
    edges = np.arange(count, dtype=float)
    times = edges * PERIOD + drift * edges ** 2
    kicks = (np.arange(len(shifts)) + 1) * gap * PERIOD + PERIOD / 3
    for kick, shift in zip(kicks, shifts):
        times[times > kick] += shift
    return times, kicks


def test_each_kick_shift_is_read_back():
    shifts = [0.3e-12, -0.1e-12, 0.0, 0.05e-12]
    times, kicks = kicked_edges(shifts, drift=1e-15)
    found, residual = budget.kick_shifts(times, kicks, guard=0.5 * PERIOD)
    assert found == pytest.approx(shifts, abs=2e-15)
    assert residual < 5e-15


def test_a_later_edge_reads_as_a_positive_shift():
    times, kicks = kicked_edges([0.2e-12, -0.2e-12])
    found, _ = budget.kick_shifts(times, kicks, guard=0.5 * PERIOD)
    assert found[0] > 0 > found[1]


def test_too_few_edges_between_kicks_fail():
    times, kicks = kicked_edges([0.1e-12, 0.1e-12], gap=1)
    with pytest.raises(budget.MeasurementError):
        budget.kick_shifts(times, kicks, guard=0.5 * PERIOD)


def test_kicks_out_of_order_fail():
    times, kicks = kicked_edges([0.1e-12, 0.1e-12])
    with pytest.raises(budget.MeasurementError):
        budget.kick_shifts(times, kicks[::-1], guard=0.5 * PERIOD)


def test_the_kick_phase_is_measured_from_the_edge_before():
    times, kicks = kicked_edges([0.0, 0.0])
    assert budget.kick_phases(times, kicks) == pytest.approx([1 / 3, 1 / 3])


def test_a_kick_outside_the_edges_fails():
    times, kicks = kicked_edges([0.0])
    with pytest.raises(budget.MeasurementError):
        budget.kick_phases(times, [times[-1] + PERIOD])


def test_the_sensitivity_follows_a_known_shape():
    phases = (np.arange(24) + 0.3) / 24
    charges = np.full(24, 2e-15)
    known = 1e-4 * np.sin(2 * math.pi * phases)  # s/C
    grid, h = budget.sensitivity(phases, known * charges, charges, points=16)
    assert h == pytest.approx(1e-4 * np.sin(2 * math.pi * grid), abs=1e-4 * 0.03)


def test_the_schedule_steps_through_the_cycle_and_doubles_the_last_kicks():
    times, charges = budget.kick_schedule(PERIOD, 1e-9, count=4, gap=3, charge=1e-15, doubled=2, span=1.0)
    assert np.diff(times[:4]) == pytest.approx([3.25 * PERIOD] * 3)
    assert list(charges) == [1e-15] * 4 + [2e-15] * 2
    assert np.all(np.diff(times) > 2 * PERIOD)


def test_a_linear_ring_passes_and_a_doubled_kick_off_its_prediction_is_caught_either_way():
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.05, 0.55])
    charges = np.array([1.0, 1.0, 1.0, 1.0, 2.0, 2.0]) * 1e-15
    grid = (np.arange(400) + 0.5) / 400
    h = 1e-4 * np.cos(2 * math.pi * grid)
    exact = charges * 1e-4 * np.cos(2 * math.pi * phases)
    assert budget.linearity(phases, exact, charges, grid, h) == pytest.approx(0.0, abs=1e-3)
    for index in (4, 5):
        bent = exact.copy()
        bent[index] *= 2
        assert budget.linearity(phases, bent, charges, grid, h) > 0.9


def test_the_kick_source_holds_each_charge():
    text = budget.kick_source([1e-9, 2e-9], [1e-15, 2e-15], width=4e-12)
    numbers = [float(word) for word in text.replace("+", " ").split("PWL(")[1].rstrip(")\n").split()]
    points = np.array(numbers).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(3e-15, rel=1e-6)
    assert text.startswith("Ikick 0 p0 ")


# DEVICE NOISE

def test_the_ring_node_has_its_inverters_latches_and_reset():
    devices = budget.node_devices((ROOT / "ip" / "ring.sp").read_text())
    assert [name for name, _, _ in devices] == ["NP0", "NN0", "NLP0", "NLN0", "NRST0"]
    assert devices[0][1] == ["p0", "p3", "vreg", "vreg"]


def test_a_node_with_no_device_fails():
    with pytest.raises(budget.MeasurementError):
        budget.node_devices((ROOT / "ip" / "ring.sp").read_text(), node="nowhere")


def test_each_copy_gets_its_own_analysis_and_plot():
    devices = [("NA", ["p0", "p3", "vss", "vss"], "nmos_lvt l=42n nfin=8")]
    cards, analyses = budget.fixture_text(devices, {"p0": np.array([0.1, 0.2]), "p3": np.array([0.3, 0.4])})
    assert "Vg_NA_1 g_NA_1 0 0.400000" in cards
    assert "Cjd_NA_0 d_NA_0 0 {8*cjfin}" in cards
    assert "wrdata noise_NA_0.txt noise1.onoise_spectrum" in analyses
    assert "wrdata noise_NA_1.txt noise3.onoise_spectrum" in analyses


def test_a_net_without_a_bias_fails():
    devices = [("NA", ["p0", "p9", "vss", "vss"], "nmos_lvt l=42n nfin=8")]
    with pytest.raises(budget.MeasurementError):
        budget.fixture_text(devices, {"p0": np.array([0.1])})


def test_white_and_flicker_are_split():
    frequency = np.geomspace(1e5, 1e10, 26)
    white, corner = 1e-22, 2e6
    density = np.sqrt(white * (1 + corner / frequency))
    grid = np.geomspace(1e6, 1e8, 5)
    level, excess = budget.split_flicker(frequency, density, grid, white_hz=1e10)
    assert level == pytest.approx(white * (1 + corner / 1e10))
    assert excess == pytest.approx(white * corner / grid - white * corner / 1e10, rel=1e-3)


def test_a_garbled_spectrum_fails():
    with pytest.raises(budget.MeasurementError):
        budget.read_spectrum(CASES / "budget_noise_garbled.txt")


def test_a_spectrum_with_a_word_fails():
    with pytest.raises(spicerun.SimulationError):
        budget.read_spectrum(CASES / "budget_noise_word.txt")


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        budget.read_spectrum(tmp_path / "noise.txt")


def test_a_spectrum_short_of_the_band_fails():
    with pytest.raises(budget.MeasurementError):
        budget.on_grid([1e6, 1e7, 1e8], [1.0, 1.0, 1.0], np.array([1e6, 125e6]))


# SPECTRA

def test_integrating_a_known_random_walk_gives_its_rms():
    grid = np.geomspace(1e6, 125e6, 200)
    level = 1e-14  # s^2 Hz, so S = level/f^2
    expected = math.sqrt(level * (1 / 1e6 - 1 / 125e6))
    assert budget.rms_jitter(grid, level / grid ** 2) == pytest.approx(expected, rel=1e-3)
    assert budget.rms_jitter(grid, 2 * level / grid ** 2) == pytest.approx(math.sqrt(2) * expected, rel=1e-3)


def test_a_flat_spectrum_integrates_over_the_band_only():
    grid = np.geomspace(1e5, 1e9, 400)
    assert budget.rms_jitter(grid, np.full(400, 1e-30)) == pytest.approx(math.sqrt(1e-30 * 124e6), rel=1e-3)


@pytest.mark.parametrize("power", [np.full(200, np.nan), np.full(200, -1e-30)])
def test_a_garbled_density_fails(power):
    with pytest.raises(budget.MeasurementError):
        budget.rms_jitter(np.geomspace(1e6, 125e6, 200), power)


def test_a_grid_short_of_the_band_fails():
    with pytest.raises(budget.MeasurementError):
        budget.rms_jitter(np.geomspace(2e6, 125e6, 50), np.ones(50))


def test_white_noise_adds_through_the_mean_square_sensitivity():
    grid = np.array([1e6, 1e7])
    h = np.array([1e-4, -1e-4, 1e-4, -1e-4])
    white = np.full((1, 4), 1e-22)
    flicker = np.zeros((1, 4, 2))
    found = budget.ring_spectrum(grid, h, white, flicker, nodes=8)
    assert found == pytest.approx(8 * 1e-8 * 1e-22 / (2 * math.pi * grid) ** 2)


def test_flicker_cancels_when_the_sensitivity_averages_to_zero_and_adds_when_it_does_not():
    grid = np.array([1e6])
    white = np.zeros((1, 4))
    flicker = np.full((1, 4, 1), 1e-20)
    balanced = budget.ring_spectrum(grid, np.array([1e-4, -1e-4, 1e-4, -1e-4]), white, flicker, nodes=1)
    one_sided = budget.ring_spectrum(grid, np.array([1e-4, 1e-4, 1e-4, 1e-4]), white, flicker, nodes=1)
    assert balanced == pytest.approx([0.0], abs=1e-60)
    assert one_sided == pytest.approx(1e-8 * 1e-20 / (2 * math.pi * grid) ** 2)


def test_mismatched_noise_tables_fail():
    with pytest.raises(budget.MeasurementError):
        budget.ring_spectrum(np.array([1e6]), np.ones(4), np.ones((1, 3)), np.ones((1, 3, 1)))


def test_a_regulator_input_voltage_reaches_the_output_through_kvco():
    grid = np.array([1e6])
    found = budget.line_spectrum(grid, np.array([1e-16]), kvco=20e9, carrier=4e9, pole_hz=1e12)
    assert found == pytest.approx(25 * 1e-16 / (2 * math.pi * 1e6) ** 2, rel=1e-6)
    above = budget.line_spectrum(np.array([300e6]), np.array([1e-16]), 20e9, 4e9, pole_hz=300e6)
    assert above == pytest.approx(0.5 * 25 * 1e-16 / (2 * math.pi * 300e6) ** 2, rel=1e-6)


def test_the_filter_resistor_reaches_vctrl_below_its_pole_and_falls_above():
    r, c1, c2 = 1.3e3, 170e-12, 2.8e-12
    low, high = budget.resistor_to_vctrl(np.array([1e3, 1e10]), r, c1, c2)
    assert low == pytest.approx((c1 / (c1 + c2)) ** 2, rel=1e-6)
    assert high == pytest.approx(1 / (2 * math.pi * 1e10 * r * c2) ** 2, rel=1e-3)


def test_pump_noise_is_referred_to_time_at_its_duty():
    found = budget.pump_input(np.array([1e-22]), gain=40e-6, duty=0.01, flicker_power=np.array([1e-20]))
    assert found == pytest.approx((0.01 * 1e-22 + 1e-4 * 1e-20) * (4e-9 / 40e-6) ** 2)


@pytest.mark.parametrize("duty, gain", [(0.0, 40e-6), (1.0, 40e-6), (0.01, -40e-6)])
def test_an_impossible_duty_or_gain_fails(duty, gain):
    with pytest.raises(budget.MeasurementError):
        budget.pump_input(np.array([1e-22]), gain, duty, np.array([0.0]))


def test_a_reference_floor_reads_back_as_its_phase_noise():
    power = budget.reference_spectrum(np.array([1e6]), floor_dbc=-150.0, fref=250e6)
    assert budget.phase_noise_dbc(power, carrier=250e6) == pytest.approx([-150.0])
    assert budget.phase_noise_dbc(power, carrier=4e9) == pytest.approx([-150.0 + 20 * math.log10(16)])


def test_edge_jitter_spreads_over_half_the_reference_rate():
    grid = np.geomspace(1e6, 125e6, 50)
    found = budget.rms_jitter(grid, budget.edge_spectrum(grid, 1e-12, fref=250e6))
    assert found == pytest.approx(1e-12 * math.sqrt(2 * 124e6 / 250e6), rel=1e-3)


def test_path_jitter_grows_with_the_root_of_the_delay():
    one = budget.path_jitter(10e-12, 25.0, 0.7, 10e-12, 0.3e-15)
    kt = budget.BOLTZMANN * 298.15
    assert one == pytest.approx(math.sqrt(kt / 0.3e-15) * 10e-12 / 0.7)
    assert budget.path_jitter(40e-12, 25.0, 0.7, 10e-12, 0.3e-15) == pytest.approx(2 * one)
    with pytest.raises(budget.MeasurementError):
        budget.path_jitter(-1e-12, 25.0, 0.7, 10e-12, 0.3e-15)


# FIGURE OF MERIT

def test_the_figure_of_merit_of_known_values():
    assert budget.fom_db(1e-12, 1.0) == pytest.approx(-240.0)
    assert budget.fom_db(2e-12, 4.0) == pytest.approx(-240.0 + 20 * math.log10(2) + 10 * math.log10(4))


@pytest.mark.parametrize("jitter, power", [(0.0, 1.0), (1e-12, 0.0), (float("nan"), 1.0), (-1e-12, 1.0)])
def test_a_figure_of_merit_without_jitter_or_power_fails(jitter, power):
    with pytest.raises(budget.MeasurementError):
        budget.fom_db(jitter, power)


# REPORT

def test_the_report_prints_every_share_and_says_it_is_an_estimate(capsys):
    found = {f"rj_{name}_ps": 1.0 for name in budget.SOURCES} | {"rj_ps": math.sqrt(len(budget.SOURCES))}
    budget.report(found)
    text = capsys.readouterr().out
    assert "estimate from device noise" in text
    figures = spicerun.figures(text)
    assert figures["rj_ps"] == pytest.approx(math.sqrt(6), rel=1e-3)
    assert sum(figures[f"share_{name}_pct"] for name in budget.SOURCES) == pytest.approx(100.0, abs=0.5)


def test_kicks_that_leave_part_of_the_cycle_unsampled_fail():
    phases = np.linspace(0.0, 0.6, 12)
    with pytest.raises(budget.MeasurementError):
        budget.sensitivity(phases, np.ones(12) * 1e-19, np.full(12, 1e-15))


def test_spectra_are_read_back_as_written(tmp_path):
    grid = np.geomspace(1e6, 125e6, 5)
    spectra = {name: (k + 1) * 1e-30 / grid ** 2 for k, name in enumerate(budget.LABELS)}
    budget.write_spectra(tmp_path / "spectra.csv", grid, spectra)
    found_grid, found = budget.read_spectra(tmp_path / "spectra.csv")
    assert found_grid == pytest.approx(grid, rel=1e-6)
    assert found["pump"] == pytest.approx(spectra["pump"], rel=1e-6)


def test_spectra_without_a_source_column_fail(tmp_path):
    path = tmp_path / "spectra.csv"
    path.write_text("frequency_hz,ring\n1e6,1e-30\n1e7,1e-31\n")
    with pytest.raises(budget.MeasurementError):
        budget.read_spectra(path)


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(budget.MeasurementError):
        budget.read_spectra(tmp_path / "spectra.csv")


# MISMATCH SEEDS

from model import loop, sampled  # noqa: E402


def loop_params():
    return loop.LoopParameters(icp=40e-6, r=1.3e3, c1=170e-12, c2=2.8e-12, kvco_hz_per_v=20e9, n=16,
                               f_reg_pole=300e6, t_delay=0.1e-9)


def seed_sources(grid):
    """Ring and VCTRL line as random walks that the loop high-passes, small flat low-passed sources, and
    the pump as a current noise at 1% duty."""
    walk = 1e-28 * (1e6 / grid) ** 2
    sources = {name: walk for name in ("ring", "vctrl_r", "vctrl_ota")}
    sources |= {name: np.full(len(grid), 1e-33) for name in ("div", "ref_path", "ref_source")}
    return sources | {"pump_white": np.full(len(grid), 1e-24), "pump_flicker": np.zeros(len(grid)), "pump_duty": 0.01}


def test_a_weaker_seed_passes_more_line_noise_and_the_pump_is_never_read_low():
    grid = np.geomspace(1e6, 125e6, 50)
    sources, params = seed_sources(grid), loop_params()
    nominal = budget.loop_spectra(grid, sources, params, 40e-6)
    weak = budget.loop_spectra(grid, sources, params, 20e-6, nominal_gain=40e-6)
    strong = budget.loop_spectra(grid, sources, params, 80e-6, nominal_gain=40e-6)
    assert budget.rms_jitter(grid, weak["vctrl"]) > 1.2 * budget.rms_jitter(grid, nominal["vctrl"])
    assert budget.rms_jitter(grid, strong["vctrl"]) < budget.rms_jitter(grid, nominal["vctrl"]) / 1.2

    # the pump's input-referred noise goes as 1/gain^2 for a weaker seed and stays nominal for a stronger one
    def pump_at(spectra, gain):
        return spectra["pump"] / np.abs(sampled.closed_loop(grid, params, gain)) ** 2
    assert pump_at(weak, 20e-6) == pytest.approx(4 * pump_at(nominal, 40e-6), rel=1e-9)
    assert pump_at(strong, 80e-6) == pytest.approx(pump_at(nominal, 40e-6), rel=1e-9)


def seed_run(monkeypatch, folder, gains, seeds=(1, 2, 3)):
    grid = np.geomspace(budget.BAND_HZ[0], budget.BAND_HZ[1], budget.GRID_POINTS)
    monkeypatch.setattr(budget, "device_spectra", lambda *arguments: ({"ring_ma": 1.0}, seed_sources(grid)))
    return budget.seed_jitter("tt", folder, {"params": loop_params(), "gain": 40e-6}, gains, seeds)


def test_the_worst_jitter_is_the_weakest_seed_in_either_order(monkeypatch, tmp_path):
    gains = {1: 40e-6, 2: 20e-6, 3: 60e-6}
    for table in (gains, dict(reversed(list(gains.items())))):
        found = seed_run(monkeypatch, tmp_path, table)
        assert found["worst_seed"] == 2
        assert found["worst"]["rj_ps"] == max(found["by_seed"].values())
        assert found["by_seed"][1] == pytest.approx(found["nominal"]["rj_ps"], rel=1e-12)
        assert found["by_seed"][2] > found["nominal"]["rj_ps"] > found["by_seed"][3]


@pytest.mark.parametrize("gains", [{1: 40e-6, 3: 60e-6}, {1: 40e-6, 2: float("nan"), 3: 60e-6},
                                   {1: 40e-6, 2: 0.0, 3: 60e-6}])
def test_seed_jitter_with_a_missing_or_garbled_gain_fails_before_any_run(monkeypatch, gains):
    monkeypatch.setattr(budget, "device_spectra", lambda *arguments: pytest.fail("ran the devices"))
    with pytest.raises(ValueError):
        budget.seed_jitter("tt", ROOT / "no_such_folder", {"params": loop_params(), "gain": 40e-6}, gains, (1, 2, 3))


def test_the_seed_report_prints_the_worst_as_rj_ps_once(monkeypatch, capsys, tmp_path):
    found = seed_run(monkeypatch, tmp_path, {1: 40e-6, 2: 20e-6, 3: 60e-6})
    budget.report_seeds(found)
    text = capsys.readouterr().out
    assert text.count("\nrj_ps = ") == 1 and "estimate from device noise" in text
    figures = spicerun.figures(text)
    assert figures["rj_ps"] == pytest.approx(found["by_seed"][2], rel=1e-3)
    assert figures["rj_seed"] == 2
    assert figures["rj_nominal_ps"] == pytest.approx(found["nominal"]["rj_ps"], rel=1e-3)


def test_the_seed_report_takes_the_nominal_where_every_seed_is_better(monkeypatch, capsys, tmp_path):
    found = seed_run(monkeypatch, tmp_path, {1: 60e-6, 2: 55e-6, 3: 70e-6})
    assert found["nominal"]["rj_ps"] > max(found["by_seed"].values())
    budget.report_seeds(found)
    figures = spicerun.figures(capsys.readouterr().out)
    assert figures["rj_seed"] == 0
    assert figures["rj_ps"] == pytest.approx(found["nominal"]["rj_ps"], rel=1e-3)


def test_a_seed_pump_takes_the_last_code_with_dn_too_weak(monkeypatch, tmp_path):
    # DN grows 0.5 uA a code, and the replica's net current crosses zero at code 13.4
    monkeypatch.setattr(budget, "replica_current", lambda corner, vctrl, code, folder: (13.4 - code) * 0.5e-6)
    monkeypatch.setattr(budget.blocks, "pump_dc", lambda corner, vctrl, code, folder: (26e-6, 19.6e-6 + 0.5e-6 * code))
    found = budget.seed_pump("tt", 0.45, tmp_path)
    assert found["code"] == 13
    assert found["icp"] == pytest.approx((26e-6 + 26.1e-6) / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_seed_pump_pinned_at_an_end_fails(monkeypatch, tmp_path, sign):
    monkeypatch.setattr(budget, "replica_current", lambda corner, vctrl, code, folder: sign * 1e-6)
    monkeypatch.setattr(budget.blocks, "pump_dc", lambda *arguments: (26e-6, 26e-6))
    with pytest.raises(budget.trimsearch.TrimPinned):
        budget.seed_pump("tt", 0.45, tmp_path)


NETLIST = """.subckt cp vdd vss out
N1 out g vss vss nmos_lvt l=42n nfin=4 $ sink
N2 out g vdd vdd pmos_lvt l=42n nfin=16
.ends cp
"""


def test_each_seed_mismatches_the_nominal_netlist_and_scales_the_gain(monkeypatch, tmp_path):
    seen = {}

    def pump(corner, vctrl, folder):
        text = Path(budget.os.environ["SIGNOFF_NETLIST"]).read_text()
        seen[folder.name] = text
        # a current that the seed's offsets set, so each seed gets its own
        offset = float(text.split("delvtrand=")[1].split()[0])
        return {"code": 13, "up": 26e-6, "down": 26e-6, "icp": 26e-6 * (1 + 10 * offset)}

    monkeypatch.setattr(budget, "seed_pump", pump)
    monkeypatch.setenv("SIGNOFF_NETLIST", "nominal.sp")
    found = budget.seed_gains("tt", tmp_path, 0.45, 26e-6, 40e-6, NETLIST, seeds=(1, 2))
    assert budget.os.environ["SIGNOFF_NETLIST"] == "nominal.sp"
    assert seen["seed01"] == spicerun.mismatched(NETLIST, 1) and seen["seed02"] == spicerun.mismatched(NETLIST, 2)
    assert seen["seed01"] != seen["seed02"]
    for seed in (1, 2):
        assert found[seed]["gain"] == pytest.approx(40e-6 * found[seed]["icp"] / 26e-6)
    with pytest.raises(ValueError):
        budget.seed_gains("tt", tmp_path, 0.45, 26e-6, 40e-6, spicerun.mismatched(NETLIST, 1), seeds=(1,))
    assert budget.os.environ["SIGNOFF_NETLIST"] == "nominal.sp"


def fake_settle_run(monkeypatch, period, stop=budget.KICK_SETTLE):
    def run(deck, folder, name):
        assert "wrdata settle.txt" in deck and name == "settle"
        time = np.arange(0.0, stop, 1e-12)
        np.savetxt(Path(folder) / "settle.txt", np.column_stack([time, np.sin(2 * math.pi * time / period)]))
        return {}
    monkeypatch.setattr(budget.spicerun, "run", run)


def test_the_kicks_are_spaced_by_the_ring_period_not_the_carrier(monkeypatch, tmp_path):
    fake_settle_run(monkeypatch, 253.3e-12)
    assert budget.settled_period(tmp_path, 4e9) == pytest.approx(253.3e-12, abs=0.05e-12)
    assert "Ikick 0 p0 0" in (tmp_path / "kicks.inc").read_text()


def test_a_ring_that_stops_while_settling_fails(monkeypatch, tmp_path):
    fake_settle_run(monkeypatch, 2e-9)
    with pytest.raises(budget.MeasurementError):
        budget.settled_period(tmp_path, 4e9)
