# -----------------------------------------------------------------------------
# fit.py  model bench, block runs and the coefficients file
# -----------------------------------------------------------------------------

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bhal import measure
from bhal.model import (CODES, F0_FIT_MAX_HZ, Admittance, Biquad, LoadNode, MirrorNode,
                        Mirrors, ModelError, Noise, Offset, Ota, TransferPolynomial,
                        fit_admittance, fit_excess_phase, fit_transfer)
from bhal.raw import RawFileError, last_plot, read_raw

ROOT          = Path(__file__).resolve().parent.parent
BENCHES       = ROOT / "benches"
COEFFICIENTS  = ROOT / "bhal" / "coefficients.json"
CORNERS       = ("tt", "ss_cold", "ff_hot")

VID_LIMIT     = 0.3
VID_STEP      = 0.01
VC_LOW        = 0.0
VC_STEP       = 0.05
SETTLE_S      = 100e-6
RAMP_S        = 400e-6
PHASE_FIT_HZ  = 100e3
ADMITTANCE_HZ = 30e3
X_DRAW_A      = 20e-9
DIODE_SHIFT_A = 20e-9
PROBED_NODES  = ("X", "D1", "D2", "P1")
TRIM_POINTS_HZ = (5e3, 10e3, 15e3)
CAP_TEST_HZ   = 10e3
THD_VPP       = 0.4
THD_POINTS    = {1e3: (0.4, 0.8, 1.2), 5e3: (0.2, 0.4, 0.6), 10e3: (0.2, 0.4, 0.6)}
CURVE_VPP     = np.round(np.geomspace(0.05, 1.6, 16), 4)

_FIGURE  = re.compile(r"^\s*(model_\w+)\s*=\s*(\S+)\s*$")
_ERROR   = re.compile(r"\berror\b", re.IGNORECASE)
_NUMBER  = r"([0-9.eE+-]+)([a-zA-Z]*)"
_SUFFIX  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# =============================================================================
# ngspice
# =============================================================================

def run_deck(folder, name, lines):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise ModelError(f"{deck}: ngspice failed ({detail.strip()}), see {log}")

    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{log}: unreadable figure line '{line.strip()}'") from None
    return figures


def deck_head(title, corner, extra=()):
    return [f"* bhal model {title}",
            f".include {corner['header']}",
            f".include {corner['netlist']}",
            f".csparam corner_vdd={corner['vdd']}",
            f".csparam corner_temp={corner['temp']}",
            *extra]


def need(figures, name, log):
    if name not in figures:
        raise ModelError(f"{log}: no '{name}' line")
    return figures[name]


# =============================================================================
# Passives of the biquad
# =============================================================================

def _value(text):
    match = re.fullmatch(_NUMBER, text.strip())
    if not match or match.group(2).lower()[:1] not in _SUFFIX:
        raise ModelError(f"unreadable value '{text}'")
    return float(match.group(1)) * _SUFFIX[match.group(2).lower()[:1]]


def _parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = _value(value)
    return values


# Capacitors of subcircuit bhal by node, its prefilter resistor and the
# estimated wire loads, to VSS by node and from N1 to OUT
def read_passives(spice=ROOT / "spice" / "bhal.spice", fixture=BENCHES / "fixture.inc"):
    caps, wires, coupling, resistors, inside = {}, {}, 0.0, [], False
    for line in Path(spice).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == "bhal"
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0][0] in "Xx":
            if "sky130_fd_pr__cap_mim_m3_1" in tokens:
                size = _parameters(tokens[4:])
                if "w" not in size or "l" not in size:
                    raise ModelError(f"{spice}: capacitor without W and L: {line}")
                units = int(size.get("mf", 1) * size.get("m", 1) * size.get("mult", 1))
                caps.setdefault(tokens[1].upper(), []).extend([(size["w"], size["l"])] * units)
            elif "sky130_fd_pr__res_high_po_0p35" in tokens:
                size = _parameters(tokens[5:])
                resistors.append((tokens[1].upper(), tokens[2].upper(), size["l"]))
        elif inside and tokens[0][0] in "Cc" and len(tokens) >= 4:
            nodes = {tokens[1].upper(), tokens[2].upper()}
            if tokens[2].upper() == "VSS":
                wires[tokens[1].upper()] = wires.get(tokens[1].upper(), 0.0) + _value(tokens[3])
            elif nodes == {"N1", "OUT"}:
                coupling += _value(tokens[3])
            else:
                raise ModelError(f"{spice}: the model has no place for a capacitor "
                                 f"between {tokens[1]} and {tokens[2]}")

    load = None
    for line in Path(fixture).read_text().splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0].upper() == "CL":
            load = _value(tokens[3])
    for node in ("N1", "OUT"):
        if node not in caps:
            raise ModelError(f"{spice}: no capacitor on {node}")
    if load is None:
        raise ModelError(f"{fixture}: no load CL at OUT")
    if len(resistors) != 1:
        raise ModelError(f"{spice}: {len(resistors)} prefilter resistors, 1 expected")
    return caps, resistors[0], load, wires, coupling


