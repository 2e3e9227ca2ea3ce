import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicewave as wave  # noqa: E402

HALF_REFERENCE = 0.2
ACCURACY = 1e-3
LEVEL = 0.44              # the largest residue of the bench must reach this, differential
EXTRA_HALF_CYCLES = 2     # the stretched phase is read this much after its normal end
RECOVERED = 0.01          # F1 and F2 back within this of their level at the phase end, V
FOLDS = ("fold_p1", "fold_p2", "fold_n1", "fold_n2")
RECORDS = ("near", "full_up", "full_down")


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
    """(start, end, final instant, hold) of each stretched stage-1 amplify half cycle: PH1 high with T1G high
    from its normal end until EXTRA_HALF_CYCLES later, and the PH2 fall before it."""
    threshold = 0.5 * numpy.max(table["v(ph1)"])
    if threshold <= 0:
        raise wave.WaveError("PH1 never rises")
    times = table["time"]
    rises, falls = edges(times, table["v(ph1)"], threshold)
    _, holds = edges(times, table["v(ph2)"], threshold)
    widths = [next(fall for fall in falls if fall > rise) - rise for rise in rises if any(fall > rise for fall in falls)]
    if not widths:
        raise wave.WaveError("no whole PH1 pulse gives the phase's normal length")
    found = []
    for previous, start in zip(rises, rises[1:]):
        end = start + min(widths)
        instant = end + EXTRA_HALF_CYCLES * 0.5 * (start - previous)
        hold = max((fall for fall in holds if fall < start), default=None)
        if hold is None or instant > times[-1] or any(start < fall <= instant for fall in falls):
            continue
        window = (times >= end) & (times <= instant)
        if numpy.min(table["v(t1g)"][window]) > threshold and wave.at(times, table["v(t1g)"], end) > threshold:
            found.append((start, end, instant, hold))
    if not found:
        raise wave.WaveError(f"no stage-1 amplify half cycle (PH1 high with T1G high) held {EXTRA_HALF_CYCLES} "
                             "half cycles past its normal end")
    return found


def delay(table, name, start):
    """Time from start until the control first rises through half its swing, or None."""
    if name not in table:
        return None
    rises, _ = edges(table["time"], table[name], 0.5 * numpy.max(table[name]))
    later = [rise for rise in rises if rise > start - 5e-9]
    return later[0] - start if later else None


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
    missing = {"time", "v(ph1)", "v(ph2)", "v(t1g)", "residue", "held"} - set(table)
    if missing:
        raise wave.WaveError(f"{path}: no vector {', '.join(sorted(missing))}")
    return table


def main(paths):
    results = []
    try:
        for path in paths:
            table = load(path)
            for start, end, instant, hold in frames(table):
                held = wave.at(table["time"], table["held"], hold)
                final = wave.at(table["time"], table["residue"], instant)
                residue = wave.at(table["time"], table["residue"], end)
                recovery = recovery_time(table, start, end) if all(name in table for name in FOLDS) else None
                results.append((start, held, final, residue, settling_time(table["time"], table["residue"], start,
                                                                          end, final),
                                recovery, delay(table, "v(a2rst)", start)))
    except wave.WaveError as error:
        wave.fail(str(error))

    for start, held, final, residue, time, recovery, reset in results:
        print(f"frame amplifying from {start * 1e9:.1f} ns: X1 {held:.4f} V, residue {residue:.4f} V at the phase end, "
              f"final {final:.4f} V")
        if reset is not None:
            print(f"stage-2 reset rising {reset * 1e9:.2f} ns after PH1")
        print(f"ts_ns = {time * 1e9:.2f}")
        print(f"residue_v = {final:.4f}")
        if recovery is not None:
            print(f"F1 and F2 of stage 1 within {RECOVERED * 1e3:.0f} mV of their level {recovery * 1e9:.1f} ns "
                  f"after the start")
            print(f"recovery_ns = {recovery * 1e9:.2f}")

    # The stages subtract h for a positive X1 and add it for a negative one.
    up = max(results, key=lambda result: result[1])
    down = min(results, key=lambda result: result[1])
    if up[1] > 0 > down[1]:
        print(f"radix = {(up[2] - down[2]) / (up[1] - down[1] - 2 * HALF_REFERENCE):.4f}")
    if max(abs(result[2]) for result in results) < LEVEL:
        wave.fail(f"every residue stayed below {LEVEL} V, so the bench did not exercise the full step")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(sys.argv[1:])
    elif os.environ.get("SIGNOFF_DIR"):
        main([os.path.join(os.environ["SIGNOFF_DIR"], f"settle_{name}.txt") for name in RECORDS])
    else:
        wave.fail("give the records, or set SIGNOFF_DIR")
