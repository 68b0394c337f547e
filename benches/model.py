#!/usr/bin/env python3
"""Model bench: port runs on the extracted core, the port model, and its noise against the noise bench."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamut_rx import measure, model  # noqa: E402

SENSORS = {"10p": 10e-12, "22p": 22e-12, "33p": 33e-12, "47p": 47e-12, "68p": 68e-12, "100p": 100e-12}
CSENS = 33e-12
SPOT_HZ = 10e6
TIME_LIMIT_S = 1200


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}


def deck(source, folder, settings):
    """A copy of a bench deck that reads the corner's header and netlist in place of the schematic."""
    text = source.read_text()
    text = text.replace("@HEADER@", settings["header"]).replace("@NETLIST@", settings["netlist"])
    text = text.replace("@ROOT@", str(ROOT))
    text = text.replace(".include circuits/rx_core.sp", f".include {settings['netlist']}")
    lines = text.splitlines()
    if "@" in text.split(".control")[0] or ".include circuits/rx_core.sp" in text:
        raise BenchError(f"{source}: a path was left unfilled")
    if source.name != "ports.sp":
        lines.insert(1, f".include {settings['header']}")
    target = folder / source.name
    target.write_text("\n".join(lines) + "\n")
    return target


def simulate(path, folder):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    log = folder / (path.stem + ".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              timeout=TIME_LIMIT_S)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted", text, re.MULTILINE):
        raise BenchError(f"{path.name} failed in ngspice, see {log}")
    return text


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"'{name} = ...' printed {len(found)} times, once expected")
    return float(found[0])


def vector(folder, raw, name):
    plot = measure.read_raw(folder / raw)[0]
    return plot.scale.real, plot.vector(name)


def pole_hz(freq, response):
    """-3 dB frequency of a response, the paper's P for a single pole."""
    return measure.bandwidth_hz(freq, np.abs(response))


def spot(freq, response, frequency=SPOT_HZ):
    return measure.value_at(freq, response, frequency)


def ports(folder, settings):
    """Port parameters from the runs' raw files, in the model's JSON form."""
    freq, beta_33 = vector(folder, "beta_33p.raw", "i(vxp)")
    by_sensor = []
    for name, csens in SENSORS.items():
        _, current = vector(folder, f"beta_{name}.raw", "i(vxp)")
        by_sensor.append({"csens_f": csens, "beta0": abs(current[0]), "p_beta_hz": pole_hz(freq, current)})

    _, zy = vector(folder, "y_open.raw", "v(yp)")
    _, admittance_x = vector(folder, "x_driven.raw", "i(vxp)")
    _, alpha = vector(folder, "x_driven.raw", "v(zp)")
    _, string_high = vector(folder, "string_high.raw", "i(vxs)")
    _, string_low = vector(folder, "low.raw", "i(vxs)")

    # resistances at the first point, capacitances from the susceptance at 10 MHz
    index = int(np.argmin(np.abs(freq - SPOT_HZ)))
    omega = 2 * math.pi * freq[index]

    def string(admittance):
        return {"r_ohm": 1 / abs(admittance[0].real), "c_f": abs(admittance[index].imag) / omega}

    noise_freq, in_x = vector(folder, "noise_in_x.raw", "onoise_spectrum")
    _, en_y = vector(folder, "noise_en_y.raw", "onoise_spectrum")
    _, en_z = vector(folder, "noise_en_z.raw", "onoise_spectrum")
    target = next(entry for entry in by_sensor if entry["csens_f"] == CSENS)
    return {
        "corner": settings["corner"], "vdd": float(settings["vdd"]), "temp_c": float(settings["temp"]),
        "csens_f": CSENS, "beta0": target["beta0"], "p_beta_hz": target["p_beta_hz"],
        "alpha0": abs(alpha[0]), "p_alpha_hz": pole_hz(freq, alpha),
        "r_y_ohm": abs(zy[0]), "r_x_ohm": 1 / abs(admittance_x[0].real),
        "c_x_f": abs(admittance_x[index].imag) / omega,
        "string": {"high": string(string_high), "low": string(string_low)},
        "noise": {"freq_hz": list(noise_freq), "in_x_a": list(np.abs(in_x)), "en_y_v": list(np.abs(en_y)),
                  "en_z_v": list(np.abs(en_z))},
        "beta_by_sensor": by_sensor,
    }