# Each distinct capacitor and the resistor once, at the corner
def measure_passives(folder, corner):
    caps, (_, node_after, length), load, wires, coupling = read_passives()
    sizes = sorted({size for units in caps.values() for size in units})
    lines = deck_head("passives", corner)
    for k, (width, height) in enumerate(sizes):
        lines += [f"VC{k} pc{k} 0 dc 0.6 ac 1",
                  f"XC{k} pc{k} 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={height:g} MF=1"]
    lines += ["VRA pra 0 dc 0.6 ac 1",
              "VRB prb 0 dc 0.6",
              f"XR pra prb 0 sky130_fd_pr__res_high_po_0p35 L={length:g} mult=1",
              ".control",
              "option temp = $&corner_temp",
              f"ac lin 1 {CAP_TEST_HZ:g} {CAP_TEST_HZ:g}"]
    for k in range(len(sizes)):
        lines.append(f'let c = -imag(i(vc{k}))/(2*pi*{CAP_TEST_HZ:g})\necho "model_cap{k} = $&c"')
    lines += ['let g = -real(i(vra))', 'echo "model_res = $&g"', ".endc"]
    figures = run_deck(folder, "passives", lines)

    unit = {size: need(figures, f"model_cap{k}", folder / "passives.log")
            for k, size in enumerate(sizes)}
    total = {node: sum(unit[size] for size in units) + wires.get(node, 0.0)
             for node, units in caps.items()}
    return {"c1_pf": total["N1"] * 1e12,
            "c2_pf": total["OUT"] * 1e12,
            "c_n1_out_pf": coupling * 1e12,
            "cl_pf": load * 1e12,
            "r_pre_kohm": 1e-3 / need(figures, "model_res", folder / "passives.log"),
            "c_pre_pf": total.get(node_after, 0.0) * 1e12}


# =============================================================================
# Block runs
# =============================================================================

def run_filter(folder, corner):
    lines = deck_head("filter", corner) + [f".include {BENCHES / 'model_filter.inc'}"]
    figures = run_deck(folder, "filter", lines)
    log = folder / "filter.log"
    code = int(need(figures, "model_held", log))
    by_code = [need(figures, f"model_f0_code{k}", log) for k in range(CODES)]

    plot = last_plot(folder / "filter_ac.raw", "AC")
    h = plot.vector("out") / plot.vector("in")
    spectrum = last_plot(folder / "filter_noise.raw", "Noise Spectral Density Curves")
    return {"code": code,
            "f0_hz_by_code": by_code,
            "freq_hz": plot.scale,
            "h": h,
            "noise_freq_hz": spectrum.scale,
            "noise_density": np.abs(spectrum.vector("onoise_spectrum"))}


