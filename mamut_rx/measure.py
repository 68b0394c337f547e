"""Figures of merit from ngspice results."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """An ngspice raw file that is empty, cut short or garbled."""


@dataclass
class Plot:
    title: str
    name: str
    variables: list[str]
    data: dict[str, np.ndarray]

    def __getitem__(self, variable):
        if variable not in self.data:
            raise KeyError(f"{variable} is not in plot '{self.name}' (it holds {', '.join(self.variables)})")
        return self.data[variable]

    def vector(self, name):
        """A vector by its bare name, as ngspice writes it alone or wrapped in v() or i()."""
        for candidate in (name, f"v({name})", f"i({name})"):
            if candidate in self.data:
                return self.data[candidate]
        return self[name]

    @property
    def scale(self):
        return self.data[self.variables[0]]


# Raw files

def read_raw(path):
    """Every plot in an ngspice raw file, binary or ascii, as a list of Plot."""
    path = Path(path)
    content = path.read_bytes()
    if not content.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while True:
        position = _skip_blank_lines(content, position)
        if position == len(content):
            return plots
        if not content.startswith(b"Title:", position):
            raise RawFileError(f"{path}: expected 'Title:' at byte {position}")
        plot, position = _read_plot(content, position, path)
        plots.append(plot)


def _skip_blank_lines(content, position):
    while position < len(content) and content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header cut short at byte {position}")
    try:
        return content[position:end].decode("utf-8").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header at byte {position}") from None


def _header_number(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        number = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}: {header[key]}' is not a count") from None
    if number < 0:
        raise RawFileError(f"{path}: '{key}' is negative")
    return number


def _read_plot(content, position, path):
    header = {}
    variables = []

    # header lines up to Binary: or Values:
    while True:
        line, position = _next_line(content, position, path)
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line[:40]}'")
        key = key.strip()
        if key in ("Binary", "Values"):
            encoding = key
            break
        header[key] = value.strip()
        if key == "Variables":
            count = _header_number(header, "No. Variables", path)
            for index in range(count):
                line, position = _next_line(content, position, path)
                words = line.split()
                if len(words) < 3 or words[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line '{line[:40]}'")
                variables.append(words[1])

    for required in ("Plotname", "Flags", "No. Variables", "No. Points", "Variables"):
        if required not in header:
            raise RawFileError(f"{path}: header has no '{required}' line")
    flags = header["Flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags '{header['Flags']}' are neither real nor complex")
    is_complex = "complex" in flags
    count = len(variables)
    if count == 0:
        raise RawFileError(f"{path}: plot '{header['Plotname']}' has no variables")
    points = _header_number(header, "No. Points", path)

    if encoding == "Binary":
        values, position = _binary_values(content, position, points, count, is_complex, path)
    else:
        values, position = _ascii_values(content, position, points, count, is_complex, path)

    data = {name: values[:, column] for column, name in enumerate(variables)}
    if is_complex:
        # ngspice writes the frequency scale as a complex number too
        data[variables[0]] = data[variables[0]].real.copy()
    return Plot(header.get("Title", ""), header["Plotname"], variables, data), position


def _binary_values(content, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(content) - position
    if available < size:
        raise RawFileError(f"{path}: cut short, {available // (count * width)} of {points} points present")
    numbers = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = (numbers[0::2] + 1j * numbers[1::2]).reshape(points, count)
    else:
        values = numbers.reshape(points, count).copy()
    return values, position + size


def _ascii_values(content, position, points, count, is_complex, path):
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    section = content[position:end]
    if points and not section.endswith(b"\n"):
        raise RawFileError(f"{path}: values cut short in the last line")

    tokens = section.split()
    needed = points * (count + 1)
    if len(tokens) < needed:
        raise RawFileError(f"{path}: cut short, {len(tokens) // (count + 1)} of {points} points present")
    if len(tokens) > needed:
        raise RawFileError(f"{path}: {len(tokens) - needed} values more than the header announces")

    values = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        first = point * (count + 1)
        try:
            number = int(tokens[first])
            for column in range(count):
                token = tokens[first + 1 + column]
                if is_complex:
                    real, imaginary = token.split(b",")
                    values[point, column] = complex(float(real), float(imaginary))
                else:
                    values[point, column] = float(token)
        except ValueError:
            raise RawFileError(f"{path}: garbled value at point {point}") from None
        if number != point:
            raise RawFileError(f"{path}: point {point} is numbered {number}")
    return values, end


# Frequency response

def bandwidth_hz(freq, magnitude):
    """Frequency where the linear magnitude first falls 3 dB below its value at the first point."""
    freq = np.asarray(freq, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(magnitude)))
    if freq.shape != gain_db.shape or freq.size < 2:
        raise ValueError("frequency and magnitude must be equal-length arrays of two points or more")

    # half-power point, so a single pole reads as its own frequency
    target = gain_db[0] - 10 * math.log10(2)
    below = np.flatnonzero(gain_db < target)
    if below.size == 0:
        raise ValueError(f"response never falls 3 dB below its low-frequency value up to {freq[-1]:.4g} Hz")

    index = below[0]
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    low, high = np.log10(freq[index - 1]), np.log10(freq[index])
    return float(10 ** (low + fraction * (high - low)))


def value_at(freq, response, frequency):
    """Magnitude of a response at one frequency, interpolated on a log frequency axis."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.shape != magnitude.shape or freq.size < 2:
        raise ValueError("frequency and response must be equal-length arrays of two points or more")
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"{frequency:.4g} Hz is outside the swept {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log10(frequency), np.log10(freq), magnitude))


