# -----------------------------------------------------------------------------
# test_post.py  bench post command line tests
# -----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO   = Path(__file__).resolve().parents[1]
CASES  = REPO / "tests" / "cases"
F0_HZ  = 20e3
Q      = 1 / math.sqrt(2)
FREQ   = np.logspace(2, 7, 301)


def post(*args):
    run = subprocess.run([sys.executable, "-m", "bhal.post", *map(str, args)], cwd=REPO,
                         capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run, figures


def assert_fails(run, figures):
    assert run.returncode != 0
    assert figures == {} and "=" not in run.stdout
    assert run.stderr.strip()


def biquad(freq, f0_hz=F0_HZ):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0_hz
    return w0 ** 2 / (s ** 2 + s * w0 / Q + w0 ** 2)


@pytest.fixture
def ac_raw(tmp_path, raw_writer):
    path = tmp_path / "ac.raw"
    vin = np.full(FREQ.shape, 0.5 + 0j)
    raw_writer(path, [("AC Analysis", {"frequency": FREQ + 0j, "v(in)": vin,
                                       "v(out)": vin * biquad(FREQ)})])
    return path


def transient_raw(path, raw_writer, t, vectors):
    raw_writer(path, [("Transient Analysis", {"time": t, **vectors})], binary=False)
    return path


# =============================================================================
# Good files
# =============================================================================

def test_f0(ac_raw):
    run, figures = post("f0", "--raw", ac_raw)
    assert run.returncode == 0, run.stderr
    assert list(figures) == ["f0_hz", "q", "f90_hz", "f3db_hz"]
    assert figures["f0_hz"] == pytest.approx(F0_HZ, rel=1e-3)
    assert figures["q"] == pytest.approx(Q, rel=1e-3)
    assert figures["f90_hz"] == pytest.approx(F0_HZ, rel=1e-3)
    assert figures["f3db_hz"] == pytest.approx(F0_HZ, rel=2e-3)


def biquad_raw(path, raw_writer, f0_hz):
    vin = np.full(FREQ.shape, 0.5 + 0j)
    raw_writer(path, [("AC Analysis", {"frequency": FREQ + 0j, "v(in)": vin,
                                       "v(out)": vin * biquad(FREQ, f0_hz)})])
    return path


# a corner 3% under its trim point, then the two swapped
@pytest.mark.parametrize("corner_hz, trim_hz, drift", [(19.4e3, 20e3, -3.0),
                                                       (20e3, 19.4e3, 3.0928)])
def test_f0_drift(tmp_path, raw_writer, corner_hz, trim_hz, drift):
    corner = biquad_raw(tmp_path / "f0.raw", raw_writer, corner_hz)
    trim = biquad_raw(tmp_path / "f0_trim.raw", raw_writer, trim_hz)
    run, figures = post("f0", "--raw", corner, "--trim-raw", trim)
    assert run.returncode == 0, run.stderr
    assert figures["f0_hz"] == pytest.approx(corner_hz, rel=1e-3)
    assert figures["f0_trim_hz"] == pytest.approx(trim_hz, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(drift, abs=0.01)


def test_f0_drift_missing_trim_raw(ac_raw, tmp_path):
    assert_fails(*post("f0", "--raw", ac_raw, "--trim-raw", tmp_path / "absent.raw"))


def test_f0_drift_garbled_trim_raw(ac_raw):
    assert_fails(*post("f0", "--raw", ac_raw, "--trim-raw", CASES / "broken_header.garbled"))


def test_ac(ac_raw):
    run, figures = post("ac", "--raw", ac_raw, "--in", "in", "--out", "v(out)")
    assert run.returncode == 0, run.stderr
    gain_1k = 20 * math.log10(abs(biquad(np.array(1e3))))
    atten_1m = -20 * math.log10(abs(biquad(np.array(1e6))))
    assert figures["gain_1k_db"] == pytest.approx(gain_1k, abs=1e-3)
    assert figures["peak_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["atten_1m_db"] == pytest.approx(atten_1m, abs=0.01)
    assert atten_1m > 60


def test_thd(tmp_path, raw_writer):
    t = np.linspace(0, 12e-3, 6001)
    out = 0.4 * np.sin(2e3 * np.pi * t) + 0.004 * np.sin(6e3 * np.pi * t)
    out += 0.3 * np.exp(-t / 0.5e-3)
    path = transient_raw(tmp_path / "thd.raw", raw_writer, t, {"v(out)": out})
    run, figures = post("thd", "--raw", path, "--freq", 1e3, "--settle-periods", 4)
    assert run.returncode == 0, run.stderr
    assert figures == {"thd_pct": pytest.approx(1.0, abs=0.02)}


def test_step_settle_mean(tmp_path, raw_writer):
    t = np.linspace(0, 400e-6, 40001)
    x = np.clip(t - 50e-6, 0.0, None)
    w0 = 2 * np.pi * F0_HZ
    wd = w0 * math.sqrt(0.5)
    vin = np.where(t >= 50e-6, 1.0, 0.2)
    out = 0.2 + 0.8 * (1 - np.exp(-w0 * x / (2 * Q)) * (np.cos(wd * x) + np.sin(wd * x)))
    path = transient_raw(tmp_path / "step.raw", raw_writer, t, {"v(in)": vin, "v(out)": out})

    run, figures = post("step", "--raw", path, "--t-step", 50e-6)
    assert run.returncode == 0, run.stderr
    assert figures == {"overshoot_pct": pytest.approx(4.32, abs=0.1)}

    # error is 0.8 sqrt(2) exp(-wd x) sin(wd x + pi/4): the last band crossing lies
    # within half a ring period before the envelope crossing
    run, figures = post("settle", "--raw", path, "--t-start", 50e-6, "--band", 0.8e-3)
    assert run.returncode == 0, run.stderr
    envelope_us = math.log(math.sqrt(2) / 1e-3) / wd * 1e6
    assert envelope_us - math.pi / wd * 1e6 < figures["settle_us"] < envelope_us


# =============================================================================
# Failures
# =============================================================================

def test_missing_raw(tmp_path):
    run, figures = post("f0", "--raw", tmp_path / "absent.raw")
    assert_fails(run, figures)
    assert "absent.raw" in run.stderr


@pytest.mark.parametrize("case", ["truncated_binary.garbled", "broken_header.garbled"])
def test_garbled_raw(case):
    run, figures = post("step", "--raw", CASES / case, "--t-step", 1e-6)
    assert_fails(run, figures)
    assert case in run.stderr


def test_flat_response(tmp_path, raw_writer):
    path = tmp_path / "flat.raw"
    ones = np.ones(FREQ.shape, dtype=complex)
    raw_writer(path, [("AC Analysis", {"frequency": FREQ + 0j, "v(in)": ones,
                                       "v(out)": ones})])
    assert_fails(*post("f0", "--raw", path))


def test_missing_vector_and_plot(ac_raw):
    assert_fails(*post("f0", "--raw", ac_raw, "--out", "mid"))
    assert_fails(*post("step", "--raw", ac_raw, "--t-step", 1e-6))


def test_thd_too_short(tmp_path, raw_writer):
    t = np.linspace(0, 3e-3, 1001)
    path = transient_raw(tmp_path / "short.raw", raw_writer, t,
                         {"v(out)": np.sin(2e3 * np.pi * t)})
    assert_fails(*post("thd", "--raw", path, "--freq", 1e3, "--settle-periods", 2))
