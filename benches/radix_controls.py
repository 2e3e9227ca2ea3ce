import sys

HALF = 62.5          # ns
GAP = 2.0            # ns, non-overlap
EDGE = 0.2           # ns
START = 5.0          # ns, first PH1 rise
RESET_HALVES = 34    # every stage in reset for 2 us after the supply ramp, the start-up row's time
SETTLE = 0.5         # ns, register delay after a gap starts
GATE = 0.1           # ns, gate delay behind a phase edge
READ = 1.0           # ns, residues are read this long before their phase falls
COMMON = 0.5         # V, input common mode

# The comparator latches stay idle: they load the stages as in the converter, but their regeneration
SIGNALS = ("srst", "a1rst", "t1g", "t1h", "t1l", "t1z", "a2rst", "t2g", "t2h", "t2l", "t2z", "capa", "cinc", "lat1", "lat2")

# Each frame runs h0 to h3 and then h14 and h15, which hold both stages in
# reset, so a frame takes six half cycles instead of sixteen. A frame gives
# the top plates of stage 1 in h1 and of stage 2 in h2 (a bit, or ZERO for
# both plates on VCMR), the bit stage 1 takes in h3, and the differential input.
ZERO = "zero"
FRAMES = {
    "forced1_1": (1, 0, 0, 0.0),
    "forced1_0": (0, 1, 0, 0.0),
    "forced2_1": (ZERO, 1, 0, 0.0),
    "forced2_0": (ZERO, 0, 1, 0.0),
    "zero_up": (ZERO, ZERO, 1, 0.06),
    "zero_down": (ZERO, ZERO, 0, -0.06),
}


# The comparator latches of this bench stay idle: they load the stages as in the converter, but their
# regeneration cost a fifth of the run's time and moved neither gain (ra1 1.8164 both ways at tt_1v00_27).
IDLE = ("lat1", "lat2")


def levels(h, p1, p2, run, plates):
    """Control levels for the sequencer state h while PH1 (p1), PH2 (p2) or neither is high."""
    sample1 = run and p2 and h <= 13
    sample2 = run and p1 and 2 <= h <= 12
    return {
        "srst": h == 1,
        "capa": run and h == 1,
        "cinc": p1 or h >= 2,
        "a2rst": not run or h >= 12 or h == 0 or (p1 and h >= 2),
        "t2g": not p1 and 3 <= h <= 12,
        "t2h": sample2 and plates.get(h) == 1,
        "t2l": sample2 and plates.get(h) == 0,
        "t2z": sample2 and plates.get(h) == ZERO,
        "a1rst": not run or h >= 14 or h == 0 or (p2 and h <= 13),
        "t1g": not p2 and 2 <= h <= 13,
        "t1h": sample1 and plates.get(h) == 1,
        "t1l": sample1 and plates.get(h) == 0,
        "t1z": sample1 and plates.get(h) == ZERO,
        "lat1": not p1,
        "lat2": not p2,
    }


def half_cycles():
    """(frame name, h, running, top plates by half cycle) for every half cycle of the bench."""
    found = [(None, 1, False, {})] * RESET_HALVES
    for name, (plates1, plates2, bit3, _) in FRAMES.items():
        for h in (0, 1, 2, 3, 14, 15):
            found.append((name, h, True, {1: plates1, 2: plates2, 3: bit3}))
    return found


def phase_start(index):
    return START + index * HALF


def instants():
    """For each frame, the times (ns) at which X1, X2 and X3 are read: the ends of its h1, h2 and h3."""
    found = {}
    for index, (name, h, run, _) in enumerate(half_cycles()):
        if run and h in (1, 2, 3):
            found.setdefault(name, {})[f"x{h}"] = phase_start(index + 1) - GAP - READ
    return found


def waveforms():
    """Each gap first drops the phase of the last half cycle, then takes the new state a register delay later."""
    points = {name: [] for name in SIGNALS}
    previous = None
    for index, (_, h, run, plates) in enumerate(half_cycles()):
        if run and index % 2 != h % 2:
            raise SystemExit(f"half cycle {index} is h{h}, so its phase is wrong")
        gap_start = phase_start(index) - GAP
        if previous:
            for name, level in levels(previous[0], False, False, *previous[1:]).items():
                points[name].append((gap_start + (0 if name.startswith("lat") else GATE), level))
        for name, level in levels(h, False, False, run, plates).items():
            points[name].append((gap_start + (GATE if name.startswith("lat") else SETTLE), level))
        odd = index % 2 == 1
        for name, level in levels(h, not odd, odd, run, plates).items():
            points[name].append((phase_start(index), level))
        previous = (h, run, plates)
    return points, phase_start(len(half_cycles()))


def inputs():
    """(time in ns, differential input) at each change: set at the start of h2 of the frame before, after its capture."""
    found, frame, pending = [(0.0, None)], None, None
    for index, (name, h, run, _) in enumerate(half_cycles()):
        if run and name != frame:
            frame = name
            vin = FRAMES[name][3]
            if found[-1][1] is None:
                found[-1] = (0.0, vin)
            elif vin != found[-1][1]:
                found.append((pending, vin))
        if run and h == 2:
            pending = phase_start(index)
    return found


def input_pwl(sign):
    text, level = [], None
    for time, vin in inputs():
        if level is not None:
            text.append(f"{time:.1f}n {COMMON + sign * level / 2:.4f}")
            time += 1.0
        text.append(f"{time:.1f}n {COMMON + sign * vin / 2:.4f}")
        level = vin
    return " ".join(text).replace("0.0n", "0", 1)


def pwl(events, high="{vdd}", low="0", start=False, rise=EDGE, fall=EDGE):
    text, level = [f"0 {high if start else low}"], start
    for time, new in events:
        if new != level:
            text += [f"{time:.1f}n {high if level else low}", f"{time + (rise if new else fall):.1f}n {high if new else low}"]
            level = new
    return " ".join(text)


def main(argv):
    points, stop = waveforms()
    with open(argv[1], "w") as stream:
        print("* Generated by benches/radix_controls.py; do not edit.", file=stream)
        print(f"* {len(half_cycles())} half cycles, {stop:.1f} ns", file=stream)
        for name in SIGNALS:
            print(f"V{name} {name}_src 0 pwl({'0 0' if name in IDLE else pwl(points[name])})", file=stream)
        print(f"Vinp inp_src 0 pwl({input_pwl(1)})", file=stream)
        print(f"Vinn inn_src 0 pwl({input_pwl(-1)})", file=stream)


if __name__ == "__main__":
    main(sys.argv)