def injected_loop_gain(voltage_loop, current_loop):
    """Loop gain T from Middlebrook's voltage and current injections, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    tv = np.asarray(voltage_loop, dtype=complex)
    ti = np.asarray(current_loop, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin_deg(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be equal-length arrays of two points or more")

    # T is positive real at low frequency for negative feedback, so the margin is 180 + phase(T)
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:]))
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity")

    index = crossings[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    return float(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))


def injected_margins(sweep):
    """{point: phase margin in deg} for each tv_POINT / ti_POINT pair of injections in a sweep, in written order."""
    names = (variable.removeprefix("v(").removesuffix(")") for variable in sweep.variables)
    points = [name[3:] for name in names if name.startswith("tv_")]
    return {point: phase_margin_deg(sweep.scale, injected_loop_gain(sweep.vector(f"tv_{point}"),
                                                                    sweep.vector(f"ti_{point}")))
            for point in points}


# Transfer curves

def linearity_pct(x, y):
    """Largest deviation from the least-squares line, in percent of the line's span over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("x and y must be equal-length arrays of two points or more")

    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    if span == 0:
        raise ValueError("fitted line has no span")
    deviation = np.max(np.abs(y - (slope * x + intercept)))
    return float(100 * deviation / span)


# Corners

def worst(values, sense):
    """(corner, value) furthest on the failing side, where sense is the kind of limit ("min" or "max")."""
    values = dict(values)
    if not values:
        raise ValueError("no corners given")
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    for corner, value in values.items():
        if math.isnan(value):
            raise ValueError(f"figure at corner {corner} is not a number")

    direction = 1 if sense == "min" else -1
    corner = min(values, key=lambda name: (direction * values[name], name))
    return corner, values[corner]


# Transients

def _integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def window(time, values, start, stop):
    """The samples from start to stop, with the two ends interpolated in."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return span, np.interp(span, time, values)


def settled(time, values, start, stop, tolerance):
    """Fail unless values stay within a band of tolerance from start to stop."""
    _, part = window(time, values, start, stop)
    spread = float(part.max() - part.min())
    if spread > tolerance:
        raise ValueError(f"output moves {spread * 1e3:.3g} mV between {start:.4g} and {stop:.4g} s, "
                         f"more than {tolerance * 1e3:.3g} mV, so it had not settled")


def mean_over(time, values, start, stop):
    """Time average from start to stop, so an uneven time step weighs each sample fairly."""
    span, part = window(time, values, start, stop)
    return _integral(span, part) / (stop - start)


def pulse_gain_ratio(time, vout, vbase, iin, rnominal):
    """Output charge over input charge, relative to the nominal transimpedance."""
    time = np.asarray(time, dtype=float)
    output_charge = _integral(time, np.asarray(vout, dtype=float) - vbase)
    input_charge = _integral(time, np.asarray(iin, dtype=float))
    if input_charge == 0:
        raise ValueError("input pulse carries no charge")
    return output_charge / input_charge / rnominal


def residual_pct(time, vout, vbase, peak_window, gap_end):
    """Output above baseline at gap_end, in percent of the peak inside peak_window (start, stop).

    An undershoot below the baseline gives a negative residual.
    """
    time = np.asarray(time, dtype=float)
    above = np.asarray(vout, dtype=float) - vbase
    start, stop = peak_window
    inside = (time >= start) & (time <= stop)
    if start >= stop or not inside.any():
        raise ValueError(f"peak window {peak_window} holds no samples")
    if not time[0] <= gap_end <= time[-1]:
        raise ValueError(f"gap end {gap_end} is outside the simulated time")

    peak = above[inside].max()
    if peak <= 0:
        raise ValueError("output never rises above its baseline in the peak window")
    return float(100 * np.interp(gap_end, time, above) / peak)


def settle_time(time, v, tolerance, final=None):
    """Last time v lies outside final (by default its last sample) plus or minus tolerance."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    error = v - (v[-1] if final is None else final)
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return float(time[0])

    # band edge between the last sample outside and the next one
    index = outside[-1]
    edge = math.copysign(tolerance, error[index])
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def ringing_pct(time, vout, vbase, level):
    """Overshoot and undershoot of a pulse response, in percent of level.

    level is the swing that the pulse would give at DC (its current times the nominal
    transimpedance). Overshoot is the peak above it, undershoot the deepest dip below
    the baseline after the peak.
    """
    above = np.asarray(vout, dtype=float) - vbase
    if level <= 0:
        raise ValueError("level must be positive")
    peak = int(np.argmax(above))
    overshoot = max(0.0, float(above[peak]) - level)
    undershoot = max(0.0, -float(above[peak:].min()))
    return 100 * overshoot / level, 100 * undershoot / level


