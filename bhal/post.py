# -----------------------------------------------------------------------------
# post.py  bench post-processing command line
# -----------------------------------------------------------------------------

import argparse
import math
import sys

from bhal import measure
from bhal.raw import RawFileError, last_plot

GAIN_FREQUENCY_HZ  = 1e3
ATTEN_FREQUENCY_HZ = 1e6
F0_FIT_MAX_HZ      = 15e3
PEAK_LOW_HZ        = 100.0
PEAK_HIGH_HZ       = 20e3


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
