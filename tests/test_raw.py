# -----------------------------------------------------------------------------
# test_raw.py  raw file reader tests
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bhal.raw import RawFileError, last_plot, read_raw

CASES      = Path(__file__).resolve().parent / "cases"
RC_SECONDS = 1e-6


# =============================================================================
# Real ngspice output
# =============================================================================

@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "rc.cir")], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "rc_binary.raw", folder / "rc_ascii.raw"


def test_both_formats_hold_two_plots(rc_files):
    for path in rc_files:
        plots = read_raw(path)
        assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
        assert plots[0].is_complex and not plots[1].is_complex
        assert list(plots[0].vectors) == ["frequency", "v(in)", "v(out)"]
        assert list(plots[1].vectors) == ["time", "v(in)", "v(out)"]
        for plot in plots:
            assert plot.scale.dtype == np.float64
            assert np.all(np.diff(plot.scale) > 0)


def test_formats_agree(rc_files):
    binary, ascii = (read_raw(path) for path in rc_files)
    for plot_binary, plot_ascii in zip(binary, ascii):
        assert plot_binary.vectors.keys() == plot_ascii.vectors.keys()
        for name, values in plot_binary.vectors.items():
            np.testing.assert_allclose(plot_ascii.vectors[name], values,
                                       rtol=1e-13, atol=1e-15)


def test_rc_matches_analytic(rc_files):
    for path in rc_files:
        ac = last_plot(path, "AC")
        freq = ac.scale
        h = ac.vector("out") / ac.vector("in")
        np.testing.assert_allclose(h, 1 / (1 + 2j * np.pi * freq * RC_SECONDS), rtol=1e-9)
        assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e7)

        tran = last_plot(path, "Transient")
        time, out = tran.scale, tran.vector("v(out)")
        settled = time > 1.01e-6
        expected = 1 - np.exp(-(time[settled] - 1.0005e-6) / RC_SECONDS)
        np.testing.assert_allclose(out[settled], expected, atol=1e-4)
        assert np.all(np.abs(out[time < 0.99e-6]) < 1e-12)


def test_vector_lookup(rc_files):
    plot = last_plot(rc_files[0], "Transient")
    assert plot.vector("out") is plot.vector("v(out)")
    assert plot.vector("V(OUT)") is plot.vectors["v(out)"]
    with pytest.raises(RawFileError) as caught:
        plot.vector("v(mid)")
    message = str(caught.value)
    assert "rc_binary.raw" in message and "v(mid)" in message and "v(out)" in message


def test_last_plot_kind(rc_files):
    with pytest.raises(RawFileError, match="no 'Noise' plot"):
        last_plot(rc_files[0], "Noise")


# =============================================================================
# Written files
# =============================================================================

def test_last_of_appended_plots(tmp_path, raw_writer):
    path = tmp_path / "two.raw"
    first = {"time": np.array([0.0, 1.0]), "v(out)": np.array([1.0, 2.0])}
    second = {"time": np.array([0.0, 1.0]), "v(out)": np.array([3.0, 4.0])}
    raw_writer(path, [("Transient Analysis", first), ("Transient Analysis", second)])
    np.testing.assert_array_equal(last_plot(path, "transient").vector("out"), [3.0, 4.0])


# =============================================================================
# Bad files
# =============================================================================

@pytest.mark.parametrize("case, phrase", [
    ("truncated_binary.garbled",  "binary data truncated: 40 bytes for 4 points"),
    ("broken_header.garbled",     "'no. variables' is not an integer"),
    ("truncated_ascii.garbled",   "ascii data ends after 2 of 3 points"),
    ("nonnumeric_ascii.garbled",  "non-numeric value 'not-a-number'"),
])
def test_bad_file(case, phrase):
    with pytest.raises(RawFileError) as caught:
        read_raw(CASES / case)
    assert case in str(caught.value)
    assert phrase in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"\n \n")
    with pytest.raises(RawFileError, match="empty raw file"):
        read_raw(path)


def test_trailing_garbage(tmp_path, raw_writer):
    path = tmp_path / "tail.raw"
    raw_writer(path, [("Transient Analysis", {"time": np.array([0.0, 1.0]),
                                              "v(out)": np.array([1.0, 2.0])})])
    with open(path, "ab") as out:
        out.write(b"\x01\x02garbage")
    with pytest.raises(RawFileError, match="bad header line"):
        read_raw(path)


def test_header_without_data(tmp_path):
    path = tmp_path / "header.raw"
    path.write_text((CASES / "truncated_ascii.garbled").read_text().split("Values:")[0])
    with pytest.raises(RawFileError, match="header ends without"):
        read_raw(path)
