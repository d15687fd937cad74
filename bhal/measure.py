# -----------------------------------------------------------------------------
# measure.py  figures from simulated waveforms
# -----------------------------------------------------------------------------

import math

import numpy as np

POINTS_PER_PERIOD = 512
FINAL_FRACTION    = 0.05
MIN_STEP_V        = 1e-3


class MeasureError(Exception):
    pass


# =============================================================================
# Input checks
# =============================================================================

def _real_axis(values, label):
    axis = np.asarray(values, dtype=float).ravel()
    if axis.size == 0:
        raise MeasureError(f"{label} axis is empty")
    if not np.all(np.isfinite(axis)):
        raise MeasureError(f"{label} axis has non-finite values")
    return axis


def _frequency_axis(freq, h):
    freq = _real_axis(np.real(freq), "frequency")
    h = np.asarray(h).ravel()
    if h.size != freq.size:
        raise MeasureError(f"{freq.size} frequencies but {h.size} response points")
    if freq[0] <= 0.0:
        raise MeasureError(f"frequency axis starts at {freq[0]:g} Hz, not above 0")
    if np.any(np.diff(freq) <= 0.0):
        raise MeasureError("frequency axis is not strictly increasing")
    if not np.all(np.isfinite(h)):
        raise MeasureError("response has non-finite values")
    return freq, h


def _time_axis(t, v):
    t = _real_axis(t, "time")
    v = np.asarray(v, dtype=float).ravel()
    if v.size != t.size:
        raise MeasureError(f"{t.size} time points but {v.size} values")
    if t.size < 2:
        raise MeasureError("record has fewer than 2 points")
    if np.any(np.diff(t) < 0.0):
        raise MeasureError("time axis is decreasing")
    if not np.all(np.isfinite(v)):
        raise MeasureError("signal has non-finite values")
    return t, v


def _first_crossing(x, y, level, label):
    above = y - level
    hits = np.flatnonzero(above == 0.0)
    changes = np.flatnonzero(np.sign(above[:-1]) * np.sign(above[1:]) < 0)
    first = min(hits[0] if hits.size else x.size, changes[0] if changes.size else x.size)
    if first == x.size:
        raise MeasureError(f"{label} never reaches {level:g} "
                           f"(range {y.min():g} to {y.max():g})")
    if above[first] == 0.0:
        return x[first]
    fraction = (level - y[first]) / (y[first + 1] - y[first])
    return x[first] + fraction * (x[first + 1] - x[first])


# =============================================================================
# Frequency response
# =============================================================================

def _quadratic_f0(c0, c2):
    if c2 <= 0.0 or c0 <= 0.0:
        raise MeasureError(f"fit of 1/|H|^2 has c0 = {c0:g}, c2 = {c2:g}: "
                           "not a second-order lowpass")
    return (c0 / c2) ** 0.25 / (2.0 * math.pi)


# 1/|H|^2 = c0 + c1 u + c2 u^2 with u = w^2, fitted by least squares up to
# f_max. Default f_max: the first frequency where |H| falls under half its
# lowest-frequency value.
def magnitude_fit(freq, h, f_max=None):
    freq, h = _frequency_axis(freq, h)
    magnitude = np.abs(h)
    if np.any(magnitude == 0.0):
        raise MeasureError("response has zero magnitude points")

    if f_max is None:
        below = np.flatnonzero(magnitude < 0.5 * magnitude[0])
        if below.size == 0:
            raise MeasureError("response never falls to half its lowest-frequency "
                               "magnitude, so no default fit range")
        f_max = freq[below[0]]
    selected = freq <= f_max
    if np.count_nonzero(selected) < 3:
        raise MeasureError(f"{np.count_nonzero(selected)} points up to {f_max:g} Hz, "
                           "3 needed for the fit")

    # scale u and 1/|H|^2 to order one before the fit
    omega_squared = (2.0 * math.pi * freq[selected]) ** 2
    u_scale = omega_squared.max()
    u = omega_squared / u_scale
    y = 1.0 / magnitude[selected] ** 2
    y_scale = y[0]
    basis = np.vstack([np.ones_like(u), u, u * u]).T
    a0, a1, a2 = np.linalg.lstsq(basis, y / y_scale, rcond=None)[0]

    # a flat response leaves rounding noise in a2, which would read as a huge f0
    if a2 <= 1e-12 * abs(a0):
        raise MeasureError(f"fit of 1/|H|^2 has no u^2 term (c2 = {a2:g} scaled): "
                           "not a second-order lowpass in this range")
    return (a0 * y_scale, a1 * y_scale / u_scale, a2 * y_scale / u_scale ** 2)


