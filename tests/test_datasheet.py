# -----------------------------------------------------------------------------
# test_datasheet.py  datasheet generator inputs and row tables
# -----------------------------------------------------------------------------

import importlib.util
import json
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

REPO    = Path(__file__).resolve().parents[1]
CASES   = REPO / "tests" / "cases"
EXAMPLE = CASES / "coefficients_example.json"
CORNERS = ("tt", "ss_cold", "ff_hot")
FREQ    = np.logspace(2, 6.3, 120)
CONFIGS = ("bhal", "bhal_ota", "bhal_bias", "bhal_replica", "bhal_filter", "bhal_review")
DRAWN   = ("bhal_filter", "bhal_ota", "bhal_bias", "bhal_replica")

# the cells that each configuration's benches simulate, as the tool lists them
FILTER_CELLS = "* The cells of bench\n* bhal, extracted by Magic\n"
CORE_CELLS   = "* The cells of bench\n* bhal_ota, extracted by Magic\n* bhal_bias\n* bhal_replica\n"
LEAF_CELLS   = ("* The cells of bench\n* bhal_bias, extracted by Magic\n"
                "* bhal_ota, extracted by Magic\n* bhal_replica, extracted by Magic\n")
CELLS = {
    "bhal":         FILTER_CELLS,
    "bhal_ota":     CORE_CELLS,
    "bhal_bias":    "* The cells of bench\n* bhal_bias, extracted by Magic\n",
    "bhal_replica": "* The cells of bench\n* bhal_replica, extracted by Magic\n",
    "bhal_filter":  FILTER_CELLS,
    "bhal_review":  "* The cells of bench\n* bhal_bias\n* bhal_replica\n* bhal_ota\n",
}

_spec = importlib.util.spec_from_file_location("datasheet", REPO / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)


# =============================================================================
# A sign-off tree of every configuration
# =============================================================================

def wheres(row):
    corners = row.get("corners", CORNERS)
    if "at" in row:
        return [f"{corner} {key}={value}" for corner in corners
                for key, values in row["at"].items() for value in values]
    if "samples" in row:
        return [f"tt, sigma of {row['samples']} samples"]
    if row["figure"].endswith(".area_um2"):
        return [f"the bounding box of {row['figure'].split('.')[0]}"]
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
    rows, _, benches, library = datasheet.read_config(REPO / "signoff" / f"{name}.toml")

    # values, model rows left to the model file
    lines = ["row,where,value,unit,netlist"]
    for row in rows:
        if not row["figure"].startswith("model."):
            lines += [f'{row["name"]},"{where}",{typical(row)},{row.get("unit", "")},schematic'
                      for where in wheres(row)]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    # cells of every bench, the model's leaves each extracted alone
    for bench in benches:
        for corner in CORNERS:
            (folder / "spec" / bench / corner).mkdir(parents=True)
            (folder / "spec" / bench / corner / "cells.spice").write_text(
                LEAF_CELLS if bench == "model" else CELLS[name])

    # drawn checks of the layout configurations, with the abstract where one is listed
    checks = {"spec": {"status": "open", "items": []}}
    cell = library.get("cells", [name])[0]
    for check in ("drc", "lvs", "pex"):
        checks[check] = {"status": "pass", "items": [{"name": cell, "text": f"{check} of {cell} clean"}]}
    checks["lef"] = {"status": "n/a", "items": []}
    if library.get("lef"):
        checks["lef"] = {"status": "pass", "items": [{"name": f"{cell}/pins", "text": "11 pins"},
                                                     {"name": f"{cell}/size", "text": "249 by 509 um"}]}
    (folder / "report.json").write_text(json.dumps(
        {"verdict": "OPEN", "not_run": [], "checks": checks, "figures": {}}))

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
    for name in CONFIGS:
        fake_run(tmp_path / "build" / name, name, raw_writer)

    # layout plots are only linked, so any bytes stand in for them
    (tmp_path / "layout_plots").mkdir()
    for plot in ("bhal_layout.png", "bhal_ota_layout.png"):
        (tmp_path / "layout_plots" / plot).write_bytes(b"\x89PNG\r\n\x1a\n")
    return tmp_path


