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
    return count, scale(count)


def scale(count):
    """Code of a raw count, as the sequencer's scaler gives it."""
    return saturate(round_half_away(1024 * count / 2701))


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


HALF_PERIODS = 73
RAW_STEPS = 5402


def incremental_weights():
    """Weight of each period's first-integrator transfer in the estimate of vin, both halves.

    The first integrator holds alpha1 times the sum of (+-vin + e_j - a_j VR) over j <= k,
    and the second sums those states, so A_h VR = sum of (73 - k)(+-vin + e_k) less a bounded
    residue. N = (A_0 - A_1) + ... counts steps of VR/5402, so an input-referred error e at
    period k moves the estimate by (73 - k) e / 5402 in either half. A dc input gets a total
    weight of exactly 1. The errors of different transfers are independent and add in power.
    """
    half = [(HALF_PERIODS - k) / RAW_STEPS for k in range(HALF_PERIODS)]
    return half + half


def integrate_density(frequency, density):
    """Integral of a power density (V^2/Hz) over frequency, taking each segment as a power law."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("a noise density needs at least two points, as many as its frequencies")
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        first, second = density[index - 1], density[index]
        if any(math.isnan(value) or value < 0 for value in (first, second)):
            raise MeasureError(f"the noise density at {high:g} Hz is negative or not a number")
        if not 0 < low < high:
            raise MeasureError(f"frequencies must rise from above zero, not {low:g} then {high:g} Hz")
        if first == 0 or second == 0:
            total += (first + second) / 2 * (high - low)
            continue
        ratio = high / low
        slope = math.log(second / first) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(ratio)
        else:
            total += first * low / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def density_tail(frequency, density):
    """Integral above the last frequency, continuing the last segment's power law."""
    if len(frequency) < 2 or len(density) != len(frequency):
        raise MeasureError("a noise tail needs the last two points of a density")
    low, high = frequency[-2], frequency[-1]
    first, second = density[-2], density[-1]
    if second == 0:
        return 0.0
    if first <= 0 or not 0 < low < high:
        raise MeasureError("the noise density has no power law at its end")
    slope = math.log(second / first) / math.log(high / low)
    if slope >= -1:
        raise MeasureError(f"the noise density falls as f^{slope:.2f} at its end, too slowly to converge")
    return second * high / -(slope + 1)


# ngspice raw files

def read_raw(path):
    """Vectors of an ascii ngspice raw file with one real plot, as (name, values) pairs in file order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            header[key] = value.strip()
        if line.startswith("Variables:"):
            start = number + 1
            break
    else:
        raise MeasureError(f"{path} has no variables")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path} is not a real plot")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} does not give its size") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.strip().split("\t")
        if len(fields) != 3:
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    try:
        values_at = lines.index("Values:", start + count)
    except ValueError:
        raise MeasureError(f"{path} has no values") from None
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(words)} numbers, not {points} points of {count} vectors")
    columns = [[] for _ in names]
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise MeasureError(f"{path}: point {row[0]} out of order")
            for index, word in enumerate(row[1:]):
                columns[index].append(float(word))
    except ValueError:
        raise MeasureError(f"{path}: not a number among the values") from None
    return list(zip(names, columns))


def raw_vector(vectors, name):
    for key, values in vectors:
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name}")


FLICKER = ("flicker", "1/f", "1overf")


def white_density(spectra):
    """Output power density less every flicker contribution, from a noise1 plot with its device terms."""
    total = raw_vector(spectra, "onoise_spectrum")
    flicker = [values for name, values in spectra
               if name.lower().startswith("onoise_") and any(mark in name.lower() for mark in FLICKER)]
    white = []
    for index, value in enumerate(total):
        if math.isnan(value) or math.isinf(value):
            raise MeasureError("the output noise density is not a number")
        power = value * value
        rest = power - sum(values[index] ** 2 for values in flicker)
        # Rounding leaves a small negative rest where flicker dominates
        if rest < -1e-6 * power:
            raise MeasureError("the flicker terms exceed the total noise")
        white.append(max(rest, 0.0))
    return white


def check_noisy(spectra, marks, where):
    """Each kind of device named by a mark must add noise, or the simulator dropped its noise."""
    for mark in marks:
        terms = [values for name, values in spectra if name.lower().startswith("onoise_") and mark in name.lower()]
        if not terms:
            raise MeasureError(f"{where}: no noise term of '{mark}'")
        powers = [value * value for values in terms for value in values]
        if any(math.isnan(power) for power in powers) or not any(power > 0 for power in powers):
            raise MeasureError(f"{where}: the '{mark}' terms make no noise")


def figure(name, value):
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
