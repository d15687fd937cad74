# -----------------------------------------------------------------------------
# test_post.py  bench post command line tests
# -----------------------------------------------------------------------------

import json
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


# =============================================================================
# Model file against the filter
# =============================================================================

POINTS = np.array([5e3, 10e3, 15e3])
LOG    = "Circuit: * run at tt\ntrim_best = 7.0000000000e+00\nbinary raw file\n"


def model_file(path, by_code, corner="tt", vdd=1.8, temp=27.0):
    path.write_text(json.dumps({"corners": {corner: {
        "vdd": vdd, "temp": temp, "model": {"f0_hz_by_code": list(by_code)}}}}))
    return path


def three_points(path, raw_writer, f0_hz, freq=POINTS):
    vin = np.full(freq.shape, 0.5 + 0j)
    raw_writer(path, [("AC Analysis", {"frequency": freq + 0j, "v(in)": vin,
                                       "v(out)": vin * biquad(freq, f0_hz)})])
    return path


def model_post(tmp_path, coefficients, log=LOG, corner="tt", vdd=1.8, temp=27.0, raw=None):
    (tmp_path / "run.log").write_text(log)
    raw = raw or tmp_path / "model_file.raw"
    return post("model_file", "--raw", raw, "--log", tmp_path / "run.log",
                "--coefficients", coefficients, "--corner", corner,
                "--vdd", vdd, "--temp", temp)


# the model 3% above and 3% below the filter, with other codes far off
@pytest.mark.parametrize("model_hz, error", [(20.6e3, 3.0), (19.4e3, -3.0)])
def test_model_file_error(tmp_path, raw_writer, model_hz, error):
    three_points(tmp_path / "model_file.raw", raw_writer, 20e3)
    by_code = [10e3 + 1e3 * code for code in range(16)]
    by_code[7] = model_hz
    run, figures = model_post(tmp_path, model_file(tmp_path / "model.json", by_code))
    assert run.returncode == 0, run.stderr
    assert figures["f0_hz"] == pytest.approx(20e3, rel=1e-9)
    assert figures["model_f0_hz"] == model_hz
    assert figures["f0_error_pct"] == pytest.approx(error, abs=1e-6)


# The model file fitted before the array's wire loads entered the model, at
# the codes and f0 that the whole extracted filter read on 2026-12-27
@pytest.mark.parametrize("corner, vdd, temp, code, filter_hz, error", [
    ("tt",      1.8,  27.0,  7,  19913.0, 5.23),
    ("ss_cold", 1.62, -40.0, 11, 19959.0, 4.63),
    ("ff_hot",  1.98, 105.0, 4,  19847.0, 5.97)])
def test_model_file_without_wire_loads(tmp_path, raw_writer, corner, vdd, temp, code,
                                       filter_hz, error):
    three_points(tmp_path / "model_file.raw", raw_writer, filter_hz)
    log = f"trim_best = {code:.10e}\n"
    run, figures = model_post(tmp_path, CASES / "model_file_unwired.json", log, corner,
                              vdd, temp)
    assert run.returncode == 0, run.stderr
    assert figures["f0_error_pct"] == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("log", ["trim_best = 16\n", "trim_best = 6.5\n", "no code\n",
                                 "trim_best = 7\ntrim_best = 8\n", "trim_best = seven\n"])
def test_model_file_without_one_held_code(tmp_path, raw_writer, log):
    three_points(tmp_path / "model_file.raw", raw_writer, 20e3)
    coefficients = model_file(tmp_path / "model.json", [20e3] * 16)
    assert_fails(*model_post(tmp_path, coefficients, log))


@pytest.mark.parametrize("corner, vdd, temp", [("ss_cold", 1.8, 27.0), ("tt", 1.62, 27.0),
                                               ("tt", 1.8, 105.0)])
def test_model_file_at_another_corner(tmp_path, raw_writer, corner, vdd, temp):
    three_points(tmp_path / "model_file.raw", raw_writer, 20e3)
    coefficients = model_file(tmp_path / "model.json", [20e3] * 16)
    assert_fails(*model_post(tmp_path, coefficients, corner=corner, vdd=vdd, temp=temp))


def test_model_file_missing_or_garbled(tmp_path, raw_writer):
    three_points(tmp_path / "model_file.raw", raw_writer, 20e3)
    assert_fails(*model_post(tmp_path, tmp_path / "absent.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corners": {"tt": {"vdd": 1.8, "temp": 27.0, "model": ')
    assert_fails(*model_post(tmp_path, garbled))
    short = model_file(tmp_path / "short.json", [20e3] * 15)
    assert_fails(*model_post(tmp_path, short))


def test_model_file_off_the_three_points(tmp_path, raw_writer):
    raw = three_points(tmp_path / "wide.raw", raw_writer, 20e3, np.array([5e3, 10e3, 20e3]))
    coefficients = model_file(tmp_path / "model.json", [20e3] * 16)
    assert_fails(*model_post(tmp_path, coefficients, raw=raw))
