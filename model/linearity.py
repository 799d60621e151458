"""Code transitions and INL against a best-fit line"""

import math

LEVELS = 4096
LSB_VR = 2 / LEVELS
SPAN_VR = 0.8
POINTS = 513

# Each transition is the input where the code first exceeds the code at one of the
# sweep's inputs, found by bisection to a thousandth of an LSB
RESOLUTION_LSB = 1e-3
BRACKET_LSB = 1.5
MAX_WIDENINGS = 8


class LinearityError(Exception):
    pass


def sweep(points=POINTS, span=SPAN_VR):
    return [-span + 2 * span * index / (points - 1) for index in range(points)]


def transitions(convert, inputs, resolution=RESOLUTION_LSB * LSB_VR, bracket=BRACKET_LSB * LSB_VR):
    """For each input x, the code k reached just above it and the input where the code first reaches k.

    convert takes a list of inputs and returns their codes, so that each round of the search
    costs one batch of conversions.
    """
    inputs = list(inputs)
    start = checked(convert, inputs)
    targets = [code + 1 for code in start]
    low = list(inputs)
    high = [value + bracket for value in inputs]

    # Widen each bracket until its top reaches the next code
    for widening in range(MAX_WIDENINGS + 1):
        above = checked(convert, high)
        short = [index for index, code in enumerate(above) if code < targets[index]]
        if not short:
            break
        if widening == MAX_WIDENINGS:
            raise LinearityError(f"{len(short)} inputs, the first at {inputs[short[0]]:+.6f} VR, "
                                 f"reach no higher code within {MAX_WIDENINGS * bracket / LSB_VR:.1f} LSB")
        for index in short:
            low[index] = high[index]
            high[index] += bracket

    # Bisect every bracket in the same batch
    rounds = math.ceil(math.log2(max(high[index] - low[index] for index in range(len(inputs))) / resolution))
    for _ in range(rounds):
        middle = [(low[index] + high[index]) / 2 for index in range(len(inputs))]
        for index, code in enumerate(checked(convert, middle)):
            if code >= targets[index]:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    return targets, [(low[index] + high[index]) / 2 for index in range(len(inputs))]


def checked(convert, inputs):
    codes = list(convert(inputs))
    if len(codes) != len(inputs):
        raise LinearityError(f"{len(codes)} codes for {len(inputs)} inputs")
    if not all(isinstance(code, int) for code in codes):
        raise LinearityError("a code is not an integer")
    return codes


def best_fit(codes, levels):
    """Slope and intercept of the least-squares line of levels against codes."""
    count = len(codes)
    if count < 2 or len(levels) != count:
        raise LinearityError("a line needs at least two transitions, each with its code")
    mean_code = sum(codes) / count
    mean_level = sum(levels) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        raise LinearityError("every transition is to the same code")
    slope = sum((code - mean_code) * (level - mean_level) for code, level in zip(codes, levels)) / spread
    return slope, mean_level - slope * mean_code


def inl(codes, levels):
    """Worst distance of the transitions from their best-fit line, in LSB of that line, and where it lies."""
    slope, intercept = best_fit(codes, levels)
    if slope <= 0:
        raise LinearityError(f"the transitions fall as the code rises (slope {slope:g})")
    worst, where = 0.0, codes[0]
    for code, level in zip(codes, levels):
        error = (level - (slope * code + intercept)) / slope
        if abs(error) > abs(worst):
            worst, where = error, code
    return abs(worst), where, slope


def inl_lsb(convert, inputs=None):
    """INL from the code transitions above the sweep's inputs, with the transitions in LSB."""
    targets, levels = transitions(convert, sweep() if inputs is None else inputs)
    worst, where, slope = inl(targets, [level / LSB_VR for level in levels])
    return worst, where, slope
