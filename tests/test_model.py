# -----------------------------------------------------------------------------
# test_model.py  biquad model and its fits
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bhal import measure
from bhal.fit import read_passives, read_sweep
from bhal.model import (Admittance, Biquad, ModelError, Noise, Ota, TransferPolynomial, dynamic_range_db,
                        fit_excess_phase, fit_transfer, largest_input_vpp)
from bhal.raw import RawFileError
from conftest import CASES

GM    = 1.77e-6
C1    = 22e-12
C2    = 10e-12
FREQ  = np.geomspace(200.0, 200e3, 121)


def linear_transfer(gm=GM):
    return TransferPolynomial(np.array([0.0, 1.8]), np.array([[0.0, gm], [0.0, gm]]), 0.3)


def ideal_biquad(tau_pole=0.0, transfer=None):
    ota = Ota(gm_by_code=np.full(16, GM), code=7, tau_pole_by_code=np.full(16, tau_pole),
              transfer=transfer)
    return Biquad(ota=ota, c1=C1, c2=C2, cl=0.0)


# =============================================================================
# f0 and Q
# =============================================================================

# f0 = Gm / (2 pi sqrt(C1 C2)), Q = sqrt(C2 / C1)
def test_linear_model_gives_the_analytic_biquad():
    f0, q = ideal_biquad().f0_q(FREQ)
    assert f0 == pytest.approx(GM / (2 * math.pi * math.sqrt(C1 * C2)), rel=1e-6)
    assert q == pytest.approx(math.sqrt(C2 / C1), rel=1e-6)
    assert f0 == pytest.approx(18994.0, rel=1e-3)


# Gm / (1 + s tp) in both integrators makes the response fourth order:
# H = Gm^2 / (C1 C2 s^2 (1 + s tp)^2 + Gm C1 s (1 + s tp) + Gm^2)
def test_single_pole_gives_the_fourth_order_response():
    tau = 1.0 / (2 * math.pi * 150e3)
    pole = np.polynomial.Polynomial([1.0, tau])
    s = np.polynomial.Polynomial([0.0, 1.0])
    denominator = C1 * C2 * s ** 2 * pole ** 2 + GM * C1 * s * pole + GM ** 2
    h = GM ** 2 / denominator(2j * math.pi * FREQ)
    expected = (measure.natural_frequency(FREQ, h, f_max=15e3),
                measure.quality_factor(FREQ, h, f_max=15e3))

    f0, q = ideal_biquad(tau_pole=tau).f0_q(FREQ)
    assert f0 == pytest.approx(expected[0], rel=1e-9)
    assert q == pytest.approx(expected[1], rel=1e-9)
    ideal_f0, ideal_q = ideal_biquad().f0_q(FREQ)
    assert f0 > ideal_f0 * 1.01 and q > ideal_q * 1.05


# Grounded pin capacitances, written as the OTA's drive terms, must load the
# nodes exactly like capacitors to ground: C1 + Co + Cg and C2 + Co + 2 Cg.
def test_grounded_pin_capacitance_loads_the_nodes():
    c_gate, c_drain = 0.2e-12, 0.05e-12
    plus = (Admittance(0.0, c_gate / 2), Admittance(0.0, c_gate), Admittance())
    minus = (Admittance(0.0, -c_gate / 2), Admittance(0.0, c_gate), Admittance())
    ota = Ota(gm_by_code=np.full(16, GM), code=7, output=Admittance(0.0, c_drain),
              common=Admittance(0.0, -c_drain), plus_pin=plus, minus_pin=minus)
    f0, q = Biquad(ota=ota, c1=C1, c2=C2, cl=0.0).f0_q(FREQ)
    c1_node, c2_node = C1 + c_drain + c_gate, C2 + c_drain + 2 * c_gate
    assert f0 == pytest.approx(GM / (2 * math.pi * math.sqrt(c1_node * c2_node)), rel=1e-6)
    assert q == pytest.approx(math.sqrt(c2_node / c1_node), rel=1e-6)


def test_excess_phase_fit_recovers_pole_and_zero():
    tau_pole, tau_zero = 1 / (2 * math.pi * 340e3), -1 / (2 * math.pi * 1.06e6)
    s = 2j * math.pi * FREQ
    gm = GM * (1 + s * tau_zero) / (1 + s * tau_pole)
    gm0, fitted_pole, fitted_zero = fit_excess_phase(FREQ, gm, 100e3)
    assert gm0 == pytest.approx(GM, rel=1e-9)
    assert fitted_pole == pytest.approx(tau_pole, rel=1e-6)
    assert fitted_zero == pytest.approx(tau_zero, rel=1e-6)


def test_excess_phase_fit_needs_points():
    with pytest.raises(ModelError, match="points"):
        fit_excess_phase(FREQ, np.full(FREQ.size, GM + 0j), 210.0)


# =============================================================================
# Gm(Vid) polynomial
# =============================================================================

def test_polynomial_fit_recovers_odd_and_even_terms():
    vid = np.linspace(-0.3, 0.3, 61)
    vc = np.array([0.4, 0.6, 0.8])
    known = np.array([[2e-10, 1.70e-6, 3e-7, -5e-6],
                      [-1e-10, 1.80e-6, -2e-7, -6e-6],
                      [0.0, 1.85e-6, 1e-7, -7e-6]])
    current = np.array([np.polynomial.polynomial.polyval(vid, row) for row in known])
    transfer = fit_transfer(vid, vc, current, 0.3, tolerance=1e-9)
    assert transfer.order == 3
    np.testing.assert_allclose(transfer.coefficients, known, rtol=1e-6, atol=1e-15)
    assert transfer.current(np.array(0.1), np.array(0.5)) == pytest.approx(
        0.5 * (np.polynomial.polynomial.polyval(0.1, known[0])
               + np.polynomial.polynomial.polyval(0.1, known[1])), rel=1e-9)


