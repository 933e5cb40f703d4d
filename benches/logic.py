"""Wake sequencer logic bench in Icarus, on the RTL and on the gate netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_sequencer.sv"
SYNTH_SCRIPT = ROOT / "scripts" / "synth_sequencer.ys"
NETLIST = ROOT / "build" / "sequencer" / "wake_sequencer.v"
TESTS = ROOT / "tests" / "logic"
BENCH_SOURCES = [TESTS / "ring_settle_model.sv", TESTS / "wake_sequencer_tb.sv"]
RESET_SOURCES = [TESTS / "reset_test.sv"]
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
ICARUS_MAJOR = 13

INPUTS = {"clk_ref", "enable", "reset_n"}
OUTPUTS = {"ready", "run", "run_b", "kick_b"}

BENCH_END = re.compile(r"^END logic_bench cases=(\d+) checks=(\d+) failures=(\d+) failing_checks=(\d+)\s*$", re.M)
RESET_END = re.compile(r"^END logic_reset samples=(\d+) unknown_outputs=(\d+) unknown_samples=(\d+) wrong_values=(\d+)\s*$", re.M)
# The parser still reports the kit's specify blocks that -gno-specify drops.
KIT_SORRY = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


class BenchError(RuntimeError):
    pass


def say(text):
    # Keep progress off the "name = number" form, since signoff reads every such line as a figure.
    for line in str(text).splitlines() or [""]:
        print(f"logic: {line}", file=sys.stderr, flush=True)


def parse_bench_end(text):
    """{cases, checks, failures, failing_checks} from the bench log's one END line."""
    found = BENCH_END.findall(text)
    if len(found) != 1:
        raise BenchError(f"the bench log holds {len(found)} lines 'END logic_bench ...', not one")
    cases, checks, failures, failing = map(int, found[0])
    if cases == 0 or checks == 0:
        raise BenchError(f"the bench ran {cases} cases and {checks} checks")
    return {"cases": cases, "checks": checks, "failures": failures, "failing_checks": failing}


def parse_reset_end(text):
    """{samples, unknown_outputs, unknown_samples, wrong_values} from the reset log's one END line."""
    found = RESET_END.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset log holds {len(found)} lines 'END logic_reset ...', not one")
    samples, unknown, unknown_samples, wrong = map(int, found[0])
    if samples == 0:
        raise BenchError("the reset test took no sample")
    return {"samples": samples, "unknown_outputs": unknown, "unknown_samples": unknown_samples, "wrong_values": wrong}


def netlist_ports(text, module="wake_sequencer"):
    """({inputs}, {outputs}) of one module of a Yosys netlist, from its header and declarations."""
    start = re.search(rf"^\s*module\s+{module}\s*\(([^)]*)\)\s*;", text, re.M)
    if not start:
        raise BenchError(f"the netlist holds no module {module}")
    end = text.find("endmodule", start.end())
    body = text[start.end(): end if end >= 0 else len(text)]
    listed = {name.strip() for name in start[1].split(",") if name.strip()}
    declared = {"input": set(), "output": set()}
    for direction, width, names in re.findall(r"^\s*(input|output)\s+(?:wire\s+)?(\[[^\]]*\]\s*)?([^;]+);", body, re.M):
        if width:
            raise BenchError(f"the netlist's {direction} {names.strip()} is a bus {width.strip()}, not split bits")
        declared[direction] |= {name.strip() for name in names.split(",")}
    if listed != declared["input"] | declared["output"]:
        raise BenchError(f"the netlist's port list {sorted(listed)} differs from its declarations")
    return declared["input"], declared["output"]


def check_ports(text):
    inputs, outputs = netlist_ports(text)
    if inputs != INPUTS or outputs != OUTPUTS:
        raise BenchError(f"the gate netlist has inputs {sorted(inputs)} and outputs {sorted(outputs)}, "
                         f"the bench expects {sorted(INPUTS)} and {sorted(OUTPUTS)}")


def is_stale(target, sources):
    """True when target is missing or older than any source."""
    if not target.exists():
        return True
    return target.stat().st_mtime < max(source.stat().st_mtime for source in sources)


