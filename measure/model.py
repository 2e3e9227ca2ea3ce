import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402
import spicewave as wave  # noqa: E402

LEAST_SPAN = 0.02         # V, the two D = 0 frames must put at least this much between their X1
READ = 1.0e-9             # s, a level is read this long before its phase falls
FRAME_HALVES = 16
LAST_HALF = 11            # the last residue that the other stage samples, as in the noise bench
CONVERTER_COLUMNS = ("time", "v(ph1)", "v(ph2)", "v(rstn)", "v(xadc.t1z)", "res1", "res2")


PARAMETERS = ("ra1", "ra2", "gref1", "gref2", "os1", "os2", "smp_os", "k2", "k3", "set1", "set2", "nx1", "n1", "n2",
              "os_cmp", "seed")


class MeasureError(Exception):
    pass


# STAGE GAIN FROM TWO D = 0 FRAMES
def stage_gain(before_up, before_down, after_up, after_down):
    """(gain, intercept) of a stage from the levels it sampled and made in two frames."""
    span = before_up - before_down
    if abs(span) < LEAST_SPAN:
        raise MeasureError(f"the two frames put only {span * 1e3:.2f} mV between their inputs")
    gain = (after_up - after_down) / span
    return gain, after_up - gain * before_up


# WHOLE-CONVERTER RECORD
def crossings(times, values, falling=True):
    """Instants where a trace crosses half its swing in one direction, by linear interpolation."""
    low, high = float(numpy.min(values)), float(numpy.max(values))
    if high - low < 0.3:
        raise MeasureError("a control trace never switches")
    middle = (low + high) / 2
    above = values >= middle
    steps = numpy.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (values[steps] - middle) / (values[steps] - values[steps + 1])
    return times[steps] + share * (times[steps + 1] - times[steps])


