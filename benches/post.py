#!/usr/bin/env python3
"""Signed-off figures from the raw files that the benches write: python3 benches/post.py BENCH."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamut_rx import measure  # noqa: E402

US = 1e-6
NS = 1e-9


def plots(folder, name, count):
    found = measure.read_raw(folder / name)
    if len(found) != count:
        raise measure.RawFileError(f"{folder / name}: {len(found)} plots, {count} expected")
    return found


def node_a(sweep):
    names = [name for name in sweep.variables if name.lower().removesuffix(")").endswith(("xrange.a", "xrange_a"))]
    if len(names) != 1:
        raise KeyError(f"the string's node A is not in plot '{sweep.name}' once ({len(names)} found)")
    return sweep[names[0]]


def pixel_ac(folder):
    sweep = plots(folder, "ac.raw", 1)[0]
    high, low = sweep.vector("zt_high"), sweep.vector("zt_low")
    yield "bw_high_mhz", measure.bandwidth_hz(sweep.scale, high) / 1e6
    yield "bw_low_mhz", measure.bandwidth_hz(sweep.scale, low) / 1e6
    yield "range_ratio", measure.value_at(sweep.scale, high, 1e6) / measure.value_at(sweep.scale, low, 1e6)


def ac(folder):
    yield from pixel_ac(folder)

    # gate resistance and output resistance at X from the string's own nodes at 100 kHz
    high_nodes, low_nodes = plots(folder, "ac_nodes.raw", 2)
    x_high, x_low = (abs(plot.vector("xdut.x")[0] - plot.vector("vref")[0]) for plot in (high_nodes, low_nodes))
    a_high, a_low = (abs(node_a(plot)[0] - plot.vector("vref")[0]) for plot in (high_nodes, low_nodes))
    rx_mohm, ron_ohm = measure.string_figures(x_high, a_high, x_low, a_low)
    yield "rx_mohm", rx_mohm
    yield "ron_ohm", ron_ohm


def margins(folder, name):
    # in the order the deck wrote them
    found = measure.injected_margins(plots(folder, name, 1)[0])
    if not found:
        raise measure.RawFileError(f"{folder / name}: no tv_ vectors")
    for margin in found.values():
        yield "pm_deg", margin


def loop(folder):
    yield from margins(folder, "loop.raw")


def follower(folder):
    yield from margins(folder, "follower.raw")


# every transient bench starts its pulses at 0.3 us from the operating point
START = 0.3 * US
SETTLED_V = 2e-3


def baseline(time, z, start):
    """Mean output over the 100 ns before start, which must be flat to show the operating point held."""
    measure.settled(time, z, start - 0.1 * US, start, SETTLED_V)
    return measure.mean_over(time, z, start - 0.1 * US, start)


# both ranges, pulses every 20 ns, each gap ending where the next pulse starts
def train(folder):
    for name in ("train_high.raw", "train_low.raw"):
        run = plots(folder, name, 1)[0]
        time, z = run.scale, run.vector("z")
        base = baseline(time, z, START)
        for gap in range(1, 5):
            gap_end = START + gap * 20 * NS
            # an undershoot counts as much as a tail
            yield "residual_pct", abs(measure.residual_pct(time, z, base, (START, START + 0.1 * US), gap_end))


def pulse(folder):
    for name, nominal in (("high", 5000), ("low", 1000)):
        run = plots(folder, f"pulse_{name}.raw", 1)[0]
        time, z, current = run.scale, run.vector("z"), run.vector("iin")
        base = baseline(time, z, START)
        span, output = measure.window(time, z, START, START + 0.4 * US)
        _, input_current = measure.window(time, current, START, START + 0.4 * US)
        yield "gain_ratio", measure.pulse_gain_ratio(span, output, base, input_current, nominal)
        overshoot, undershoot = measure.ringing_pct(span, output, base, max(input_current) * nominal)
        yield f"overshoot_{name}_pct", overshoot
        yield f"undershoot_{name}_pct", undershoot


# four pulses in each range, RANGE falling at 2.5 us
CHANNEL_STARTS = ((0.3, 5000), (0.8, 5000), (1.3, 5000), (1.8, 5000),
                  (4.5, 1000), (5.0, 1000), (5.5, 1000), (6.0, 1000))


def channel(folder):
    run = plots(folder, "channel.raw", 1)[0]
    time, z, current = run.scale, run.vector("z"), run.vector("iin")
    for start, nominal in CHANNEL_STARTS:
        base = baseline(time, z, start * US)
        span, output = measure.window(time, z, start * US, (start + 0.45) * US)
        _, input_current = measure.window(time, current, start * US, (start + 0.45) * US)
        yield "gain_ratio", measure.pulse_gain_ratio(span, output, base, input_current, nominal)


def powerup(folder):
    run = plots(folder, "powerup.raw", 1)[0]
    time, z = run.scale, run.vector("z")
    final = measure.mean_over(time, z, 19 * US, 20 * US)
    yield "settle_us", measure.settle_time(time, z, 5e-3, final) / US


def linearity(folder):
    for figure, name in (("lin_high_pct", "lin_high.raw"), ("lin_low_pct", "lin_low.raw")):
        sweep = plots(folder, name, 1)[0]
        yield figure, measure.linearity_pct(sweep.scale, sweep.vector("z"))


def environment(name):
    if name not in os.environ:
        raise KeyError(f"{name} is not set, so the run's corner or parameter is unknown")
    return float(os.environ[name])


# each pulse of the pixel's run judged against its own peak at Z
def hits(folder):
    run = plots(folder, "hits.raw", 1)[0]
    time = run.scale
    level = environment("SIGNOFF_VDDD") / 2
    spans = measure.pulse_spans(time, run.vector("iin"), 1e-6)
    high = [np.interp(start, time, run.vector("range")) > level for start, _, _ in spans]
    wrong, judged, step = measure.hit_errors(time, run.vector("z"), run.vector("hit"), spans, high,
                                             environment("SIGNOFF_THR"), level)
    yield "hits_wrong", wrong
    yield "hits_judged", judged
    yield "step_mv", step * 1e3


def acquire(folder):
    run = plots(folder, "acquire.raw", 1)[0]
    time = run.scale
    level = environment("SIGNOFF_VDDD") / 2
    spans = measure.pulse_spans(time, run.vector("iin"), 1e-6)
    edges = measure.crossings(time, run.vector("hit"), level)
    if "en" in (name.removeprefix("v(").removesuffix(")") for name in run.variables):
        reference = measure.crossings(time, run.vector("en"), level)[0]
    else:
        # end of the supply ramp
        vdd = run.vector("vdd")
        reference = measure.crossings(time, vdd, 0.999 * vdd[-1])[0]
    delay, wrong = measure.acquisition(spans, edges, reference)
    yield "acq_us", delay / US
    yield "acq_wrong", wrong


# a pulse that fires at code 10 against the same pulse at code 31, which does not
def kick(folder):
    fired, quiet = plots(folder, "kick.raw", 2)
    level = environment("SIGNOFF_VDDD") / 2
    if measure.crossings(fired.scale, fired.vector("hit"), level).size != 1:
        raise ValueError("the code-10 run did not fire exactly once")
    if measure.crossings(quiet.scale, quiet.vector("hit"), level).size != 0:
        raise ValueError("the code-31 run fired")
    start, stop = 0.19 * US, 0.34 * US
    yield "kick_z_mv", 1e3 * measure.kickback(fired.scale, fired.vector("z"), quiet.scale, quiet.vector("z"),
                                              start, stop)


BENCHES = {function.__name__: function for function in (ac, loop, follower, train, pulse, channel, powerup, linearity,
                                                   pixel_ac, hits, acquire, kick)}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # every figure is computed before any is printed, so a failure leaves no partial set
        figures = list(BENCHES[arguments[0]](folder))
    except (OSError, measure.RawFileError, KeyError, ValueError) as error:
        print(f"post.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
