"""Regulator measurements: OTA input noise, closed-loop pole, supply rejection and DC tracking."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

NOISE_BAND_HZ = (1e6, 125e6)
POLE_FRACTION = 1 - math.exp(-1)


class MeasurementError(ValueError):
    pass


# WAVEFORM CHECKS

def _checked(x, y, name="waveform"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError(f"{name}: abscissa and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name}: abscissa does not increase")
    return x, y


# NOISE

def noise_average(frequency, density, low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1]):
    """Rms average of a noise density (V/rtHz) over [low, high], in the unit of the density."""
    frequency, density = _checked(frequency, density, "noise spectrum")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"noise spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid) / (high - low)))


# STEP RESPONSE

def window_mean(time, value, start, stop):
    """Time-weighted mean over [start, stop]."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def moving_mean(time, value, width, points=2000, start=None, stop=None):
    """Centred running mean of one width (a ring period) on an even grid, which removes the ripple."""
    time, value = _checked(time, value)
    if width <= 0:
        raise MeasurementError("the averaging width must be positive")
    start = time[0] + width / 2 if start is None else start
    stop = time[-1] - width / 2 if stop is None else stop
    if not (time[0] + width / 2 <= start < stop <= time[-1] - width / 2):
        raise MeasurementError("the averaging window runs past the waveform")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    grid = np.linspace(start, stop, points)
    upper = np.interp(grid + width / 2, time, integral)
    lower = np.interp(grid - width / 2, time, integral)
    return grid, (upper - lower) / width


def step_pole_hz(time, value, step_time, before, after):
    """First-order pole from the 63% time of a step that starts at step_time.

    before and after are the settled levels on either side; the step may go either way."""
    time, value = _checked(time, value)
    change = after - before
    if change == 0:
        raise MeasurementError("the step has no size")
    progress = (value - before) / change
    later = time > step_time
    reached = np.flatnonzero(later & (progress >= POLE_FRACTION))
    if reached.size == 0:
        raise MeasurementError("the response never reaches 63% of its step")
    index = reached[0]
    if index == 0 or time[index - 1] < step_time:
        crossing = time[index]
    else:
        fraction = (POLE_FRACTION - progress[index - 1]) / (progress[index] - progress[index - 1])
        crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    delay = crossing - step_time
    if delay <= 0:
        raise MeasurementError("the response reaches 63% before the step")
    return 1 / (2 * math.pi * delay)


def rejection_db(supply_change, output_change):
    """Supply rejection in dB, from a supply change and the output change it caused."""
    if supply_change == 0:
        raise MeasurementError("the supply did not change")
    if output_change == 0:
        return math.inf
    return 20 * math.log10(abs(supply_change / output_change))


# SMALL-SIGNAL DECK

def noise_deck(corner, vctrl, load_ohms, folder):
    """Bias and regulator with a resistive load that draws the ring's measured current."""
    vdd = spicerun.corner_value(corner, "vdd")
    low, high = NOISE_BAND_HZ
    return f"""regulator noise at {corner}, vctrl {vctrl}
{spicerun.header(corner)}
{spicerun.netlist(["bias", "reg"])}
Vdd vdd 0 dc {vdd}
Vctl vctrl_src 0 dc {vctrl} ac 1
Rctl vctrl_src vctrl 1
Vben bias_en 0 {vdd}
Vren reg_en 0 {vdd}
Rtsel0 tsel0 0 1k
Rtsel1 tsel1 0 1k
Xbias vdd 0 bias_en tsel0 tsel1 icp ireg vtap bias
Nicp icp icp vdd vdd pmos_lvt l=42n nfin=4
Cvtap vtap 0 1f
Xreg vdd 0 vctrl vreg reg_en ireg reg
Rload vreg 0 {load_ohms:.6g}
.control
noise v(vreg) vctl dec 40 {low / 2:g} {high * 2:g}
setplot noise1
set wr_singlescale
wrdata {folder}/noise.txt inoise_spectrum
.endc
.end
"""


def ota_noise(corner, vctrl, load_ohms, folder):
    """Input-referred noise of the closed regulator (OTA, mirror and pass device), averaged, in V/rtHz.

    ngspice's .noise needs the default sparse solver, so the header must not select KLU."""
    folder = Path(folder).resolve()
    spicerun.run(noise_deck(corner, vctrl, load_ohms, folder), folder, "noise")
    table = np.array(spicerun.read_vectors(folder / "noise.txt"))
    if table.ndim != 2 or table.shape[1] < 2:
        raise MeasurementError("noise.txt does not hold frequency and density columns")
    return noise_average(table[:, 0], table[:, 1])
