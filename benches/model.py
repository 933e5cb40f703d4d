"""Ring model parameters from block runs, and the model against the whole ring."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.spice"
sys.path.insert(0, str(ROOT / "python"))
from wimclockring.measure import MeasurementError, crossings, read_wrdata  # noqa: E402
from wimclockring.model import (LABEL, ModelError, RingModel, effective_capacitance_f,  # noqa: E402
                                interpolate, noise_factor)

CONTROL_MID_V = 0.6
OFFSET_HZ = 10e6
RIPPLE_V = 0.020
RIPPLE_HZ = 10e6
NOISE_HZ = 1e9
CONTROL_POINTS_V = (0.6, 0.8, 1.0, 0.4, 0.2)
SUPPLY_POINTS_V = (1.08, 1.2, 1.32)
TEMPERATURE_POINTS_C = (0, 27, 105)
START_HZ = 2.0e9
CHAIN_RUNS = 12
CHAIN_TOLERANCE = 0.003
CHAIN_PERIODS = 10
CHAIN_SETTLE_PERIODS = 5
# first sine drive, peak to peak as a fraction of VDD, hung from VDD
DRIVE_SWING = 0.8
LEVEL_TOLERANCE_V = 0.01
RING_STOP_S = 30e-9
RING_PERIODS = 20
RING_SKIP_PERIODS = 4
RING_NETS = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
# nodes of the stage bench by their lag on the drive, in 45 degree steps
CHAIN_NODES = {0: "zero", 1: "stage", 2: "next", 3: "after"}


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model bench: {message}", file=sys.stderr, flush=True)


def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run the bench through signoff") from None


def prelude(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run the bench through signoff")
    text = f"{title}\n.include {header}\n.include {netlist}\n"
    # the stage of the block runs is the schematic delay_cell, unless the netlist carries one
    if not re.search(r"^\s*\.subckt\s+delay_cell\b", Path(netlist).read_text(), re.I | re.M):
        text += f".include {ROOT / 'spice' / 'delay_cell.spice'}\n"
    return text


def bias(vdd_v, control_v):
    return f"""
* rails, awake
Vdd VDD 0 {vdd_v:.6f}
Vss VSS 0 0

* reference from the bench fixture
.include {FIXTURE}
xreference iref VSS bench_reference