def generate(tree, coefficients=EXAMPLE):
    return datasheet.main(["--build", str(tree / "build"),
                           "--coefficients", str(coefficients),
                           "--out", str(tree / "doc" / "datasheet.md"),
                           "--plots", str(tree / "doc" / "plots"),
                           "--layout-plot", str(tree / "layout_plots" / "bhal_ota_layout.png"),
                           "--layout-plot-filter", str(tree / "layout_plots" / "bhal_layout.png")])


def section(text, start, end):
    return text.split(start)[1].split(end)[0]


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| `"):
            rows.setdefault(line.split("|")[1].strip(), []).append(line)
    return rows


def rewrite_cells(folder, bench, cells):
    for path in (folder / "spec" / bench).glob("*/cells.spice"):
        path.write_text(cells)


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
    rows = table_rows(section(text, "### 3.1", "### 3.2"))

    with open(REPO / "signoff" / "bhal.limits.toml", "rb") as handle:
        names = [row["name"] for row in tomllib.load(handle)["spec"]]
    for name in names:
        assert f"`{name}`" in rows

    whole, core = rows["`f0`"]
    assert "| extracted filter, `signoff run signoff/bhal.toml`," in whole and "20 kHz" in whole
    assert "| extracted core, `signoff run signoff/bhal_ota.toml`," in core
    assert "model," in rows["`model_f0`"][0] and "0.15%" in rows["`model_f0`"][0]
    assert all("| layout, `signoff run" in line for line in rows["`ota_area`"])
    assert "schematic" in text.split("`headroom_ota`")[1].splitlines()[0]
    for plot in ("response", "step", "thd", "noise", "codes"):
        assert (tree / "doc" / "plots" / f"{plot}.png").stat().st_size > 0
        assert f"(plots/{plot}.png)" in text


