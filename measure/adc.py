import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicewave as wave  # noqa: E402

HALF = 62.5e-9
BITS = 13
RADIX_START = 1.82
STEP = 2.0 ** -14
SETTLED = 2.0 ** -16
MOST_ROUNDS = 5000
GAIN_NOMINAL = 6590.0        # codes per volt at radix 1.82
GAIN_BOUND = 0.05
FULL_SCALE = 0.8
LSB_DIVISIONS = 1024
LEAD = 0.3e-9                # a residue is read at least this long before its phase falls


class MeasureError(Exception):
    pass


# WORDS
def read_words(table):
    """One entry a RDY rising edge: bits b1..b13, forcing inputs at the frame start, input at the capture."""
    time, ready = table["time"], table["v(rdy)"]
    supply = float(numpy.max(ready))
    if supply < 0.5:
        raise MeasureError("RDY never rose")
    threshold = supply / 2
    rising = numpy.nonzero((ready[:-1] < threshold) & (ready[1:] >= threshold))[0]
    words = []
    for index in rising:
        edge = float(numpy.interp(threshold, ready[index:index + 2], time[index:index + 2]))
        read = edge + 2 * HALF
        start = edge - 14 * HALF
        capture = edge - 13 * HALF
        if start - HALF / 2 < time[0] or read > time[-1]:
            continue
        bits = [int(wave.at(time, table[f"v(raw{12 - k})"], read) > threshold) for k in range(BITS)]
        level = {name: int(wave.at(time, table[f"v({name})"], start - HALF / 2) > threshold) for name in ("fen", "fstg", "fbit")}
        vin = wave.at(time, table["v(vinp)"], capture) - wave.at(time, table["v(vinn)"], capture)
        words.append({"time": edge, "bits": bits, "vin": vin, **level})
    return words


# SETTLED RESIDUES
def settled_residues(table, earliest=0.0):
    """Each stage's residue at the end of its amplify phases (stage 1 in PH1, stage 2 in PH2), from earliest on.

    The value is the last sample at least LEAD before the phase falls, so the switching that follows is never read."""
    found = []
    for phase, residue in (("v(ph1)", "res1"), ("v(ph2)", "res2")):
        time, clock, values = table["time"], table[phase], table[residue]
        threshold = float(numpy.max(clock)) / 2
        if threshold < 0.25:
            raise MeasureError(f"{phase} never rose")
        falling = numpy.nonzero((clock[:-1] >= threshold) & (clock[1:] < threshold))[0]
        for index in falling:
            share = (clock[index] - threshold) / (clock[index] - clock[index + 1])
            edge = float(time[index] + share * (time[index + 1] - time[index]))
            before = numpy.nonzero(time <= edge - LEAD)[0]
            if edge < earliest or len(before) == 0:
                continue
            found.append(float(values[before[-1]]))
    if not found:
        raise MeasureError("no amplify phase ended inside the record")
    return found


# WEIGHTS AND CODES
def weights(ra1, ra2):
    """W1..W13: each bit is worth the product of the radices of the residues made after it (even: stage 1)."""
    found = []
    for k in range(1, BITS + 1):
        product = 1.0
        for j in range(k + 1, BITS + 1):
            product *= ra1 if j % 2 == 0 else ra2
        found.append(product)
    return found


def code(bits, ra1, ra2, first=1):
    """Sum of (2 b - 1) W over bits first..13."""
    return sum((2 * bit - 1) * weight for bit, weight in list(zip(bits, weights(ra1, ra2)))[first - 1:])


def scaled(bits, ra1, ra2):
    """The code on the scale of radix 1.82, so that its gain is fixed whatever the radices."""
    return code(bits, ra1, ra2) * RADIX_START ** 12 / (ra1 ** 6 * ra2 ** 6)


