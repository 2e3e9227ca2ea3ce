import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicewave as wave  # noqa: E402

LOOPS = (
    "stage1_amplify_cm", "stage1_amplify_dm", "stage1_reset_cm", "stage1_reset_dm",
    "stage2_amplify_cm", "stage2_amplify_dm", "stage2_reset_cm", "stage2_reset_dm",
    "stage2_capture_cm", "stage2_capture_dm", "smp_track",
)


def margin(frequency, loop_gain):
    """Phase margin in degrees at the worst unity-gain crossing, with the crossover frequency and the first gain."""
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise wave.WaveError("the frequencies are not positive and rising")
    magnitude = numpy.abs(loop_gain)
    if numpy.any(magnitude == 0):
        raise wave.WaveError("the loop gain is zero at some frequency")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    # A loop that starts near 180 deg is positive feedback, so count its phase from -180 to give no margin.
    start = phase[0] - 360 * round(phase[0] / 360)
    if start > 90:
        start -= 360
    phase += start - phase[0]
    level = numpy.log10(magnitude)
    if level[0] <= 0:
        raise wave.WaveError("the loop gain is below one at the first frequency")
    if level[-1] >= 0:
        raise wave.WaveError("the loop gain is still above one at the last frequency")

    worst = None
    for index in numpy.nonzero(numpy.sign(level[:-1]) != numpy.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossing = 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
        found = (180 + crossing_phase, crossing)
        if worst is None or found[0] < worst[0]:
            worst = found
    return worst[0], worst[1], 20 * level[0]


def main(paths):
    for path in paths:
        try:
            table = wave.read(path)
            missing = {"frequency", "re", "im"} - set(table)
            if missing:
                raise wave.WaveError(f"{path}: no vector {', '.join(sorted(missing))}")
            pm, crossing, first_db = margin(table["frequency"], table["re"] + 1j * table["im"])
        except wave.WaveError as error:
            wave.fail(str(error))
        name = Path(path).stem.removeprefix("loop_").replace("_", " ")
        print(f"loop {name}: crossover at {crossing / 1e6:.1f} MHz, loop gain {first_db:.1f} dB at {table['frequency'][0] / 1e3:.0f} kHz")
        print(f"pm_deg = {pm:.2f}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(sys.argv[1:])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            wave.fail("give the loop files, or set SIGNOFF_DIR")
        main([os.path.join(folder, f"loop_{name}.txt") for name in LOOPS])
