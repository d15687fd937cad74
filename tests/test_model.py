# -----------------------------------------------------------------------------
# test_model.py  biquad model and its fits
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bhal import measure
from bhal.fit import (DIODE_SHIFT_A, biquad_from_record, fit_mirror_node, ota_record,
                      probe_cells, read_passives, read_sweep)
from bhal.model import (F0_FREQ, RATED_VPP, Admittance, Biquad, LoadNode, MirrorNode, Mirrors,
                        ModelError, Noise, Ota, TransferPolynomial, dynamic_range_db,
                        fit_admittance, fit_excess_phase, fit_transfer, largest_input_vpp)
from bhal.raw import RawFileError
from conftest import CASES

GM    = 1.77e-6
C1    = 22e-12
C2    = 10e-12
FREQ  = np.geomspace(200.0, 200e3, 121)


def linear_transfer(gm=GM):
    return TransferPolynomial(np.array([0.0, 1.8]), np.array([[0.0, gm], [0.0, gm]]), 0.3)


def ideal_biquad(tau_pole=0.0, transfer=None, load_node=None):
    ota = Ota(gm_by_code=np.full(16, GM), code=7, tau_pole_by_code=np.full(16, tau_pole),
              transfer=transfer, load_node=load_node)
    return Biquad(ota=ota, c1=C1, c2=C2, cl=0.0)


# X at Vc + 0.4 V behind a fixed R, and K = -k Vid
def flat(*coefficients):
    return TransferPolynomial(np.array([0.0, 1.8]), np.array([coefficients] * 2), 0.3)


def load_node(capacitance, resistance, k):
    voltage = TransferPolynomial(np.array([0.0, 1.8]), np.array([[0.4], [2.2]]), 0.3)
    return LoadNode(capacitance, voltage, flat(resistance), flat(0.0, -k))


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


# Cc from N1 to OUT:
# H = Gm (Gm + s Cc) / (s^2 (C1 C2 + Cc (C1 + C2)) + s Gm (C1 + Cc) + Gm^2)
def test_coupling_from_n1_to_out():
    coupling = 0.11e-12
    s = 2j * math.pi * FREQ
    h = GM * (GM + s * coupling) / (s ** 2 * (C1 * C2 + coupling * (C1 + C2))
                                    + s * GM * (C1 + coupling) + GM ** 2)
    biquad = Biquad(ota=ideal_biquad().ota, c1=C1, c2=C2, cl=0.0, c_n1_out=coupling)
    np.testing.assert_allclose(biquad.response(FREQ), h, rtol=1e-9)

    f0, _ = biquad.f0_q(FREQ)
    ideal_f0, _ = ideal_biquad().f0_q(FREQ)
    assert f0 / ideal_f0 - 1.0 == pytest.approx(-0.5 * coupling * (1 / C1 + 1 / C2), rel=0.05)


def test_biquad_with_another_coupling_fails(tmp_path):
    text = (CASES.parent.parent / "spice" / "bhal.spice").read_text()
    spice = tmp_path / "bhal.spice"
    spice.write_text(text.replace("CW_N1O  N1  OUT 0.11p", "CW_N1O  N1  INF 0.11p"))
    with pytest.raises(ModelError, match="between N1 and INF"):
        read_passives(spice)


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
    caps, resistor, load, wires, coupling = read_passives()
    assert len(caps["N1"]) == 27 and len(caps["OUT"]) == 11
    assert sorted(set(caps["OUT"])) == [(16.0, 16.0), (20.0, 20.0)]
    assert resistor == ("IN", "INF", 200.0)
    assert load == pytest.approx(0.5e-12)
    assert wires == {"N1": pytest.approx(0.75e-12), "OUT": pytest.approx(0.41e-12)}
    assert coupling == pytest.approx(0.11e-12)


def test_biquad_without_c1_fails():
    with pytest.raises(ModelError, match="N1"):
        read_passives(CASES / "bhal_no_c1.spice")


# =============================================================================
# Loads' common node X
# =============================================================================

