import math
import os
import re
import sys

HALF_REFERENCE = 0.2      # h, volts differential
# The deck writes "name = value" lines: the stage-1 residue at the end of h2
# with b1 forced to 1 and 0, the stage-2 residue at the end of h3 with b2
# forced, and the lowest single-ended output in those half cycles.
NAMES = ("x2_forced1", "x2_forced0", "x3_forced1", "x3_forced0", "low_stage1", "low_stage2")


class MeasureError(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: {match[1]} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in NAMES):
        raise MeasureError(f"{path}: a value is not finite")
    return values


def radices(values):
    """The forced 0 puts the residue at +ra h and the forced 1 at -ra h, so their difference is 2 ra h."""
    return {
        "ra1": (values["x2_forced0"] - values["x2_forced1"]) / (2 * HALF_REFERENCE),
        "ra2": (values["x3_forced0"] - values["x3_forced1"]) / (2 * HALF_REFERENCE),
        "min_out_v": min(values["low_stage1"], values["low_stage2"]),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "radix.txt")
    try:
        figures = radices(read(path))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
