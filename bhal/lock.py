# -----------------------------------------------------------------------------
# lock.py  lock and balance benches of the locked filter
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bhal import measure
from bhal.raw import RawFileError, last_plot

ROOT      = Path(__file__).resolve().parent.parent
STDCELLS  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL       = ("rtl/bhal_lock_cosim.sv", "rtl/bhal_lock.sv")
IMAGE     = "bhal_lock_cosim"

F_CLK      = 1e6
M_PERIODS  = 4
T_RELEASE  = 10e-6
T_END      = 1.1e-3
WANDER_MIN = 0.5e-3
LOGIC_UW   = 1.9
F0_FIT_MAX_HZ = 15e3
CODES      = 16

_FIGURE = re.compile(r"^\s*((?:lock|balance)_\w+)\s*=\s*(\S+)\s*$")
_ERROR  = re.compile(r"\berror\b", re.IGNORECASE)


class LockError(Exception):
    pass


# =============================================================================
# ngspice
# =============================================================================

def corner_from_environment():
    names = ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise LockError(f"not run by signoff: {', '.join(missing)} unset")
    corner = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    corner["folder"] = Path(corner.pop("dir"))
    corner["vdd"] = float(corner["vdd"])
    return corner


# The clocked runs take reltol 1e-3, which cut their CPU time threefold on
# the stopped-clock run at tt and left its codes unchanged.
def deck_head(title, corner, clocked=False):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* bhal {title}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {Path(pdk) / STDCELLS}",
             f".include {ROOT / 'spice' / 'bhal_locked.spice'}"]
    if clocked:
        lines.append(".options reltol=1e-3")
    return lines


def run_deck(folder, name, lines):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise LockError(f"{deck}: ngspice failed ({detail.strip()}), see {log}")
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def compile_controller(folder):
    image = Path(folder) / IMAGE
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise LockError(f"iverilog failed: {result.stderr.strip() or result.returncode}")


# =============================================================================
# Fixture
# =============================================================================

# references, IN's source and the ADC's load, as in the filter's own benches
IREF_A = 270e-9

REFERENCES = ["VDD   vdd   0     {vdd}",
              "VCM   vcms  0     0.6",
              "RCM   vcms  vcm   1k",
              "VREF  vrefs 0     0.75",
              "RREF  vrefs vref  1k",
              "IREF  vdd   iref  270n",
              "RIN   vins  in    10k",
              "CL    out   0     0.5p"]


# the logic pins through 1 kOhm with 2 ns edges
def fixture(trim, clock_stop=None, lock_low_at=None, iref=IREF_A):
    bits = [(trim >> k) & 1 for k in (3, 2, 1, 0)]
    clock = "VCLK  clks  0     pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)"
    if clock_stop is not None:
        cycles = int(round((clock_stop - 0.5e-6) * F_CLK))
        clock = f"VCLK  clks  0     pulse(0 {{vdd}} 0.5u 2n 2n 0.498u 1u {cycles})"
    lock = "dc {vdd}"
    if lock_low_at is not None:
        lock = f"pwl(0 {{vdd}} {lock_low_at:g} {{vdd}} {lock_low_at + 2e-9:g} 0)"
    references = [line.replace("270n", f"{iref * 1e9:g}n") for line in REFERENCES]
    lines = references + ["VIN   vins  0     0.6",
             clock,
             "RCLK  clks  clk   1k",
             f"VRST  rsts  0     pwl(0 0 {T_RELEASE:g} 0 {T_RELEASE + 2e-9:g} {{vdd}})",
             "RRST  rsts  rstn  1k",
             f"VLOCK locks 0     {lock}",
             "RLOCK locks lock  1k"]
    for k, bit in zip((3, 2, 1, 0), bits):
        lines += [f"VT{k}   trims{k} 0 {{vdd*{bit}}}", f"RT{k}   trims{k} trim{k} 1k"]
    lines.append("XDUT vdd 0 in out vcm vref iref trim3 trim2 trim1 trim0 clk rstn lock locked"
                 " bhal_locked")
    return lines


# A copy of one OTA tail on the filter's VBP line reads the tail current,
# its drain held where the tail's own drain sits at the 0.6 V common mode
TAIL_PROBE = [
    "VTAIL vtail 0 {vdd-0.75}",
    "XTAILA vtail xdut.xcore.vbp vdd vdd sky130_fd_pr__pfet_01v8 L=19.6 W=10.85 nf=1"
    " ad=3.15 as=3.15 pd=22.28 ps=22.28",
    "XTAILB vtail xdut.xcore.vbp vdd vdd sky130_fd_pr__pfet_01v8 L=19.6 W=10.85 nf=1"
    " ad=3.15 as=3.15 pd=22.28 ps=22.28",
]