* bias blocks
Vcontrol vctrl 0 {control_v:.6f}
xbias iref tail_bias VDD VSS VDD VSS bias_mirror
xconverter vctrl load_gate tail_bias VDD VDD VSS control_converter
"""


def ring_wire_f(netlist):
    """Mean capacitance on a ring phase net inside ring_core, counting every capacitor that touches it."""
    text = Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+ring_core\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if match is None:
        raise BenchError(f"{netlist}: no ring_core subcircuit")
    totals = dict.fromkeys(RING_NETS, 0.0)
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        value = spice_number(fields[3])
        for net in fields[1:3]:
            if net in totals:
                totals[net] += value
    return sum(totals.values()) / len(totals)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text)
    if match is None:
        raise BenchError(f"cannot read the value '{text}'")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def simulate(name, text):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    return folder, output


def finished(name, text):
    """Run a deck whose control block ends by echoing 'NAME done', and return its folder."""
    folder, output = simulate(name, text)
    if f"{name} done" not in output:
        raise BenchError(f"{name}: the run stopped early, see {name}.log")
    return folder


def echoed(output, names, source):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", output, re.M)
        if match is None:
            raise BenchError(f"{source}: no value printed for {name}")
        values[name] = float(match.group(1))
        if not np.isfinite(values[name]):
            raise BenchError(f"{source}: {name} is not finite")
    return values


def ring_phase(net):
    """Phase of a ring net in degrees, each stage 45 degrees behind the one before."""
    stage = int(net[1])
    return (-45 * (stage - 1) + (180 if net[0] == "n" else 0)) % 360


def chain_phase(index, side):
    """Phase of a node of the stage bench that lags the drive by index stages."""
    return (-45 * index + (180 if side == "n" else 0)) % 360


def wire_capacitors(netlist):
    """Capacitors of the drawn ring_core on the stage bench, each ring net on the node of its phase."""
    text = Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+ring_core\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if match is None:
        raise BenchError(f"{netlist}: no ring_core subcircuit")
    node_of_phase = {}
    common_of_stage = {}
    for index, name in CHAIN_NODES.items():
        for side in ("p", "n"):
            node_of_phase[chain_phase(index, side)] = f"{name}_{side}"
    # the drive has no stage of its own, so its stage's common node is taken as ground
    for net in RING_NETS:
        owner = node_of_phase[ring_phase(net)].rsplit("_", 1)[0]
        common_of_stage[f"common{net[1]}"] = "VSS" if owner == "zero" else f"{owner}_common"

    def place(net):
        if net in RING_NETS:
            return node_of_phase[ring_phase(net)]
        if net in common_of_stage:
            return common_of_stage[net]
        if net in ("VDD", "load_gate", "tail_bias"):
            return net
        return "VSS"

    lines = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        first, second = place(fields[1]), place(fields[2])
        if first != second and (fields[1] in RING_NETS or fields[2] in RING_NETS):
            lines.append(f"Cring{len(lines)} {first} {second} {spice_number(fields[3]):.6g}")
    return lines


def drive_sources(frequency_hz, stop, levels):
    """Sine sources between two levels, the secondary 45 degrees ahead of the primary."""
    middle, half = (levels[0] + levels[1]) / 2, (levels[1] - levels[0]) / 2
    lines = []
    for name, phase in (("zero", 0), ("lead", 45)):
        for side, shift in (("p", 0), ("n", 180)):
            lines.append(f"V{name}_{side} {name}_{side}_drive 0 sin({middle:.6f} {half:.6f} "
                         f"{frequency_hz:.6g} 0 0 {phase + shift})")
    return "\n".join(lines)


def chain(vdd_v, temp_c, control_v, frequency_hz, levels, wires):
    """One transient of a stage driven as in the ring and loaded by the next two stages."""
    period = 1 / frequency_hz
    stop = CHAIN_PERIODS * period
    wiring = "\n".join(wires)
    text = prelude("model stage: one stage driven and loaded as in the ring") + bias(
        vdd_v, control_v) + f"""
* ring phases through 200 ohm, the secondary 45 degrees ahead of the primary
{drive_sources(frequency_hz, stop, levels)}
Rzero_p zero_p_drive zero_p 200
Rzero_n zero_n_drive zero_n 200
Rlead_p lead_p_drive lead_p 200
Rlead_n lead_n_drive lead_n 200

* stage under test, and the two stages that it drives in the ring
xstage zero_p zero_n lead_p lead_n stage_p stage_n stage_common load_gate tail_bias VDD VDD stage_vss delay_cell
xnext stage_p stage_n zero_p zero_n next_p next_n next_common load_gate tail_bias VDD VDD VSS delay_cell
xafter next_p next_n stage_p stage_n after_p after_n after_common load_gate tail_bias VDD VDD VSS delay_cell
Vtail_meter stage_vss VSS 0

* dummy buffer gates, as on ring stages 1 to 3
{loads("stage", common="next_common")}
{loads("next", common="after_common")}

* drawn ring wiring
{wiring}

.save v(zero_p) v(zero_n) v(stage_p) v(stage_n) i(Vtail_meter)
.tran 1p {stop:.6g} 0 1p

