"""Bench measurements"""

import math
import re


class MeasureError(Exception):
    """A figure that cannot be trusted, so the bench must fail."""


# Tables

def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames into a dict of columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name}; the table has {', '.join(table)}")


# Settling

def first_crossing(time, values, level):
    """First time at which values reach level from below, interpolated."""
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    if values and values[0] >= level:
        return time[0]
    raise MeasureError(f"never reaches {level:g}")


def final_value(time, values, after):
    chosen = [value for moment, value in zip(time, values) if moment >= after]
    if len(chosen) < 2:
        raise MeasureError(f"fewer than two samples after {after:g} s")
    return sum(chosen) / len(chosen)


def settle_time(time, values, start, final, band):
    """Time from start to the last instant outside final +- band; fails if still outside at the end."""
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not time or time[-1] <= start:
        raise MeasureError(f"the record ends before the start at {start:g} s")
    if abs(values[-1] - final) > band:
        raise MeasureError(f"still {values[-1] - final:+.3g} from its final value at the end")
    last_outside = start
    for index in range(len(time)):
        if time[index] >= start and abs(values[index] - final) > band:
            # Take the crossing back into the band, not the last sample outside it
            following = min(index + 1, len(time) - 1)
            last_outside = time[following]
    return last_outside - start


# Conversion

LEVELS = 4096
MAX_CODE = 4095
MIN_CODE = -4096


def ideal_code(vin_vr):
    """Code of a differential input given as a share of VR; one LSB is 2 VR / 4096."""
    return vin_vr * LEVELS / 2


def decode(a_bits, b_bits, residue):
    """Raw count N and code from the registered bits of one conversion.

    a_bits[h][k] for k = 0..72 and b_bits[h][k] for k = 1..73 (index 0 unused), each +1 or -1.
    """
    if len(a_bits) != 2 or len(b_bits) != 2:
        raise MeasureError("a conversion has two halves")
    triangle, rectangle = [], []
    for half in range(2):
        if len(a_bits[half]) != 73 or len(b_bits[half]) != 74:
            raise MeasureError(f"half {half} holds {len(a_bits[half])} a and {len(b_bits[half]) - 1} b decisions, not 73 and 73")
        running, total = 0, 0
        for bit in a_bits[half]:
            running += bit
            total += running
        triangle.append(total)
        rectangle.append(sum(b_bits[half][1:]))
    count = (triangle[0] - triangle[1]) + 2 * (rectangle[0] - rectangle[1]) - residue
    return count, saturate(round_half_away(1024 * count / 2701))


def round_half_away(value):
    return int(math.floor(abs(value) + 0.5)) * (1 if value >= 0 else -1)


def saturate(code):
    return max(MIN_CODE, min(MAX_CODE, code))


def code_error(code, vin_vr):
    return abs(code - ideal_code(vin_vr))


def check_done(rises, expected_time, tolerance):
    """done must rise exactly once, at the predicted instant."""
    if not rises:
        raise MeasureError("done never rose")
    if len(rises) > 1:
        raise MeasureError(f"done rose {len(rises)} times")
    if abs(rises[0] - expected_time) > tolerance:
        raise MeasureError(f"done rose at {rises[0] * 1e6:.3f} us, not at {expected_time * 1e6:.3f} us")
    return rises[0]


def check_toggles(name, bits_by_half):
    """A stuck loop returns code 0 exactly, so each bit stream must take both values in both halves."""
    for half, bits in enumerate(bits_by_half):
        if len(set(bits)) < 2:
            raise MeasureError(f"{name} is stuck at {bits[0] if bits else 'nothing'} in half {half}")


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("no values to choose the worst from")
    return max(values, key=abs)


def rising_edges(time, values, threshold):
    edges = []
    for index in range(1, len(time)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, moment):
    if not time or moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# Noise

def combine_noise(phase_variances, weights):
    """Input-referred rms from the per-transfer noise variances and the decimation weights.

    phase_variances: variance (V^2, differential, referred to the input) added at each charge transfer of one period.
    weights: the weight of each period's transfers in the code; the result is in the same unit as weight times voltage.
    """
    if not phase_variances or not weights:
        raise MeasureError("no noise to combine")
    if any(value < 0 or math.isnan(value) for value in phase_variances):
        raise MeasureError("a noise variance is negative or not a number")
    per_period = sum(phase_variances)
    return math.sqrt(per_period * sum(weight * weight for weight in weights))


def figure(name, value):
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
