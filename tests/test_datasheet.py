# -----------------------------------------------------------------------------
# test_datasheet.py  datasheet generator inputs and row tables
# -----------------------------------------------------------------------------

import importlib.util
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

REPO    = Path(__file__).resolve().parents[1]
CASES   = REPO / "tests" / "cases"
EXAMPLE = CASES / "coefficients_example.json"
CORNERS = ("tt", "ss_cold", "ff_hot")
FREQ    = np.logspace(2, 6.3, 120)

_spec = importlib.util.spec_from_file_location("datasheet", REPO / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)


# =============================================================================
# A sign-off tree of three runs
# =============================================================================

def wheres(row):
    corners = row.get("corners", CORNERS)
    if "at" in row:
        return [f"{corner} {key}={value}" for corner in corners
                for key, values in row["at"].items() for value in values]
    if "samples" in row:
        return [f"tt, sigma of {row['samples']} samples"]
    if row["figure"].startswith("bhal_ota."):
        return ["the bounding box of bhal_ota"]
    return list(corners)


def typical(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return (low + high) / 2
    if high is not None:
        return high / 2
    if low is not None:
        return low * 1.2
    return 1.0


def fake_run(folder, name, raw_writer):
    rows, _, benches = datasheet.read_config(REPO / "signoff" / f"{name}.toml")

    # values, model rows left to the model file
    lines = ["row,where,value,unit,netlist"]
    for row in rows:
        if not row["figure"].startswith("model."):
            lines += [f'{row["name"]},"{where}",{typical(row)},{row.get("unit", "")},schematic'
                      for where in wheres(row)]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    # cells of every bench
    cells = ("* The cells of bench\n* bhal_ota, extracted by Magic\n* bhal_bias\n* bhal_replica\n"
             if name != "bhal_review" else "* The cells of bench\n* bhal_bias\n* bhal_replica\n* bhal_ota\n")
    for bench in benches:
        for corner in CORNERS:
            (folder / "spec" / bench / corner).mkdir(parents=True)
            (folder / "spec" / bench / corner / "cells.spice").write_text(cells)

    checks = {"spec": {"status": "open", "items": []}}
    for check in ("drc", "lvs", "pex"):
        checks[check] = {"status": "pass", "items": [{"name": "bhal_ota", "text": "clean"}]}
    (folder / "report.json").write_text(json.dumps(
        {"verdict": "OPEN", "checks": checks, "figures": {}}))

    if name != "bhal":
        return
    for corner in CORNERS:
        s = 2j * np.pi * FREQ
        w0 = 2 * np.pi * 20e3
        out = w0 ** 2 / (s ** 2 + s * w0 / 0.707 + w0 ** 2)
        raw_writer(folder / "spec" / "ac" / corner / "ac.raw",
                   [("AC Analysis", {"frequency": FREQ + 0j, "v(in)": np.ones_like(s), "v(out)": out})])
        time = np.linspace(0, 300e-6, 301)
        raw_writer(folder / "spec" / "step" / corner / "step.raw",
                   [("Transient Analysis", {"time": time, "v(out)": 0.4 + 0.4 * (time > 20e-6)})])
        (folder / "spec" / "f0" / corner / "post.log").write_text(
            "f0_hz = 2.0e+04\nq = 7.07e-01\nf90_hz = 1.8e+04\nf3db_hz = 2.0e+04\n")
        (folder / "spec" / "f0" / corner / "run.log").write_text("trim_best = 7.0\n")


@pytest.fixture
def tree(tmp_path, raw_writer):
    for name in ("bhal", "bhal_ota", "bhal_review"):
        fake_run(tmp_path / "build" / name, name, raw_writer)
    return tmp_path


def generate(tree, coefficients=EXAMPLE):
    return datasheet.main(["--build", str(tree / "build"),
                           "--coefficients", str(coefficients),
                           "--out", str(tree / "doc" / "datasheet.md"),
                           "--plots", str(tree / "doc" / "plots"),
                           "--layout-plot", str(REPO / "doc" / "plots" / "bhal_ota_layout.png")])


def assert_fails(tree, capsys, message, **options):
    assert generate(tree, **options) == 1
    assert message in capsys.readouterr().err
    assert not (tree / "doc" / "datasheet.md").exists()


# =============================================================================
# Example model file
# =============================================================================

def test_every_spec_row(tree):
    assert generate(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    table = text.split("### 3.1")[1].split("### 3.2")[0]
    rows = {line.split("|")[1].strip(): line for line in table.splitlines()
            if line.startswith("| `")}

    with open(REPO / "signoff" / "bhal.limits.toml", "rb") as handle:
        names = [row["name"] for row in tomllib.load(handle)["spec"]]
    for name in names:
        assert f"`{name}`" in rows

    assert "extracted core" in rows["`f0`"] and "20 kHz" in rows["`f0`"]
    assert "model," in rows["`model_f0`"] and "0.15%" in rows["`model_f0`"]
    assert "schematic" in text.split("`headroom_ota`")[1].splitlines()[0]
    for plot in ("response", "step", "thd", "noise", "codes"):
        assert (tree / "doc" / "plots" / f"{plot}.png").stat().st_size > 0
        assert f"(plots/{plot}.png)" in text


# =============================================================================
# Missing and broken inputs
# =============================================================================

def test_missing_values(tree, capsys):
    (tree / "build" / "bhal" / "spec" / "values.csv").unlink()
    assert_fails(tree, capsys, "values.csv is missing")


def test_missing_cells(tree, capsys):
    (tree / "build" / "bhal" / "spec" / "thd" / "ss_cold" / "cells.spice").unlink()
    for corner in ("tt", "ff_hot"):
        (tree / "build" / "bhal" / "spec" / "thd" / corner / "cells.spice").unlink()
    assert_fails(tree, capsys, "cells.spice is missing")


def test_missing_coefficients(tree, capsys):
    assert_fails(tree, capsys, "is missing; run `make model` first",
                 coefficients=tree / "coefficients.json")


def test_truncated_coefficients(tree, capsys):
    text = EXAMPLE.read_text()
    path = tree / "coefficients.json"
    path.write_text(text[:len(text) // 2])
    assert_fails(tree, capsys, "not valid JSON", coefficients=path)


def test_coefficients_without_a_key(tree, capsys):
    data = json.loads(EXAMPLE.read_text())
    del data["corners"]["ff_hot"]["model"]["noise_uv"]
    path = tree / "coefficients.json"
    path.write_text(json.dumps(data))
    assert_fails(tree, capsys, "no corners.ff_hot.model.noise_uv", coefficients=path)


# =============================================================================
# Model THD points and dynamic range
# =============================================================================

# the example's model points are 1.05 times the transistors'
def test_model_thd_points_are_printed_as_run(tree):
    assert generate(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    assert "| 1 kHz | 800 mVpp | 1.19% | 1.25% | +5% |" in text
    assert "| 10 kHz | 400 mVpp | 0.91% | 0.9555% | +5% |" in text
    assert "Dynamic range, 1% THD" in text and "Dynamic range, rated input" in text
    assert "predicts no offset" in text


def test_model_thd_points_at_other_amplitudes_fail(tree, capsys):
    data = json.loads(EXAMPLE.read_text())
    data["corners"]["tt"]["model"]["thd_points"]["5000"]["vpp"][1] = 0.5
    path = tree / "coefficients.json"
    path.write_text(json.dumps(data))
    assert_fails(tree, capsys, "model.thd_points.5000 is not at the transistor amplitudes",
                 coefficients=path)


def test_coefficients_without_rated_range(tree, capsys):
    data = json.loads(EXAMPLE.read_text())
    del data["corners"]["ss_cold"]["model"]["dr_in_range_db"]
    path = tree / "coefficients.json"
    path.write_text(json.dumps(data))
    assert_fails(tree, capsys, "no corners.ss_cold.model.dr_in_range_db", coefficients=path)