.control
set numdgt=12
option noinit
option temp={temp_c:.4g}
run
wrdata chain.txt v(zero_p)-v(zero_n) v(stage_p)-v(stage_n) v(stage_p) i(Vtail_meter)
echo "chain done"
.endc
.end
"""
    folder = finished("chain", text)
    time, (before, after, single, tail) = read_wrdata(folder / "chain.txt")
    start = CHAIN_SETTLE_PERIODS * period
    delays = []
    for edge in ("rise", "fall"):
        inputs = crossings(time, before, 0.0, edge)
        outputs = crossings(time, after, 0.0, edge)
        outputs = outputs[outputs > start]
        for out in outputs:
            earlier = inputs[inputs < out]
            if len(earlier):
                delays.append(out - earlier[-1])
    if len(delays) < 6:
        raise BenchError(f"chain: only {len(delays)} stage crossings after {start:.3g} s")
    delay = float(np.mean(delays))

    # tail current and swing over whole periods of the stage under test
    rises = crossings(time, after, 0.0, "rise")
    rises = rises[rises > start]
    window = (time >= rises[0]) & (time <= rises[-1])
    current, span = tail[window], time[window]
    tail_a = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0]))
    low, high = float(np.min(single[window])), float(np.max(single[window]))

    # eta from the steepest edge of one output against its swing
    slope = np.max(np.abs(np.diff(single[window]) / np.diff(span)))
    if high <= low or slope <= 0 or tail_a <= 0:
        raise BenchError("chain: the stage under test does not switch")
    return {"delay_s": delay, "eta": delay * slope / (high - low), "tail_a": tail_a,
            "swing_v": high - low, "levels": (low, high)}


def settled_chain(vdd_v, temp_c, control_v, frequency_hz, wires, levels=None):
    """Stage runs until the sine drive has the frequency and the levels that the stage gives back.

    The first drive takes the levels given (those that a neighbouring point settled at), or
    else hangs DRIVE_SWING of VDD from VDD.
    """
    if levels is None:
        levels = (vdd_v * (1 - DRIVE_SWING), vdd_v)
    for run in range(CHAIN_RUNS):
        result = chain(vdd_v, temp_c, control_v, frequency_hz, levels, wires)
        found_hz = 1 / (2 * 4 * result["delay_s"])
        moved = max(abs(new - old) for new, old in zip(result["levels"], levels))
        log(f"stage at {control_v:.2f} V control, {vdd_v:.2f} V, {temp_c:g} C, run {run + 1}: "
            f"driven at {frequency_hz / 1e9:.4f} GHz from {levels[0]:.3f} to {levels[1]:.3f} V, "
            f"stage delay {result['delay_s'] * 1e12:.2f} ps")
        if abs(found_hz / frequency_hz - 1) < CHAIN_TOLERANCE and moved < LEVEL_TOLERANCE_V:
            return result, found_hz
        frequency_hz, levels = found_hz, result["levels"]
    raise BenchError(f"chain: drive and stage still differ after {CHAIN_RUNS} runs")


def loads(node, wire_f=None, common="VSS"):
    """Two buffer input gates on each output of node, their channels on common.

    The ring's dummies sit on the common node of the stage that node drives, and the buffer
    stand-ins on stage 4 of the ring on a copy of stage 1's common node, as the buffer's input
    pair sits on its own tail node.
    """
    lines = []
    for side in ("p", "n"):
        for index in (1, 2):
            lines.append(f"xdummy_{node}_{side}{index} {common} {node}_{side} {common} VSS sg13_lv_nmos w=4u "
                         "l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u")
        if wire_f:
            lines.append(f"Cwire_{node}_{side} {node}_{side} VSS {wire_f:.6g}")
    return "\n".join(lines)


def stage_noise(vdd_v, wire_f):
    """Differential noise current of a stage at its balanced crossing."""
    text = prelude("model noise: one stage at its crossing") + bias(vdd_v, CONTROL_MID_V) + f"""