CODE_NODES = [f"xdut.code{k}" for k in range(7, -1, -1)]


# =============================================================================
# f0 at a held code
# =============================================================================

# The analog part alone with the code on pins and the master idle
def f0_at_code(folder, corner, code, name, iref=IREF_A):
    bits = [(code >> k) & 1 for k in range(7, -1, -1)]
    lines = deck_head(f"f0 at code {code}", corner)
    lines += [line.replace("270n", f"{iref * 1e9:g}n") for line in REFERENCES] + ["VIN   vins  0     dc 0.6 ac 1",
              "VHOLD hold  0     {vdd}",
              "VFLIP flip  0     0",
              "VSTRB strobe 0    0"]
    for k, bit in zip(range(7, -1, -1), bits):
        lines.append(f"VC{k} code{k} 0 {{vdd*{bit}}}")
    lines += ["XCORE vdd 0 in out vcm vref iref " + " ".join(f"code{k}" for k in range(7, -1, -1))
              + " hold flip strobe comp bhal_locked_core",
              ".control",
              "ac dec 40 200 200k",
              f"write {name}.raw v(in) v(out)",
              ".endc"]
    run_deck(folder, name, lines)
    plot = last_plot(Path(folder) / f"{name}.raw", "AC")
    h = plot.vector("out") / plot.vector("in")
    return measure.natural_frequency(plot.scale, h, f_max=F0_FIT_MAX_HZ)


# =============================================================================
# Lock bench
# =============================================================================

def lock_run(corner, trim, iref=IREF_A):
    folder = corner["folder"]
    compile_controller(folder)
    lines = deck_head("lock run", corner, clocked=True) + fixture(trim, iref=iref) + TAIL_PROBE
    saves = " ".join([f"v({node})" for node in CODE_NODES]
                     + ["v(locked)", "v(out)", "v(rstn)", "i(vtail)", "i(vdd)"])
    lines += [".control",
              f"save {saves}",
              f"tran 50n {T_END:g}",
              "write lock.raw",
              ".endc"]
    run_deck(folder, "lock", lines)
    plot = last_plot(folder / "lock.raw", "Transient")
    t = plot.scale
    vdd = corner["vdd"]

    release = measure.first_rise(t, plot.vector("v(rstn)"), 0.5 * vdd)
    locked = plot.vector("v(locked)")
    code = measure.code_from_bits([plot.vector(f"v({node})") for node in CODE_NODES], 0.5 * vdd)
    tail = -plot.vector("i(vtail)")

    # Lock time stands where LOCKED rose. Wander stands where it then stayed
    # up over at least 0.5 ms, and is read from its rise to the end of the
    # run, as are the held code, the spur and the power. A run without such
    # a stretch reads those over its last 0.5 ms.
    run = {}
    window = t[-1] - WANDER_MIN
    if np.any(locked[t > release] > 0.5 * vdd):
        locked_at = measure.first_rise(t, locked, 0.5 * vdd, release)
        run["lock_us"] = (locked_at - release) * 1e6
        start = locked_at + 1.0 / F_CLK
        if t[-1] - start >= WANDER_MIN and np.all(locked[t > start] > 0.5 * vdd):
            window = start
            run["wander_pct"] = measure.period_peak_to_peak_percent(t, tail, window, 1.0 / F_CLK)
    power = -measure.window_mean(t, plot.vector("i(vdd)"), window) * vdd * 1e6
    late = t >= window
    run.update({"code": measure.held_code(t, code, window),
                "code_min": int(code[late].min()),
                "code_max": int(code[late].max()),
                "spur_uv": measure.window_rms(t, plot.vector("v(out)"), window) * 1e6,
                "tail_na": measure.window_mean(t, tail, window) * 1e9,
                "power_analog_uw": power,
                "power_uw": power + LOGIC_UW,
                "window_us": (t[-1] - window) * 1e6})
    return run


# With LOCK low the trim code on the pins reaches the filter, and IREF
# passes the fine step at F = 0. An operating point leaves d_cosim's outputs
# at their initial zeros, so the code is read from a short transient and f0
# is then taken at that code on pins.
T_OFF = 20e-6


