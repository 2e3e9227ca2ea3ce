import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
import icarus_bench  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402
import radix  # noqa: E402
import radix_controls  # noqa: E402
import settle  # noqa: E402
import spectrum  # noqa: E402
import spicewave as wave  # noqa: E402
import thd  # noqa: E402
import thd_controls  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + \
    [f"osdi {os.path.join(OSDI, name)}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]

# Each block run reuses a deck of the project, and writes the records that its own post script reads.
BLOCKS = {
    "radix": ("benches/radix.sp", ["radix.txt"]),
    "thd": ("benches/thd.sp", ["thd.txt"]),
    "noise": ("benches/noise.sp", ["noise.txt"]),
    "settle": ("benches/settle.sp", [f"settle_{name}.txt" for name in settle.RECORDS]),
    "converter": ("benches/model_adc.sp", ["model_adc.txt"]),
}
PARTS = {"all": ("converter", "noise", "thd", "radix", "settle"), "gain2": ("radix",)}

# A line of this form in an ngspice log voids the run.
FAILED = re.compile(r"^(error|fatal)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)

MODEL_SOURCES = icarus_bench.MODEL + ["rtl/babra_cal.sv", "benches/model_tb.sv"]
TONE = {"points": 16384, "cycles": 819}     # 49.99 kHz at 1 MS/s


class BenchError(Exception):
    pass


# DECKS
def kit_cells(names):
    """The kit's subcircuits of the given names, from its standard-cell SPICE."""
    text = open(os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")).read()
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"the kit has no cell {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def defined(text):
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}


def extracted_names(body, cells):
    """Rename the deck's inner nets of a drawn stage 1 as its extraction names them.

    The extraction flattens the MDAC, so a net x.xap.nb of the schematic is x.xap_nb there."""
    match = re.search(r"^\.subckt babra_mdac1\b.*?^\.ends", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match or re.search(r"^x\S*\s.*\bbabra_ota\s*$", match.group(0), re.MULTILINE | re.IGNORECASE):
        return body
    instances = {words[0].lower() for words in (line.split() for line in body)
                 if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == "babra_mdac1"}
    if not instances:
        return body
    pattern = re.compile(rf"\b({'|'.join(sorted(instances))})\.(x\w+)\.(\w+)", re.IGNORECASE)
    return [pattern.sub(r"\1.\2_\3", line) for line in body]


def prepare(name, folder, header, netlist):
    """Write folder/run.sp: the deck's title, the corner's header and cells, then the deck's own body."""
    deck, _ = BLOCKS[name]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("\n".join(SPICEINIT) + "\n")
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".include"):
            target = words[1]
            if target == "../spice/babra_adc.spice":
                body.append(f".include {os.path.join(ROOT, 'spice', 'babra_adc.spice')}")
            elif target.endswith("_controls.spice"):
                generator = radix_controls if target.startswith("radix") else thd_controls
                generated = os.path.join(folder, target)
                generator.main([None, generated])
                body.append(f".include {generated}")
            elif not target.startswith("../spice/"):
                raise BenchError(f"{deck}: unexpected include {target}")
            continue
        # the corner's header sets the supply, the temperature and the models
        if re.match(r"\.param\s+vdd\s*=", lowered) or lowered.startswith((".lib", ".temp")):
            continue
        body.append(line)

    cells = open(netlist).read()
    body = extracted_names(body, cells)
    used = {words[-1].lower() for words in (line.split() for line in body + cells.splitlines())
            if words and words[0][0] in "xX" and words[-1].lower().startswith("sg13g2_")}
    missing = used - defined(cells)
    with open(os.path.join(folder, "kitcells.spice"), "w") as stream:
        stream.write(kit_cells(missing) if missing else "* none\n")
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(lines[0] + "\n")
        stream.write(f".include {header}\n.include {netlist}\n.include kitcells.spice\n")
        stream.write("\n".join(body) + "\n")


# RUNS
def run_all(names, base, jobs):
    """Run the decks, at most jobs at once, and return {name: CPU seconds}; a failed run raises."""
    waiting, running, seconds, failures = list(names), {}, {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            folder = os.path.join(base, name)
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log = running.pop(pid)
        log.close()
        seconds[name] = usage.ru_utime + usage.ru_stime
        print(f"{name}: ngspice used {seconds[name]:.1f} s of CPU, exit status {os.waitstatus_to_exitcode(status)}")
        problem = check_log(os.path.join(base, name), status)
        missing = [record for record in BLOCKS[name][1] if not os.path.exists(os.path.join(base, name, record))]
        if not problem and missing:
            problem = f"no {', '.join(missing)}"
        if problem:
            failures.append(f"{name}: {problem}")
    if failures:
        raise BenchError("; ".join(failures))
    return seconds


def check_log(folder, status):
    if os.waitstatus_to_exitcode(status) != 0:
        return f"ngspice exited with status {os.waitstatus_to_exitcode(status)}"
    with open(os.path.join(folder, "run.log"), errors="replace") as stream:
        for line in stream:
            if FAILED.search(line.strip()):
                return line.strip()
    return None


def analysis_time(folder):
    """The last 'Total analysis time' that ngspice's rusage printed, or None."""
    found = None
    with open(os.path.join(folder, "run.log"), errors="replace") as stream:
        for line in stream:
            match = re.search(r"Total analysis time.*?=\s*([0-9.eE+-]+)", line)
            if match:
                found = float(match.group(1))
    return found


# MEASUREMENTS OF THE BLOCK RUNS
def measure_blocks(names, base):
    found = {}
    if "radix" in names:
        table = wave.read(os.path.join(base, "radix", "radix.txt"))
        found["radix"] = radix.radices(radix.read_levels(table))
    if "thd" in names:
        record = wave.read(os.path.join(base, "thd", "thd.txt"))
        found["thd"] = thd.figures(os.path.join(base, "thd", "thd.txt"))
        found["held"] = thd.held_samples(record)
    if "noise" in names:
        found["noise_runs"], found["noise_open"] = model.read_noise(os.path.join(base, "noise", "noise.txt"))
        found["noise"], _ = noise.figures(found["noise_runs"])
    if "settle" in names:
        levels = []
        for record in settle.RECORDS:
            table = settle.load(os.path.join(base, "settle", f"settle_{record}.txt"))
            for _, end, instant, _ in settle.frames(table):
                levels.append((wave.at(table["time"], table["residue"], end),
                               wave.at(table["time"], table["residue"], instant)))
        found["settle"] = levels
    if "converter" in names:
        found["converter"] = model.converter_gain(wave.read(os.path.join(base, "converter", "model_adc.txt")))
    return found


# MODEL IN ICARUS
def compile_model(base):
    program = os.path.abspath(os.path.join(base, "model.vvp"))
    try:
        icarus_bench.compile_sources(MODEL_SOURCES, program)
    except icarus_bench.BenchError as error:
        raise BenchError(str(error)) from None
    return program


def run_model(program, arguments, base, label):
    """Run the compiled model with plusargs, and return its 'name = value' lines and its CPU time."""
    process = subprocess.Popen(["vvp", "-n", program] + arguments, cwd=base, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    with open(os.path.join(base, f"{label}.log"), "w") as stream:
        stream.write(output)
    values = {}
    for line in output.splitlines():
        if line.lower().startswith(("error", "fatal")) or "$fatal" in line:
            raise BenchError(f"model run {label}: {line.strip()}")
        name, equals, value = line.partition(" = ")
        if equals and re.fullmatch(r"[a-z0-9_]+", name.strip()):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"model run {label}: unreadable line {line.strip()!r}") from None
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"model run {label} exited with status {os.waitstatus_to_exitcode(status)}")
    return values, usage.ru_utime + usage.ru_stime


def read_codes(path, count):
    try:
        with open(path) as stream:
            codes = [int(line) / 65536.0 for line in stream if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if len(codes) != count:
        raise BenchError(f"{path} holds {len(codes)} codes, {count} expected")
    return codes


def model_gain(program, values, base):
    """The model's stage-1 gain from two D = 0 frames at +-20 mV, fitted as the converter's is.

    The converter's transient is noiseless, so these frames run with the model's noise off."""
    quiet = dict(values, nx1=0.0, n1=0.0, n2=0.0)
    levels, seconds = run_model(program, model.plusargs(quiet) + ["+mode=gain"], base, "model_gain")
    for name in ("model_x1_up", "model_x2_up", "model_x1_down", "model_x2_down"):
        if name not in levels:
            raise BenchError(f"the gain frames printed no {name}")
    gain, _ = model.stage_gain(levels["model_x1_up"], levels["model_x1_down"],
                               levels["model_x2_up"], levels["model_x2_down"])
    return gain, seconds


def recorded_parameters(path):
    """The param_* lines that an earlier run of this bench printed."""
    values = {}
    try:
        with open(path) as stream:
            for line in stream:
                name, equals, value = line.strip().partition(" = ")
                if equals and name.startswith("param_"):
                    values[name[len("param_"):]] = int(value) if name == "param_seed" else float(value)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    missing = sorted(set(model.PARAMETERS) - set(values))
    if missing:
        raise BenchError(f"{path} has no parameter {', '.join(missing)}")
    return {name: values[name] for name in model.PARAMETERS}


def convert(program, values, base, points, cycles, density):
    """Calibrate the model, convert the sine and print its spectrum's figures."""
    codes_path = os.path.abspath(os.path.join(base, "codes.txt"))
    tone = [f"+points={points}", f"+cycles={cycles}", f"+codes={codes_path}"]
    printed, seconds = run_model(program, model.plusargs(values) + tone, base, "model_sine")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    codes = read_codes(codes_path, points)
    figures = spectrum.coherent(codes, cycles)
    print("spectrum: coherent sampling, no window")
    for name in ("sndr_db", "sfdr_db", "enob", "spur_bin", "amplitude"):
        print(f"{name} = {figures[name]:.6g}")
    if density:
        # a 10-bit grid over the sine's own peak-to-peak range
        found = spectrum.code_density(codes, figures["amplitude"] * 2 / 1024)
        print(f"dnl_lsb10 = {found['dnl_max']:.4f}")
        print(f"inl_lsb10 = {found['inl_max']:.4f}")
    return seconds


# MAIN
def main(argv):
    parser = argparse.ArgumentParser(description="model bench: block runs, whole converter, model in Icarus")
    parser.add_argument("--part", choices=PARTS, default="all")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "1")))
    parser.add_argument("--points", type=int, default=TONE["points"])
    parser.add_argument("--cycles", type=int, default=TONE["cycles"])
    parser.add_argument("--density", action="store_true", help="also print a code-density DNL and INL")
    parser.add_argument("--parameters", help="the log of an earlier run: convert with its parameters alone")
    parser.add_argument("--folder", help="working folder with --parameters")
    arguments = parser.parse_args(argv[1:])

    if arguments.parameters:
        try:
            values = recorded_parameters(arguments.parameters)
            os.makedirs(arguments.folder, exist_ok=True)
            for name, value in values.items():
                print(f"param_{name} = {value:.9g}")
            program = compile_model(arguments.folder)
            seconds = convert(program, values, arguments.folder, arguments.points, arguments.cycles,
                              arguments.density)
            print(f"model_cpu_s = {seconds:.1f}")
        except (BenchError, spectrum.SpectrumError) as error:
            wave.fail(str(error))
        return

    base = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (base and header and netlist):
        wave.fail("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    names = PARTS[arguments.part]

    try:
        # BLOCK RUNS
        for name in names:
            prepare(name, os.path.join(base, name), header, netlist)
        seconds = run_all(names, base, max(1, arguments.jobs))
        for name in names:
            elapsed = analysis_time(os.path.join(base, name))
            print(f"{name}_cpu_s = {seconds[name]:.1f}")
            if elapsed is not None:
                print(f"{name}_analysis_s = {elapsed:.1f}")
        found = measure_blocks(names, base)

        if arguments.part == "gain2":
            print(f"gain2 = {found['radix']['ra2']:.6f}")
            print(f"gain1 = {found['radix']['ra1']:.6f}")
            return

        # PARAMETERS
        for name, value in found["radix"].items():
            print(f"radix_{name} = {value:.6g}")
        for name in ("thd_db", "smp_hd2_db", "smp_hd3_db", "x1_amplitude_v"):
            print(f"{name} = {found['thd'][name]:.6g}")
        bench_uv = found["noise"]["vn_uv"]
        print(f"noise_vn_uv = {bench_uv:.2f}")
        if found["noise_open"]:
            print(f"note: the noise integral has not converged for {', '.join(found['noise_open'])}; "
                  "the estimate integrated to 100 GHz is used")
        print(f"noise_converged = {0 if found['noise_open'] else 1}")
        settling = model.settling_share(found["settle"])
        values = model.parameters(found["radix"], found["held"], settling, found["noise_runs"], bench_uv, seed)
        for name, value in values.items():
            print(f"param_{name} = {value:.9g}")
        model_uv = model.input_noise(values["nx1"], values["n1"], values["n2"], values["ra1"] * (1 - settling),
                                     values["ra2"] * (1 - settling)) * 1e6
        print(f"model_vn_uv = {model_uv:.2f}")
        gain2 = found["radix"]["ra2"]
        print(f"gain2 = {gain2:.6f}")

        # WHOLE CONVERTER
        converter = found["converter"]
        for name, value in converter.items():
            print(f"{name} = {value:.6g}")

        # MODEL
        program = compile_model(base)
        ra1_model, gain_seconds = model_gain(program, values, base)
        print(f"ra1_model = {ra1_model:.6f}")
        print(f"ra1_agree_pct = {model.agreement_pct(ra1_model, converter['ra1_conv']):.4f}")
        sine_seconds = convert(program, values, base, arguments.points, arguments.cycles, arguments.density)
        print(f"model_cpu_s = {gain_seconds + sine_seconds:.1f}")
    except (BenchError, model.MeasureError, spectrum.SpectrumError, wave.WaveError, OSError) as error:
        wave.fail(str(error))


if __name__ == "__main__":
    main(sys.argv)
