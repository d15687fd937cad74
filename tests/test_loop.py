# -----------------------------------------------------------------------------
# test_loop.py  double injection and the servo bench's break at VCTL
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bhal import loop, measure
from conftest import CASES

WIDTHS = {"pfet": 24.0, "nfet": 16.0}


# =============================================================================
# Double injection
# =============================================================================

# Driver A: Ya and short-circuit current -K v_B; far side B: Yb. The two
# injections' ratios in closed form, as servo_runs.inc takes them.
def injections(freq, k, ya, yb):
    tv = (k + yb) / ya
    ti = (k + ya) / yb
    return tv, ti


def loaded_two_pole(freq):
    s = 2j * np.pi * freq
    ya = 1 / 200e6 + s * 20e-12
    yb = 1 / 100e6 + s * 60e-12
    k = 15e-6 / (1 + s * 1e6 * 3.7e-12)
    return k, ya, yb


def exact_margin():
    r = 200e6 * 100e6 / 300e6
    a0, p1, p2 = 15e-6 * r, 1 / (r * 80e-12), 1 / (1e6 * 3.7e-12)
    qa, qb, qc = 1 / (p1 * p1 * p2 * p2), 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 * a0
    wc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    return 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2)), wc / (2 * math.pi)


def test_loop_gain_is_the_loaded_loop_gain():
    freq = np.logspace(1, 8, 701)
    k, ya, yb = loaded_two_pole(freq)
    t = measure.loop_gain(*injections(freq, k, ya, yb))
    assert np.allclose(t, k / (ya + yb), rtol=1e-9)


def test_margin_of_the_known_loop():
    freq = np.logspace(1, 8, 701)
    k, ya, yb = loaded_two_pole(freq)
    read = measure.phase_margin(freq, measure.loop_gain(*injections(freq, k, ya, yb)))
    margin, unity = exact_margin()
    assert read["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert read["ugf_hz"] == pytest.approx(unity, rel=1e-3)
    assert read["crossings"] == 1
    assert 59.0 < margin < 59.5


def test_voltage_injection_alone_misreads_the_loaded_loop():
    freq = np.logspace(1, 8, 701)
    k, ya, yb = loaded_two_pole(freq)
    tv, _ = injections(freq, k, ya, yb)
    with pytest.raises(measure.MeasureError, match="never crosses unity"):
        measure.phase_margin(freq, tv)


def test_positive_feedback_is_refused():
    freq = np.logspace(1, 8, 701)
    k, ya, yb = loaded_two_pole(freq)
    with pytest.raises(measure.MeasureError, match="not a negative feedback"):
        measure.phase_margin(freq, -k / (ya + yb))


def test_gain_under_unity_at_the_start_is_refused():
    freq = np.logspace(1, 8, 701)
    with pytest.raises(measure.MeasureError, match="not above unity"):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


# |T| falls through unity near 300 Hz at -100 degrees, rises through it again
# near 3 kHz, and falls through it near 30 kHz at -150 degrees.
def test_least_margin_of_several_crossings():
    freq = np.logspace(1, 6, 501)
    gain_db = np.interp(np.log10(freq), [1, 2, 3, 4, 5, 6], [20, 10, -10, 10, -10, -30])
    phase = np.where(freq < 1e4, -100.0, -150.0)
    t = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    t[0] = abs(t[0])
    read = measure.phase_margin(freq, t)
    assert read["crossings"] == 3
    assert read["pm_deg"] == pytest.approx(30.0, abs=1e-9)
    assert read["ugf_hz"] == pytest.approx(10 ** 4.5, rel=1e-3)


# =============================================================================
# Break at VCTL
# =============================================================================

def test_flat_netlist_splits_at_m2_and_n2():
    items = loop.split_at_servo(loop.parse((CASES / "servo_flat.spice").read_text()), WIDTHS)
    top = loop.cells_of(items)["bhal"]
    assert top.ports[-1] == "VCTLS"
    lines = {line.split()[0]: line.split() for line in top.body if line.strip()}
    assert lines["X4"][3] == "VCTLS" and lines["X5"][1] == "VCTLS"
    assert lines["X7"][3] == "VCTLS"
    # the load gate, the loop capacitor, the wiring and the tail stay
    assert lines["X8"][2] == "VCTL" and lines["X9"][1] == "VCTL"
    assert lines["C1"][1] == "VCTL" and lines["X1"][3] == "VDD"


def test_hierarchical_netlist_splits_at_the_servo_instance():
    items = loop.split_at_servo(loop.parse((CASES / "servo_hier.spice").read_text()))
    cells = loop.cells_of(items)
    assert cells["bhal"].ports[-1] == "VCTLS"
    assert cells["bhal_replica"].ports[-1] == "VCTLS"
    assert cells["bhal_servo"].ports[-1] == "VBP"
    body = {line.split()[0]: line.split() for line in cells["bhal_replica"].body if line.strip()}
    assert body["XS"][5] == "VCTLS" and body["XCC"][1] == "VCTL"
    top = {line.split()[0]: line.split() for line in cells["bhal"].body if line.strip()}
    assert top["XREP"][-2:] == ["VCTLS", "bhal_replica"]
    assert top["XOTA1"][-2] == "VCTL"


def test_schematic_widths_read_m2_and_n2(tmp_path):
    assert loop.schematic_widths(CASES / "servo_hier.spice") == WIDTHS


def test_flat_width_mismatch_fails():
    with pytest.raises(loop.LoopError, match="total 24 um, the schematic's 36 um"):
        loop.split_at_servo(loop.parse((CASES / "servo_flat.spice").read_text()),
                            {"pfet": 36.0, "nfet": 16.0})


def test_output_on_two_nets_fails():
    text = (CASES / "servo_flat.spice").read_text().replace(
        "X5 VCTL xrep_fn", "X5 VCTL2 xrep_fn")
    with pytest.raises(loop.LoopError, match="drive 2 nets"):
        loop.split_at_servo(loop.parse(text), WIDTHS)


def test_missing_servo_fails():
    text = "\n".join(line for line in (CASES / "servo_flat.spice").read_text().splitlines()
                     if not line.startswith(("X4", "X5", "X7")))
    with pytest.raises(loop.LoopError, match="found in: none"):
        loop.split_at_servo(loop.parse(text), WIDTHS)


def test_missing_top_fails():
    text = (CASES / "servo_hier.spice").read_text().replace(".subckt bhal VDD", ".subckt other VDD")
    with pytest.raises(loop.LoopError, match="no subcircuit bhal"):
        loop.split_at_servo(loop.parse(text))


def test_unclosed_subcircuit_fails():
    with pytest.raises(loop.LoopError, match="has no .ends"):
        loop.parse(".subckt bhal A B\nR1 A B 1k\n")