def lock_off(corner, trim):
    folder = corner["folder"]
    lines = deck_head("lock off", corner, clocked=True)
    bits = [(trim >> k) & 1 for k in (3, 2, 1, 0)]
    lines += REFERENCES + ["VIN   vins  0     0.6",
              "VCLK  clks  0     pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)",
              "RCLK  clks  clk   1k",
              "VRST  rstn  0     {vdd}",
              "VLOCK lock  0     0"]
    for k, bit in zip((3, 2, 1, 0), bits):
        lines.append(f"VT{k} trim{k} 0 {{vdd*{bit}}}")
    saves = " ".join(f"v({node})" for node in CODE_NODES)
    lines += ["XDUT vdd 0 in out vcm vref iref trim3 trim2 trim1 trim0 clk rstn lock locked"
              " bhal_locked",
              ".control",
              f"save {saves}",
              f"tran 50n {T_OFF:g}",
              "write off.raw",
              ".endc"]
    compile_controller(folder)
    run_deck(folder, "off", lines)
    plot = last_plot(folder / "off.raw", "Transient")
    t = plot.scale
    code = measure.code_from_bits([plot.vector(f"v({node})") for node in CODE_NODES],
                                  0.5 * corner["vdd"])
    held = measure.held_code(t, code, 0.5 * T_OFF)
    return held, f0_at_code(folder, corner, held, "off_code")


# The first release's filter alone, IREF straight into its pin, as its f0
# bench places it
def f0_filter_alone(corner, trim):
    folder = corner["folder"]
    bits = [(trim >> k) & 1 for k in (3, 2, 1, 0)]
    lines = deck_head("filter alone", corner)
    lines += REFERENCES + ["VIN   vins  0     dc 0.6 ac 1"]
    for k, bit in zip((3, 2, 1, 0), bits):
        lines.append(f"VT{k} trim{k} 0 {{vdd*{bit}}}")
    lines += ["XDUT vdd 0 in out vcm vref iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vctl bhal",
              ".control",
              "ac dec 40 200 200k",
              "write alone.raw v(in) v(out)",
              ".endc"]
    run_deck(folder, "alone", lines)
    plot = last_plot(folder / "alone.raw", "AC")
    h = plot.vector("out") / plot.vector("in")
    return measure.natural_frequency(plot.scale, h, f_max=F0_FIT_MAX_HZ)


def bench_lock(args):
    corner = corner_from_environment()
    run = lock_run(corner, args.trim, args.iref)
    f0 = f0_at_code(corner["folder"], corner, run["code"], "held", args.iref)
    off_code, f0_off = lock_off(corner, args.trim)
    f0_pins = f0_filter_alone(corner, args.trim)
    figures = [("f0_hz", f0)]
    figures += [(name, run[name]) for name in ("lock_us", "wander_pct") if name in run]
    figures += [("spur_uv", run["spur_uv"]), ("code", run["code"]),
                ("coarse", run["code"] >> 4), ("fine", run["code"] & 15),
                ("code_spread", run["code_max"] - run["code_min"]),
                ("window_us", run["window_us"]),
                ("tail_na", run["tail_na"]),
                ("power_analog_uw", run["power_analog_uw"]), ("power_uw", run["power_uw"]),
                ("off_code", off_code), ("f0_off_hz", f0_off),
                ("off_error_pct", measure.drift_percent(f0_off, f0_pins))]
    return figures


# =============================================================================
# Clock stopped mid-search
# =============================================================================

T_STOP      = 60e-6
T_LOCK_LOW  = 80e-6
T_STOP_END  = 100e-6


# CLK stops during the coarse search and LOCK falls 20 us later with no
# edge to follow, so only the controller's asynchronous path can return
# CODE to the trim on the pins
def bench_stop(args):
    corner = corner_from_environment()
    folder = corner["folder"]
    compile_controller(folder)
    lines = deck_head("clock stopped", corner, clocked=True) + fixture(args.trim, T_STOP, T_LOCK_LOW)
    saves = " ".join([f"v({node})" for node in CODE_NODES] + ["v(clk)"])
    lines += [".control",
              f"save {saves}",
              f"tran 50n {T_STOP_END:g}",
              "write stop.raw",
              "rusage time",
              ".endc"]
    run_deck(folder, "stop", lines)
    plot = last_plot(folder / "stop.raw", "Transient")
    t = plot.scale
    vdd = corner["vdd"]
    code = measure.code_from_bits([plot.vector(f"v({node})") for node in CODE_NODES], 0.5 * vdd)
    frozen = measure.held_code(t, code, T_STOP + 5e-6, T_LOCK_LOW)
    released = measure.held_code(t, code, T_LOCK_LOW + 5e-6)
    edges = np.count_nonzero(np.diff((plot.vector("v(clk)") > 0.5 * vdd).astype(int)) > 0)
    return [("frozen_code", frozen), ("released_code", released),
            ("code_error", int(released != args.trim << 4)),
            ("clock_edges", edges), ("timepoints", t.size)]