# Iout (or another vector) as a Vc by Vid table, the mean of the rising and
# falling ramps at each level, so the OTA's own lag cancels to first order
def read_sweep(path, vid, vc, settle, ramp, name="i(vout)"):
    plot = last_plot(path, "Transient")
    time = plot.scale
    drive, common, current = (np.real(plot.vector(vector)) for vector in ("vid", "vc", name))
    limit = vid[-1]
    period = settle + 2.0 * ramp
    if time[-1] < vc.size * period * (1.0 - 1e-9):
        raise ModelError(f"{path}: ends at {time[-1]:g} s, the sweep needs {vc.size * period:g} s")

    fraction = (vid + limit) / (2.0 * limit)
    table = np.empty((vc.size, vid.size))
    spread = 0.0
    for n, level in enumerate(vc):
        up = n * period + settle + fraction * ramp
        down = n * period + settle + ramp + (1.0 - fraction) * ramp
        for times in (up, down):
            if (np.abs(np.interp(times, time, drive) - vid).max() > 1e-3
                    or np.abs(np.interp(times, time, common) - level).max() > 1e-3):
                raise ModelError(f"{path}: the drive at {level:g} V is not the expected "
                                 "staircase and ramps")
        rising, falling = np.interp(up, time, current), np.interp(down, time, current)
        table[n] = 0.5 * (rising + falling)
        spread = max(spread, float(np.abs(rising - falling).max()))
    return table, spread


# The cells with bhal_ota's nodes X, D1, D2 and P1 brought out as its last
# pins, so the OTA deck can draw current from them and read them
def probe_cells(netlist, out):
    lines = Path(netlist).read_text().splitlines()
    header, body_end = None, None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == "bhal_ota":
            header = index
        elif header is not None and tokens and tokens[0].lower() == ".ends":
            body_end = index
            break
    if header is None or body_end is None:
        raise ModelError(f"{netlist}: no complete subcircuit bhal_ota")

    last = header
    while last + 1 < body_end and lines[last + 1].lstrip().startswith("+"):
        last += 1
    ports = {port.lower() for port in " ".join(lines[header:last + 1]).replace("+", " ").split()[2:]}
    nodes = {token.lower() for line in lines[last + 1:body_end]
             if line.strip() and not line.lstrip().startswith("*")
             for token in line.split()[1:]}
    for name in PROBED_NODES:
        if name.lower() in ports:
            raise ModelError(f"{netlist}: {name} is already a pin of bhal_ota")
        if name.lower() not in nodes:
            raise ModelError(f"{netlist}: bhal_ota has no node {name}")

    lines[last] += " " + " ".join(PROBED_NODES)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def run_ota(folder, corner, code):
    vc = np.round(np.arange(VC_LOW, float(corner["vdd"]) + 1e-6, VC_STEP), 6)
    probe = probe_cells(corner["netlist"], Path(folder).resolve() / "cells_probe.spice")
    corner = dict(corner, netlist=probe)
    lines = deck_head("OTA", corner, [f".csparam corner_code={code}",
                                      f".csparam x_draw={X_DRAW_A:g}",
                                      f".csparam diode_raise={DIODE_SHIFT_A:g}",
                                      f".csparam diode_lower={-DIODE_SHIFT_A:g}",
                                      f".param vid_limit={VID_LIMIT} vc_low={VC_LOW} "
                                      f"vc_step={VC_STEP} vc_levels={vc.size}",
                                      f".param settle={SETTLE_S:g} ramp={RAMP_S:g}"])
    lines.append(f".include {BENCHES / 'model_ota.inc'}")
    run_deck(folder, "ota", lines)
    codes = read_raw(folder / "ota_codes.raw")
    if len(codes) != CODES:
        raise ModelError(f"{folder / 'ota_codes.raw'}: {len(codes)} plots, {CODES} expected")
    fits = np.array([fit_excess_phase(plot.scale, plot.vector("i(vout)"), PHASE_FIT_HZ)
                     for plot in codes])

    runs = {drive: last_plot(folder / f"ota_{drive}.raw", "AC")
            for drive in ("vid", "vc", "out", "x")}
    freq = runs["vid"].scale

    # admittances as G + sC + s^2 D over the band where f0 and Q are read
    def admittance(value):
        return fit_admittance(freq.real, value, ADMITTANCE_HZ)

    def pin(name):
        return tuple(admittance(-runs[drive].vector(name)) for drive in ("vid", "vc", "out"))

    vid = np.round(np.arange(-VID_LIMIT, VID_LIMIT + VID_STEP / 2, VID_STEP), 6)
    current, spread = read_sweep(folder / "ota_sweep.raw", vid, vc, SETTLE_S, RAMP_S)
    transfer = fit_transfer(vid, vc, current, VID_LIMIT)
    load_node = fit_load_node(folder, vid, vc, admittance(-1.0 / runs["x"].vector("v(x)")))
    mirrors = Mirrors(*(fit_mirror_node(folder / "ota_mirrors.raw", index, name)
                        for index, name in enumerate(("d1", "d2", "p1"))))
    mirrors.take_delay(fits[code, 1] - fits[code, 2])

    ota = Ota(gm_by_code=fits[:, 0], code=code, tau_pole_by_code=fits[:, 1],
              tau_zero_by_code=fits[:, 2],
              output=admittance(-runs["out"].vector("i(vout)")),
              common=admittance(runs["vc"].vector("i(vout)")),
              plus_pin=pin("i(vsp)"), minus_pin=pin("i(vsn)"), transfer=transfer,
              load_node=load_node, mirrors=mirrors)
    held = abs(runs["vid"].vector("i(vout)")[0]) / ota.gm0 - 1.0
    if abs(held) > 1e-3:
        raise ModelError(f"Gm at the held code differs by {100 * held:.2f}% between the "
                         "code sweep and the pin runs")
    return ota, spread


