"""Checks of one trim search in co-simulation: the found code against the rounding rule, and the search length."""

import math
import re

import numpy as np

CODES = 64
MAX_CYCLES = 10
TIE = 1e-9
SIGNALS = ["clk", "en", "ready", "cal", "half", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)")


class MeasureError(ValueError):
    pass


def parameter_names(text):
    """Every real parameter that the model's Verilog-A source declares."""
    return {match.group(1) for match in map(PARAMETER.match, text.splitlines()) if match}


def model_parameters(text, names):
    """Default values of the named parameters in the model's Verilog-A source."""
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"parameter {match.group(1)} = {match.group(2)} is not a number") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the model has no parameter {', '.join(missing)}")
    return found


def trim_offset(code, half, lsb, trim_zero):
    """Input-referred offset that the trim adds, the model's equation."""
    return lsb * (code - trim_zero - 0.5 * half)


def residual_lsb(code, vos, lsb, trim_zero):
    """Offset left with the code held and HALF low, in LSB."""
    return (vos + trim_offset(code, 0, lsb, trim_zero)) / lsb


def nearest_codes(vos, lsb, trim_zero):
    """Codes whose residual is nearest zero, two of them on a half-LSB boundary."""
    residuals = [abs(residual_lsb(code, vos, lsb, trim_zero)) for code in range(CODES)]
    best = min(residuals)
    return [code for code, residual in enumerate(residuals) if residual - best <= TIE]


def misses_rounding(code, vos, lsb, trim_zero):
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} is outside the DAC")
    return code not in nearest_codes(vos, lsb, trim_zero)


def read_wrdata(path, names=SIGNALS):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number row") from error
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, interpolated."""
    above = values > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[edges], values[edges + 1]
    return time[edges] + (level - start) / (end - start) * (time[edges + 1] - time[edges])


def count_cycles(clock_rises, enabled, readied):
    """Rising clock edges after enable, up to and including the one before ready."""
    return int(np.count_nonzero((clock_rises > enabled) & (clock_rises <= readied)))


def code_at(signals, index, level):
    return sum(int(signals[f"trim{bit}"][index] > level) << bit for bit in range(6))


def search_result(time, signals, vddl):
    """Found code, search cycles and the time READY rose, from one run's waveforms."""
    level = vddl / 2
    enabled = crossings(time, signals["en"], level, rising=True)
    if len(enabled) != 1:
        raise MeasureError(f"enable rose {len(enabled)} times, expected once")
    clock_rises = crossings(time, signals["clk"], level, rising=True)
    if len(clock_rises) < 2:
        raise MeasureError("no clock")
    readied = crossings(time, signals["ready"], level, rising=True)
    readied = readied[readied > enabled[0]]
    if len(readied) == 0:
        return {"ready": False, "code": None, "cycles": None, "ready_us": None}
    last = len(time) - 1
    if time[last] - readied[0] < 1e-6:
        raise MeasureError("the run ends less than a clock period after ready")
    return {
        "ready": True,
        "code": code_at(signals, last, level),
        "cycles": count_cycles(clock_rises, enabled[0], readied[0]),
        "ready_us": readied[0] * 1e6,
        "settled": bool(signals["ready"][last] > level and signals["cal"][last] < level
                        and signals["half"][last] < level),
    }


def judge(result, vos, lsb, trim_zero):
    """Kinds of failure of one search.

    A search that ends with READY, CAL or HALF at the wrong level counts as a missed code.
    """
    kinds = {"no_ready": 0, "long_search": 0, "code_miss": 0}
    if not result["ready"]:
        kinds["no_ready"] = 1
        return kinds
    if result["cycles"] > MAX_CYCLES:
        kinds["long_search"] = 1
    if misses_rounding(result["code"], vos, lsb, trim_zero) or not result["settled"]:
        kinds["code_miss"] = 1
    return kinds


def worst_residual(residuals):
    """Largest absolute residual, with its sign."""
    if not residuals:
        raise MeasureError("no residuals")
    return max(residuals, key=abs)


def parse_figures(text, names):
    """Values printed as 'name = number'; each name must appear once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise MeasureError(f"{name} = {value} is not a number") from error
        if not math.isfinite(number):
            raise MeasureError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing from the output: {', '.join(missing)}")
    return found