# With tau = R Cx = 1 / w, Ix = Cx dVx/dt lags the capacitor's ideal lead by
# 45 degrees at 1/sqrt(2) of its size, so under Vc = 0.6 + A sin(wt) both its
# cosine and sine parts are Cx A w / 2.
def test_load_node_current_at_its_corner_frequency():
    freq, amplitude, capacitance = 10e3, 0.18, 2.3e-12
    omega = 2 * math.pi * freq
    node = load_node(capacitance, 1.0 / (omega * capacitance), 0.0)
    steps = 2000
    dt = 1.0 / (freq * steps)

    def slope(time, vx):
        vc = np.array(0.6 + amplitude * math.sin(omega * time))
        return node.drawn(vx, np.array(0.0), vc)

    vx = node.rest(np.array(0.6))
    drawn = []
    for n in range(6 * steps):
        time = n * dt
        if n >= 5 * steps:
            drawn.append(float(slope(time, vx)[0]))
        k1 = slope(time, vx)[1]
        k2 = slope(time + dt / 2, vx + dt / 2 * k1)[1]
        k3 = slope(time + dt / 2, vx + dt / 2 * k2)[1]
        k4 = slope(time + dt, vx + dt * k3)[1]
        vx = vx + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    phase = omega * dt * np.arange(5 * steps, 6 * steps)
    cosine = 2 * np.mean(np.array(drawn) * np.cos(phase))
    sine = 2 * np.mean(np.array(drawn) * np.sin(phase))
    expected = capacitance * amplitude * omega / 2
    assert cosine == pytest.approx(expected, rel=2e-3)
    assert sine == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(13.0e-9, rel=0.01)


# 24 nA drawn from X with K = -0.05 Gm / 24 nA leaves 0.95 of the OTA's current
def test_drawn_current_lowers_gm():
    resistance, capacitance, drawn = 276e3, 2.3e-12, 24e-9
    node = load_node(capacitance, resistance, 0.05 * GM / drawn)
    biquad = ideal_biquad(transfer=linear_transfer(), load_node=node)
    states = np.array([[0.6], [0.55], [1.0 - drawn * resistance], [0.975]])
    slopes = biquad.derivatives(np.array([0.65]), states, C1, C2)
    assert slopes[0, 0] * C1 == pytest.approx(0.95 * GM * 0.1, rel=1e-9)
    assert slopes[2, 0] == pytest.approx(drawn / capacitance, rel=1e-9)
    assert slopes[1, 0] * C2 == pytest.approx(GM * 0.05, rel=1e-9)


def test_load_node_distorts_only_with_capacitance():
    k = 0.05 * GM / 24e-9
    without = ideal_biquad(transfer=linear_transfer(), load_node=load_node(0.0, 276e3, k))
    with_cx = ideal_biquad(transfer=linear_transfer(), load_node=load_node(2.3e-12, 276e3, k))
    assert without.thd_percent(10e3, [0.4])[0] < 1e-3
    assert with_cx.thd_percent(10e3, [0.4])[0] > 0.05


def test_negative_load_node_capacitance_fails():
    with pytest.raises(ModelError, match="capacitance"):
        load_node(-1e-12, 276e3, 0.0)


def test_probe_copy_brings_out_x_and_the_mirror_nodes(tmp_path):
    out = probe_cells(CASES / "bhal_ota_probed_nodes.spice", tmp_path / "cells.spice")
    lines = out.read_text().splitlines()
    assert lines[3] == ".subckt bhal_ota VDD VSS INP INN OUT"
    assert lines[4] == "+ VBP VBPC VBNC VCTL X D1 D2 P1"
    assert lines[1] == ".subckt bhal_bias VDD VSS IREF"


@pytest.mark.parametrize("name, message", [("bhal_ota_no_x.spice", "no node X"),
                                           ("bhal_ota_split_header.spice", "no node D1"),
                                           ("bhal_no_c1.spice", "no complete subcircuit")])
def test_probe_copy_without_x_fails(tmp_path, name, message):
    with pytest.raises(ModelError, match=message):
        probe_cells(CASES / name, tmp_path / "cells.spice")


def test_sweep_without_x_fails():
    with pytest.raises(RawFileError, match="v\\(x\\)"):
        read_sweep(CASES / "ota_sweep.ascii", SWEEP_VID, SWEEP_VC, 1e-6, 2e-6, "v(x)")