def natural_frequency(freq, h, f_max=None):
    c0, _, c2 = magnitude_fit(freq, h, f_max)
    return _quadratic_f0(c0, c2)


# For H = w0^2 / (s^2 + s w0/Q + w0^2), c1 / sqrt(c0 c2) = 1/Q^2 - 2.
def quality_factor(freq, h, f_max=None):
    c0, c1, c2 = magnitude_fit(freq, h, f_max)
    _quadratic_f0(c0, c2)
    inverse_q_squared = 2.0 + c1 / math.sqrt(c0 * c2)
    if inverse_q_squared <= 0.0:
        raise MeasureError(f"fit of 1/|H|^2 gives 1/Q^2 = {inverse_q_squared:g}: "
                           "not a damped second-order lowpass")
    return 1.0 / math.sqrt(inverse_q_squared)


# Exact quadratic through three points, by divided differences; the trim
# search in the benches computes the same sum, and this is its reference.
def natural_frequency_3pt(h1, h2, h3, f1, f2, f3):
    u1, u2, u3 = ((2.0 * math.pi * f) ** 2 for f in (f1, f2, f3))
    if min(abs(h1), abs(h2), abs(h3)) == 0.0:
        raise MeasureError("zero magnitude among the three points")
    y1, y2, y3 = (1.0 / abs(h) ** 2 for h in (h1, h2, h3))
    if len({u1, u2, u3}) < 3:
        raise MeasureError("three distinct frequencies needed")

    slope_12 = (y2 - y1) / (u2 - u1)
    slope_23 = (y3 - y2) / (u3 - u2)
    c2 = (slope_23 - slope_12) / (u3 - u1)
    c0 = y1 - slope_12 * u1 + c2 * u1 * u2

    return _quadratic_f0(c0, c2)


# Phase is unwrapped from the lowest frequency, so it must start within 180 degrees.
def phase_crossing(freq, h, degrees=-90.0):
    freq, h = _frequency_axis(freq, h)
    if freq.size < 2:
        raise MeasureError("phase crossing needs at least 2 points")
    phase = np.degrees(np.unwrap(np.angle(h)))
    log_f = _first_crossing(np.log10(freq), phase, degrees, "phase")
    return 10.0 ** log_f


def gain_db(freq, h, f):
    freq, h = _frequency_axis(freq, h)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0.0):
        raise MeasureError("response has zero magnitude points")
    return float(np.interp(math.log10(f), np.log10(freq), 20.0 * np.log10(magnitude)))


# Largest gain between f_low and f_high over the gain at f_ref, read on the
# swept points; 0 where the response never rises above its f_ref gain.
def peaking_db(freq, h, f_low, f_high, f_ref):
    freq, h = _frequency_axis(freq, h)
    if not f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is empty")
    reference = gain_db(freq, h, f_ref)
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"fewer than 2 points between {f_low:g} and {f_high:g} Hz")
    highest = float(np.max(20.0 * np.log10(np.abs(h[band]))))
    return max(highest - reference, 0.0)


def corner_frequency(freq, h, drop_db=3.0103):
    freq, h = _frequency_axis(freq, h)
    magnitude = np.abs(h)
    if np.any(magnitude == 0.0):
        raise MeasureError("response has zero magnitude points")
    gain = 20.0 * np.log10(magnitude)
    log_f = _first_crossing(np.log10(freq), gain, gain[0] - drop_db, "gain")
    return 10.0 ** log_f


# Loop gain at one break from its two injections (Middlebrook's double
# injection). With a voltage Vx in series at the break, Tv = -v_return / v_drive;
# with a current Ix into the far side, Ti = -i_return / i_drive. Driver side A
# (admittance Ya, short-circuit current -K v_B) and far side B (Yb) give
# Tv = (K + Yb) / Ya and Ti = (K + Ya) / Yb, so that
# T = (Tv Ti - 1) / (Tv + Ti + 2) = K / (Ya + Yb), the loaded loop gain.
def loop_gain(tv, ti):
    tv = np.asarray(tv, dtype=complex).ravel()
    ti = np.asarray(ti, dtype=complex).ravel()
    if tv.size != ti.size:
        raise MeasureError(f"{tv.size} voltage-injection points but {ti.size} current-injection points")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0.0):
        raise MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1.0) / denominator


