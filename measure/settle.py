import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicewave as wave  # noqa: E402

HALF_REFERENCE = 0.2
ACCURACY = 1e-3
LEVEL = 0.44              # least residue the bench must exercise, differential
EXTRA_HALF_CYCLES = 2     # the held record amplifies this much longer
RECOVERED = 0.01          # F1 and F2 back within this of their level at the phase end, V
FOLDS = ("fold_p1", "fold_p2", "fold_n1", "fold_n2")


def edges(times, values, threshold):
    """Rising and falling crossings of the threshold, interpolated."""
    above = values > threshold
    found = {True: [], False: []}
    for index in numpy.nonzero(above[:-1] != above[1:])[0]:
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        found[bool(above[index + 1])].append(times[index] + share * (times[index + 1] - times[index]))
    return found[True], found[False]


def settling_time(times, values, start, end, final):
    """Time from start until the value stays within ACCURACY of its step to final, up to end."""
    first = wave.at(times, values, start)
    band = ACCURACY * abs(final - first)
    inside = (times > start) & (times < end)
    window_times = numpy.concatenate(([start], times[inside], [end]))
    error = numpy.abs(numpy.concatenate(([first], values[inside], [wave.at(times, values, end)])) - final)
    outside = numpy.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(error) - 1:
        return end - start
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


def recovery_time(table, start, end):
    """Time from start until every folding node stays within RECOVERED of its level at end."""
    times = table["time"]
    inside = (times > start) & (times < end)
    latest = start
    for name in FOLDS:
        error = numpy.abs(table[name][inside] - wave.at(times, table[name], end))
        outside = numpy.nonzero(error > RECOVERED)[0]
        if len(outside):
            latest = max(latest, times[inside][outside[-1]])
    return latest - start


def load(path):
    table = wave.read(path)
    missing = {"time", "v(ph1)", "v(ph2)", "v(tg1)", "residue", "held"} - set(table)
    if missing:
        raise wave.WaveError(f"{path}: no vector {', '.join(sorted(missing))}")
    return table


def final_value(tables, end):
    """Residue EXTRA_HALF_CYCLES after the normal end, from the held record that keeps TG1 closed until then."""
    for table in tables:
        threshold = 0.5 * numpy.max(table["v(ph1)"])
        rises, _ = edges(table["time"], table["v(ph1)"], threshold)
        if len(rises) < 2:
            raise wave.WaveError("a held record has fewer than two PH1 rises")
        instant = end + EXTRA_HALF_CYCLES * 0.5 * float(numpy.median(numpy.diff(rises)))
        if instant > table["time"][-1]:
            continue
        window = (table["time"] >= end) & (table["time"] <= instant)
        if numpy.min(table["v(tg1)"][window]) > threshold and wave.at(table["time"], table["v(tg1)"], instant) > threshold:
            return wave.at(table["time"], table["residue"], instant)
    raise wave.WaveError(f"no held record amplifies from {end * 1e9:.1f} ns for {EXTRA_HALF_CYCLES} more half cycles")


def main(path, held_paths):
    try:
        table = load(path)
        held_tables = [load(held_path) for held_path in held_paths]
        results = []
        for start, end, hold in frames(table):
            held = wave.at(table["time"], table["held"], hold)
            final = final_value(held_tables, end)
            residue = wave.at(table["time"], table["residue"], end)
            results.append((start, held, final, residue, settling_time(table["time"], table["residue"], start, end, final)))
        recoveries = [recovery_time(table, start, end) for start, end, _ in frames(table)] \
            if all(name in table for name in FOLDS) else []
    except wave.WaveError as error:
        wave.fail(str(error))

    short = False
    for start, held, final, residue, time in results:
        print(f"frame amplifying from {start * 1e9:.1f} ns: X1 {held:.4f} V, residue {residue:.4f} V at the phase end, "
              f"final {final:.4f} V")
        print(f"ts_ns = {time * 1e9:.2f}")
        print(f"residue_v = {final:.4f}")
        short = short or abs(final) < LEVEL
    for (start, *_), time in zip(results, recoveries):
        print(f"F1 and F2 of stage 1 within {RECOVERED * 1e3:.0f} mV of their level {time * 1e9:.1f} ns "
              f"after the start at {start * 1e9:.1f} ns")
        print(f"recovery_ns = {time * 1e9:.2f}")

    # The deck subtracts h for a positive X1 and adds it for a negative one.
    positive = [result for result in results if result[1] > 0]
    negative = [result for result in results if result[1] < 0]
    if positive and negative:
        (_, held_up, residue_up, _, _), (_, held_down, residue_down, _, _) = positive[0], negative[0]
        print(f"radix = {(residue_up - residue_down) / (held_up - held_down - 2 * HALF_REFERENCE):.4f}")
    if short:
        wave.fail(f"a residue stayed below {LEVEL} V, so the bench did not exercise the full step")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        main(sys.argv[1], sys.argv[2:])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
        main(os.path.join(folder, "settle.txt"),
             [os.path.join(folder, f"settle_held_{frame}.txt") for frame in ("first", "second")])
    else:
        wave.fail("give the record and the held records, or set SIGNOFF_DIR")
