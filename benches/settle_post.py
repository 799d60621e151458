#!/usr/bin/env python3
"""Settling time from a bench table"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", required=True)
    parser.add_argument("--name", required=True)
    event = parser.add_mutually_exclusive_group(required=True)
    event.add_argument("--start", type=float)
    event.add_argument("--start-when")
    parser.add_argument("--final-after", type=float, required=True)
    band = parser.add_mutually_exclusive_group(required=True)
    band.add_argument("--rel", type=float)
    band.add_argument("--abs", type=float)
    parser.add_argument("--forced")
    parser.add_argument("--columns")
    parser.add_argument("--every", type=float)
    parser.add_argument("--phase", type=float)
    arguments = parser.parse_args(argv)
    if (arguments.every is None) != (arguments.phase is None):
        parser.error("--every and --phase go together")
    return arguments


def locate(path):
    """Bench files lie in the run folder, which signoff names in SIGNOFF_DIR."""
    if os.path.isabs(path) or os.path.exists(path):
        return path
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)


def resample(time, values, every, phase):
    """Read a clocked signal at one phase of each period."""
    moments, samples = [], []
    moment = phase
    while moment <= time[-1]:
        if moment >= time[0]:
            moments.append(moment)
            samples.append(measure.value_at(time, values, moment))
        moment += every
    if len(moments) < 3:
        raise MeasureError(f"fewer than three samples at {phase:g} s every {every:g} s")
    return moments, samples


def event_time(arguments, table, time):
    if arguments.start is not None:
        return arguments.start
    name, _, level = arguments.start_when.partition("=")
    try:
        level = float(level)
    except ValueError:
        raise MeasureError(f"--start-when needs COLUMN=VOLTS, not {arguments.start_when}") from None
    return measure.first_crossing(time, measure.column(table, name), level)


def judged_columns(arguments, table):
    names = list(table)[1:]
    if arguments.columns:
        names = [name for name in arguments.columns.split(",") if name]
        for name in names:
            measure.column(table, name)
    if arguments.start_when:
        trigger = arguments.start_when.partition("=")[0]
        names = [name for name in names if name.lower() != trigger.lower()]
    if not names:
        raise MeasureError("no column to judge")
    return names


def settle(arguments):
    table = measure.read_table(locate(arguments.data))
    time = table[list(table)[0]]
    start = event_time(arguments, table, time)
    if arguments.final_after <= start:
        raise MeasureError(f"the final value is taken at {arguments.final_after:g} s, before the event at {start:g} s")
    forced = measure.read_table(locate(arguments.forced)) if arguments.forced else None

    worst = 0.0
    for name in judged_columns(arguments, table):
        moments, values = time, measure.column(table, name)
        if arguments.every is not None:
            moments, values = resample(moments, values, arguments.every, arguments.phase)
        final = measure.final_value(moments, values, arguments.final_after)
        band = arguments.abs if arguments.abs is not None else arguments.rel * abs(final)

        # Judge a core that never started as unsettled for the whole record, because it sits at
        # its dead value from the first instant
        if forced is not None:
            forced_time = forced[list(forced)[0]]
            forced_final = measure.final_value(forced_time, measure.column(forced, name), arguments.final_after)
            if abs(final - forced_final) > 0.1 * abs(forced_final):
                seconds = moments[-1] - start
                print(f"{name}: ends at {final:.4g}, more than 10% from {forced_final:.4g} with the core forced on, "
                      f"so it never settled within the {seconds * 1e6:.3f} us recorded")
                worst = max(worst, seconds)
                continue

        try:
            seconds = measure.settle_time(moments, values, start, final, band)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        print(f"{name}: final {final:.6g}, settled {seconds * 1e6:.3f} us after {start * 1e6:.3f} us")
        worst = max(worst, seconds)
    return worst


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        worst = settle(arguments)
    except MeasureError as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    print(measure.figure(arguments.name, worst * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