def test_figures_name_the_whole_filter(tree):
    assert generate(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    head = section(text, "# bhal datasheet", "## 1.")
    assert ("`signoff run signoff/bhal.toml` simulated come from the whole filter extracted flat "
            "from its top cell bhal") in head
    assert "bhal_bias, bhal_ota and bhal_replica, each extracted alone" in head
    assert "Extracted filter means the whole filter as drawn" in text

    spec = section(text, "### 3.1", "### 3.2")
    assert "`signoff run signoff/bhal.toml` were simulated on the whole filter" in spec.split("|")[0]

    own = table_rows(section(text, "### 3.2", "### 3.3"))
    assert "| extracted filter, `signoff run signoff/bhal.toml`," in own["`f3db`"][0]
    by_run = {line.split("`signoff run ")[1].split("`")[0]: line for line in own["`f0`"]}
    assert "| extracted filter, " in by_run["signoff/bhal_filter.toml"]
    assert "| extracted bhal_bias, " in by_run["signoff/bhal_bias.toml"]
    assert "| extracted bhal_replica, " in own["`servo_pm`"][0]
    for area in ("`filter_area`", "`bias_area`", "`replica_area`"):
        assert area not in own
    assert "(extracted filter)" in section(text, "### 3.4", "## 4.")


def test_core_runs_are_named_as_such(tree):
    for bench in (tree / "build" / "bhal" / "spec").iterdir():
        if bench.is_dir() and bench.name != "model":
            rewrite_cells(tree / "build" / "bhal", bench.name, CORE_CELLS)
    assert generate(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    head = section(text, "# bhal datasheet", "## 1.")
    assert "simulated come from the filter with both OTAs extracted from the drawn core" in head
    assert "whole filter extracted flat" not in head
    whole, _ = table_rows(section(text, "### 3.1", "### 3.2"))["`f0`"]
    assert "| extracted core, `signoff run signoff/bhal.toml`," in whole


@pytest.mark.parametrize("cells, source", [
    (FILTER_CELLS, "extracted filter"),
    (CORE_CELLS, "extracted core"),
    (LEAF_CELLS, "extracted bhal_bias, bhal_ota, bhal_replica"),
    ("* The cells of bench\n* bhal, extracted by Magic\n* bhal_ota, extracted by Magic\n",
     "extracted bhal, bhal_ota"),
    ("* The cells of bench\n* bhal\n* bhal_ota\n", "schematic"),
])
def test_cells_source(tmp_path, cells, source):
    path = tmp_path / "cells.spice"
    path.write_text(cells)
    assert datasheet.cells_source(path) == source


def test_layout_section(tree):
    assert generate(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    layout = section(text, "## 6. Layout", "## 7.")
    assert "doc/layout.md gives the floorplan" in layout and "the whole extracted filter" in layout

    areas = {line.split("|")[1].strip(): line for line in layout.splitlines()
             if line.startswith("| bhal") and " um2 |" in line}
    for cell, config, row in (("bhal", "bhal_filter", "filter_area"), ("bhal_ota", "bhal_ota", "ota_area"),
                              ("bhal_bias", "bhal_bias", "bias_area"),
                              ("bhal_replica", "bhal_replica", "replica_area")):
        assert f"| layout/{cell}.tcl |" in areas[cell]
        assert f"| `{row}` | `signoff run signoff/{config}.toml`, " in areas[cell]

    checks = [line.split("|")[1:4] for line in layout.splitlines()
              if line.startswith("| bhal") and "SIGNOFF" in line]
    checks = [(cell.strip(), check.strip()) for cell, check, _ in checks]
    assert checks.count(("bhal", "LEF abstract")) == 1
    assert sum(check == "LEF abstract" for _, check in checks) == 1
    for cell in ("bhal", "bhal_ota", "bhal_bias", "bhal_replica"):
        for check in ("DRC", "LVS", "Extraction"):
            assert (cell, check) in checks
    assert "11 pins; 249 by 509 um" in layout

    assert "Layout of the whole filter" in layout and "bhal_layout.png)" in layout
    assert "from build/layout/bhal.gds, the GDS checked by `signoff run signoff/bhal_filter.toml`" in layout
    assert "Layout of the OTA core" in layout


# =============================================================================
# Missing and broken inputs
# =============================================================================

@pytest.mark.parametrize("name", DRAWN)
def test_missing_drawn_report(tree, capsys, name):
    (tree / "build" / name / "report.json").unlink()
    assert_fails(tree, capsys, f"build/{name}/report.json is missing")


@pytest.mark.parametrize("name", DRAWN)
def test_missing_drawn_run(tree, capsys, name):
    shutil.rmtree(tree / "build" / name)
    assert_fails(tree, capsys, f"signoff/{name}.toml has no run")


def test_partial_filter_run(tree, capsys):
    folder = tree / "build" / "bhal_filter"
    report = json.loads((folder / "report.json").read_text())
    report.update(verdict="PARTIAL", not_run=["lock", "spec", "faults"])
    del report["checks"]["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    shutil.rmtree(folder / "spec")
    assert_fails(tree, capsys, "left out lock, spec, faults")


def test_filter_without_lef_check(tree, capsys):
    path = tree / "build" / "bhal_filter" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["lef"] = {"status": "n/a", "items": []}
    path.write_text(json.dumps(report))
    assert_fails(tree, capsys, "has no lef check")


def test_missing_filter_plot(tree, capsys):
    (tree / "layout_plots" / "bhal_layout.png").unlink()
    assert_fails(tree, capsys, "bhal_layout.png is missing")


def test_corners_on_different_netlists(tree, capsys):
    (tree / "build" / "bhal" / "spec" / "ac" / "ss_cold" / "cells.spice").write_text(CORE_CELLS)
    assert_fails(tree, capsys, "the corners simulated different netlists")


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
