#!/usr/bin/env python3
"""Headroom, noise shares and pole-set estimate of mamut-rx beside the netlists' sizes."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx.measure import RawFileError, injected_loop_gain, read_raw  # noqa: E402

CONFIG = "signoff/mamut_rx.toml"
RUNS = ROOT / "build" / "signoff"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
DEVICE = re.compile(r"^(x\w+)\s.*?(sky130_fd_pr__\w+fet\w*)\s+(.*)$")

HEADROOM_CORNERS = ("ss_cold", "ff_hot")
HEADROOM_STATES = (("h0", "high, rest"), ("h60", "high, 60 uA"), ("l0", "low, rest"), ("l300", "low, 300 uA"))
NOISE_CORNER = "ss_hot"
SWITCHES = ("range_msn",)
POLE_CORNER = "ss_hot"

# noise budget at 10 MHz, 125 C, 33 pF, high range (pA/rtHz)
NOISE_BUDGET = (
    ("pair and load", 4.0, ("xinput.xin_", "xinput.xload_", "xinput.xdeg_", "xinput.xlevel")),
    ("mirror", 5.1, ("xmirror.xmir_",)),
    ("Y and X sinks", 4.3, ("xmirror.xsink_", "xmirror.xcsc_", "xmirror.xdeg_")),
    ("range string", 2.1, ("xrange.",)),
    ("tail and bias lines", 1.5, ("xinput.xtail", "xbias.")),
    ("shunt, cascodes, follower, VREF", 1.5, ("xinput.xshunt", "xmirror.xcas_", "xfollower.", "rref")),
)

# pole-set budget at ss_hot
POLE_BUDGET = {"loop": 70.0, "mirror": 300.0, "x": None, "follower": 400.0}
CX_BUDGET_FF = 220.0
CA_BUDGET_FF = 120.0
PULSE_NS, PERIOD_NS, PULSES = 10.0, 20.0, 5


def simulate(benches, corners, extra=()):
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(min(3, len(corners) * len(benches))), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        # a voided figure elsewhere in a run still leaves the logs; a missing figure below stops the script
        print(f"note: {' '.join(command)} exited with {done.returncode}", file=sys.stderr)
    folder = RUNS / f"mamut_rx.sim.{'+'.join(benches)}" / "spec"
    if not folder.is_dir():
        sys.exit(f"size: {folder} is missing after {' '.join(command)}")
    return folder


def figures(log):
    if not log.exists():
        sys.exit(f"size: {log} is missing")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_log(folder, bench, corner):
    logs = sorted((folder / bench).glob(f"{corner}*/run.log"))
    if len(logs) != 1:
        sys.exit(f"size: expected one run of {bench} at {corner} in {folder}, found {len(logs)}")
    return logs[0]


def sizes():
    print("Device sizes (um)")
    print(f"{'block':12s} {'device':14s} {'type':30s} {'W':>8s} {'L':>6s} {'nf':>4s}")
    for path in sorted((ROOT / "circuits").glob("rx_*.sp")):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if not match:
                continue
            params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(3)))
            print(f"{path.stem:12s} {match.group(1):14s} {match.group(2):30s} {params.get('w', '?'):>8s} "
                  f"{params.get('l', '?'):>6s} {params.get('nf', '1'):>4s}")
    print()


def headroom():
    folder = simulate(["headroom"], HEADROOM_CORNERS)
    for corner in HEADROOM_CORNERS:
        values = figures(run_log(folder, "headroom", corner))
        names = sorted({key[len("margin_"):].rsplit("_", 1)[0] for key in values if key.startswith("margin_")})
        names = [name for name in names if name not in SWITCHES]
        if not names:
            sys.exit(f"size: the headroom run at {corner} printed no margins")
        print(f"Headroom at {corner}: node levels (V) and VDS - VDSAT (V), negative is out of saturation")
        print(f"{'':24s}" + "".join(f"{label:>14s}" for _, label in HEADROOM_STATES))
        for node in ("y", "m", "x", "z", "ao"):
            print(f"{'node ' + node:24s}" + "".join(f"{values[f'node_{node}_{state}']:14.3f}" for state, _ in HEADROOM_STATES))
        for name in names:
            row = [values[f"margin_{name}_{state}"] for state, _ in HEADROOM_STATES]
            flag = "  <" if min(row) < 0.05 else ""
            print(f"{name:24s}" + "".join(f"{value:14.3f}" for value in row) + flag)
        print()


def noise_shares():
    folder = simulate(["noise"], [NOISE_CORNER])
    log = run_log(folder, "noise", NOISE_CORNER)
    try:
        plot = read_raw(log.parent / "noise.raw")[0]
    except (OSError, RawFileError) as error:
        sys.exit(f"size: {error}")
    total_in = float(np.real(plot["inoise_spectrum"][0]))
    total_out = float(np.real(plot["onoise_spectrum"][0]))
    refer = total_in / total_out * 1e12
    shares = {}
    for name in plot.variables:
        match = re.match(r"onoise[._](?:m|r)?\.?xdut\.xcore\.(\w+\.\w+?)(?:\.x0)?\.(?:msky130\w+|rbody)$", name)
        if match:
            shares[match.group(1)] = float(np.real(plot[name][0])) * refer
        elif re.match(r"onoise[._]r?\.?rref$", name):
            shares[name.split(".")[-1]] = float(np.real(plot[name][0])) * refer
    print(f"Input-referred noise at 10 MHz, {NOISE_CORNER}, 33 pF, high range (pA/rtHz)")
    print(f"{'group':34s} {'budget':>8s} {'schematic':>10s}  largest")
    counted = set()
    for group, budget, prefixes in NOISE_BUDGET:
        members = {key: value for key, value in shares.items() if key.startswith(prefixes)}
        counted.update(members)
        total = math.sqrt(sum(value**2 for value in members.values()))
        top = max(members, key=members.get) if members else "-"
        print(f"{group:34s} {budget:8.1f} {total:10.2f}  {top}")
    rest = math.sqrt(sum(value**2 for key, value in shares.items() if key not in counted))
    print(f"{'other devices':34s} {'':8s} {rest:10.2f}")
    budget = math.sqrt(sum(row[1] ** 2 for row in NOISE_BUDGET))
    print(f"{'sum of squares':34s} {budget:8.1f} {total_in * 1e12:10.2f}  (limit 10)")
    print()


def cascade(freq, gain, poles_hz):
    """-3 dB frequency of a measured response times a chain of real poles."""
    gain = np.abs(gain) / np.abs(gain[0])
    for pole in poles_hz:
        gain = gain / np.sqrt(1 + (freq / pole) ** 2)
    return float(np.interp(-1 / math.sqrt(2), -gain, freq))


def train_residual(poles_hz):
    """Largest share of peak left at the end of a gap, 10 ns pulses every 20 ns."""
    step = 1e-12
    time = np.arange(0, PULSES * PERIOD_NS * 1e-9, step)
    signal = ((time % (PERIOD_NS * 1e-9)) < PULSE_NS * 1e-9).astype(float)
    for pole in poles_hz:
        decay = math.exp(-2 * math.pi * pole * step)
        out = np.empty_like(signal)
        level = 0.0
        for index, value in enumerate(signal):
            level = decay * level + (1 - decay) * value
            out[index] = level
        signal = out
    peak = signal.max()
    ends = [int(round(k * PERIOD_NS * 1e-9 / step)) - 1 for k in range(1, PULSES)]
    return 100 * max(abs(signal[end]) for end in ends) / peak


def pole_set():
    folder = simulate(["poles", "loop", "node_a"], [POLE_CORNER], ["--at", "csens=3.3e-11"])
    poles = figures(run_log(folder, "poles", POLE_CORNER))
    node_a = figures(run_log(folder, "node_a", POLE_CORNER))
    if "ca_ff" not in node_a:
        sys.exit("size: the node_a run printed no ca_ff")
    for key in ("f_x_high_mhz", "f_mirror_mhz", "f_follower_mhz", "cx_ff"):
        if key not in poles:
            sys.exit(f"size: the poles run printed no {key}")
    try:
        loop = read_raw(run_log(folder, "loop", POLE_CORNER).parent / "loop.raw")[0]
    except (OSError, RawFileError) as error:
        sys.exit(f"size: {error}")
    freq = np.real(loop.scale)
    gain = injected_loop_gain(loop.vector("tv_idle"), loop.vector("ti_idle"))
    closed = gain / (1 + gain)
    loop_pole = cascade(freq, closed, [])
    chain = {
        "loop": loop_pole / 1e6,
        "mirror": poles["f_mirror_mhz"],
        "x": poles["f_x_high_mhz"],
        "follower": poles["f_follower_mhz"],
    }
    print(f"Pole set at {POLE_CORNER}, 33 pF, high range (MHz)")
    print("the loop entry is the -3 dB point of T/(1+T) from the loop bench at rest")
    for name, value in chain.items():
        budget = POLE_BUDGET[name]
        note = f"budget {budget:.0f} or more" if budget else ""
        print(f"  {name:10s} {value:8.1f}  {note}")
    print(f"  Cx {poles['cx_ff']:.0f} fF from the X pole in the high range, node A included, budget {CX_BUDGET_FF:.0f} fF")
    print(f"  C_A {node_a['ca_ff']:.0f} fF from rx_range alone, budget {CA_BUDGET_FF:.0f} fF")
    others = [chain[name] * 1e6 for name in ("mirror", "x", "follower")]
    print(f"  estimated bandwidth {cascade(freq, closed, others) / 1e6:.1f} MHz (bw_high at least 40)")
    hertz = [value * 1e6 for value in chain.values()]
    print(f"  estimated train residual {train_residual(hertz):.1f} % of peak, as real poles (at most 15)")
    print()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=("sizes", "headroom", "noise", "poles"), action="append")
    chosen = parser.parse_args().part or ["sizes", "headroom", "noise", "poles"]
    steps = {"sizes": sizes, "headroom": headroom, "noise": noise_shares, "poles": pole_set}
    for part in chosen:
        steps[part]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
