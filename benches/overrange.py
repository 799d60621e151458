#!/usr/bin/env python3
"""Transistor conversion beyond the input range"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convert  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Full scale of the 13-bit register
CODE_LIMIT = 4095


def evaluate(table, vdd, vddd):
    """The code of a conversion whose input lies beyond +-VR, where a stream may stick.

    convert refuses a stuck stream, because a stuck loop reads as a valid code 0. Here a stuck stream is
    expected, so it is reported and counted instead, and the code must still agree with the registered bits."""
    time = measure.column(table, "time")
    expected = convert.done_due()
    if time[-1] < expected + convert.SETTLE_AFTER_DONE / 2:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.3f} us, before done is due")
    done = measure.check_done(measure.rising_edges(time, measure.column(table, "v(done)"), vddd / 2),
                              expected, convert.CLOCK / 2)
    code = convert.read_code(table, vddd, done + 5e-9)
    convert.check_strobes(table, vddd)
    a_bits, b_bits, residue = convert.registered_bits(table, vdd)

    # Count the streams that never toggle within a half
    streams = {"a": a_bits, "b": [bits[1:] for bits in b_bits]}
    stuck = 0
    for name, halves in streams.items():
        for half, bits in enumerate(halves):
            if len(set(bits)) < 2:
                stuck += 1
                print(f"overrange: {name} stuck at {bits[0]:+d} in half {half}")
            else:
                print(f"overrange: {name} toggles in half {half}, sum {sum(bits):+d}")

    count, decoded = measure.decode(a_bits, b_bits, residue)
    print(f"overrange: raw count {count}, decoded code {decoded}, code register {code}", flush=True)
    if decoded != code:
        raise MeasureError(f"the code register holds {code} but the registered bits decode to {decoded}")
    if abs(code) > CODE_LIMIT:
        raise MeasureError(f"code {code} lies outside the register's range")
    return {"code": code, "raw_count": count, "stuck_streams": stuck, "done_us": (done - convert.RELEASE) * 1e6}


def main():
    try:
        _, _, vdd, vddd, table = convert.run_conversion("overrange")
        figures = evaluate(table, vdd, vddd)
    except (MeasureError, OSError) as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(measure.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