* inputs held at the stage's own output common mode, its crossing in the ring
Bcommon stage_mode 0 v=(v(stage_p) + v(stage_n)) / 2
xstage stage_mode stage_mode stage_mode stage_mode stage_p stage_n stage_common load_gate tail_bias VDD VDD VSS delay_cell
xnext stage_p stage_n stage_mode stage_mode next_p next_n next_common load_gate tail_bias VDD VDD VSS delay_cell
xafter stage_mode stage_mode stage_p stage_n after_p after_n after_common load_gate tail_bias VDD VDD VSS delay_cell
{loads("stage", wire_f, common="next_common")}

* test current across the outputs, so that inoise is the noise current between them
Iprobe stage_n stage_p dc 0 ac 1

.control
set numdgt=12
option noinit
noise v(stage_p, stage_n) Iprobe lin 1 {NOISE_HZ:.6g} {NOISE_HZ:.6g}
setplot noise1
let noise_a = inoise_spectrum
let noise_v = onoise_spectrum
echo "noise_a = $&noise_a"
echo "noise_v = $&noise_v"
.endc
.end
"""
    _, output = simulate("noise", text)
    values = echoed(output, ("noise_a", "noise_v"), "noise")
    if values["noise_a"] <= 0:
        raise BenchError("noise: no noise current at the crossing")
    return values["noise_a"] ** 2


def ring_frequency(vdd_v):
    """The drawn ring at mid control on the same bias as the chain."""
    text = prelude("model ring: the whole ring at mid control") + bias(vdd_v, CONTROL_MID_V) + f"""
* ring under test, loaded by two buffer input gates on each stage-4 output
xring p4 n4 load_gate tail_bias VDD VDD VSS ring_core
Ebuffer_common buffer_common 0 xring.common1 0 1
{loads("ring", common="buffer_common")}
.ic v(xring.n1)={vdd_v:.4f} v(xring.p1)={vdd_v / 2:.4f}

.save v(ring_p) v(ring_n)
.tran 2p {RING_STOP_S:.4g} 0 2p

