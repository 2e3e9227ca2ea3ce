import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL = [f"{STDCELL}/sg13g2_stdcell.v", f"{STDCELL}/sg13g2_udp.v", "rtl/babra_seq.sv", "rtl/babra_adc_model.sv"]

# bench: (sources, figure that must close the output)
BENCHES = {
    "calbench": (MODEL + ["rtl/babra_cal.sv", "tests/cal/calbench.sv"], "failures"),
    "calreset": (["rtl/babra_cal.sv", "tests/cal/calreset.sv"], "unknown_outputs"),
    "calrun": (MODEL + ["rtl/babra_cal.sv", "tests/cal/calrun.sv"], "reject"),
}


class BenchError(Exception):
    pass


def figure(text, name):
    """The integer of the last line 'name = N' in text."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if not found:
        raise BenchError(f"no line '{name} = N' in the simulation output")
    if not re.fullmatch(r"\d+", found[-1].strip()):
        raise BenchError(f"garbled figure line '{name} = {found[-1]}'")
    return int(found[-1])


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_sources(sources, image):
    """Compile the sources, relative to the project or under $PDK_ROOT, into image; warnings go beside it."""
    paths = [os.path.expandvars(path) if os.path.isabs(os.path.expandvars(path))
             else os.path.join(ROOT, path) for path in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-I", os.path.join(ROOT, "tests/cal"), "-o", image] + paths,
                              capture_output=True, text=True)
    with open(os.path.splitext(image)[0] + ".warnings", "w") as log:
        log.write(compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stderr)
        raise BenchError(f"iverilog failed with status {compiled.returncode}")


def run(name, sources, figure_name, folder, plusargs=()):
    """Compile with iverilog, run vvp in folder, echo its output and return the figure."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{name}.vvp")

    before = children_cpu()
    compile_sources(sources, image)
    compile_cpu = children_cpu() - before

    before = children_cpu()
    simulated = subprocess.run(["vvp", "-n", image] + list(plusargs), capture_output=True, text=True, cwd=folder)
    run_cpu = children_cpu() - before
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    sys.stdout.write(simulated.stdout)
    sys.stderr.write(simulated.stderr)
    print(f"{name}: compile {compile_cpu:.1f} s, simulation {run_cpu:.1f} s of CPU time")
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with status {simulated.returncode}")
    return figure(simulated.stdout, figure_name)


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: {argv[0]} {'|'.join(BENCHES)} [+plusarg=value ...]\n")
        return 2
    name = argv[1]
    sources, figure_name = BENCHES[name]
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "cal")
    try:
        run(name, sources, figure_name, folder, argv[2:])
    except BenchError as error:
        sys.stderr.write(f"{name}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