def converter_levels(table, frames=2):
    """X1 (end of h1, stage 2) and X2 (end of h2, stage 1) of the first frames after RSTN rises.

    RSTN rises in h1, so the k-th PH2 fall after it ends h1 of frame k / 8 and the k-th PH1 fall ends h2."""
    for name in CONVERTER_COLUMNS:
        if name not in table:
            raise MeasureError(f"the converter record has no column {name}")
    times = table["time"]
    release = crossings(times, table["v(rstn)"], falling=False)
    if len(release) != 1:
        raise MeasureError(f"RSTN rose {len(release)} times")
    ends1 = [edge for edge in crossings(times, table["v(ph2)"]) if edge > release[0]]
    ends2 = [edge for edge in crossings(times, table["v(ph1)"]) if edge > release[0]]
    needed = FRAME_HALVES // 2 * frames
    if len(ends1) <= needed or len(ends2) <= needed:
        raise MeasureError(f"the record ends before h2 of frame {frames}")
    supply = float(numpy.max(table["v(ph1)"]))
    found = []
    for frame in range(1, frames + 1):
        end1 = ends1[FRAME_HALVES // 2 * frame]
        end2 = ends2[FRAME_HALVES // 2 * frame]
        if wave.at(times, table["v(xadc.t1z)"], end1 - 30e-9) < supply / 2:
            raise MeasureError(f"stage 1 did not sample X1 with D = 0 in frame {frame}")
        found.append({"x1": wave.at(times, table["res2"], end1 - READ),
                      "x2": wave.at(times, table["res1"], end2 - READ)})
    return found


def converter_gain(table):
    up, down = converter_levels(table)
    if not up["x1"] > 0 > down["x1"]:
        raise MeasureError(f"X1 is {up['x1'] * 1e3:.2f} mV and {down['x1'] * 1e3:.2f} mV, "
                           "not one of each sign")
    gain, intercept = stage_gain(up["x1"], down["x1"], up["x2"], down["x2"])
    return {"ra1_conv": gain, "offset1_conv_mv": intercept * 1e3,
            "x1_up_mv": up["x1"] * 1e3, "x1_down_mv": down["x1"] * 1e3,
            "x2_up_mv": up["x2"] * 1e3, "x2_down_mv": down["x2"] * 1e3}


def agreement_pct(model, converter):
    if converter <= 0:
        raise MeasureError(f"the converter's gain is {converter:.4g}")
    return 100 * abs(model - converter) / converter


# SAMPLER NONLINEARITY
def harmonic_coefficients(samples, cycles=1):
    """k2 and k3 of X1 = v + k2 v^2 + k3 v^3 from one coherent record of X1, with v the fundamental.

    For v = A cos(phi) the square adds (k2 A^2 / 2) cos(2 phi) and the cube (k3 A^3 / 4) cos(3 phi). Each
    harmonic keeps its whole magnitude, and its sign is that of its part in phase with the fundamental,
    because the sampler's delay turns the harmonics a little against the fundamental."""
    samples = numpy.asarray(samples, float)
    if len(samples) < 2 * 3 * cycles + 1:
        raise MeasureError(f"{len(samples)} samples cannot resolve the third harmonic")
    spectrum = numpy.fft.rfft(samples) * 2 / len(samples)
    fundamental = spectrum[cycles]
    amplitude = abs(fundamental)
    if amplitude <= 0:
        raise MeasureError("the fundamental is missing")
    turn = fundamental / amplitude
    second = spectrum[2 * cycles] / turn ** 2
    third = spectrum[3 * cycles] / turn ** 3
    second = math.copysign(abs(second), second.real)
    third = math.copysign(abs(third), third.real)
    return 2 * second / amplitude ** 2, 4 * third / amplitude ** 3, amplitude


# SETTLING
def settling_share(levels):
    """The largest share of the step left at the end of amplify, from (level at the phase end, final) pairs.

    ORST starts every residue from its reset level, so the step is the final residue itself."""
    shares = []
    for end, final in levels:
        if abs(final) < 0.05:
            raise MeasureError(f"a settling record ends at {final:.4f} V, too small a step")
        shares.append((final - end) / final)
    if not shares:
        raise MeasureError("no settling record")
    return max(shares, key=abs)


# NOISE
def event_powers(runs):
    """Sampled noise power of X1, of each stage-1 residue and of each stage-2 residue, in V^2."""
    def power(key):
        return sum(runs[key].values())
    return {"x1": power(("capture", "capall")) + power(("hold", "smpisland")) + power(("hold", "holdall")),
            "stage1": power(("residue1", "resall")),
            "stage2": power(("residue2", "holdall"))}


def input_noise(nx1, n1, n2, ra1, ra2):
    """Input-referred rms of the model's noise over the residues that the noise bench counts."""
    power, gain = nx1 ** 2, 1.0
    for half in range(2, LAST_HALF + 1):
        stage1 = half % 2 == 0
        gain *= ra1 if stage1 else ra2
        power += (n1 if stage1 else n2) ** 2 / gain ** 2
    return math.sqrt(power)


def noise_parameters(runs, ra1, ra2, bench_uv):
    """nx1, n1 and n2 in V, raised together where needed so the model is never quieter than the bench."""
    powers = event_powers(runs)
    nx1, n1, n2 = (math.sqrt(powers[name]) for name in ("x1", "stage1", "stage2"))
    model_uv = input_noise(nx1, n1, n2, ra1, ra2) * 1e6
    if model_uv <= 0:
        raise MeasureError("the noise runs hold no power")
    scale = max(1.0, bench_uv / model_uv)
    return nx1 * scale, n1 * scale, n2 * scale


# PARAMETER MAP
def parameters(radix, held, settling, noise_runs, noise_uv, seed):
    """The model's plusargs from the block runs at one corner.

    radix: figures of measure/radix.py; held: X1 samples of the thd bench; settling: the settled share;
    noise_runs: the runs of measure/noise.py; noise_uv: the bench's input-referred estimate."""
    keep = 1 - settling
    k2, k3, _ = harmonic_coefficients(held)
    nx1, n1, n2 = noise_parameters(noise_runs, radix["ra1"], radix["ra2"], noise_uv)
    return {
        "ra1": radix["ra1"] / keep,
        "ra2": radix["ra2"] / keep,
        "gref1": radix["ref_ratio1"],
        "gref2": radix["ref_ratio2"],
        "os1": radix["offset1_mv"] * 1e-3 / keep,
        "os2": radix["offset2_mv"] * 1e-3 / keep,
        "smp_os": radix["smp_offset_mv"] * 1e-3,
        "k2": k2,
        "k3": k3,
        "set1": settling,
        "set2": settling,
        "nx1": nx1,
        "n1": n1,
        "n2": n2,
        "os_cmp": 0.0,
        "seed": int(seed),
    }


def plusargs(values):
    return [f"+{name}={value}" if isinstance(value, int) else f"+{name}={value:.9g}" for name, value in values.items()]


def read_noise(path):
    """(runs, unconverged probes) of the noise bench's file."""
    try:
        runs, shares = noise.read(path)
    except noise.MeasureError as error:
        raise MeasureError(str(error)) from None
    return runs, sorted(" ".join(key) for key, share in shares.items() if share >= noise.CONVERGED)