def test_polynomial_holds_its_end_beyond_the_sweep():
    transfer = linear_transfer()
    assert transfer.current(np.array(0.5), np.array(0.6)) == pytest.approx(0.3 * GM)
    assert transfer.current(np.array(-0.5), np.array(0.6)) == pytest.approx(-0.3 * GM)


def test_polynomial_fit_rejects_a_table_of_the_wrong_shape():
    with pytest.raises(ModelError, match="expected"):
        fit_transfer(np.linspace(-0.3, 0.3, 7), np.array([0.5, 0.6]), np.zeros((3, 7)), 0.3)


# =============================================================================
# THD and dynamic range
# =============================================================================

def test_linear_model_has_no_distortion():
    biquad = ideal_biquad(transfer=linear_transfer())
    thd = biquad.thd_percent(5e3, [0.4, 1.0])
    assert np.all(thd < 1e-3)


def test_cubic_term_gives_distortion_that_grows_with_amplitude():
    cubic = TransferPolynomial(np.array([0.0, 1.8]),
                               np.array([[0.0, GM, 0.0, -GM * 3.0]] * 2), 0.3)
    thd = ideal_biquad(transfer=cubic).thd_percent(10e3, [0.2, 0.4])
    assert 0.01 < thd[0] < thd[1]
    assert thd[1] / thd[0] == pytest.approx(4.0, rel=0.1)


# THD = 1% (vpp / 0.8)^2 crosses 1% at 0.8 Vpp exactly
def test_dynamic_range_of_a_synthetic_thd_curve():
    vpp = largest_input_vpp(lambda vpp: 1.0 * (np.asarray(vpp) / 0.8) ** 2)
    assert vpp == pytest.approx(0.8, rel=1e-3)
    noise = 100e-6
    assert dynamic_range_db(vpp, noise) == pytest.approx(
        20 * math.log10(0.8 / (2 * math.sqrt(2)) / noise), abs=0.01)
    assert dynamic_range_db(vpp, noise) == pytest.approx(69.03, abs=0.02)


def test_dynamic_range_fails_when_thd_never_crosses():
    with pytest.raises(ModelError, match="stays under"):
        largest_input_vpp(lambda vpp: np.full(np.size(vpp), 0.1))
    with pytest.raises(ModelError, match="already"):
        largest_input_vpp(lambda vpp: np.full(np.size(vpp), 5.0))


# =============================================================================
# Noise
# =============================================================================

def test_white_noise_integrates_over_the_band():
    freq = np.geomspace(10.0, 230e3, 88)
    noise = Noise(freq, np.full(freq.size, 100e-9))
    assert noise.integrated(10.0, 200e3) == pytest.approx(100e-9 * math.sqrt(200e3 - 10.0),
                                                          rel=1e-9)


def test_noise_band_outside_the_table_fails():
    freq = np.geomspace(10.0, 199526.0, 87)
    with pytest.raises(ModelError, match="outside"):
        Noise(freq, np.full(freq.size, 1e-7)).integrated(10.0, 200e3)


# =============================================================================
# Input files
# =============================================================================

SWEEP_VID = np.array([-0.01, 0.0, 0.01])
SWEEP_VC  = np.array([0.5, 0.6])


# the case's ramps differ by +-0.2 nA, which the mean of both removes
def test_sweep_file_reads_as_a_table():
    current, spread = read_sweep(CASES / "ota_sweep.ascii", SWEEP_VID, SWEEP_VC, 1e-6, 2e-6)
    np.testing.assert_allclose(current, [[-1.69e-8, 1e-10, 1.71e-8],
                                         [-1.79e-8, 1e-10, 1.81e-8]], rtol=1e-9, atol=1e-18)
    assert spread == pytest.approx(4e-10)


def test_sweep_shorter_than_its_levels_fails():
    with pytest.raises(ModelError, match="ends at"):
        read_sweep(CASES / "ota_sweep.ascii", SWEEP_VID, np.array([0.5, 0.6, 0.7]), 1e-6, 2e-6)


def test_sweep_with_another_drive_fails():
    with pytest.raises(ModelError, match="staircase"):
        read_sweep(CASES / "ota_sweep.ascii", SWEEP_VID, np.array([0.4, 0.6]), 1e-6, 2e-6)


@pytest.mark.parametrize("name", ["ota_sweep_truncated.garbled",
                                  "ota_sweep_nonnumeric.garbled"])
def test_garbled_sweep_file_fails(name):
    with pytest.raises(RawFileError):
        read_sweep(CASES / name, SWEEP_VID, SWEEP_VC, 1e-6, 2e-6)


def test_passives_of_the_biquad():
    caps, resistor, load = read_passives()
    assert len(caps["N1"]) == 27 and len(caps["OUT"]) == 12
    assert resistor == ("IN", "INF", 200.0)
    assert load == pytest.approx(0.5e-12)


def test_biquad_without_c1_fails():
    with pytest.raises(ModelError, match="N1"):
        read_passives(CASES / "bhal_no_c1.spice")
