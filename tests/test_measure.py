# -----------------------------------------------------------------------------
# test_measure.py  waveform measurement tests
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bhal.measure import (MeasureError, corner_frequency, drift_percent, gain_db,
                          natural_frequency,
                          natural_frequency_3pt, overshoot_percent, peaking_db,
                          phase_crossing, quality_factor, settling_time, thd_percent,
                          window_mean)

F0_HZ      = 20e3
Q_BUTTER   = 1 / math.sqrt(2)
FREQ       = np.logspace(2, 7, 301)
SIGNAL_HZ  = 1e3


def biquad(freq, f0=F0_HZ, q=Q_BUTTER, far_poles=0, far_ratio=15.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    h = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    return h / (1 + s / (far_ratio * w0)) ** far_poles


# =============================================================================
# Natural frequency
# =============================================================================

@pytest.mark.parametrize("q", [0.5, Q_BUTTER, 2.0])
def test_natural_frequency_biquad(q):
    assert natural_frequency(FREQ, biquad(FREQ, q=q)) == pytest.approx(F0_HZ, rel=1e-3)


def test_natural_frequency_gain_and_range():
    h = 3.7 * biquad(FREQ)
    assert natural_frequency(FREQ, h) == pytest.approx(F0_HZ, rel=1e-3)
    assert natural_frequency(FREQ, h, f_max=3 * F0_HZ) == pytest.approx(F0_HZ, rel=1e-3)


@pytest.mark.parametrize("far_poles", [1, 2])
def test_far_poles_move_f90_not_f0(far_poles):
    h = biquad(FREQ, far_poles=far_poles)
    assert natural_frequency(FREQ, h) == pytest.approx(F0_HZ, rel=1e-2)
    assert abs(phase_crossing(FREQ, h) / F0_HZ - 1) > 0.03
    assert phase_crossing(FREQ, biquad(FREQ)) == pytest.approx(F0_HZ, rel=1e-3)


@pytest.mark.parametrize("q", [0.5, Q_BUTTER, 2.0])
def test_quality_factor_biquad(q):
    assert quality_factor(FREQ, 3.7 * biquad(FREQ, q=q)) == pytest.approx(q, rel=1e-3)
    assert quality_factor(FREQ, biquad(FREQ, q=q), f_max=15e3) == pytest.approx(q, rel=1e-3)


# Gm1 = Gm2 = g / (1 + s/p) in C2 s Vout = Gm2 (N1 - Vout), C1 s N1 = Gm1 (Vin - Vout)
def biquad_excess_phase(freq, pole_ratio, f0=F0_HZ, q=Q_BUTTER):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    c1, c2 = 1.0, q ** 2
    g = w0 * math.sqrt(c1 * c2)
    gm = g / (1 + s / (pole_ratio * w0))
    return gm * gm / (s ** 2 * c1 * c2 + s * c1 * gm + gm * gm)


# Excess phase in the integrators lowers the damping, which the fit reads as a higher Q.
def test_excess_phase_raises_q():
    assert quality_factor(FREQ, biquad_excess_phase(FREQ, 1e4), f_max=15e3) == pytest.approx(
        Q_BUTTER, rel=1e-3)
    raised = quality_factor(FREQ, biquad_excess_phase(FREQ, 15.0), f_max=15e3)
    assert 0.74 < raised < 0.85


def test_quality_factor_errors():
    with pytest.raises(MeasureError):
        quality_factor(FREQ, np.ones_like(FREQ, dtype=complex))

    # 1/|H|^2 = (1 - u/1.2)(1 - u/1.5), u = (f/f_max)^2: real roots, no damped pair
    freq = FREQ[FREQ <= 15e3]
    u = (freq / 15e3) ** 2
    with pytest.raises(MeasureError, match="1/Q"):
        quality_factor(freq, 1 / np.sqrt((1 - u / 1.2) * (1 - u / 1.5)), f_max=15e3)


def test_three_point_agrees():
    points = FREQ[(FREQ > 5e3) & (FREQ < 30e3)][[0, 10, -1]]
    h = biquad(points)
    three = natural_frequency_3pt(*h, *points)
    assert three == pytest.approx(natural_frequency(FREQ, biquad(FREQ)), rel=1e-6)
    assert three == pytest.approx(F0_HZ, rel=1e-9)


def test_natural_frequency_errors():
    flat = np.ones_like(FREQ, dtype=complex)
    with pytest.raises(MeasureError):
        natural_frequency(FREQ, flat)
    with pytest.raises(MeasureError):
        natural_frequency(FREQ, flat, f_max=1e5)
    with pytest.raises(MeasureError, match="3 needed"):
        natural_frequency(FREQ, biquad(FREQ), f_max=FREQ[1])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        natural_frequency(FREQ[::-1], biquad(FREQ[::-1]))
    with pytest.raises(MeasureError, match="empty"):
        natural_frequency([], [])
    with pytest.raises(MeasureError):
        natural_frequency_3pt(1.0, 1.0, 1.0, 1e3, 2e3, 3e3)
    with pytest.raises(MeasureError, match="distinct"):
        natural_frequency_3pt(1.0, 0.9, 0.8, 1e3, 1e3, 3e3)


# =============================================================================
# Phase and gain
# =============================================================================

def test_phase_crossing():
    first_order = 1 / (1 + 1j * FREQ / F0_HZ)
    assert phase_crossing(FREQ, first_order, -45.0) == pytest.approx(F0_HZ, rel=2e-3)
    with pytest.raises(MeasureError, match="never reaches -90"):
        phase_crossing(FREQ, first_order)


def test_gain_db():
    h = biquad(FREQ)
    assert gain_db(FREQ, h, F0_HZ) == pytest.approx(-3.0103, abs=0.01)
    assert gain_db(FREQ, h, 1e3) == pytest.approx(0.0, abs=1e-3)
    assert gain_db(FREQ, h, 1e6) == pytest.approx(-40 * math.log10(50), abs=0.01)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_db(FREQ, h, 2e7)
    assert gain_db([1e3, 1e5], [1.0, 0.01], 1e4) == pytest.approx(-20.0)


def test_peaking():
    dense = np.logspace(2, 5, 3001)

    # Q = 1 peaks 1.25 dB at f0 sqrt(1 - 1/(2 Q^2)), above the 1 kHz reference
    expected = 20 * math.log10(1 / math.sqrt(1 - 1 / 4))
    reference = 20 * math.log10(abs(biquad(np.array(1e3), q=1.0)))
    assert peaking_db(dense, biquad(dense, q=1.0), 100, 20e3, 1e3) == pytest.approx(
        expected - reference, abs=1e-3)
    butterworth_1k = -10 * math.log10(1 + (1e3 / F0_HZ) ** 4)
    assert peaking_db(dense, biquad(dense), 100, 20e3, 1e3) == pytest.approx(
        -butterworth_1k, rel=1e-2)

    # a shelf whose highest gain is at the low end of the band, below the reference
    s = 2j * np.pi * dense
    shelf = 1 + 0.1 / (1 + s / (2 * np.pi * 300))
    low = 20 * math.log10(abs(shelf[0])) - gain_db(dense, shelf, 1e3)
    assert peaking_db(dense, shelf, 100, 20e3, 1e3) == pytest.approx(low, abs=1e-6)
    assert low > 0.3

    # the band limits the search
    h = biquad(dense, q=1.0)
    assert peaking_db(dense, h, 100, 5e3, 1e3) == pytest.approx(
        gain_db(dense, h, 5e3) - gain_db(dense, h, 1e3), abs=3e-3)
    with pytest.raises(MeasureError, match="empty"):
        peaking_db(dense, biquad(dense), 20e3, 100, 1e3)
    with pytest.raises(MeasureError, match="fewer than 2"):
        peaking_db(FREQ, biquad(FREQ), 1000, 1010, 1e3)


def test_corner_frequency():
    assert corner_frequency(FREQ, 2.0 * biquad(FREQ)) == pytest.approx(F0_HZ, rel=2e-3)
    with pytest.raises(MeasureError):
        corner_frequency(FREQ, np.ones_like(FREQ))


def test_drift_percent():
    assert drift_percent(19.7e3, 20e3) == pytest.approx(-1.5)
    assert drift_percent(20e3, 19.7e3) == pytest.approx(1.5228, abs=1e-4)
    for value, reference in ((20e3, 0.0), (-1.0, 20e3), (math.nan, 20e3), (20e3, math.inf)):
        with pytest.raises(MeasureError):
            drift_percent(value, reference)


# =============================================================================
# Distortion
# =============================================================================

def tone(t, second=0.0, third=0.0):
    w = 2 * np.pi * SIGNAL_HZ
    return (0.3 + 0.8 * np.sin(w * t)
            + 0.8 * second * np.sin(2 * w * t + 0.4)
            + 0.8 * third * np.sin(3 * w * t + 1.1))


def jittered_time(periods, points_per_period=400, seed=7):
    rng = np.random.default_rng(seed)
    step = (1 / SIGNAL_HZ) / points_per_period
    steps = step * (0.3 + 1.4 * rng.random(int(periods * points_per_period * 1.2)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    end = periods / SIGNAL_HZ
    return np.append(t[t < end - 0.1 * step], end)


UNIFORM = np.linspace(0, 10 / SIGNAL_HZ, 4001)


@pytest.mark.parametrize("t", [UNIFORM, jittered_time(10.37)], ids=["uniform", "jittered"])
def test_thd(t):
    assert thd_percent(t, tone(t), SIGNAL_HZ) < 0.01
    assert thd_percent(t, tone(t, third=0.01), SIGNAL_HZ) == pytest.approx(1.0, abs=0.02)
    assert thd_percent(t, tone(t, second=0.01), SIGNAL_HZ) == pytest.approx(1.0, abs=0.02)
    both = thd_percent(t, tone(t, second=0.03, third=0.04), SIGNAL_HZ)
    assert both == pytest.approx(5.0, abs=0.05)


def test_thd_settle_window():
    t = jittered_time(12)
    startup = 0.5 * np.exp(-t * SIGNAL_HZ / 0.3)
    v = tone(t, third=0.01) + startup
    assert thd_percent(t, v, SIGNAL_HZ) > 1.5
    assert thd_percent(t, v, SIGNAL_HZ, settle_periods=4) == pytest.approx(1.0, abs=0.02)
    assert thd_percent(t, v, SIGNAL_HZ, periods=3) == pytest.approx(1.0, abs=0.02)


def test_thd_too_short():
    t = np.linspace(0, 1.9 / SIGNAL_HZ, 800)
    with pytest.raises(MeasureError, match="whole periods"):
        thd_percent(t, tone(t), SIGNAL_HZ)
    with pytest.raises(MeasureError, match="whole periods"):
        thd_percent(UNIFORM, tone(UNIFORM), SIGNAL_HZ, settle_periods=9)
    with pytest.raises(MeasureError):
        thd_percent(UNIFORM, np.zeros_like(UNIFORM), SIGNAL_HZ)


# =============================================================================
# Step response
# =============================================================================

T_STEP = 50e-6
STEP_T = np.linspace(0, 400e-6, 40001)


def second_order_step(t, q, v_before, v_after, t_step=T_STEP, f0=F0_HZ):
    zeta = 1 / (2 * q)
    w0 = 2 * np.pi * f0
    wd = w0 * math.sqrt(1 - zeta ** 2)
    x = np.clip(t - t_step, 0.0, None)
    y = 1 - np.exp(-zeta * w0 * x) * (np.cos(wd * x)
                                     + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return v_before + (v_after - v_before) * y


def analytic_overshoot(q):
    zeta = 1 / (2 * q)
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("q", [Q_BUTTER, 1.0])
@pytest.mark.parametrize("levels", [(0.2, 1.0), (1.0, 0.2)], ids=["rising", "falling"])
def test_overshoot(q, levels):
    v = second_order_step(STEP_T, q, *levels)
    expected = analytic_overshoot(q)
    assert expected == pytest.approx(4.32 if q == Q_BUTTER else 16.30, abs=0.01)
    assert overshoot_percent(STEP_T, v, T_STEP) == pytest.approx(expected, abs=0.1)
    assert overshoot_percent(STEP_T, v, T_STEP, *levels) == pytest.approx(expected, abs=0.1)


def test_overshoot_ignores_preshoot():
    bump = 0.1 * np.exp(-(((STEP_T - T_STEP - 3e-6) / 1e-6) ** 2))
    falling = second_order_step(STEP_T, Q_BUTTER, 1.0, 0.2) + 0.8 * bump
    rising = second_order_step(STEP_T, Q_BUTTER, 0.2, 1.0) - 0.8 * bump
    for v in (falling, rising):
        assert overshoot_percent(STEP_T, v, T_STEP) == pytest.approx(4.32, abs=0.1)


def test_no_overshoot():
    x = np.clip(STEP_T - T_STEP, 0.0, None)
    for sign in (1.0, -1.0):
        v = 0.5 + sign * 0.3 * (1 - np.exp(-x / 5e-6))
        assert overshoot_percent(STEP_T, v, T_STEP) == 0.0


def test_overshoot_errors():
    v = second_order_step(STEP_T, Q_BUTTER, 0.5, 0.5005)
    with pytest.raises(MeasureError, match="under 1 mV"):
        overshoot_percent(STEP_T, v, T_STEP)
    with pytest.raises(MeasureError, match="outside the record"):
        overshoot_percent(STEP_T, v, 1e-3)


# =============================================================================
# Settling
# =============================================================================

TAU      = 5e-6
T_START  = 10e-6
SETTLE_T = np.linspace(0, 100e-6, 20001)


def decay(t, amplitude):
    return amplitude * np.exp(-np.clip(t - T_START, 0.0, None) / TAU)


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_settling_time(amplitude):
    expected = TAU * math.log(0.5 / 1e-3)
    v = 1.0 + decay(SETTLE_T, amplitude)
    assert settling_time(SETTLE_T, v, 1.0, 1e-3, T_START) == pytest.approx(expected, rel=1e-3)


def test_settling_moving_target():
    target = 0.2 + 2e3 * SETTLE_T
    v = target + decay(SETTLE_T, 0.5)
    expected = TAU * math.log(0.5 / 2e-3)
    assert settling_time(SETTLE_T, v, target, 2e-3, T_START) == pytest.approx(expected, rel=1e-3)


def test_settling_edges():
    v = 1.0 + decay(SETTLE_T, 0.5)
    assert settling_time(SETTLE_T, v, 1.0, 0.6, T_START) == 0.0
    with pytest.raises(MeasureError, match="end of the record"):
        settling_time(SETTLE_T, v + 0.01, 1.0, 1e-3, T_START)
    with pytest.raises(MeasureError, match="outside the record"):
        settling_time(SETTLE_T, v, 1.0, 1e-3, 1.0)


def test_window_mean():
    t = jittered_time(10)
    assert window_mean(t, tone(t), 2 / SIGNAL_HZ, 9 / SIGNAL_HZ) == pytest.approx(0.3, abs=1e-4)
    ramp = np.array([0.0, 1.0, 3.0])
    assert window_mean(np.array([0.0, 1.0, 3.0]), ramp, 0.5, 2.0) == pytest.approx(1.25)