.control
set numdgt=12
option noinit
run
wrdata ring.txt v(ring_p)-v(ring_n)
echo "ring done"
.endc
.end
""".replace("xring p4 n4", "xring ring_p ring_n")
    folder = finished("ring", text)
    time, difference = read_wrdata(folder / "ring.txt")
    rises = crossings(time, difference, 0.0, "rise")
    if len(rises) < RING_PERIODS + RING_SKIP_PERIODS + 1:
        raise BenchError(f"ring: only {len(rises)} periods in {RING_STOP_S:.3g} s")
    rises = rises[-RING_PERIODS - 1:]
    return RING_PERIODS / (rises[-1] - rises[0])


def shared_terms():
    """The bias_noise deck: .noise on load_gate and tail_bias and the ring's sensitivity to each.

    Its ring runs on an ideal 100 uA reference, so only its sensitivities are used here.
    """
    deck = (ROOT / "benches" / "bias_noise.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.lower().startswith(".include")]
    text = prelude("model bias noise: shared bias noise and the ring's sensitivity to it") + "\n".join(body) + "\n"
    _, output = simulate("bias_noise", text)
    return echoed(output, ("tail_bias_nv", "load_gate_nv", "tail_bias_ghz_per_v", "load_gate_ghz_per_v"),
                  "bias noise")


def main():
    vdd_v, temp_c = corner()
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST is not set; run the bench through signoff")
    wires = wire_capacitors(netlist)
    wire_f = ring_wire_f(netlist)

    log("driven chain over control, at mid control over supply and temperature")
    # each point starts from the frequency and levels of the point next to it, so that it
    # settles in fewer runs; the points of the supply table start from mid control's levels
    # moved with the rail
    points = {}
    frequency_hz, levels = START_HZ, None
    for control_v in CONTROL_POINTS_V:
        result, frequency_hz = settled_chain(vdd_v, temp_c, control_v, frequency_hz, wires, levels)
        points[control_v, vdd_v, temp_c], levels = result, result["levels"]
        if control_v == CONTROL_MID_V:
            mid_hz, mid_levels = frequency_hz, levels
        if control_v == CONTROL_POINTS_V[-3]:
            frequency_hz, levels = mid_hz, mid_levels
    for point in [(CONTROL_MID_V, supply_v, temp_c) for supply_v in SUPPLY_POINTS_V] + [
            (CONTROL_MID_V, vdd_v, temperature_c) for temperature_c in TEMPERATURE_POINTS_C]:
        if point not in points:
            shift = point[1] - vdd_v
            start = (mid_levels[0] + shift, mid_levels[1] + shift)
            points[point], _ = settled_chain(point[1], point[2], point[0], mid_hz, wires, start)

    def table(index, values, fixed):
        rows = []
        for value in sorted(values):
            key = list(fixed)
            key[index] = value
            result = points[tuple(key)]
            rows.append([value, result["tail_a"], result["swing_v"]])
        return rows

    middle = points[CONTROL_MID_V, vdd_v, temp_c]
    parameters = {
        "vdd_v": vdd_v, "temp_c": temp_c, "control_v": CONTROL_MID_V,
        "control": table(0, CONTROL_POINTS_V, (None, vdd_v, temp_c)),
        "supply": table(1, SUPPLY_POINTS_V, (CONTROL_MID_V, None, temp_c)),
        "temperature": table(2, TEMPERATURE_POINTS_C, (CONTROL_MID_V, vdd_v, None)),
    }
    tail_a, swing_v, delay_s = middle["tail_a"], middle["swing_v"], middle["delay_s"]

    log("stage noise at its crossing")
    noise_a2 = stage_noise(vdd_v, wire_f)

    log("whole ring at mid control")
    ring_hz = ring_frequency(vdd_v)

    log("shared bias noise and the ring's sensitivity to it")
    ring = shared_terms()

    parameters.update({
        "capacitance_f": effective_capacitance_f(tail_a, swing_v, delay_s),
        "eta": middle["eta"],
        "noise_factor": noise_factor(noise_a2, tail_a, swing_v, temp_c),
        "load_gate_nv": ring["load_gate_nv"],
        "load_gate_hz_per_v": ring["load_gate_ghz_per_v"] * 1e9,
        "tail_bias_nv": ring["tail_bias_nv"],
        "tail_bias_hz_per_v": ring["tail_bias_ghz_per_v"] * 1e9,
    })
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    model = RingModel(parameters)
    model_hz = model.frequency_hz()
    log(f"every figure below but ring_f_ghz is a {LABEL}; ring_f_ghz is the whole ring on transistors")
    print(f"tail_ua = {tail_a * 1e6:.2f}")
    print(f"swing_v = {swing_v:.4f}")
    print(f"stage_delay_ps = {delay_s * 1e12:.3f}")
    print(f"capacitance_ff = {parameters['capacitance_f'] * 1e15:.3f}")
    print(f"eta = {parameters['eta']:.4f}")
    print(f"noise_factor = {parameters['noise_factor']:.4f}")
    print(f"model_f_ghz = {model_hz / 1e9:.4f}")
    print(f"ring_f_ghz = {ring_hz / 1e9:.4f}")
    print(f"f_error_pct = {abs(model_hz / ring_hz - 1) * 100:.3f}")
    print(f"stage_pn_dbc = {model.stage_dbc(OFFSET_HZ):.2f}")
    print(f"load_gate_pn_dbc = {model.load_gate_dbc(OFFSET_HZ):.2f}")
    print(f"tail_bias_pn_dbc = {model.tail_bias_dbc(OFFSET_HZ):.2f}")
    print(f"phase_noise_dbc = {model.phase_noise_dbc(OFFSET_HZ):.2f}")
    print(f"model_pushing_pct_per_v = {abs(model.pushing_hz_per_v()) / model_hz * 100:.2f}")
    print(f"spur_dbc = {model.spur_dbc(RIPPLE_V, RIPPLE_HZ):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