# A mirror diode node from its admittance with its own current at bias, then
# raised and lowered by DIODE_SHIFT_A. The PMOS diode's current is raised by
# drawing from its node, so its voltage falls where the NMOS diodes' rise.
def fit_mirror_node(path, index, name):
    plots = read_raw(path)
    if len(plots) != 9:
        raise ModelError(f"{path}: {len(plots)} plots, 9 expected (bias, raised and "
                         "lowered at D1, D2 and P1)")
    sign = -1.0 if name.startswith("p") else 1.0
    fits = [fit_admittance(np.real(plot.scale), sign / plot.vector(f"v({name})"), ADMITTANCE_HZ)
            for plot in plots[3 * index:3 * index + 3]]
    slope = (fits[1].g - fits[2].g) / (2.0 * DIODE_SHIFT_A)
    if not slope > 0.0:
        raise ModelError(f"{path}: the diode's conductance does not rise with its current")
    return MirrorNode(capacitance=fits[0].c, conductance=fits[0].g, slope=slope)


# X from the sweeps with no current, X_DRAW_A drawn and X_DRAW_A fed, and
# its capacitance from the admittance that a current drawn from it meets
def fit_load_node(folder, vid, vc, admittance):
    tables = {}
    for name in ("sweep", "sweep_drawn", "sweep_fed"):
        path = folder / f"ota_{name}.raw"
        tables[name] = [read_sweep(path, vid, vc, SETTLE_S, RAMP_S, vector)[0]
                        for vector in ("i(vout)", "v(x)")]
    current, voltage = tables["sweep"]
    drawn, fed = tables["sweep_drawn"], tables["sweep_fed"]
    gain = (drawn[0] - fed[0]) / (2.0 * X_DRAW_A)
    resistance = (fed[1] - drawn[1]) / (2.0 * X_DRAW_A)
    if np.any(resistance <= 0.0):
        raise ModelError(f"{folder}: X does not fall when current is drawn from it")
    return LoadNode(capacitance=admittance.c,
                    voltage=fit_transfer(vid, vc, voltage, VID_LIMIT, tolerance=1e-4),
                    resistance=fit_transfer(vid, vc, resistance, VID_LIMIT, tolerance=1e-2),
                    gain=fit_transfer(vid, vc, gain, VID_LIMIT, tolerance=1e-2))


# =============================================================================
# Model bench
# =============================================================================

def corner_from_environment():
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    corner = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    corner["folder"] = Path(corner.pop("dir"))
    return corner


def build_biquad(ota, passives, noise):
    return Biquad(ota=ota, c1=passives["c1_pf"] * 1e-12, c2=passives["c2_pf"] * 1e-12,
                  c_n1_out=passives["c_n1_out_pf"] * 1e-12,
                  cl=passives["cl_pf"] * 1e-12, r_pre=passives["r_pre_kohm"] * 1e3,
                  c_pre=passives["c_pre_pf"] * 1e-12, noise=noise)


# f0 from |H| at 5, 10 and 15 kHz, as the trim search and a host read it
def trim_f0(biquad, code):
    points = np.array(TRIM_POINTS_HZ)
    return measure.natural_frequency_3pt(*biquad.response(points, code), *points)


