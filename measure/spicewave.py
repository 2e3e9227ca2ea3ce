import math
import sys

import numpy


class WaveError(Exception):
    pass


def read(path):
    """Return {vector name: numpy array}, the scale first. Every row must be complete and every value finite."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}, line {number}: a value is not a number") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    table = numpy.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def at(times, values, instant):
    """The value at an instant, by linear interpolation. The instant must lie inside the record."""
    if not times[0] <= instant <= times[-1]:
        raise WaveError(f"the instant {instant:.6g} s lies outside the record ({times[0]:.6g} to {times[-1]:.6g} s)")
    return float(numpy.interp(instant, times, values))


def fail(message):
    """Print the reason and stop with a non-zero status, so that the bench counts as failed."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False