# DC loop gain, and the unity crossing with the least phase margin, read in
# log frequency. The loop must be a negative feedback as broken: T real and
# positive at the lowest frequency, and above unity there.
def phase_margin(freq, t):
    freq, t = _frequency_axis(freq, t)
    if freq.size < 2:
        raise MeasureError("phase margin needs at least 2 points")
    magnitude = np.abs(t)
    if np.any(magnitude == 0.0):
        raise MeasureError("loop gain has zero magnitude points")
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:g} at {freq[0]:g} Hz, not above unity")
    start = math.degrees(float(np.angle(t[0])))
    if abs(start) > 45.0:
        raise MeasureError(f"loop gain starts at {start:.1f} degrees, not a negative feedback "
                           "as broken")

    log_f = np.log10(freq)
    gain = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(t)))
    falls = (gain[:-1] > 0.0) & (gain[1:] <= 0.0)
    rises = (gain[:-1] < 0.0) & (gain[1:] >= 0.0)
    changes = np.flatnonzero(falls | rises)
    if changes.size == 0:
        raise MeasureError(f"loop gain never crosses unity up to {freq[-1]:g} Hz "
                           f"(least {magnitude.min():g})")

    crossings = []
    for k in changes:
        fraction = 0.0 if gain[k] == gain[k + 1] else gain[k] / (gain[k] - gain[k + 1])
        crossings.append((180.0 + phase[k] + fraction * (phase[k + 1] - phase[k]),
                          10.0 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))))
    margin, unity_hz = min(crossings)
    return {"dc_loop_db": float(gain[0]), "ugf_hz": float(unity_hz), "pm_deg": float(margin),
            "crossings": len(crossings)}


def drift_percent(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError(f"drift of {value:g} against {reference:g} is not finite")
    if reference <= 0.0 or value <= 0.0:
        raise MeasureError(f"drift needs positive values, got {value:g} against {reference:g}")
    return (value / reference - 1.0) * 100.0


# =============================================================================
# Transient
# =============================================================================

def thd_percent(t, v, f, periods=None, harmonics=9, settle_periods=0):
    t, v = _time_axis(t, v)
    if f <= 0.0:
        raise MeasureError(f"fundamental {f:g} Hz is not above 0")
    period = 1.0 / f

    # last whole periods after the settling ones
    start = t[0] + settle_periods * period
    available = max(math.floor((t[-1] - start) / period + 1e-9), 0)
    count = available if periods is None else periods
    if count < 2 or count > available:
        raise MeasureError(f"{available} whole periods of {f:g} Hz after {settle_periods} "
                           f"settling ones, {max(count, 2)} needed")
    if harmonics < 2 or harmonics >= POINTS_PER_PERIOD // 2:
        raise MeasureError(f"harmonics = {harmonics} out of range")

    # uniform resample and spectrum
    samples = count * POINTS_PER_PERIOD
    grid = t[-1] - count * period + np.arange(samples) * (period / POINTS_PER_PERIOD)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v))) * (2.0 / samples)

    fundamental = spectrum[count]
    if fundamental <= 0.0:
        raise MeasureError(f"no {f:g} Hz fundamental in the signal")
    harmonic_power = np.sum(spectrum[count * np.arange(2, harmonics + 1)] ** 2)
    return float(math.sqrt(harmonic_power) / fundamental * 100.0)


def window_mean(t, v, t_from, t_to=None):
    t, v = _time_axis(t, v)
    t_to = t[-1] if t_to is None else t_to
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s is not inside the record "
                           f"{t[0]:g} to {t[-1]:g} s")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(times, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_to - t_from))


# The peak is searched before the final-value window when v_after is the
# default, as the record's own wiggle about that mean would read as overshoot.
def overshoot_percent(t, v, t_step, v_before=None, v_after=None):
    t, v = _time_axis(t, v)
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"step time {t_step:g} s is outside the record "
                           f"{t[0]:g} to {t[-1]:g} s")

    search_end = t[-1]
    if v_after is None:
        search_end = t[-1] - FINAL_FRACTION * (t[-1] - t[0])
        if search_end <= t_step:
            raise MeasureError(f"step at {t_step:g} s lies in the final-value window")
        v_after = window_mean(t, v, search_end)
    if v_before is None:
        v_before = float(np.interp(t_step, t, v))

    step = v_after - v_before
    if abs(step) < MIN_STEP_V:
        raise MeasureError(f"step of {step * 1e3:.3g} mV is under {MIN_STEP_V * 1e3:g} mV")

    after = (t >= t_step) & (t <= search_end)
    if not np.any(after):
        raise MeasureError(f"no samples between {t_step:g} and {search_end:g} s")
    # excess under 1e-9 of the step is rounding in the final-value mean, not overshoot
    excess = np.max(np.sign(step) * (v[after] - v_after))
    if excess <= 1e-9 * abs(step):
        return 0.0
    return float(excess / abs(step) * 100.0)