def characterise(corner):
    folder = corner["folder"]
    filter_run = run_filter(folder, corner)
    ota, spread = run_ota(folder, corner, filter_run["code"])
    passives = measure_passives(folder, corner)
    noise = Noise(filter_run["noise_freq_hz"], filter_run["noise_density"])
    biquad = build_biquad(ota, passives, noise)

    freq, h = filter_run["freq_hz"], filter_run["h"]
    f0_transistor = measure.natural_frequency(freq, h, f_max=F0_FIT_MAX_HZ)
    q_transistor = measure.quality_factor(freq, h, f_max=F0_FIT_MAX_HZ)
    f0_model, q_model = biquad.f0_q(freq)
    thd5k, thd10k = (float(biquad.thd_percent(f, THD_VPP)[0]) for f in (5e3, 10e3))
    dynamic_range = biquad.dynamic_range_db()
    thd10k_transistor = transistor_thd_point(folder, corner, filter_run["code"], 10e3, THD_VPP)

    return {
        "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
        "run": f"signoff sim signoff/bhal.toml model --corner {corner['corner']}",
        "code": filter_run["code"],
        "ota": dict(ota_record(ota), sweep_spread_na=spread * 1e9),
        "passives": passives,
        "noise": {"freq_hz": list(map(float, noise.freq)),
                  "density_nv": list(map(float, noise.density * 1e9))},
        "transistor": {"f0_hz": f0_transistor, "q": q_transistor,
                       "thd10k_pct": thd10k_transistor,
                       "f0_hz_by_code": filter_run["f0_hz_by_code"],
                       "ac": {"freq_hz": list(map(float, freq)),
                              "mag_db": list(map(float, 20 * np.log10(np.abs(h))))}},
        "model": {"f0_hz": f0_model, "q": q_model,
                  "f0_error_pct": 100.0 * abs(f0_model / f0_transistor - 1.0),
                  "thd5k_pct": thd5k, "thd10k_pct": thd10k,
                  "thd10k_error_pct": 100.0 * (thd10k / thd10k_transistor - 1.0),
                  **dynamic_range,
                  "noise_uv": biquad.noise_rms() * 1e6,
                  "f0_hz_by_code": [trim_f0(biquad, code) for code in range(CODES)]},
    }


def ota_record(ota):
    transfer = ota.transfer
    node = ota.load_node
    return {"gm_us": list(map(float, ota.gm_by_code * 1e6)),
            "pole_hz": ota.pole_hz, "zero_hz": ota.zero_hz,
            "tau_pole_s": list(map(float, ota.tau_pole_by_code)),
            "tau_zero_s": list(map(float, ota.tau_zero_by_code)),
            "go_us": ota.output.g * 1e6, "c_out_pf": ota.output.c * 1e12,
            "output": [ota.output.g, ota.output.c, ota.output.d],
            "g_cm_us": ota.common.g * 1e6, "c_cm_pf": ota.common.c * 1e12,
            "common": [ota.common.g, ota.common.c, ota.common.d],
            "c_in_pf": ota.plus_pin[0].c * 1e12,
            "pins": {name: [[y.g, y.c, y.d] for y in pin]
                     for name, pin in (("plus", ota.plus_pin), ("minus", ota.minus_pin))},
            "poly": polynomial_record(transfer),
            "load_node": {"c_x_pf": node.capacitance * 1e12,
                          "r_x_kohm": float(node.resistance.value(0.0, 0.6)) / 1e3,
                          "tau_x_ns": node.tau() * 1e9,
                          "v_x": polynomial_record(node.voltage),
                          "r_x": polynomial_record(node.resistance),
                          "gain": polynomial_record(node.gain)},
            "mirrors": {"tau_rest_ns": ota.mirrors.tau_rest * 1e9,
                        **{name: {"c_pf": mirror.capacitance * 1e12,
                                  "g_us": mirror.conductance * 1e6,
                                  "slope_per_v": mirror.slope,
                                  "pole_khz": 1e-3 / (2.0 * np.pi * mirror.tau)}
                           for name, mirror in (("d1", ota.mirrors.d1), ("d2", ota.mirrors.d2),
                                                ("p1", ota.mirrors.p1))}}}


def polynomial_record(transfer):
    return {"vid_order": transfer.order,
            "vc": list(map(float, transfer.vc)),
            "vid_range": [-transfer.vid_limit, transfer.vid_limit],
            "vc_range": [float(transfer.vc[0]), float(transfer.vc[-1])],
            "coefficients": transfer.coefficients.tolist()}


