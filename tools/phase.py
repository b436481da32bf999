import math
from pathlib import Path

import numpy as np

TREF = 4e-9
LOCK_WINDOW = 40
DRIFT_LIMIT = 0.5e-12  # s per reference cycle
CORRECTION_TOLERANCE = 0.3  # of the predicted correction
CORRECTION_FLOOR = 0.2  # of the start offset
FIT_AMPLITUDE = 0.3  # the fitted multiple of the model shape, either side of one
FIT_RESIDUAL = 0.1  # of the start offset, rms


# WAVEFORM FILES

def read_wrdata(path):
    """Time and signal columns of an ngspice wrdata file, with or without wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = None
    if lines and not _is_number(lines[0][0]):
        names, lines = lines[0], lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path.name} holds fewer than two samples")
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise ValueError(f"{path.name} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] < 2:
        raise ValueError(f"{path.name} has ragged or single columns")

    # without wr_singlescale every vector brings its own copy of time
    width = table.shape[1]
    paired = width % 2 == 0 and all(np.array_equal(table[:, 0], table[:, k]) for k in range(2, width, 2))
    if paired and width > 2:
        columns = [table[:, k] for k in range(1, width, 2)]
        names = names[1::2] if names else None
    else:
        columns = [table[:, k] for k in range(1, width)]
        names = names[1:] if names else None
    time = table[:, 0]
    _check_finite(time, *columns)

    # ngspice repeats a time stamp at source breakpoints: keep the last sample of each
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path.name}: time goes backwards")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [column[keep] for column in columns], names


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds NaN or infinity")


# EDGES

def rising_edges(time, voltage, threshold, rearm=None):
    """Times where voltage rises through threshold, by linear interpolation.

    A crossing counts only after the signal has been below rearm (default 80% of threshold)
    since the previous one, so a slow edge with a little ringing is one edge.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1:
        raise ValueError("time and voltage must be one-dimensional and of equal length")
    _check_finite(time, voltage)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    rearm = 0.8 * threshold if rearm is None else rearm

    crossings = np.nonzero((voltage[:-1] < threshold) & (voltage[1:] >= threshold))[0]
    low = np.nonzero(voltage < rearm)[0]
    edges = []
    last = -1
    for k in crossings:
        below = np.searchsorted(low, k, side="right") - 1
        if below < 0 or low[below] <= last:
            continue
        fraction = (threshold - voltage[k]) / (voltage[k + 1] - voltage[k])
        edges.append(time[k] + fraction * (time[k + 1] - time[k]))
        last = k
    return np.array(edges)


