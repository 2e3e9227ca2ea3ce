import bisect
import math
import os
import re
import sys
from collections import defaultdict

RADIX = 1.8               # each stage, nominal with finite gain
LAST_SAMPLE = 11          # the residue of h11 is the last one that the other stage samples
TOLERANCE = 0.01          # sum of device powers against the total, relative
CONVERGED = 0.02          # largest share of a probe's power in the last decade it integrates

SECTIONS = {
    ("capture", "capall"), ("capture", "capisland"),
    ("hold", "holdall"), ("hold", "holdisland"), ("hold", "smpisland"),
    ("residue1", "resall"), ("residue1", "resisland"),
    ("residue2", "holdall"), ("residue2", "holdisland"),
}

# Devices inside an opamp (xap and xan in the MDACs and the SMP) or the bias; everything else
# (switches, resistors, references, comparators) counts as kT/C.
OPAMP = re.compile(r"(^|\.)x(ap|an|bias)\.")


class MeasureError(Exception):
    pass


def read(path):
    """{(event, probe): {device: power}} from the deck's file ($SIGNOFF_DIR/noise.txt by default).

    Each .noise run is a section headed "event EVENT PROBE" and holding the integrated plot as ngspice
    prints it ("onoise_total_DEVICE_SOURCE = volts rms"), the upper frequency (stop_hz) and the share of
    the power that its last decade adds (last_decade_share), which must stay below CONVERGED.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    sections = {}
    shares = {}
    current = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "event":
            if len(words) != 3 or tuple(words[1:]) in sections:
                raise MeasureError(f"{path}, line {number}: bad or repeated section head {line.strip()!r}")
            current = sections[tuple(words[1:])] = defaultdict(list)
            shares[tuple(words[1:])] = None
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals or current is None:
            raise MeasureError(f"{path}, line {number}: unreadable line {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {name.strip()} is not a number") from None
        if not math.isfinite(number_value) or number_value < 0:
            raise MeasureError(f"{path}, line {number}: {name.strip()} = {value.strip()}")
        if name.startswith("onoise_total"):
            current[name.strip()].append(number_value)
        elif name.strip() == "last_decade_share":
            shares[next(reversed(sections))] = number_value
    missing = sorted(SECTIONS - set(sections))
    if missing:
        raise MeasureError(f"{path}: no run for {', '.join(' '.join(key) for key in missing)}")
    for key in SECTIONS:
        if shares[key] is None:
            raise MeasureError(f"{' '.join(key)}: no last_decade_share")
    return {key: sources(key, sections[key]) for key in SECTIONS}, {key: shares[key] for key in SECTIONS}


def sources(key, section):
    """{device: power} from the noise sources of a run.

    ngspice gives a device's own line beside the lines of its noise sources, and for OSDI devices that
    line is wrong, so only the sources are added. PSP names two sources "flicker", so a name may repeat.
    """
    if "onoise_total" not in section:
        raise MeasureError(f"{' '.join(key)}: no onoise_total")
    total = section["onoise_total"][0] ** 2
    names = set(section) - {"onoise_total"}
    ordered = sorted(names)
    devices = defaultdict(float)
    for name in names:
        following = bisect.bisect_left(ordered, name + "_")
        if following < len(ordered) and ordered[following].startswith(name + "_"):
            continue
        parents = [name[:cut] for cut in range(len(name)) if name[cut] == "_" and name[:cut] in names]
        device = parents[-1] if parents else name
        devices[device[len("onoise_total_"):]] += sum(value ** 2 for value in section[name])
    found = sum(devices.values())
    if total <= 0 or abs(found - total) > TOLERANCE * total:
        raise MeasureError(f"{' '.join(key)}: device powers add up to {math.sqrt(found) * 1e6:.4g} uV, "
                           f"the total is {math.sqrt(total) * 1e6:.4g} uV")
    return dict(devices)


def weights(radix=RADIX):
    """Power gain from each run to the input, and the share it belongs to."""
    table = [("capture", ("capture", "capall"), 1.0),
             ("capture", ("hold", "smpisland"), 1.0),
             ("hold", ("hold", "holdall"), 1.0),
             ("residue1", ("residue1", "resall"), radix ** -2)]
    for half in range(3, LAST_SAMPLE + 1):
        run = ("residue2", "holdall") if half % 2 else ("residue1", "resall")
        table.append(("later", run, radix ** (-2 * (half - 1))))
    return table


def island_weights(radix=RADIX):
    table = [(("capture", "capisland"), 1.0), (("hold", "smpisland"), 1.0), (("hold", "holdisland"), 1.0),
             (("residue1", "resisland"), radix ** -2)]
    for half in range(3, LAST_SAMPLE + 1):
        run = ("residue2", "holdisland") if half % 2 else ("residue1", "resisland")
        table.append((run, radix ** (-2 * (half - 1))))
    return table


def figures(runs, radix=RADIX):
    """Input-referred rms noise in uV: total, kT/C and opamp parts, each share, islands alone.

    Each sampled voltage is referred to the input by the radices that amplify it later, and powers add.
    """
    shares = defaultdict(float)
    groups = defaultdict(float)
    devices = defaultdict(float)
    for share, run, gain in weights(radix):
        for device, power in runs[run].items():
            group = "opamp" if OPAMP.search(device) else "ktc"
            shares[share] += gain * power
            shares[f"{share}_{group}"] += gain * power
            groups[group] += gain * power
            devices[device] += gain * power
    island = sum(gain * sum(runs[run].values()) for run, gain in island_weights(radix))
    total = groups["ktc"] + groups["opamp"]
    values = {"vn_uv": total, "vn_ktc_uv": groups["ktc"], "vn_opamp_uv": groups["opamp"]}
    for share in ("capture", "hold", "residue1", "later"):
        values[f"vn_{share}_uv"] = shares[share]
        values[f"vn_{share}_ktc_uv"] = shares[f"{share}_ktc"]
        values[f"vn_{share}_opamp_uv"] = shares[f"{share}_opamp"]
    values["vn_island_uv"] = island
    largest = sorted(devices.items(), key=lambda item: -item[1])[:12]
    return ({name: math.sqrt(power) * 1e6 for name, power in values.items()},
            [(device, math.sqrt(power) * 1e6) for device, power in largest])


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise.txt")
    try:
        runs, converged = read(path)
        values, largest = figures(runs)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for (event, probe), share in sorted(converged.items()):
        print(f"{event} {probe}: last decade {share * 100:.2f} % of the power")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print("largest contributors, input referred:")
    for device, value in largest:
        print(f"  {device:48s} {value:8.2f} uV")

    # The figures above are printed for diagnosis even when a probe has not converged, but the bench fails.
    open_probes = [" ".join(key) for key, share in sorted(converged.items()) if share >= CONVERGED]
    if open_probes:
        print(f"error: {', '.join(open_probes)}: the last decade adds {CONVERGED * 100:.0f} % or more of the power, "
              f"so the integral has not converged", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
