# -----------------------------------------------------------------------------
# test_lock.py  lock measurement tests
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bhal.measure import (MeasureError, code_from_bits, first_rise, held_code,
                          period_peak_to_peak_percent, window_peak_to_peak_percent,
                          window_rms)

T = np.linspace(0.0, 1e-3, 20001)


# =============================================================================
# Spur and wander
# =============================================================================

def test_rms_of_two_tones_about_an_offset():
    v = 0.6 + 30e-6 * np.sin(2 * np.pi * 1e6 / 12 * T) + 40e-6 * np.sin(2 * np.pi * 250e3 * T)
    assert window_rms(T, v, 0.2e-3) == pytest.approx(50e-6 / math.sqrt(2), rel=1e-2)


def test_rms_of_a_constant_is_zero():
    assert window_rms(T, np.full(T.size, 0.6), 0.1e-3) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low, high", [(99.0, 101.0), (101.0, 99.0)])
def test_peak_to_peak_in_both_orders(low, high):
    current = np.where(T < 0.6e-3, low, high) * 1e-9
    assert window_peak_to_peak_percent(T, current, 0.5e-3) == pytest.approx(2.0, rel=2e-2)


def test_peak_to_peak_ignores_the_time_before_the_window():
    current = np.where(T < 0.3e-3, 200e-9, 100e-9)
    assert window_peak_to_peak_percent(T, current, 0.4e-3) == pytest.approx(0.0, abs=1e-9)


def test_period_means_ignore_edge_spikes():
    phase = np.round((T % 1e-6) / 50e-9).astype(int) % 20
    spikes = np.where(phase == 5, 5e-6, 0.0) - np.where(phase == 6, 5e-6, 0.0)
    current = 100e-9 + spikes
    assert window_peak_to_peak_percent(T, current, 0.5e-3) > 100.0
    assert period_peak_to_peak_percent(T, current, 0.5e-3, 1e-6) == pytest.approx(0.0, abs=0.5)


def test_period_means_follow_a_code_step():
    current = np.where(T < 0.75e-3, 100e-9, 100.4e-9)
    assert period_peak_to_peak_percent(T, current, 0.5e-3, 1e-6) == pytest.approx(0.4, rel=2e-2)


def test_period_means_need_a_whole_period():
    with pytest.raises(MeasureError):
        period_peak_to_peak_percent(T, np.ones(T.size), 0.9999e-3, 1e-6)


def test_peak_to_peak_of_zero_mean_fails():
    with pytest.raises(MeasureError):
        window_peak_to_peak_percent(T, np.zeros(T.size), 0.5e-3)


# =============================================================================
# LOCKED and the code
# =============================================================================

def test_first_rise_after_release():
    locked = np.where(T > 0.55e-3, 1.8, 0.0)
    rstn = np.where(T > 10e-6, 1.8, 0.0)
    release = first_rise(T, rstn, 0.9)
    assert release == pytest.approx(10e-6, abs=1e-7)
    assert first_rise(T, locked, 0.9, release) - release == pytest.approx(540e-6, abs=1e-7)


def test_first_rise_never_fails():
    with pytest.raises(MeasureError, match="never rises"):
        first_rise(T, np.zeros(T.size), 0.9)


def test_code_most_significant_bit_first():
    bits = [[1.8, 0.0], [0.0, 1.8], [1.8, 1.8], [0.1, 0.0]]
    assert list(code_from_bits(bits, 0.9)) == [10, 6]


def test_code_from_garbled_bits_fails():
    with pytest.raises(MeasureError):
        code_from_bits([[1.8, float("nan")]], 0.9)


@pytest.mark.parametrize("first, second", [(0x74, 0x75), (0x75, 0x74)])
def test_held_code_is_the_longest_held(first, second):
    code = np.where((T > 0.6e-3) & (T < 0.7e-3), second, first)
    assert held_code(T, code, 0.5e-3) == first


def test_held_code_tie_takes_the_lower():
    code = np.where(T < 0.75e-3, 0x80, 0x7F)
    assert held_code(T, code, 0.5e-3) == 0x7F


def test_held_code_window_outside_fails():
    with pytest.raises(MeasureError):
        held_code(T, np.zeros(T.size), 2e-3)