def rising_crossings(times, values, level):
    """Every upward crossing of level, interpolated, with no rearm; a repeated time stamp is dropped."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) < 0):
        raise ValueError("waveform has non-finite values or time running backwards")

    # ngspice prints sub-attosecond steps at source breakpoints as repeated times
    keep = np.append(np.diff(times) > 0, True)
    times, values = times[keep], values[keep]
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def _check_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a list of times")
    _check_finite(edges)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not increasing")
    return edges


# PHASE ERROR

def phase_errors(t_ref, t_fb, tref=TREF, t_stop=None):
    """FB edge minus the nearest REF edge, one value per REF cycle, positive when FB lags.

    Only REF edges whose half-cycle neighbourhood is covered by the record are used. The
    record is taken to end half a cycle after the last FB edge unless t_stop is given.
    """
    t_ref = _check_edges(t_ref, "REF")
    t_fb = _check_edges(t_fb, "FB")
    if len(t_ref) == 0 or len(t_fb) == 0:
        raise ValueError("no REF or no FB edge")
    start = t_fb[0] - tref / 2
    stop = t_fb[-1] + tref / 2 if t_stop is None else t_stop - tref / 2
    used = t_ref[(t_ref >= start) & (t_ref <= stop)]

    # nearest FB edge to each REF edge
    index = np.searchsorted(t_fb, used)
    before = np.clip(index - 1, 0, len(t_fb) - 1)
    after = np.clip(index, 0, len(t_fb) - 1)
    nearer = np.where(np.abs(t_fb[before] - used) <= np.abs(t_fb[after] - used), before, after)
    return used, t_fb[nearer] - used


def lock_figures(t_ref, t_fb, tref=TREF, window=LOCK_WINDOW, t_stop=None):
    """Lock, static phase error and drift over the last window reference cycles."""
    used, errors = phase_errors(t_ref, t_fb, tref, t_stop)
    t_fb = np.asarray(t_fb, dtype=float)
    if len(errors) < window:
        raise ValueError(f"{len(errors)} reference cycles, the lock window needs {window}")
    used, errors = used[-window:], errors[-window:]

    mean = float(np.mean(errors))
    drift = float(np.polyfit(np.arange(window), errors, 1)[0])

    # an extra or missing FB edge inside the window is a slip, whatever the pairing says
    counted = np.count_nonzero((t_fb >= used[0] - tref / 2) & (t_fb < used[-1] + tref / 2))
    in_step = counted == window
    locked = in_step and bool(np.all(np.abs(errors) < tref / 8)) and abs(drift) < DRIFT_LIMIT
    return {
        "locked": 1 if locked else 0,
        "spe_ps": abs(mean) * 1e12,
        "spe_sign": 1 if mean >= 0 else -1,
        "drift_ps_per_cycle": drift * 1e12,
        "max_error_ps": float(np.max(np.abs(errors))) * 1e12,
    }


def step_lock_figures(t_ref, t_fb, predicted, tref=TREF, lead_in=0):
    """Lock and static phase error of a short run started a known offset off its settled skew.

    The first lead_in REF edges lead the run in and are not judged. predicted holds the sampled
    model's skew (FB minus REF) at each judged REF edge, less the settled skew, so predicted[0] is
    the start offset and its length is the number of judged cycles. The correction of a cycle is
    the change in skew from its REF edge to the next. Each measured correction must lie within
    CORRECTION_TOLERANCE of the predicted one, or of CORRECTION_FLOOR times the start offset where
    the prediction is smaller, because late in the run the predicted corrections shrink below what
    the whole deck follows. The skews are fitted as a free asymptote plus a multiple of the model's
    shape, and the asymptote is the static phase error. The fit is sound when its multiple lies
    within FIT_AMPLITUDE of one and its rms residual within FIT_RESIDUAL of the start offset. Lock
    needs exactly one FB edge for each REF edge, every skew within an eighth of a cycle, every
    correction matched and a sound fit."""
    t_ref = _check_edges(t_ref, "REF")
    t_fb = _check_edges(t_fb, "FB")
    predicted = np.asarray(predicted, dtype=float)
    if predicted.ndim != 1 or len(predicted) < 3:
        raise ValueError("the prediction needs at least three cycles")
    _check_finite(predicted)
    offset = float(predicted[0])
    if offset == 0:
        raise ValueError("the prediction starts at the settled skew, so it has no correction to compare")
    cycles = len(predicted)
    if len(t_ref) < lead_in + cycles:
        raise ValueError(f"{len(t_ref)} REF edges, the run needs {lead_in + cycles}")
    every = t_ref[:lead_in + cycles]
    owned = [np.nonzero((t_fb >= edge - tref / 2) & (t_fb < edge + tref / 2))[0] for edge in every]
    fb_edges = int(np.count_nonzero((t_fb >= every[0] - tref / 2) & (t_fb < every[-1] + tref / 2)))
    if fb_edges != len(every) or any(len(found) != 1 for found in owned):
        return {"locked": 0, "fb_edges": fb_edges, "spe_ps": math.nan, "spe_sign": 0, "correction_miss": math.nan,
                "worst_cycle": -1, "fit_amplitude": math.nan, "fit_residual_ps": math.nan, "errors": np.array([]),
                "corrections": np.array([]), "predicted_corrections": np.diff(predicted)}

    # CORRECTIONS
    errors = np.array([t_fb[found[0]] - edge for found, edge in zip(owned, every)])[lead_in:]
    corrections = np.diff(errors)
    expected = np.diff(predicted)
    misses = np.abs(corrections - expected) / np.maximum(np.abs(expected), CORRECTION_FLOOR * abs(offset))
    worst = int(np.argmax(misses))

    # ASYMPTOTE
    shape = np.column_stack([np.ones(cycles), predicted / offset])
    (asymptote, amplitude), *_ = np.linalg.lstsq(shape, errors, rcond=None)
    residual = float(np.sqrt(np.mean((errors - shape @ [asymptote, amplitude]) ** 2)))
    sound = abs(amplitude / offset - 1) <= FIT_AMPLITUDE and residual <= FIT_RESIDUAL * abs(offset)

    locked = bool(np.all(np.abs(errors) < tref / 8)) and misses[worst] <= CORRECTION_TOLERANCE and sound
    return {
        "locked": 1 if locked else 0,
        "fb_edges": fb_edges,
        "spe_ps": abs(asymptote) * 1e12,
        "spe_sign": 1 if asymptote >= 0 else -1,
        "correction_miss": float(misses[worst]),
        "worst_cycle": worst,
        "fit_amplitude": float(amplitude / offset),
        "fit_residual_ps": residual * 1e12,
        "errors": errors,
        "corrections": corrections,
        "predicted_corrections": expected,
    }


def measure_lock(path, vdd, tref=TREF, window=LOCK_WINDOW):
    """lock_figures from a wrdata file of v(ref) and v(fb), in that order."""
    time, columns, _ = read_wrdata(path)
    if len(columns) < 2:
        raise ValueError(f"{Path(path).name} needs v(ref) and v(fb)")
    t_ref = rising_edges(time, columns[0], vdd / 2)
    t_fb = rising_edges(time, columns[1], vdd / 2)
    return lock_figures(t_ref, t_fb, tref, window, t_stop=time[-1])


# FREQUENCY AND POWER

def frequency(edges, start=None, stop=None):
    """Mean frequency from the first to the last rising edge inside [start, stop]."""
    edges = _check_edges(edges, "clock")
    start = -math.inf if start is None else start
    stop = math.inf if stop is None else stop
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise ValueError("fewer than two edges to time a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def power(time, vdd, current, start, stop):
    """Mean of -vdd * i(source) over [start, stop], weighted by time because steps vary."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    _check_finite(time, vdd, current)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("power window lies outside the record")

    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = -np.interp(grid, time, vdd) * np.interp(grid, time, current)
    return float(np.trapezoid(drawn, grid) / (stop - start))