def test_load_node_survives_the_model_file():
    node = load_node(2.3e-12, 276e3, 0.05 * GM / 24e-9)
    biquad = ideal_biquad(transfer=linear_transfer(), load_node=node)
    biquad.ota.mirrors = diode_mirrors()
    freq = np.geomspace(10.0, 230e3, 8)
    record = {"ota": ota_record(biquad.ota), "code": 7,
              "passives": {"c1_pf": C1 * 1e12, "c2_pf": C2 * 1e12, "c_n1_out_pf": 0.0,
                           "cl_pf": 0.0, "r_pre_kohm": 0.0, "c_pre_pf": 0.0},
              "noise": {"freq_hz": list(freq), "density_nv": [100.0] * freq.size}}
    assert record["ota"]["load_node"]["tau_x_ns"] == pytest.approx(634.8)
    states = np.array([[0.6], [0.55], [0.99], [0.975], [-2e-9], [3e-9], [1e-9], [2e-9],
                       [0.0], [1e-9], [0.0], [-1e-9]])
    np.testing.assert_allclose(biquad_from_record(record).derivatives(np.array([0.65]), states, C1, C2),
                               biquad.derivatives(np.array([0.65]), states, C1, C2), rtol=1e-12)


def test_record_without_load_node_fails():
    poly = {"vc": [0.0, 1.8], "coefficients": [[0.0, GM]] * 2, "vid_range": [-0.3, 0.3]}
    with pytest.raises(ModelError, match="load node"):
        biquad_from_record({"ota": {"poly": poly}})


# =============================================================================
# Dynamic range in the rated input range
# =============================================================================

@pytest.mark.parametrize("knee, in_range", [(0.8, RATED_VPP), (0.3, 0.3)])
def test_dynamic_range_in_the_rated_range(monkeypatch, knee, in_range):
    freq = np.geomspace(10.0, 230e3, 88)
    biquad = ideal_biquad()
    biquad.noise = Noise(freq, np.full(freq.size, 100e-9))
    monkeypatch.setattr(biquad, "thd_percent",
                        lambda tone, vpp, **options: (np.asarray(vpp) / knee) ** 2)
    noise = 100e-9 * math.sqrt(200e3 - 10.0)
    result = biquad.dynamic_range_db()
    assert result["dr_vpp"] == pytest.approx(knee, rel=1e-3)
    assert result["dr_in_range_vpp"] == pytest.approx(in_range, rel=1e-3)
    assert result["dr_in_range_db"] == pytest.approx(
        20 * math.log10(in_range / (2 * math.sqrt(2)) / noise), abs=0.01)
    assert RATED_VPP == pytest.approx(0.82 - 0.38)


# =============================================================================
# Admittances
# =============================================================================

def test_admittance_fit_recovers_its_terms():
    freq = np.geomspace(100.0, 1e6, 101)
    s = 2j * math.pi * freq
    y = Admittance(-0.54e-9, 8e-15, 5e-19)(s)
    fitted = fit_admittance(freq, y, 30e3)
    assert fitted.g == pytest.approx(-0.54e-9, rel=1e-9)
    assert fitted.c == pytest.approx(8e-15, rel=1e-9)
    assert fitted.d == pytest.approx(5e-19, rel=1e-9)


def test_admittance_fit_needs_points():
    with pytest.raises(ModelError, match="3 needed"):
        fit_admittance(np.array([100.0, 200.0, 40e3]), np.ones(3, dtype=complex), 30e3)


# =============================================================================
# Prefilter
# =============================================================================

# R_pre C_pre at its own corner gives INF = IN / sqrt(2) at -45 degrees, and
# the transient's capacitors, fitted from INF to OUT, do not see it
def test_prefilter_feeds_ota1_and_leaves_the_integrators():
    plain = ideal_biquad(transfer=linear_transfer())
    filtered = ideal_biquad(transfer=linear_transfer())
    filtered.r_pre, filtered.c_pre = 200e3, 6.5e-12
    corner = 1.0 / (2 * math.pi * 200e3 * 6.5e-12)
    ratio = complex(filtered.prefilter(np.array([corner]))[0])
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-45.0, abs=1e-4)
    assert corner == pytest.approx(122.4e3, rel=1e-3)
    np.testing.assert_allclose(filtered.effective_capacitors(F0_FREQ),
                               plain.effective_capacitors(F0_FREQ), rtol=1e-6)


