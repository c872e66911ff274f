# Waveform measurements
import math
import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(ValueError):
    pass


class Waveform:
    """Columns of one ngspice wrdata file, by vector name."""

    def __init__(self, columns, source="waveform"):
        self.columns = columns
        self.source = source
        self.time = columns["time"]
        if len(self.time) < 2:
            raise MeasureError(f"{source}: holds {len(self.time)} time points, not a transient")
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise MeasureError(f"{source}: time does not rise from point to point")

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.source}: has no vector {name}; it holds {', '.join(self.columns)}")
        return self.columns[name]


def read_wrdata(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames, whose vectors are names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read: {error.strerror or error}") from error
    if not lines:
        raise MeasureError(f"{path}: is empty")

    # Header of vector names, time first
    header = lines[0].split()
    expected = ["time", *names]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise MeasureError(f"{path}: header {' '.join(header)!r} is not {' '.join(expected)!r}")

    columns = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected) or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: cannot parse {line.strip()!r}")
        for name, field in zip(expected, fields):
            value = float(field)
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return Waveform(columns, str(path))


def crossing(time, values, level, start, rising, where="waveform"):
    """First time at or after start at which values cross level in the given sense, interpolated."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    sense = "rise" if rising else "fall"
    raise MeasureError(f"{where}: does not {sense} through {level:g} after {start:g} s")


def delay(wave, input_name, output_name, vdd, start, input_rising, output_rising):
    """50 % of the input to 50 % of the output."""
    half = 0.5 * vdd
    where = wave.source
    t_in = crossing(wave.time, wave[input_name], half, start, input_rising, f"{where} {input_name}")
    t_out = crossing(wave.time, wave[output_name], half, start, output_rising, f"{where} {output_name}")
    return t_out - t_in


def slew(wave, output_name, vdd, start, rising, low=0.2, high=0.8):
    """20 % to 80 % of the swing, on a rising or a falling output."""
    where = f"{wave.source} {output_name}"
    values = wave[output_name]
    first, second = (low, high) if rising else (high, low)
    t_first = crossing(wave.time, values, first * vdd, start, rising, where)
    t_second = crossing(wave.time, values, second * vdd, t_first, rising, where)
    return t_second - t_first


def integral(time, values, start, stop, where="waveform"):
    """Trapezoid integral of values from start to stop, both inside the run."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{where}: window {start:g} to {stop:g} s is not inside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start or t0 >= stop:
            continue
        v0, v1 = values[index - 1], values[index]
        a, b = max(t0, start), min(t1, stop)
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        total += 0.5 * (va + vb) * (b - a)
    return total


def supply_energy(wave, source_current, voltage, start, stop):
    """Energy that a source at a fixed voltage delivers, from ngspice's current into its + node."""
    return -voltage * integral(wave.time, wave[source_current], start, stop, wave.source)


def delivered_charge(wave, source_current, start, stop):
    """Charge that a source pushes out of its + node into the circuit."""
    return -integral(wave.time, wave[source_current], start, stop, wave.source)


def pin_capacitance(charge, vdd, rising):
    """Charge over swing, taken positive on both edges."""
    value = charge / vdd if rising else -charge / vdd
    if value <= 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"input charge {charge:g} C on a {sense} gives no positive capacitance")
    return value


def internal_energy(supply, leakage_power, window, load, vdd, output_rising):
    """Supply energy less leakage over the window, less the load's C VDD^2 on a rising output."""
    value = supply - leakage_power * window
    if output_rising:
        value -= load * vdd * vdd
    return value


def settled(wave, name, level, at, tolerance):
    """Refuse a run whose output is not within tolerance of level at time at."""
    time, values = wave.time, wave[name]
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            value = values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
            if abs(value - level) > tolerance:
                raise MeasureError(f"{wave.source}: {name} is {value:.4g} V at {at:g} s, "
                                   f"not within {tolerance:g} V of {level:g} V, so the edge did not settle")
            return value
    raise MeasureError(f"{wave.source}: ends at {time[-1]:g} s, before {at:g} s")


def value_at(wave, name, at):
    """A vector's value at a time inside the run, interpolated."""
    time, values = wave.time, wave[name]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{wave.source}: {at:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
    return values[-1]


def excursion(wave, name, level, start, stop):
    """The furthest that a vector strays from a level between two times inside the run."""
    time, values = wave.time, wave[name]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{wave.source}: window {start:g} to {stop:g} s is not inside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = [abs(value - level) for t, value in zip(time, values) if start <= t <= stop]
    ends = [abs(value_at(wave, name, at) - level) for at in (start, stop)]
    return max(inside + ends)