# MODEL AGREEMENT

def half_time(errors, settle=10):
    """Cycles until a phase-error record first falls to half its start, from its own settled value.

    The settled value is the mean of the last settle cycles; the crossing is interpolated."""
    errors = np.asarray(errors, dtype=float)
    _check_finite(errors)
    if len(errors) < 2 * settle:
        raise ValueError(f"{len(errors)} cycles, need at least {2 * settle}")
    errors = errors - np.mean(errors[-settle:])
    if errors[0] == 0:
        raise ValueError("the record starts at its settled value")
    # the last cycles average to zero, so some cycle lies at or below half the start
    share = errors / errors[0]
    k = int(np.nonzero(share <= 0.5)[0][0])
    return float(k - 1 + (share[k - 1] - 0.5) / (share[k - 1] - share[k]))


def rate_gap_pct(model_errors, measured_errors, settle=10):
    """How far the two settling rates differ, in percent of the slower: a 1.7 times faster or slower
    response reads 70% either way."""
    ratio = half_time(model_errors, settle) / half_time(measured_errors, settle)
    return float((max(ratio, 1 / ratio) - 1) * 100)


def model_error_pct(model_errors, measured_errors, initial_error, settle=10):
    """Model against transistors: the larger of the worst gap and the gap in settling rate.

    The worst gap is the largest cycle-by-cycle difference between the two phase-error records as
    a share of the initial error. Both records start at the same REF edge, and each is taken from
    its own settled value, the mean of its last settle cycles, so a static phase error in one loop
    alone is not counted. The worst gap alone reads only 19% for a loop 1.7 times faster, so the
    settling rates, from each record's half time, are compared too.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    _check_finite(model_errors, measured_errors)
    if not (np.isfinite(initial_error) and initial_error != 0):
        raise ValueError("initial error must be finite and not zero")
    length = min(len(model_errors), len(measured_errors))
    if length < 2 * settle:
        raise ValueError(f"{length} common cycles, need at least {2 * settle}")
    model_errors, measured_errors = model_errors[:length], measured_errors[:length]

    model_settled = model_errors - np.mean(model_errors[-settle:])
    measured_settled = measured_errors - np.mean(measured_errors[-settle:])
    gap = float(np.max(np.abs(model_settled - measured_settled)) / abs(initial_error) * 100)
    return max(gap, rate_gap_pct(model_errors, measured_errors, settle))


# PUMP BALANCE

def pump_charge(time, current, start, stop, tref=TREF):
    """Mean charge a reference cycle that a pump pushes into a held VCTRL source over [start, stop].

    current is ngspice's i() of the source, positive when it flows from the circuit into the
    source's + terminal, which is the UP direction. start and stop should lie a whole number of
    cycles apart so that every edge counts once."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    _check_finite(time, current)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("charge window lies outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, current), grid) * tref / (stop - start))


def balance_skew(skews, charges):
    """The REF-to-FB skew at which the pump's net charge a cycle is zero.

    skews are FB edge minus REF edge. The charge must rise with skew (a later FB gives a wider UP
    pulse); the zero is interpolated between the two neighbours that bracket it."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    _check_finite(skews, charges)
    if skews.shape != charges.shape or len(skews) < 2:
        raise ValueError("need at least two skews, each with one charge")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) == 0):
        raise ValueError("a skew is given twice")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge does not rise with the skew")
    if not charges[0] <= 0 <= charges[-1]:
        raise ValueError("the skews do not bracket the balance")
    return float(np.interp(0.0, charges, skews))