# =============================================================================
# Mirror diode nodes
# =============================================================================

# weak-inversion diodes, g = I / n Vt, at the tt bias of D1 and P1
BIAS = 280e-9
N_VT = 0.0466


def diode_mirrors(diode=1.58e-12, pmos=3.02e-12, tau_rest=215e-9):
    return Mirrors(MirrorNode(diode, BIAS / N_VT, 1.0 / N_VT),
                   MirrorNode(diode, BIAS / N_VT, 1.0 / N_VT),
                   MirrorNode(pmos, BIAS / N_VT, 1.0 / N_VT), tau_rest)


# C n Vt d ln(I)/dt = Iin - I. For a small tau w and Iin = I0 (1 + m sin wt),
# I = Iin - tau I0 d ln(Iin)/dt, whose second harmonic is +tau w I0 m^2 / 2
# in sin 2wt
def test_weak_inversion_mirror_second_harmonic():
    freq, depth = 10e3, 0.1
    node = diode_mirrors().d1
    omega = 2 * math.pi * freq
    steps = 2000
    dt = 1.0 / (freq * steps)

    def rate(time, shift):
        return node.rate(shift, depth * BIAS * math.sin(omega * time))

    shift, trace = 0.0, []
    for n in range(4 * steps):
        time = n * dt
        if n >= 3 * steps:
            trace.append(shift)
        k1 = rate(time, shift)
        k2 = rate(time + dt / 2, shift + dt / 2 * k1)
        k3 = rate(time + dt / 2, shift + dt / 2 * k2)
        k4 = rate(time + dt, shift + dt * k3)
        shift = shift + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    phase = omega * dt * np.arange(3 * steps, 4 * steps)
    second = 2 * np.mean(np.array(trace) * np.sin(2 * phase))
    expected = node.tau * omega * BIAS * depth ** 2 / 2
    assert second == pytest.approx(expected, rel=0.02)
    assert node.tau == pytest.approx(263e-9, rel=0.01)


# a delay of tp = (tA + tB + tP) / 2 + t_rest in all, the phase of Gm at low f
def test_mirror_lag_holds_the_excess_delay():
    mirrors = diode_mirrors()
    s = 2j * math.pi * 1e3
    delay = -np.angle(mirrors.lag(s)) / (2 * math.pi * 1e3)
    assert delay == pytest.approx(mirrors.delay + 215e-9, rel=1e-3)
    assert mirrors.delay == pytest.approx(0.5 * (2 * 263e-9 + 503e-9), rel=0.01)


# Gm(s) = Gm0 (1 + s tz) / (1 + s tp) delays by tp - tz
def test_rest_lag_takes_what_the_mirrors_leave():
    mirrors = diode_mirrors(tau_rest=0.0)
    mirrors.take_delay(mirrors.delay + 215e-9)
    assert mirrors.tau_rest == pytest.approx(215e-9, rel=1e-9)
    with pytest.raises(ModelError, match="exceeds"):
        mirrors.take_delay(0.5 * mirrors.delay)


def test_negative_rest_lag_fails():
    with pytest.raises(ModelError, match="rest lag"):
        diode_mirrors(tau_rest=-1e-9)


def test_linear_mirror_is_a_first_order_lag():
    node = MirrorNode(1.58e-12, BIAS / N_VT, 0.0)
    assert node.rate(1e-9, 3e-9) == pytest.approx(2e-9 / node.tau, rel=1e-12)


# At rest every mirror holds its share and OTA1 gives the static current
def test_mirrors_hold_the_static_current():
    transfer = TransferPolynomial(np.array([0.0, 1.8]),
                                  np.array([[0.0, GM, 0.0, -4e-6]] * 2), 0.3)
    biquad = ideal_biquad(transfer=transfer)
    biquad.ota.mirrors = diode_mirrors()
    static = transfer.current(np.array([0.1]), np.array([0.6]))[0]
    states = np.array([[0.55], [0.55], [0.6], [0.6], [-static / 2], [static / 2], [static / 2],
                       [static], [0.0], [0.0], [0.0], [0.0]])
    slopes = biquad.derivatives(np.array([0.65]), states, C1, C2)
    assert slopes[0, 0] * C1 == pytest.approx(static, rel=1e-12)
    np.testing.assert_allclose(slopes[4:, 0], 0.0, atol=1e-9)
    assert static == pytest.approx(GM * 0.1 - 4e-9, rel=1e-12)