def polynomial_from_record(poly):
    return TransferPolynomial(np.array(poly["vc"]), np.array(poly["coefficients"]),
                              poly["vid_range"][1])


def biquad_from_record(record):
    ota = record["ota"]
    transfer = polynomial_from_record(ota["poly"])
    node = ota.get("load_node")
    if not node or not all(key in node for key in ("c_x_pf", "v_x", "r_x", "gain")):
        raise ModelError("the OTA record has no complete load node X")
    load_node = LoadNode(capacitance=node["c_x_pf"] * 1e-12,
                         voltage=polynomial_from_record(node["v_x"]),
                         resistance=polynomial_from_record(node["r_x"]),
                         gain=polynomial_from_record(node["gain"]))
    nodes = ota.get("mirrors")
    if not nodes or any(name not in nodes for name in ("d1", "d2", "p1", "tau_rest_ns")):
        raise ModelError("the OTA record has no mirror nodes D1, D2 and P1 and rest lag")
    mirrors = Mirrors(*(MirrorNode(nodes[name]["c_pf"] * 1e-12, nodes[name]["g_us"] * 1e-6,
                                   nodes[name]["slope_per_v"]) for name in ("d1", "d2", "p1")),
                      tau_rest=nodes["tau_rest_ns"] * 1e-9)
    pins = {name: tuple(Admittance(g, c, d) for g, c, d in values)
            for name, values in ota["pins"].items()}
    model_ota = Ota(gm_by_code=np.array(ota["gm_us"]) * 1e-6, code=record["code"],
                    tau_pole_by_code=ota["tau_pole_s"], tau_zero_by_code=ota["tau_zero_s"],
                    output=Admittance(*ota["output"]), common=Admittance(*ota["common"]),
                    plus_pin=pins["plus"], minus_pin=pins["minus"], transfer=transfer,
                    load_node=load_node, mirrors=mirrors)
    noise = Noise(np.array(record["noise"]["freq_hz"]),
                  np.array(record["noise"]["density_nv"]) * 1e-9)
    return build_biquad(model_ota, record["passives"], noise)


def command_bench(_):
    corner = corner_from_environment()
    record = characterise(corner)
    (corner["folder"] / "fit.json").write_text(json.dumps(record, indent=1) + "\n")
    model = record["model"]
    print(f"f0_error_pct = {model['f0_error_pct']:.4f}")
    print(f"thd10k_pct = {model['thd10k_pct']:.4f}")
    print(f"thd10k_tran_pct = {record['transistor']['thd10k_pct']:.4f}")
    print(f"thd10k_error_pct = {model['thd10k_error_pct']:.2f}")
    print(f"dr_db = {model['dr_db']:.2f}")
    print(f"dr_in_range_db = {model['dr_in_range_db']:.2f}")
    print(f"f0_hz = {model['f0_hz']:.1f}")
    print(f"q = {model['q']:.4f}")
    print(f"thd5k_pct = {model['thd5k_pct']:.4f}")


# =============================================================================
# Transistor THD points and the coefficients file
# =============================================================================

# THD of the whole filter for one tone on the transistors, at the code held
def transistor_thd_point(folder, corner, code, freq, vpp):
    name = f"thd_{freq:g}_{vpp:g}".replace(".", "p")
    period = 1.0 / freq
    lines = deck_head(f"THD {freq:g} Hz {vpp:g} Vpp", corner,
                      [f".param thd_freq={freq:g} thd_amp={vpp / 2:g}",
                       f".csparam corner_code={code}",
                       f".include {BENCHES / 'model_thd.inc'}",
                       ".control",
                       f"tran {period / 1000:g} {6 * period:g} 0 {period / 1000:g}",
                       f"write {name}.raw v(out)",
                       ".endc"])
    run_deck(folder, name, lines)
    plot = last_plot(Path(folder) / f"{name}.raw", "Transient")
    return measure.thd_percent(plot.scale, plot.vector("out"), freq, settle_periods=2)


