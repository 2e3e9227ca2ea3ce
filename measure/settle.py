import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicewave as wave  # noqa: E402

HALF_REFERENCE = 0.2
ACCURACY = 1e-3


def edges(times, values, threshold):
    """Rising and falling crossings of the threshold, interpolated."""
    above = values > threshold
    found = {True: [], False: []}
    for index in numpy.nonzero(above[:-1] != above[1:])[0]:
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        found[bool(above[index + 1])].append(times[index] + share * (times[index + 1] - times[index]))
    return found[True], found[False]


def settling_time(times, values, start, end):
    """Time from start until the value stays within ACCURACY of its step, taking the value at end as final."""
    first, final = wave.at(times, values, start), wave.at(times, values, end)
    band = ACCURACY * abs(final - first)
    inside = (times > start) & (times < end)
    window_times = numpy.concatenate(([start], times[inside], [end]))
    error = numpy.abs(numpy.concatenate(([first], values[inside], [final])) - final)
    outside = numpy.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return window_times[last] + share * (window_times[last + 1] - window_times[last]) - start


def frames(table):
    """(start, end, hold) of each stage-1 amplify half cycle: PH1 high while TG1 is closed, and the PH2 fall before it."""
    threshold = 0.5 * numpy.max(table["v(ph1)"])
    if threshold <= 0:
        raise wave.WaveError("PH1 never rises")
    times = table["time"]
    rises, falls = edges(times, table["v(ph1)"], threshold)
    _, holds = edges(times, table["v(ph2)"], threshold)
    found = []
    for start in rises:
        end = next((fall for fall in falls if fall > start), None)
        hold = max((fall for fall in holds if fall < start), default=None)
        if end is None or hold is None:
            continue
        if wave.at(times, table["v(tg1)"], start) > threshold and wave.at(times, table["v(tg1)"], end) > threshold:
            found.append((start, end, hold))
    if not found:
        raise wave.WaveError("no stage-1 amplify half cycle (PH1 high with TG1 closed) in the record")
    return found


def main(path):
    try:
        table = wave.read(path)
        missing = {"time", "v(ph1)", "v(ph2)", "v(tg1)", "residue", "held"} - set(table)
        if missing:
            raise wave.WaveError(f"{path}: no vector {', '.join(sorted(missing))}")
        results = []
        for start, end, hold in frames(table):
            held = wave.at(table["time"], table["held"], hold)
            residue = wave.at(table["time"], table["residue"], end)
            results.append((start, held, residue, settling_time(table["time"], table["residue"], start, end)))
    except wave.WaveError as error:
        wave.fail(str(error))

    for start, held, residue, time in results:
        print(f"frame amplifying from {start * 1e9:.1f} ns: X1 {held:.4f} V, residue {residue:.4f} V")
        print(f"ts_ns = {time * 1e9:.2f}")
        print(f"residue_v = {residue:.4f}")

    # The deck subtracts h for a positive X1 and adds it for a negative one.
    positive = [result for result in results if result[1] > 0]
    negative = [result for result in results if result[1] < 0]
    if positive and negative:
        (_, held_up, residue_up, _), (_, held_down, residue_down, _) = positive[0], negative[0]
        print(f"radix = {(residue_up - residue_down) / (held_up - held_down - 2 * HALF_REFERENCE):.4f}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        main(os.path.join(os.environ["SIGNOFF_DIR"], "settle.txt"))
    else:
        wave.fail("give the record, or set SIGNOFF_DIR")
