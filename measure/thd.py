import os
import sys

import numpy

import spicewave as wave

FRAMES = 20
FRAME = 1e-6
HARMONICS = range(2, 10)
LEAD = 1e-9                      # X1 is read this long before CAPA falls, ahead of the stage-1 sampling edge
MIN_HOLD, MAX_HOLD = 55e-9, 70e-9
GAIN = (0.9, 1.1)
AMPLITUDE = 0.39                 # V, least differential amplitude of X1 that the figure counts for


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


def instants(record):
    """Capture and end of h1 of each of the last FRAMES frames."""
    times = record["time"]

    # Captures and ends of h1
    # CINC also dips in the gap before h0, so each capture is the last fall at least MIN_HOLD before its end of h1
    ends = last_frames(falling_edges(times, record["v(capa)"]), FRAMES) - LEAD
    falls = falling_edges(times, record["v(cinc)"])
    chosen = numpy.searchsorted(falls, ends - MIN_HOLD) - 1
    if chosen.min() < 0:
        raise wave.WaveError("a frame has no capture before its end of h1")
    captures = last_frames(falls[chosen], FRAMES)
    delays = ends - captures
    if delays.max() > MAX_HOLD:
        raise wave.WaveError("the end of h1 does not follow each capture by one half cycle")
    return captures, ends


def held_samples(record):
    """X1 at the end of each h1, differential."""
    held = record["v(a2p)"] - record["v(a2n)"]
    _, ends = instants(record)
    return numpy.array([wave.at(record["time"], held, instant) for instant in ends])


def figures(path):
    record = wave.read(path)
    needed = ["time", "v(x0p)", "v(x0n)", "v(a2p)", "v(a2n)", "v(cinc)", "v(capa)"]
    if missing := [name for name in needed if name not in record]:
        raise wave.WaveError(f"{path}: no vector {', '.join(missing)}")
    times = record["time"]
    sampler = record["v(x0p)"] - record["v(x0n)"]
    sampler_common = (record["v(x0p)"] + record["v(x0n)"]) / 2
    held = record["v(a2p)"] - record["v(a2n)"]
    held_common = (record["v(a2p)"] + record["v(a2n)"]) / 2

    captures, ends = instants(record)

    def samples(values, instants):
        return numpy.array([wave.at(times, values, instant) for instant in instants])

    x1 = samples(held, ends)
    x0 = samples(sampler, captures)
    total, second, third = distortion(x1)
    spectrum_x1, spectrum_x0 = numpy.fft.rfft(x1), numpy.fft.rfft(x0)
    amplitude = numpy.abs(spectrum_x1[1]) * 2 / FRAMES
    gain = (spectrum_x1[1] / spectrum_x0[1]).real
    if not GAIN[0] < gain < GAIN[1]:
        raise wave.WaveError(f"the held sample is {gain:.3f} times the captured one")
    if amplitude < AMPLITUDE:
        raise wave.WaveError(f"the held sample reaches {amplitude:.4f} V, below {AMPLITUDE} V")

    h1_differential = samples(sampler, ends)
    h1_common = samples(sampler_common, ends)
    return {
        "thd_db": total,
        "smp_hd2_db": second,
        "smp_hd3_db": third,
        "x1_amplitude_v": amplitude,
        "x1_gain": gain,
        "x1_cm": samples(held_common, ends).mean(),
        "x1_offset_mv": x1.mean() * 1e3,
        "smp_h1_dm_mv": numpy.abs(h1_differential).max() * 1e3,
        "smp_h1_cm": h1_common.max(),
        "smp_reset_cm": h1_common.mean(),
        "smp_track_cm": samples(sampler_common, captures).mean(),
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
