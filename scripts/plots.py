#!/usr/bin/env python3
"""Transimpedance, whole-channel and pixel plots for the README, from fresh runs on the extracted layouts."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from mamut_rx.measure import RawFileError, read_raw  # noqa: E402
from post import CHANNEL_STARTS  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
OUT = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "signoff" / "mamut_rx.sim.ac+channel" / "spec"
PIXEL_RUNS = ROOT / "build" / "signoff" / "mamut_rx_pixel.sim.hits" / "spec"
CODES = (2, 10, 31)


def run():
    command = ["signoff", "sim", "signoff/mamut_rx.toml", "ac", "channel", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "6"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(f"note: {' '.join(command)} exited with {done.returncode}", file=sys.stderr)


def load(bench, corner, name, runs=RUNS):
    path = runs / bench / corner / name
    try:
        return read_raw(path)[0]
    except (OSError, RawFileError) as error:
        sys.exit(f"plots: {error}")


def transimpedance():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for corner in CORNERS:
        plot = load("ac", corner, "ac.raw")
        freq = np.real(plot.scale)
        for name, style in (("zt_high", "-"), ("zt_low", "--")):
            axis.semilogx(freq, 20 * np.log10(np.abs(plot.vector(name))), style, label=f"{corner} {name[3:]}")
    axis.set_xlim(1e5, 1e10)
    axis.set_ylim(20, 80)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Z over sensor current (dB Ohm)")
    axis.set_title("Transimpedance, 33 pF sensor, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(OUT / "transimpedance.png")


def channel():
    plot = load("channel", "tt", "channel.raw")
    time = np.real(plot.scale)
    vout = np.real(plot.vector("z"))
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=110, sharey=True)
    high = [start for start, nominal in CHANNEL_STARTS if nominal == 5000]
    low = [start for start, nominal in CHANNEL_STARTS if nominal == 1000]
    for axis, starts, label in ((axes[0], high, "high range, 40 uA"), (axes[1], low, "low range, 200 uA")):
        for start, width in zip(starts, (1, 7, 15, 30)):
            begin = start * 1e-6
            chosen = (time > begin - 10e-9) & (time < begin + 60e-9)
            base = np.interp(begin - 5e-9, time, vout)
            axis.plot((time[chosen] - begin) * 1e9, (vout[chosen] - base) * 1e3, lw=0.9, label=f"{width} ns")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time from pulse start (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Z above its baseline (mV)")
    axes[1].legend(fontsize=7)
    figure.suptitle("Whole channel at tt, RANGE switched between the sets, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "channel.png")


def pixel():
    command = ["signoff", "sim", "signoff/mamut_rx_pixel.toml", "hits", "--corner", "tt", "-j", "3"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(f"note: {' '.join(command)} exited with {done.returncode}", file=sys.stderr)
    figure, axes = plt.subplots(len(CODES), 1, figsize=(7, 5.4), dpi=110, sharex=True)
    for axis, code in zip(axes, CODES):
        plot = load("hits", f"tt_thr_{code}", "hits.raw", PIXEL_RUNS)
        time = np.real(plot.scale) * 1e6
        axis.plot(time, np.real(plot.vector("z")), lw=0.7, label="Z")
        axis.set_ylabel("Z (V)", fontsize=8)
        twin = axis.twinx()
        twin.plot(time, np.real(plot.vector("hit")), lw=0.7, color="tab:red", label="HIT")
        twin.set_ylabel("HIT (V)", fontsize=8)
        axis.set_title(f"code {code}", fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time (us), RANGE falls at 1.5 us")
    figure.suptitle("Pixel at tt: 40 uA pulses in the high range, 200 uA in the low range, extracted pixel",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "pixel_hits.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    run()
    transimpedance()
    channel()
    pixel()
    return 0


if __name__ == "__main__":
    sys.exit(main())
