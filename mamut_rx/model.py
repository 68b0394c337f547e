"""VCII port model of the channel, after the noise analysis of VCII-based SiPM interfaces (Sections 2.1 and 2.2)."""

import json
import math
from dataclasses import dataclass, field, replace

import numpy as np

from mamut_rx import measure

BOLTZMANN = 1.380649e-23
RANGES = ("high", "low")


class PortDataError(ValueError):
    """Port-run results that are missing, garbled or out of their physical range."""


@dataclass(frozen=True)
class Ports:
    """Port parameters of the conveyor at one corner, taken with the string off X."""

    beta0: float
    p_beta: float            # Hz, -3 dB of the current gain from the sensor to X
    alpha0: float
    p_alpha: float           # Hz, -3 dB of the voltage gain from X to Z
    r_y: float
    r_x: float
    c_x: float               # F, conveyor side of X
    r_string: dict           # ohm, "high" and "low"
    c_string: dict           # F, the string's own capacitance seen at its top end
    temp_c: float
    csens: float             # F, the sensor that beta was taken with
    noise_freq: np.ndarray
    in_x: np.ndarray         # A/rtHz, X shorted, Y open
    en_y: np.ndarray         # V/rtHz, Y open
    en_z: np.ndarray         # V/rtHz at Z, X held
    beta_by_sensor: dict = field(default_factory=dict)   # csens -> (beta0, p_beta)

    def with_sensor(self, csens):
        """The same ports with the current gain taken with another sensor capacitance."""
        for taken, (beta0, p_beta) in self.beta_by_sensor.items():
            if math.isclose(taken, csens, rel_tol=1e-3):
                return replace(self, beta0=beta0, p_beta=p_beta, csens=csens)
        raise PortDataError(f"no current gain taken with a {csens * 1e12:.4g} pF sensor")


# Port gains, Eq. (1)

def beta(ports, freq):
    return ports.beta0 / (1 + 1j * np.asarray(freq) / ports.p_beta)


def alpha(ports, freq):
    return ports.alpha0 / (1 + 1j * np.asarray(freq) / ports.p_alpha)


# X node and transimpedance, Eq. (2) with r_x beside R_g

def x_impedance(ports, freq, range_name):
    r_g = ports.r_string[range_name]
    c_total = ports.c_x + ports.c_string[range_name]
    return 1 / (1 / r_g + 1 / ports.r_x + 2j * math.pi * np.asarray(freq) * c_total)


def transimpedance(ports, freq, range_name):
    return beta(ports, freq) * x_impedance(ports, freq, range_name) * alpha(ports, freq)


def bandwidth_hz(ports, range_name, start=1e5, stop=1e10, points=4001):
    freq = np.logspace(math.log10(start), math.log10(stop), points)
    return measure.bandwidth_hz(freq, np.abs(transimpedance(ports, freq, range_name)))


# Output noise, Eq. (4)

def matched(ports, csens):
    """The ports with the current gain of the sensor that the noise is asked for."""
    if math.isclose(csens, ports.csens, rel_tol=1e-3):
        return ports
    return ports.with_sensor(csens)


def density(ports, name, freq):
    """A port noise density at freq, log-log between the run's points and zero past its last one."""
    values = getattr(ports, name)
    freq = np.asarray(freq, dtype=float)
    inside = np.interp(np.log10(np.maximum(freq, ports.noise_freq[0])), np.log10(ports.noise_freq),
                       np.log10(values))
    return np.where(freq <= ports.noise_freq[-1], 10 ** inside, 0.0)


def output_noise(ports, freq, range_name, csens):
    """Output noise terms in V^2/Hz at Z, by source, with the sensor csens at Y."""
    ports = matched(ports, csens)
    freq = np.asarray(freq, dtype=float)
    kelvin = ports.temp_c + 273.15
    z_x = np.abs(x_impedance(ports, freq, range_name))
    gain_x = np.abs(alpha(ports, freq)) * z_x
    sensor = 2 * math.pi * freq * csens

    # the Y voltage noise drives the sensor capacitance, so it enters as a sensor current
    terms = {
        "current_x": (density(ports, "in_x", freq) * gain_x) ** 2,
        "voltage_y": (density(ports, "en_y", freq) * sensor * np.abs(transimpedance(ports, freq, range_name))) ** 2,
        "string": 4 * BOLTZMANN * kelvin / ports.r_string[range_name] * gain_x ** 2,
        "voltage_z": density(ports, "en_z", freq) ** 2,
    }
    terms["total"] = sum(terms.values())
    return terms


