import os
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import radix_controls as controls  # noqa: E402
import spicewave as wave  # noqa: E402

HALF_REFERENCE = 0.2      # h, volts differential
LEAST_SPAN = 0.08         # V, the D = 0 pair must put at least this much between its two X1
WINDOW = 59.5e-9          # s, a forced half cycle is searched for its lowest output this long before its read
COLUMNS = ("time", "v(a1p)", "v(a1n)", "v(a2p)", "v(a2n)")


class MeasureError(Exception):
    pass


def read_levels(table, instants=None):
    """X1, X2 and X3 of each frame: X1 and X3 from stage 2, X2 from stage 1, each at the end of its half cycle."""
    instants = instants or controls.instants()
    stage = {1: table["v(a2p)"] - table["v(a2n)"], 2: table["v(a1p)"] - table["v(a1n)"], 3: table["v(a2p)"] - table["v(a2n)"]}
    found = {}
    for frame, times in instants.items():
        found[frame] = {name: wave.at(table["time"], stage[int(name[1])], at * 1e-9) for name, at in times.items()}
    return found


def lowest(table, instants=None):
    """Lowest single-ended output of the forcing stage in the half cycles that carry the forced residue."""
    instants = instants or controls.instants()
    time = table["time"]
    found = []
    for frame, nodes, name in (("forced1_1", "a1", "x2"), ("forced1_0", "a1", "x2"),
                               ("forced2_1", "a2", "x3"), ("forced2_0", "a2", "x3")):
        end = instants[frame][name] * 1e-9
        inside = (time >= end - WINDOW) & (time <= end)
        if not inside.any():
            raise MeasureError(f"no samples in the forced half cycle of {frame}")
        found.append(min(float(table[f"v({nodes}{side})"][inside].min()) for side in "pn"))
    return min(found)


def radices(levels):
    up, down = levels["zero_up"], levels["zero_down"]
    span1, span2 = up["x1"] - down["x1"], up["x2"] - down["x2"]
    if abs(span1) < LEAST_SPAN:
        raise MeasureError(f"the D = 0 frames put only {span1 * 1e3:.1f} mV between their X1")
    ra1 = span2 / span1
    ra2 = (up["x3"] - down["x3"]) / span2
    ra1_ref = (levels["forced1_0"]["x2"] - levels["forced1_1"]["x2"]) / (2 * HALF_REFERENCE)
    ra2_ref = (levels["forced2_0"]["x3"] - levels["forced2_1"]["x3"]) / (2 * HALF_REFERENCE)
    forced = [levels[frame]["x1"] for frame in ("forced2_1", "forced2_0")]
    return {
        "ra1": ra1,
        "ra2": ra2,
        "offset1_mv": (up["x2"] - ra1 * up["x1"]) * 1e3,
        "offset2_mv": (up["x3"] - ra2 * up["x2"]) * 1e3,
        "ra1_ref": ra1_ref,
        "ra2_ref": ra2_ref,
        "ref_ratio1": ra1_ref / ra1,
        "ref_ratio2": ra2_ref / ra2,
        "x1_span_mv": span1 * 1e3,
        "smp_offset_mv": float(numpy.mean(forced)) * 1e3,
        "x1_first_mv": levels["forced1_1"]["x1"] * 1e3,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "radix.txt")
    try:
        table = wave.read(path)
        for name in COLUMNS:
            if name not in table:
                raise MeasureError(f"{path} has no column {name}")
        figures = radices(read_levels(table))
        figures["min_out_v"] = lowest(table)
    except (wave.WaveError, MeasureError) as error:
        wave.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