# =============================================================================
# Balance bench
# =============================================================================

# Master nets reached from the top: the OTA's output, held where the hold
# switch keeps it, the master's copy of VCM and the divider tap at VCM + V_A
MASTER_OUT  = "xcore.xmast.otao"
MASTER_HOLD = "xcore.xmast.vcmr"
MASTER_CM   = "xcore.xmast.vcms"
MASTER_TAP  = "xcore.xmast.vtap"
MASTER_CAP  = re.compile(r"^(XCM\w*)\s+PA\s+PB\s+sky130_fd_pr__cap_mim_m3_1\b", re.IGNORECASE | re.MULTILINE)


def _set_code(variable, vdd):
    lines = [f"let bit = floor({variable} / {2 ** k}) - 2 * floor({variable} / {2 ** (k + 1)})"
             f"\nalter vc{k} dc = bit * {vdd:g}" for k in range(7, -1, -1)]
    return "\n".join(lines).split("\n")


# Large-signal Gm of the master at the code in $code: the forced output's
# current at -V_A (FLIP low) and +V_A (FLIP high), averaged over both
# polarities, over the master's own V_A. A code weighed last is not
# weighed again.
def _weigh(vdd):
    body = (["let code_now = $code"] + _set_code("code_now", vdd) +
            ["alter vflip dc = 0",
             "op",
             "let low = i(vforce)",
             "set current_low = \"$&low\"",
             f"alter vflip dc = {vdd:g}",
             "op",
             f"let va = v({MASTER_TAP}) - v({MASTER_CM})",
             "let gm = abs(i(vforce) - $current_low) / (2 * va)",
             "let ratio = gm / $target",
             "set ratio = \"$&ratio\"",
             "set weighed = \"$code\"",
             "echo balance_step code $code ratio $ratio"])
    return (["let again = $code eq $weighed", "if again", "  echo balance_step code $code again",
             "else"] + ["  " + line for line in body] + ["end"])


# The code whose tail current lies nearest the level in $level, with I_T
# taken as (24 + c)(256 + F) in units of the coarse code's own step. Every
# operating point opens a new plot, so figures pass between steps as
# variables.
def _code_at():
    return ["let coarse_at = floor($level / 256) - 24",
            "if coarse_at lt 0",
            "  let coarse_at = 0",
            "end",
            "if coarse_at gt 15",
            "  let coarse_at = 15",
            "end",
            "let fine_at = floor($level / (24 + coarse_at) - 256 + 0.5)",
            "if fine_at lt 0",
            "  let fine_at = 0",
            "end",
            "if fine_at gt 15",
            "  let fine_at = 15",
            "end",
            "let code_at = 16 * coarse_at + fine_at",
            "set code = \"$&code_at\"",
            "let level_at = (24 + coarse_at) * (256 + fine_at)",
            "set level_at = \"$&level_at\""]


# Secant search on the tail current: a weigh at code 80h, a step to the
# level where Gm would balance if it followed I_T, then one secant step on
# the two weighs' log-log slope. The controller's binary search took ten
# weighs of two operating points each, each with gmin stepping, and this
# one takes three before the neighbour's.
def _search(vdd):
    lines = ["set code = \"128\""] + _weigh(vdd)
    lines += ["set ratio_first = \"$ratio\"",
              "let level = 32 * 256 / $ratio",
              "set level = \"$&level\""]
    lines += _code_at() + _weigh(vdd)
    lines += ["set ratio_second = \"$ratio\"",
              "set level_second = \"$level_at\"",
              "let slope = 1",
              "if abs($level_second - 8192) gt 0.5",
              "  let slope = ln($ratio_second / $ratio_first) / ln($level_second / 8192)",
              "end",
              "if slope lt 0.2",
              "  let slope = 0.2",
              "end",
              "let level = $level_second * exp(-ln($ratio_second) / slope)",
              "set level = \"$&level\""]
    lines += _code_at() + _weigh(vdd)
    lines += ["set fine_code = \"$code\""]
    return lines


