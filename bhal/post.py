# -----------------------------------------------------------------------------
# post.py  bench post-processing command line
# -----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

from bhal import measure
from bhal.fit import TRIM_POINTS_HZ
from bhal.model import CODES
from bhal.raw import RawFileError, last_plot

GAIN_FREQUENCY_HZ  = 1e3
ATTEN_FREQUENCY_HZ = 1e6
F0_FIT_MAX_HZ      = 15e3
PEAK_LOW_HZ        = 100.0
PEAK_HIGH_HZ       = 20e3

_HELD_CODE = re.compile(r"^\s*trim_best\s*=\s*(\S+)\s*$", re.MULTILINE)


# =============================================================================
# Figures
# =============================================================================

def _transfer(args):
    plot = last_plot(args.raw, "AC")
    return plot.scale, plot.vector(args.out_node) / plot.vector(args.in_node)


def figures_f0(args):
    freq, h = _transfer(args)
    # The fit stops at 15 kHz, the top point of the trim search, so both read the same f0.
    f0 = measure.natural_frequency(freq, h, f_max=F0_FIT_MAX_HZ)
    figures = [("f0_hz",   f0),
               ("q",       measure.quality_factor(freq, h, f_max=F0_FIT_MAX_HZ)),
               ("f90_hz",  measure.phase_crossing(freq, h, -90.0)),
               ("f3db_hz", measure.corner_frequency(freq, h, 3.0103))]

    # drift from the trim point, same code, process and passives
    if args.trim_raw:
        plot = last_plot(args.trim_raw, "AC")
        h_trim = plot.vector(args.out_node) / plot.vector(args.in_node)
        f0_trim = measure.natural_frequency(plot.scale, h_trim, f_max=F0_FIT_MAX_HZ)
        figures += [("f0_trim_hz", f0_trim),
                    ("drift_pct",  measure.drift_percent(f0, f0_trim))]
    return figures


def figures_ac(args):
    freq, h = _transfer(args)
    return [("gain_1k_db",  measure.gain_db(freq, h, GAIN_FREQUENCY_HZ)),
            ("peak_db",     measure.peaking_db(freq, h, PEAK_LOW_HZ, PEAK_HIGH_HZ,
                                               GAIN_FREQUENCY_HZ)),
            ("atten_1m_db", -measure.gain_db(freq, h, ATTEN_FREQUENCY_HZ))]


def figures_thd(args):
    plot = last_plot(args.raw, "Transient")
    thd = measure.thd_percent(plot.scale, plot.vector(args.node), args.freq,
                              settle_periods=args.settle_periods)
    return [("thd_pct", thd)]


def figures_step(args):
    plot = last_plot(args.raw, "Transient")
    overshoot = measure.overshoot_percent(plot.scale, plot.vector(args.node), args.t_step)
    return [("overshoot_pct", overshoot)]


def figures_settle(args):
    plot = last_plot(args.raw, "Transient")
    seconds = measure.settling_time(plot.scale, plot.vector(args.out_node),
                                    plot.vector(args.in_node), args.band, args.t_start)
    return [("settle_us", seconds * 1e6)]


# The model file's f0 at the code that the deck's trim search held, against
# the filter's own from the same three points of |H|
def figures_model_file(args):
    plot = last_plot(args.raw, "AC")
    freq = plot.scale.real
    h = plot.vector(args.out_node) / plot.vector(args.in_node)
    if freq.size != 3 or not all(math.isclose(f, point, rel_tol=1e-9)
                                 for f, point in zip(freq, TRIM_POINTS_HZ)):
        raise measure.MeasureError(f"{args.raw}: the AC run is not at 5, 10 and 15 kHz")
    f0 = measure.natural_frequency_3pt(*h, *freq)
    code = held_code(args.log)
    model = model_file_f0(args.coefficients, args.corner, args.vdd, args.temp, code)
    return [("f0_hz",        f0),
            ("model_f0_hz",  model),
            ("f0_error_pct", 100.0 * (model / f0 - 1.0))]


def held_code(log):
    try:
        found = _HELD_CODE.findall(open(log, errors="replace").read())
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error.strerror}") from None
    if len(found) != 1:
        raise measure.MeasureError(f"{log}: {len(found)} trim_best lines, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{log}: unreadable trim_best '{found[0]}'") from None
    if value != round(value) or not 0 <= value < CODES:
        raise measure.MeasureError(f"{log}: trim_best {value:g} is not a code")
    return int(value)


# f0 by code of the model file's corner, which must have been fitted at the
# run's own supply and temperature
def model_file_f0(path, corner, vdd, temp, code):
    try:
        record = json.loads(open(path).read())["corners"][corner]
        fitted_vdd, fitted_temp = float(record["vdd"]), float(record["temp"])
        by_code = record["model"]["f0_hz_by_code"]
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"{path}: no model f0 by code at corner {corner} "
                                   f"({error})") from None
    if not (math.isclose(fitted_vdd, vdd, abs_tol=1e-6)
            and math.isclose(fitted_temp, temp, abs_tol=1e-6)):
        raise measure.MeasureError(f"{path}: corner {corner} was fitted at {fitted_vdd:g} V "
                                   f"and {fitted_temp:g} C, the run is at {vdd:g} V and "
                                   f"{temp:g} C")
    if not isinstance(by_code, list) or len(by_code) != CODES:
        raise measure.MeasureError(f"{path}: corner {corner} holds no f0 for each of "
                                   f"{CODES} codes")
    value = by_code[code]
    if not isinstance(value, (int, float)) or not value > 0.0:
        raise measure.MeasureError(f"{path}: f0 at code {code} is {value!r}")
    return float(value)


# =============================================================================
# Command line
# =============================================================================

def parser():
    top = argparse.ArgumentParser(prog="python3 -m bhal.post")
    kinds = top.add_subparsers(dest="kind", required=True)

    def kind(name, handler):
        sub = kinds.add_parser(name)
        sub.add_argument("--raw", required=True)
        sub.set_defaults(handler=handler)
        return sub

    def nodes(sub):
        sub.add_argument("--in",  dest="in_node",  default="in")
        sub.add_argument("--out", dest="out_node", default="out")

    sub = kind("f0", figures_f0)
    sub.add_argument("--trim-raw")
    nodes(sub)
    nodes(kind("ac", figures_ac))

    sub = kind("thd", figures_thd)
    sub.add_argument("--freq",           type=float, required=True)
    sub.add_argument("--settle-periods", type=int,   default=0)
    sub.add_argument("--node",                       default="out")

    sub = kind("step", figures_step)
    sub.add_argument("--t-step", type=float, required=True)
    sub.add_argument("--node",               default="out")

    sub = kind("model_file", figures_model_file)
    sub.add_argument("--log",          required=True)
    sub.add_argument("--coefficients", default="bhal/coefficients.json")
    sub.add_argument("--corner",       required=True)
    sub.add_argument("--vdd",          type=float, required=True)
    sub.add_argument("--temp",         type=float, required=True)
    nodes(sub)

    sub = kind("settle", figures_settle)
    sub.add_argument("--t-start", type=float, required=True)
    sub.add_argument("--band",    type=float, required=True)
    nodes(sub)
    return top


def main(argv=None):
    args = parser().parse_args(argv)

    # all figures first, so a failure prints none
    try:
        figures = args.handler(args)
    except (RawFileError, measure.MeasureError) as error:
        print(f"bhal.post {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"bhal.post {args.kind}: {name} is {value}", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