# C1e and C2e give the transient's own linear response, mirror lag and all,
# the f0 and Q of the full one
def test_effective_capacitors_take_up_the_mirror_lag():
    biquad = ideal_biquad(transfer=linear_transfer())
    plain = biquad.effective_capacitors(F0_FREQ)
    biquad.ota.mirrors = diode_mirrors()
    c1, c2 = biquad.effective_capacitors(F0_FREQ)
    s = 2j * math.pi * F0_FREQ
    lagged = GM * biquad.ota.mirrors.lag(s)
    h = lagged ** 2 / (c1 * c2 * s ** 2 + lagged * c1 * s + lagged ** 2)
    f0, q = biquad.f0_q(F0_FREQ)
    assert measure.natural_frequency(F0_FREQ, h, f_max=15e3) == pytest.approx(f0, rel=1e-6)
    assert measure.quality_factor(F0_FREQ, h, f_max=15e3) == pytest.approx(q, rel=1e-6)
    assert c1 / plain[0] > 1.01


# nine AC plots of V at D1, D2 and P1 per ampere, bias then raised and lowered
def mirror_plots(capacitance, conductance, slope):
    freq = np.geomspace(100.0, 100e3, 31)
    plots = []
    for index, name in enumerate(("d1", "d2", "p1")):
        sign = -1.0 if name == "p1" else 1.0
        for shift in (0.0, DIODE_SHIFT_A, -DIODE_SHIFT_A):
            y = conductance + slope * shift + 2j * math.pi * freq * capacitance
            vectors = {"frequency": freq.astype(complex)}
            vectors.update({f"v({other})": sign / y if other == name else 1.0 / y
                            for other in ("d1", "d2", "p1")})
            plots.append(("AC Analysis", vectors))
    return plots


@pytest.mark.parametrize("index, name", [(0, "d1"), (2, "p1")])
def test_mirror_node_fit_recovers_its_diode(tmp_path, raw_writer, index, name):
    path = tmp_path / "ota_mirrors.raw"
    raw_writer(path, mirror_plots(1.58e-12, 6.06e-6, 21.5))
    node = fit_mirror_node(path, index, name)
    assert node.capacitance == pytest.approx(1.58e-12, rel=1e-6)
    assert node.conductance == pytest.approx(6.06e-6, rel=1e-6)
    assert node.slope == pytest.approx(21.5, rel=1e-6)


def test_mirror_node_whose_conductance_falls_fails(tmp_path, raw_writer):
    path = tmp_path / "ota_mirrors.raw"
    raw_writer(path, mirror_plots(1.58e-12, 6.06e-6, -21.5))
    with pytest.raises(ModelError, match="does not rise"):
        fit_mirror_node(path, 1, "d2")


def test_mirror_file_short_of_plots_fails(tmp_path, raw_writer):
    path = tmp_path / "ota_mirrors.raw"
    raw_writer(path, mirror_plots(1.58e-12, 6.06e-6, 21.5)[:3])
    with pytest.raises(ModelError, match="9 expected"):
        fit_mirror_node(path, 0, "d1")


@pytest.mark.parametrize("name", ["truncated_binary.garbled", "broken_header.garbled"])
def test_garbled_mirror_file_fails(name):
    with pytest.raises(RawFileError):
        fit_mirror_node(CASES / name, 0, "d1")


def test_record_without_mirror_nodes_fails():
    biquad = ideal_biquad(transfer=linear_transfer(), load_node=load_node(2.3e-12, 276e3, 0.0))
    biquad.ota.mirrors = diode_mirrors()
    record = {"ota": ota_record(biquad.ota), "code": 7}
    del record["ota"]["mirrors"]["p1"]
    with pytest.raises(ModelError, match="mirror nodes"):
        biquad_from_record(record)