def balance_deck(corner):
    vdd = corner["vdd"]
    units = MASTER_CAP.findall(Path(corner["netlist"]).read_text())
    if not units:
        raise LockError(f"no C_M unit between PA and PB in {corner['netlist']}")
    lines = deck_head("balance", corner) + [".options klu"]
    lines += REFERENCES + ["VIN   vins  0     dc 0.6 ac 0",
                           "VHOLD hold  0     0",
                           "VFLIP flip  0     0",
                           "VSTRB strobe 0    0"]
    lines += [f"VC{k} code{k} 0 0" for k in range(7, -1, -1)]
    lines += ["XCORE vdd 0 in out vcm vref iref " + " ".join(f"code{k}" for k in range(7, -1, -1))
              + " hold flip strobe comp bhal_locked_core",
              f"VFORCE {MASTER_OUT} {MASTER_HOLD} dc 0",
              ".control",
              "op"]

    # C_M from its units' own values, which carry their mismatch
    total = " + ".join(f"@c.xcore.xmast.{unit.lower()}.c1[capacitance]" for unit in units)
    lines += [f"let cm = {total}",
              f"let target = cm * {F_CLK / M_PERIODS:g}",
              "set target = \"$&target\"",
              "let cm_pf = cm * 1e12",
              "echo balance_cm_pf = $&cm_pf"]
    lines += ["set weighed = \"-1\""] + _search(vdd)

    # tracking dithers about balance, so of the search's end and its fine
    # neighbour towards balance, on the same coarse code, the one nearer
    # balance is held
    lines += ["set ratio_end = \"$ratio\"",
              "let step = 1",
              "if $ratio_end gt 1",
              "  let step = -1",
              "end",
              "let other = $fine_code + step",
              "let other_fine = other - 16 * floor($fine_code / 16)",
              "if other_fine lt 0",
              "  let other = $fine_code",
              "end",
              "if other_fine gt 15",
              "  let other = $fine_code",
              "end",
              "set code = \"$&other\""] + _weigh(vdd)
    lines += ["let pick_other = abs($ratio - 1) lt abs($ratio_end - 1)",
              "if pick_other",
              "  set held = \"$code\"",
              "  set ratio_held = \"$ratio\"",
              "else",
              "  set held = \"$fine_code\"",
              "  set ratio_held = \"$ratio_end\"",
              "end",
              "echo balance_code = $held",
              "echo balance_ratio = $ratio_held",
              "set code = \"$held\"",
              "let code_now = $code"]
    lines += _set_code("code_now", vdd)
    lines += ["alter vflip dc = 0",
              "alter @vin[acmag] = 1",
              "ac dec 40 200 200k",
              "write balance.raw v(in) v(out)",
              ".endc"]
    return lines


def bench_balance(args):
    corner = corner_from_environment()
    folder = corner["folder"]
    figures = run_deck(folder, "balance", balance_deck(corner))
    for name in ("balance_code", "balance_ratio", "balance_cm_pf"):
        if name not in figures:
            raise LockError(f"the balance deck printed no {name}, see {folder / 'balance.log'}")
    plot = last_plot(folder / "balance.raw", "AC")
    h = plot.vector("out") / plot.vector("in")
    code = int(figures["balance_code"])
    return [("f0_hz", measure.natural_frequency(plot.scale, h, f_max=F0_FIT_MAX_HZ)),
            ("code", code), ("coarse", code >> 4), ("fine", code & 15),
            ("gm_error_pct", (figures["balance_ratio"] - 1.0) * 100.0),
            ("cm_pf", figures["balance_cm_pf"])]


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m bhal.lock")
    kinds = top.add_subparsers(dest="kind", required=True)
    sub = kinds.add_parser("lock")
    sub.add_argument("--trim", type=int, default=7)
    sub.add_argument("--iref", type=float, default=IREF_A)
    sub.set_defaults(handler=bench_lock)
    sub = kinds.add_parser("stop")
    sub.add_argument("--trim", type=int, default=7)
    sub.set_defaults(handler=bench_stop)
    sub = kinds.add_parser("balance")
    sub.set_defaults(handler=bench_balance)
    args = top.parse_args(argv)

    try:
        figures = args.handler(args)
    except (LockError, RawFileError, measure.MeasureError) as error:
        print(f"bhal.lock {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"bhal.lock {args.kind}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