def string_figures(x_high, a_high, x_low, a_low):
    """Output resistance at X (MOhm) and the range gate's resistance (Ohm) from the string's node levels.

    Each argument is |v - VREF| for a unit test current into Y, at X and at node A, in each range. The unit
    current of the top resistor, high range over low, falls short of 1 by the share that r_x takes.
    """
    share = (x_high - a_high) / (x_low - a_low)
    conductance = (1 - share) / (x_high - share * x_low)
    unit = (x_high - a_high) / (1 - x_high * conductance)
    return 1e-6 / conductance, unit * a_low / (x_low - a_low)


# Discriminator

def crossings(time, values, level, rising=True):
    """Times at which values cross level, upward (or downward), interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        index = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_spans(time, current, level):
    """(start, stop, peak) of each input pulse, from its crossings of level."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = crossings(time, current, level)
    stops = crossings(time, current, level, rising=False)
    if len(starts) != len(stops) or np.any(stops <= starts):
        raise ValueError(f"{len(starts)} pulse starts and {len(stops)} ends do not pair up")
    spans = []
    for start, stop in zip(starts, stops):
        inside = (time >= start) & (time <= stop)
        spans.append((float(start), float(stop), float(current[inside].max())))
    return spans


def hit_errors(time, z, hit, spans, high, code, hit_level, window=250e-9, before=50e-9):
    """Pulses with a wrong number of HIT edges, plus HIT edges that belong to no pulse.

    spans are (start, stop, peak) of the input pulses and high tells which of them ran in the high range.
    The threshold at Z is code steps of 1 uA times the high range's transimpedance, which the longest
    high-range pulse gives from its plateau. A pulse whose peak at Z clears the threshold by two steps
    must fire exactly once, one that stays two steps below must not fire, and one in between may fire once.
    """
    time = np.asarray(time, dtype=float)
    z = np.asarray(z, dtype=float)
    edges = crossings(time, hit, hit_level)
    longest = max((span for span, in_high in zip(spans, high) if in_high), key=lambda span: span[1] - span[0])
    base = mean_over(time, z, longest[0] - before, longest[0] - 5e-9)
    plateau = mean_over(time, z, longest[1] - 5e-9, longest[1] - 1e-9)
    step = 1e-6 * (plateau - base) / longest[2]

    wrong, judged, claimed = 0, 0, 0
    for start, stop, peak in spans:
        base = mean_over(time, z, start - before, start - 5e-9)
        inside = (time >= start) & (time <= start + window)
        height = z[inside].max() - base
        count = int(np.sum((edges >= start) & (edges < start + window)))
        claimed += count
        if height >= (code + 2) * step:
            judged += 1
            wrong += count != 1
        elif height <= (code - 2) * step:
            judged += 1
            wrong += count != 0
        else:
            wrong += count > 1
    return wrong + (len(edges) - claimed), judged, step


def acquisition(spans, edges, reference, window=60e-9):
    """Time from reference to the first HIT edge, and the HIT edges or pulses that went wrong.

    Before the first edge every pulse may stay silent. An edge before reference, an edge that belongs to
    no pulse, and a later pulse that does not fire exactly once are each one wrong.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("HIT never fires, so acquisition never ends in the run")
    first = float(edges[0])
    wrong = int(np.sum(edges < reference))
    claimed = 0
    for start, _, _ in spans:
        count = int(np.sum((edges >= start) & (edges < start + window)))
        claimed += count
        if start + window > first:
            wrong += count != 1
    return first - reference, wrong + (edges.size - claimed)


def kickback(time, z, quiet_time, quiet_z, start, stop):
    """Largest move of z against a run where nothing fired, from start to stop, with the offset at start removed."""
    span, part = window(time, z, start, stop)
    quiet = np.interp(span, np.asarray(quiet_time, dtype=float), np.asarray(quiet_z, dtype=float))
    difference = part - quiet
    return float(np.max(np.abs(difference - difference[0])))
