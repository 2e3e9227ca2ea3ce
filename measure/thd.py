import os
import sys

import numpy

import spicewave as wave

FRAMES = 20
FRAME = 1e-6
HARMONICS = range(2, 10)


def falling_edges(times, values):
    """Instants where a logic trace falls through its mid level, by linear interpolation."""
    middle = (values.max() + values.min()) / 2
    if values.max() - values.min() < 0.5:
        raise wave.WaveError("the control trace never switches")
    above = values >= middle
    steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (values[steps] - middle) / (values[steps] - values[steps + 1])
    return times[steps] + share * (times[steps + 1] - times[steps])


def distortion(samples):
    """(THD, HD2, HD3) in dB of one coherent period, from bins 2 to 9 against bin 1."""
    spectrum = numpy.abs(numpy.fft.rfft(samples))
    if len(samples) < 2 * max(HARMONICS) + 1:
        raise wave.WaveError(f"{len(samples)} samples cannot resolve the ninth harmonic")
    if spectrum[1] <= 0:
        raise wave.WaveError("the fundamental is missing")
    power = spectrum[list(HARMONICS)] ** 2 / spectrum[1] ** 2
    return tuple(10 * numpy.log10(value) for value in (power.sum(), power[0], power[1]))


def last_frames(edges, count):
    """The last count edges, which must follow each other by exactly one frame."""
    if len(edges) < count:
        raise wave.WaveError(f"{len(edges)} frames recorded, {count} needed")
    chosen = edges[-count:]
    if numpy.abs(numpy.diff(chosen) - FRAME).max() > 1e-9:
        raise wave.WaveError("the frames are not 1 us apart")
    return chosen


def figures(path):
    record = wave.read(path)
    needed = ["time", "v(outp)", "v(outn)", "v(cinc)", "v(srst)"]
    if missing := [name for name in needed if name not in record]:
        raise wave.WaveError(f"{path}: no vector {', '.join(missing)}")
    times = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    common = (record["v(outp)"] + record["v(outn)"]) / 2

    captures = last_frames(falling_edges(times, record["v(cinc)"]), FRAMES)
    held = numpy.array([wave.at(times, differential, instant) for instant in captures])
    total, second, third = distortion(held)

    # End of h1 in the same frames
    releases = last_frames(falling_edges(times, record["v(srst)"]), FRAMES)
    h1_differential = numpy.array([wave.at(times, differential, instant) for instant in releases])
    h1_common = numpy.array([wave.at(times, common, instant) for instant in releases])
    track_common = numpy.array([wave.at(times, common, instant) for instant in captures])

    return {
        "thd_db": total,
        "smp_hd2_db": second,
        "smp_hd3_db": third,
        "smp_amplitude_v": numpy.abs(numpy.fft.rfft(held))[1] * 2 / FRAMES,
        "smp_h1_dm_mv": numpy.abs(h1_differential).max() * 1e3,
        "smp_h1_cm": h1_common.max(),
        "smp_reset_cm": h1_common.mean(),
        "smp_track_cm": track_common.mean(),
    }


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "thd.txt")
    else:
        wave.fail("give the wrdata file, or run under signoff")
    try:
        values = figures(path)
    except wave.WaveError as error:
        wave.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