def input_noise(ports, freq, range_name, csens):
    """Input-referred noise in A/rtHz, the output noise over the transimpedance."""
    ports = matched(ports, csens)
    total = output_noise(ports, freq, range_name, csens)["total"]
    return np.sqrt(total) / np.abs(transimpedance(ports, freq, range_name))


# Time records

def response(ports, range_name, time, current):
    """Z above its rest level for a sensor current drawn from Y, on an even time grid, by FFT."""
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    padded = 2 * time.size
    freq = np.fft.rfftfreq(padded, step)
    spectrum = np.fft.rfft(np.asarray(current, dtype=float), padded)
    return np.fft.irfft(spectrum * transimpedance(ports, freq, range_name), padded)[: time.size]


def output_noise_records(ports, range_name, csens, time, count, rng):
    """count records of Z's noise, Gaussian, shaped by the model's output density."""
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    freq = np.fft.rfftfreq(time.size, step)
    one_sided = output_noise(ports, freq, range_name, csens)["total"]
    one_sided[0] = 0.0

    # each bin's variance is its share of the one-sided density over the record
    sigma = np.sqrt(one_sided * time.size / (4 * step))
    bins = rng.standard_normal((count, freq.size)) + 1j * rng.standard_normal((count, freq.size))
    return np.fft.irfft(bins * sigma, time.size, axis=1)


# Port-run results

def load(path):
    """Ports from the JSON file that the model bench writes for one corner."""
    return from_dict(read(path), str(path))


def read(path):
    """The model bench's JSON for one corner, as written."""
    try:
        with open(path) as file:
            data = json.loads(file.read())
    except FileNotFoundError:
        raise PortDataError(f"{path}: no port-run results") from None
    except OSError as error:
        raise PortDataError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PortDataError(f"{path}: not readable as JSON ({error})") from None
    return data


def from_dict(data, where="port data"):
    try:
        noise = data["noise"]
        freq = np.asarray(noise["freq_hz"], dtype=float)
        ports = Ports(
            beta0=float(data["beta0"]), p_beta=float(data["p_beta_hz"]),
            alpha0=float(data["alpha0"]), p_alpha=float(data["p_alpha_hz"]),
            r_y=float(data["r_y_ohm"]), r_x=float(data["r_x_ohm"]), c_x=float(data["c_x_f"]),
            r_string={name: float(data["string"][name]["r_ohm"]) for name in RANGES},
            c_string={name: float(data["string"][name]["c_f"]) for name in RANGES},
            temp_c=float(data["temp_c"]), csens=float(data["csens_f"]),
            noise_freq=freq,
            in_x=np.asarray(noise["in_x_a"], dtype=float),
            en_y=np.asarray(noise["en_y_v"], dtype=float),
            en_z=np.asarray(noise["en_z_v"], dtype=float),
            beta_by_sensor={float(entry["csens_f"]): (float(entry["beta0"]), float(entry["p_beta_hz"]))
                            for entry in data.get("beta_by_sensor", [])},
        )
    except (KeyError, TypeError, ValueError) as error:
        raise PortDataError(f"{where}: missing or garbled entry ({error!r})") from None
    check(ports, where)
    return ports


def check(ports, where="port data"):
    positive = {name: getattr(ports, name) for name in ("beta0", "p_beta", "alpha0", "p_alpha", "r_y", "r_x", "c_x")}
    positive.update({f"r_string {name}": value for name, value in ports.r_string.items()})
    for name, value in positive.items():
        if not math.isfinite(value) or value <= 0:
            raise PortDataError(f"{where}: {name} is {value}, not a positive number")
    arrays = [ports.noise_freq, ports.in_x, ports.en_y, ports.en_z]
    if any(array.shape != ports.noise_freq.shape for array in arrays) or ports.noise_freq.size < 2:
        raise PortDataError(f"{where}: noise densities and frequencies differ in length or have under two points")
    if any(not np.all(np.isfinite(array)) or np.any(array <= 0) for array in arrays):
        raise PortDataError(f"{where}: a noise density or frequency is not a positive number")
    if np.any(np.diff(ports.noise_freq) <= 0):
        raise PortDataError(f"{where}: noise frequencies do not rise")
    for name, value in [*((f"c_string {name}", value) for name, value in ports.c_string.items()),
                        ("csens", ports.csens)]:
        if not math.isfinite(value) or value < 0:
            raise PortDataError(f"{where}: {name} is {value}, not a capacitance")
    for csens, (beta0, p_beta) in ports.beta_by_sensor.items():
        if not all(math.isfinite(value) and value > 0 for value in (csens, beta0, p_beta)):
            raise PortDataError(f"{where}: the current gain taken with {csens} F is not positive")