def settling_time(t, v, target, band, t_start=0.0):
    t, v = _time_axis(t, v)
    target = np.broadcast_to(np.asarray(target, dtype=float), t.shape)
    if band <= 0.0:
        raise MeasureError(f"band {band:g} is not above 0")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start time {t_start:g} s is outside the record "
                           f"{t[0]:g} to {t[-1]:g} s")

    # error from t_start on
    later = t > t_start
    times = np.concatenate([[t_start], t[later]])
    error = np.concatenate([[np.interp(t_start, t, v - target)], (v - target)[later]])

    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise MeasureError(f"signal is {error[-1]:g} off target at the end of the record, "
                           f"band {band:g}")

    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


# =============================================================================
# Lock
# =============================================================================

def window_rms(t, v, t_from, t_to=None):
    """Time-weighted rms of v about its own mean over the window."""
    t, v = _time_axis(t, v)
    mean = window_mean(t, v, t_from, t_to)
    return float(math.sqrt(max(window_mean(t, (v - mean) ** 2, t_from, t_to), 0.0)))


def window_peak_to_peak_percent(t, v, t_from, t_to=None):
    t, v = _time_axis(t, v)
    mean = window_mean(t, v, t_from, t_to)
    if mean == 0.0:
        raise MeasureError("peak to peak in percent of a zero mean")
    t_to = t[-1] if t_to is None else t_to
    inside = (t >= t_from) & (t <= t_to)
    values = np.concatenate([v[inside], np.interp([t_from, t_to], t, v)])
    return float((values.max() - values.min()) / abs(mean) * 100.0)


# The mean over each whole period of the window, which takes out the
# charging spikes at the clock's edges
def period_means(t, v, t_from, period, t_to=None):
    t, v = _time_axis(t, v)
    t_to = t[-1] if t_to is None else t_to
    count = int(math.floor((t_to - t_from) / period * (1.0 + 1e-9)))
    if count < 1:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s holds no whole period of {period:g} s")
    starts = t_from + period * np.arange(count)
    return np.array([window_mean(t, v, start, min(start + period, t_to)) for start in starts])


def period_peak_to_peak_percent(t, v, t_from, period, t_to=None):
    means = period_means(t, v, t_from, period, t_to)
    mean = float(np.mean(means))
    if mean == 0.0:
        raise MeasureError("peak to peak in percent of a zero mean")
    return float((means.max() - means.min()) / abs(mean) * 100.0)


def first_rise(t, v, level, t_from=None):
    """Time at which v first rises through level, after t_from."""
    t, v = _time_axis(t, v)
    start = t[0] if t_from is None else t_from
    later = np.flatnonzero((t >= start) & (v >= level))
    if later.size == 0:
        raise MeasureError(f"signal never rises through {level:g} after {start:g} s")
    k = later[0]
    if k == 0 or t[k - 1] < start or v[k - 1] >= level:
        return float(t[k])
    fraction = (level - v[k - 1]) / (v[k] - v[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))


def code_from_bits(bits, threshold):
    """Unsigned code from logic levels, most significant bit first."""
    levels = np.asarray(bits, dtype=float)
    if levels.ndim != 2 or levels.shape[0] == 0:
        raise MeasureError("code needs a list of bit records")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("bit records have non-finite values")
    weights = 2 ** np.arange(levels.shape[0] - 1, -1, -1)
    return (levels > threshold).astype(int).T @ weights


def held_code(t, code, t_from, t_to=None):
    """The code held longest over the window, the lower one on a tie."""
    t, code = _time_axis(t, code)
    t_to = t[-1] if t_to is None else t_to
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s is not inside the record")
    # each sample's code holds until the next sample
    spans = np.clip(np.minimum(t[1:], t_to) - np.maximum(t[:-1], t_from), 0.0, None)
    times = {}
    for value, span in zip(code[:-1], spans):
        times[int(value)] = times.get(int(value), 0.0) + float(span)
    return min(times, key=lambda value: (-times[value], value))