def icarus_major(text):
    found = re.search(r"Icarus Verilog version (\d+)\.", text)
    if not found:
        raise BenchError("iverilog -V names no version")
    return int(found[1])


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(argv, log, cwd=ROOT, env=None):
    with open(log, "w") as stream:
        done = subprocess.run([str(word) for word in argv], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    return done.returncode, Path(log).read_text(errors="replace")


def build_netlist(folder):
    if not is_stale(NETLIST, [RTL, SYNTH_SCRIPT]):
        return
    say("the gate netlist is missing or older than the RTL: make --always-make sequencer")
    tool("make")
    tool("yosys")
    log = folder / "make_sequencer.log"
    code, _ = run(["make", "--always-make", "sequencer"], log, env=os.environ | {"TMPDIR": "/tmp"})
    if code != 0 or is_stale(NETLIST, [RTL, SYNTH_SCRIPT]):
        raise BenchError(f"make sequencer failed (exit {code}); see {log}")


def compile_and_run(folder, iverilog, vvp, kit, design, source, test, top, sources):
    # Compile with the kit models
    name = f"{design}_{test}"
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    argv = [iverilog, "-g2012", "-gno-specify", "-s", top, "-o", image, *sources, source,
            kit / "sg13g2_udp.v", kit / "sg13g2_stdcell.v"]
    code, text = run(argv, folder / f"{name}.compile.log")
    messages = [line for line in text.splitlines() if line.strip() and not KIT_SORRY.search(line)]
    if code != 0 or not image.exists():
        say("\n".join(messages[:10]))
        raise BenchError(f"{design} {test}: iverilog failed (exit {code}); see {folder / (name + '.compile.log')}")
    if undriven := [line for line in messages if "will not be driven" in line]:
        raise BenchError(f"{design} {test}: iverilog leaves the kit's delayed timing-check signals undriven: {undriven[0]}")

    # Simulate and show the first failures
    code, text = run([vvp, "-n", image], folder / f"{name}.log")
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:10]:
        say(f"{design} {test}: {line}")
    if code != 0:
        raise BenchError(f"{design} {test}: vvp exited with {code}; see {folder / (name + '.log')}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Find the tools and the kit models
    iverilog, vvp = tool("iverilog"), tool("vvp")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    if icarus_major(version) < ICARUS_MAJOR:
        raise BenchError(f"{iverilog} is Icarus {icarus_major(version)}; the kit models need Icarus {ICARUS_MAJOR} "
                         "or later, which drives their delayed timing-check signals under -gno-specify")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    for path in [kit / "sg13g2_udp.v", kit / "sg13g2_stdcell.v", RTL, *BENCH_SOURCES, *RESET_SOURCES]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # Bring the gate netlist up to date
    build_netlist(folder)
    check_ports(NETLIST.read_text())
    say(f"running in {folder}, Icarus {icarus_major(version)} ({iverilog}), zero delays")

    # Run both tests on both netlists
    failures = unknown = 0
    for design, source in (("rtl", RTL), ("gate", NETLIST)):
        text = compile_and_run(folder, iverilog, vvp, kit, design, source, "bench", "tb_wake_sequencer", BENCH_SOURCES)
        bench = parse_bench_end(text)
        say(f"{design} bench: {bench['cases']} cases, {bench['checks']} checks, "
            f"{bench['failures']} failing case and check pairs ({bench['failing_checks']} failing checks)")
        text = compile_and_run(folder, iverilog, vvp, kit, design, source, "reset", "tb_reset_test", RESET_SOURCES)
        reset = parse_reset_end(text)
        say(f"{design} reset: {reset['samples']} output samples, {reset['unknown_outputs']} unknown outputs "
            f"({reset['unknown_samples']} unknown samples), {reset['wrong_values']} wrong values")
        failures += bench["failures"] + reset["wrong_values"]
        unknown += reset["unknown_outputs"]

    # Print the figures
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        say(f"stopped: {error}")
        sys.exit(1)