# CALIBRATION
def forced_pairs(words):
    """The first stage-1 and stage-2 pairs of forced words (forced 1, forced 0)."""
    def first(fstg, fbit):
        for word in words:
            if word["fen"] and word["fstg"] == fstg and word["fbit"] == fbit:
                return word["bits"]
        raise MeasureError(f"no forced frame with FSTG={fstg} FBIT={fbit}")
    return (first(0, 1), first(0, 0)), (first(1, 1), first(1, 0))


def calibrate(stage1, stage2):
    """Alternate updates ra = ra - 2^-14 error on one pair of words per stage, until both steps fall below 2^-16."""
    ra1 = ra2 = RADIX_START
    for rounds in range(1, MOST_ROUNDS + 1):
        step1 = -STEP * (code(stage1[0], ra1, ra2) - code(stage1[1], ra1, ra2))
        ra1 += step1
        step2 = -STEP * (code(stage2[0], ra1, ra2, first=2) - code(stage2[1], ra1, ra2, first=2))
        ra2 += step2
        if not (1.0 < ra1 < 2.0 and 1.0 < ra2 < 2.0):
            raise MeasureError(f"calibration left the radix range: ra1 {ra1:.4f}, ra2 {ra2:.4f}")
        if abs(step1) < SETTLED and abs(step2) < SETTLED:
            return ra1, ra2, rounds
    raise MeasureError(f"calibration did not settle in {MOST_ROUNDS} rounds")


# LINE FIT
def bounded_fit(vin, codes):
    """Offset and gain by least squares, the gain held within 5 % of the nominal codes per volt."""
    vin, codes = numpy.asarray(vin, float), numpy.asarray(codes, float)
    if len(vin) < 3 or numpy.ptp(vin) < 0.1:
        raise MeasureError("too few distinct input levels to fit")
    gain, offset = numpy.polyfit(vin, codes, 1)
    low, high = GAIN_NOMINAL * (1 - GAIN_BOUND), GAIN_NOMINAL * (1 + GAIN_BOUND)
    if not low <= gain <= high:
        gain = min(max(gain, low), high)
        offset = float(numpy.mean(codes - gain * vin))
    return float(gain), float(offset)


def largest_error(vin, codes):
    """Largest distance from the fitted line, in LSB of a 10-bit converter on the fitted gain."""
    gain, offset = bounded_fit(vin, codes)
    residual = numpy.asarray(codes, float) - (offset + gain * numpy.asarray(vin, float))
    lsb = gain * FULL_SCALE / LSB_DIVISIONS
    return float(numpy.max(numpy.abs(residual)) / lsb), gain


def measure(words):
    normal = [word for word in words if not word["fen"]]
    if len(normal) < 3:
        raise MeasureError(f"only {len(normal)} normal words")
    ra1, ra2, rounds = calibrate(*forced_pairs(words))
    codes = [scaled(word["bits"], ra1, ra2) for word in normal]
    error, gain = largest_error([word["vin"] for word in normal], codes)
    return {
        "err_lsb": error,
        "gain_cpv": gain,
        "first_frame_codes": abs(codes[0] - codes[1]),
        "cal_iterations": rounds,
        "ra1_cal": ra1,
        "ra2_cal": ra2,
        "words": len(words),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "adc.txt")
    try:
        table = wave.read(path)
        for name in ["time", "v(rdy)", "v(fen)", "v(fstg)", "v(fbit)", "v(vinp)", "v(vinn)", "v(ph1)", "v(ph2)", "res1", "res2"] + [f"v(raw{k})" for k in range(BITS)]:
            if name not in table:
                raise MeasureError(f"{path} has no column {name}")
        words = read_words(table)
        residues = settled_residues(table, earliest=words[0]["time"] - 14 * HALF) if words else []
        for word in words:
            print(f"word at {word['time'] * 1e9:.1f} ns: {''.join(map(str, word['bits']))} vin {word['vin']:+.4f} "
                  f"fen {word['fen']} fstg {word['fstg']} fbit {word['fbit']}")
        figures = measure(words)
        figures["residue_max_v"] = max(abs(value) for value in residues)
    except (wave.WaveError, MeasureError) as error:
        wave.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
