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


SETTINGS = ("amplify", "reset", "capture")


def saturation(path):
    """{setting: (least margin in V, opamp, device)} from the deck's table of |VDS| - |VDSsat| at rest."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise wave.WaveError(f"{path}: {error.strerror}") from None
    least = {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 4 or words[0] not in SETTINGS:
            raise wave.WaveError(f"{path}, line {number}: unreadable line {line.strip()!r}")
        try:
            margin = float(words[3])
        except ValueError:
            raise wave.WaveError(f"{path}, line {number}: {words[3]!r} is not a number") from None
        if not math.isfinite(margin):
            raise wave.WaveError(f"{path}, line {number}: the margin is not finite")
        if words[0] not in least or margin < least[words[0]][0]:
            least[words[0]] = (margin, words[1], words[2])
    missing = [setting for setting in SETTINGS if setting not in least]
    if missing:
        raise wave.WaveError(f"{path}: no margins for {', '.join(missing)}")
    return least


def main(paths, saturation_path=None):
    if saturation_path:
        try:
            least = saturation(saturation_path)
        except wave.WaveError as error:
            wave.fail(str(error))
        for setting, (least_margin, amp, device) in least.items():
            print(f"{setting}: least saturation margin at rest {least_margin * 1e3:.1f} mV ({amp} {device})")
        print(f"sat_margin_mv = {min(value[0] for value in least.values()) * 1e3:.1f}")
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
        tables = [path for path in sys.argv[1:] if Path(path).stem.startswith("saturation")]
        main([path for path in sys.argv[1:] if path not in tables], tables[0] if tables else None)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            wave.fail("give the loop files, or set SIGNOFF_DIR")
        main([os.path.join(folder, f"loop_{name}.txt") for name in LOOPS], os.path.join(folder, "saturation.txt"))