def transistor_thd(folder, points=THD_POINTS, workers=2):
    folder = Path(folder).resolve()
    record = json.loads((folder / "fit.json").read_text())
    corner = {"header": folder / "header.spice", "netlist": folder / "cells.spice",
              "vdd": record["vdd"], "temp": record["temp"]}

    jobs = [(freq, vpp) for freq, amplitudes in points.items() for vpp in amplitudes]
    known = record["transistor"].get("thd10k_pct")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(
            lambda job: known if known is not None and job == (10e3, THD_VPP)
            else transistor_thd_point(folder, corner, record["code"], *job), jobs))
    results = {}
    for (freq, vpp), thd in zip(jobs, values):
        entry = results.setdefault(f"{freq:g}", {"vpp": [], "thd_pct": []})
        entry["vpp"].append(vpp)
        entry["thd_pct"].append(thd)
    return results


def offset_from_log(paths):
    values = []
    for path in paths:
        match = re.search(r"^\s*offset_mv\s*=\s*(\S+)", Path(path).read_text(), re.MULTILINE)
        if not match:
            raise ModelError(f"{path}: no offset_mv line")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise ModelError(f"{len(values)} offset samples, 2 or more needed")
    values = np.array(values)
    return Offset(float(values.mean()), float(values.std(ddof=1)), values.size)


def command_write(args):
    corners = {}
    for corner, folder in zip(CORNERS, args.runs):
        record = json.loads((Path(folder) / "fit.json").read_text())
        biquad = biquad_from_record(record)
        curves = {}
        for freq in (1e3, 5e3, 10e3):
            curves[f"{freq:g}"] = {"vpp": list(map(float, CURVE_VPP)),
                                   "thd_pct": list(map(float, biquad.thd_percent(freq, CURVE_VPP)))}
        record["model"]["thd"] = curves
        points = THD_POINTS if corner == "tt" else {10e3: (THD_VPP,)}
        record["transistor"]["thd"] = transistor_thd(folder, points)
        record["model"]["thd_points"] = {
            f"{freq:g}": {"vpp": list(amplitudes),
                          "thd_pct": list(map(float, biquad.thd_percent(freq, amplitudes)))}
            for freq, amplitudes in points.items()}
        corners[corner] = record

    runs = sorted(Path(args.offset).glob("*/run.log"))
    offset = offset_from_log(runs)
    date = datetime.date.today().isoformat()
    if args.source == "signoff":
        made = ("Generated by make check (python3 -m bhal.fit write) from the model and "
                "offset benches of the last signoff run of signoff/bhal.toml")
        offset_run = "signoff run signoff/bhal.toml"
        for corner, record in corners.items():
            record["run"] = f"signoff run signoff/bhal.toml, model bench at {corner}"
    else:
        made = ("Generated by make model (python3 -m bhal.fit write) from signoff sim "
                "runs of the model and offset benches")
        offset_run = "signoff sim signoff/bhal.toml offset --corner tt --samples 30"
    document = {
        "generated": f"{made}. The model bench fits each leaf cell extracted alone, under "
                     "the schematic top with the capacitor array's estimated wire loads, and "
                     "the offset bench runs on the whole extracted filter. Do not edit.",
        "date": date,
        "offset": {"mean_mv": offset.mean, "sigma_mv": offset.sigma, "samples": offset.samples,
                   "source": "transistor-level offset bench; the model holds no mismatch",
                   "corner": "tt",
                   "run": offset_run},
        "corners": corners,
    }
    Path(args.out).write_text(json.dumps(document, indent=1) + "\n")
    print(f"wrote {args.out}")


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m bhal.fit")
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("bench").set_defaults(handler=command_bench)
    write = commands.add_parser("write")
    write.add_argument("--runs", nargs=3, required=True, metavar="FOLDER",
                       help="model bench folders of tt, ss_cold and ff_hot")
    write.add_argument("--offset", required=True, help="folder of the offset samples")
    write.add_argument("--source", choices=("sim", "signoff"), default="sim",
                       help="whether the folders come from signoff sim or from signoff run")
    write.add_argument("--out", default=str(COEFFICIENTS))
    write.set_defaults(handler=command_write)

    args = top.parse_args(argv)
    try:
        args.handler(args)
    except (ModelError, RawFileError, measure.MeasureError, OSError, KeyError,
            ValueError) as error:
        print(f"bhal.fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