def transistors(folder, in_10meg_pa):
    """The whole channel's figures from the same deck, for the comparisons and the datasheet."""
    freq, zt_high = vector(folder, "beta_33p.raw", "v(zc)")
    _, zt_low = vector(folder, "low.raw", "v(zc)")
    noise_freq, in_channel = vector(folder, "noise_channel.raw", "inoise_spectrum")
    return {
        "freq_hz": list(noise_freq), "in_a": list(np.abs(in_channel)),
        "ac_freq_hz": list(freq), "zt_high_ohm": list(np.abs(zt_high)), "zt_low_ohm": list(np.abs(zt_low)),
        "in_10meg_pa": in_10meg_pa, "zt_1meg_ohm": spot(freq, zt_high, 1e6),
        "bw_high_mhz": measure.bandwidth_hz(freq, np.abs(zt_high)) / 1e6,
        "bw_low_mhz": measure.bandwidth_hz(freq, np.abs(zt_low)) / 1e6,
    }


def figures(data, fitted):
    reference = data["transistors"]
    model_in = float(model.input_noise(fitted, [SPOT_HZ], "high", CSENS)[0]) * 1e12
    noise = data["noise"]
    yield "beta0", fitted.beta0
    yield "p_beta_mhz", fitted.p_beta / 1e6
    yield "alpha0", fitted.alpha0
    yield "p_alpha_mhz", fitted.p_alpha / 1e6
    yield "r_y_ohm", fitted.r_y
    yield "r_x_mohm", fitted.r_x / 1e6
    yield "cx_ff", fitted.c_x * 1e15
    yield "r_string_high_ohm", fitted.r_string["high"]
    yield "r_string_low_ohm", fitted.r_string["low"]
    yield "c_string_high_ff", fitted.c_string["high"] * 1e15
    yield "c_string_low_ff", fitted.c_string["low"] * 1e15
    yield "in_x_10meg_pa", spot(noise["freq_hz"], noise["in_x_a"]) * 1e12
    yield "en_y_10meg_nv", spot(noise["freq_hz"], noise["en_y_v"]) * 1e9
    yield "en_z_10meg_nv", spot(noise["freq_hz"], noise["en_z_v"]) * 1e9
    yield "model_in_10meg_pa", model_in
    yield "in_10meg_pa", reference["in_10meg_pa"]
    yield "noise_error_pct", 100 * abs(model_in - reference["in_10meg_pa"]) / reference["in_10meg_pa"]
    yield "model_zt_1meg_ohm", float(abs(model.transimpedance(fitted, [1e6], "high")[0]))
    yield "zt_1meg_ohm", reference["zt_1meg_ohm"]
    yield "model_bw_high_mhz", model.bandwidth_hz(fitted, "high") / 1e6
    yield "bw_high_mhz", reference["bw_high_mhz"]
    yield "model_bw_low_mhz", model.bandwidth_hz(fitted, "low") / 1e6
    yield "bw_low_mhz", reference["bw_low_mhz"]


def main():
    settings = environment()
    folder = Path(settings["dir"])

    # the noise bench as the noise_high row runs it, then the port runs
    noise_log = simulate(deck(ROOT / "benches" / "noise.sp", folder, settings), folder)
    in_10meg_pa = printed(noise_log, "in_10meg_pa")
    port_log = simulate(deck(ROOT / "benches" / "ports.sp", folder, settings), folder)

    data = ports(folder, settings)
    data["x_level_v"] = printed(port_log, "x_level_v")
    fitted = model.from_dict(data, str(folder / "ports.json"))
    data["transistors"] = transistors(folder, in_10meg_pa)
    (folder / "ports.json").write_text(json.dumps(data, indent=1) + "\n")

    print(f"x_level_v = {data['x_level_v']:.6g}")
    for name, value in figures(data, fitted):
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.PortDataError, measure.RawFileError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
