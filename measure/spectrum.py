import math

import numpy


class SpectrumError(Exception):
    pass


def coherent(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent record, unwindowed: the tone falls in bin cycles alone.

    cycles must be odd and prime to the record length, so every sample has its own phase."""
    codes = numpy.asarray(codes, float)
    points = len(codes)
    if points < 64:
        raise SpectrumError(f"{points} codes are too few for a spectrum")
    if not numpy.all(numpy.isfinite(codes)):
        raise SpectrumError("a code is not finite")
    if math.gcd(points, cycles) != 1 or not 0 < cycles < points // 2:
        raise SpectrumError(f"{cycles} cycles in {points} points is not coherent")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    others = numpy.delete(power, cycles)
    rest = others.sum()
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the record holds no tone or no noise")
    spur = others.max()
    spur_bin = int(numpy.argmax(numpy.where(numpy.arange(len(power)) == cycles, 0, power)))
    sndr = 10 * math.log10(signal / rest)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "spur_bin": spur_bin,
        "amplitude": 2 * math.sqrt(signal) / points,
    }


def levels_db(codes):
    """Power of each bin in dB against the strongest one, with DC set to the weakest."""
    codes = numpy.asarray(codes, float)
    if len(codes) < 64:
        raise SpectrumError(f"{len(codes)} codes are too few for a spectrum")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[0] = power[1:].min()
    if power.max() <= 0:
        raise SpectrumError("the record is flat")
    return 10 * numpy.log10(power / power.max())


def code_density(codes, step, trim=0.01):
    """DNL and INL in units of step from a sine's histogram on a grid of that step.

    The transition levels come from the cumulative histogram as -cos(pi share), which needs neither the
    sine's amplitude nor its offset. Noise blurs the histogram near the peaks, so a share trim of the bins
    at each end is left out. The widths are scaled to their own mean and the INL is taken from its
    best-fit line, so gain and offset drop out."""
    codes = numpy.asarray(codes, float)
    if len(codes) < 1000:
        raise SpectrumError(f"{len(codes)} codes are too few for a code-density test")
    if not numpy.all(numpy.isfinite(codes)):
        raise SpectrumError("a code is not finite")
    if step <= 0:
        raise SpectrumError("the grid step must be positive")
    bins = numpy.floor(codes / step).astype(int)
    low, high = bins.min(), bins.max()
    if high - low < 8:
        raise SpectrumError("the record spans fewer than 8 bins")
    counts = numpy.bincount(bins - low, minlength=high - low + 1).astype(float)
    transitions = -numpy.cos(math.pi * numpy.cumsum(counts)[:-1] / len(codes))
    widths = numpy.diff(transitions)
    cut = max(1, int(round(trim * len(widths))))
    widths = widths[cut:-cut]
    dnl = widths / widths.mean() - 1
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    index = numpy.arange(len(inl))
    inl -= numpy.polyval(numpy.polyfit(index, inl, 1), index)
    return {"dnl_max": float(numpy.abs(dnl).max()), "inl_max": float(numpy.abs(inl).max()),
            "dnl": dnl, "inl": inl, "bins": len(dnl)}
