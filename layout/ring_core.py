# Ring core layout

import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys

import gdstk

# Device sizes: kind, total width, length and fingers
SIZES = {
    "xres_n": ("rppd", 1.0, 4.25, 1),
    "xres_p": ("rppd", 1.0, 4.25, 1),
    "xres_dummy_left": ("rppd", 1.0, 4.25, 1),
    "xres_dummy_right": ("rppd", 1.0, 4.25, 1),
    "xprimary_p": ("nmos", 32.0, 0.13, 8),
    "xprimary_n": ("nmos", 32.0, 0.13, 8),
    "xtail": ("nmos", 192.0, 1.0, 48),
    "xsecondary_n": ("nmos", 8.0, 0.13, 2),
    "xsecondary_p": ("nmos", 8.0, 0.13, 2),
    "xsecondary_tail": ("nmos", 16.0, 1.0, 4),
    "xtail_cut": ("nmos", 64.0, 0.13, 16),
    "xlatch_n": ("pmos", 1.0, 0.13, 1),
    "xlatch_p": ("pmos", 1.0, 0.13, 1),
    "xload_n": ("pmos", 12.0, 0.13, 3),
    "xload_p": ("pmos", 12.0, 0.13, 3),
    "xpark_n": ("pmos", 0.5, 0.13, 1),
    "xpark_p": ("pmos", 0.5, 0.13, 1),
    "xhold": ("pmos", 1.0, 0.13, 1),
    "xhold_balance": ("pmos", 1.0, 0.13, 1),
    "xsense_n": ("nmos", 1.0, 0.5, 1),
    "xsense_p": ("pmos", 0.3, 4.0, 1),
    "xhold_drive_n": ("nmos", 0.5, 0.13, 1),
    "xhold_drive_p": ("pmos", 1.0, 0.13, 1),
    "xdummy_*": ("nmos", 4.0, 0.13, 2),
}

# Stage nets, in the order of the delay_cell ports
PORTS = ["inp", "inn", "secp", "secn", "outp", "outn", "common"]
STAGES = [
    ["n4", "p4", "n3", "p3", "p1", "n1", "common1"],
    ["p1", "n1", "n4", "p4", "p2", "n2", "common2"],
    ["p2", "n2", "p1", "n1", "p3", "n3", "common3"],
    ["p3", "n3", "p2", "n2", "p4", "n4", "common4"],
]
CORE_PORTS = ["p4", "n4", "load_gate", "tail_bias", "run", "VDD", "VSS"]
PROBES = ["p1", "n1", "p2", "n2", "p3", "n3", "common1", "common2", "common3", "common4", "hold_b"]

# Buses over the input pairs, bottom to top: each p net mirrors its n net about the VSS
# shield, and neighbours are one stage (45 degrees) apart. Every other bus is on Metal5,
# which doubles the same-layer spacing of neighbouring phases and cuts their coupling.
BUSES = ["n1", "p4", "p3", "p2", "VSS", "n2", "n3", "n4", "p1"]
BUS_LAYERS = ["m4", "m5"]

# Metal3 spines, x from the stage centre; a pair of roles sits at -x and +x
SPINES = {
    "scom": [0.0], "inp": [-1.0], "inn": [1.0], "secp": [-2.0], "secn": [2.0],
    "outn": [-3.0], "outp": [3.0], "common": [-5.0, 5.0], "VDD": [-1.0, 1.0],
    "tail_source": [-4.0, -3.0, -2.0, -1.0, 1.0, 2.0, 3.0, 4.0],
}
# The detector's sense node is charged by well under 1 uA, so its spine sits between the
# rails and away from hold_b, whose rise would couple back into it and delay the release.
AUX_SPINES = {"VDD": 0.4, "sense": 0.9, "VSS": 1.4, "hold_b": 1.9, "tail_bias": 2.4, "run": 2.9}
MIRROR = {"outn": "outp", "inp": "inn", "secp": "secn"}
PARTNER = {**MIRROR, **{value: key for key, value in MIRROR.items()}}

# Layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "psd": (14, 0), "nwell": (31, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}

# Rule values
GRID = 0.005
CONT = 0.16
CONT_PITCH = 0.34
VIA = 0.19
VIA_PAD = 0.145            # half a via and the 0.05 endcap
TRACK = 0.42               # Metal2 track pitch
WIRE = 0.2                 # Metal2 to Metal5 width
MIN_STRAP = 0.72           # shortest Metal2 piece (M2.d)
ISLAND_GAP = 0.81          # column to column across an Activ break
MARGIN = 0.15              # Activ to the stage edge
TAIL_PER_ROW = 11
RES_OFFSET = 1.0           # least resistor centre from the stage edge
WELL_GAP = 0.5             # NWell to the resistors' pSD
RAIL_VIA_PITCH = 0.84
VIA_STEP = 0.41            # via to via on one heavy track
SPREAD_CLEARANCE = 0.6     # top source or drain track below the gate tracks
TIE_LU = 20.0
SPACING = {
    ("activ", "activ"): 0.21, ("poly", "poly"): 0.18, ("poly", "activ"): 0.07, ("activ", "poly"): 0.07,
    ("cont", "cont"): 0.18, ("m1", "m1"): 0.25, ("m2", "m2"): 0.24, ("psd", "psd"): 0.31,
    ("psd", "nact"): 0.18, ("nact", "psd"): 0.18, ("psd", "ngate"): 0.30, ("ngate", "psd"): 0.30,
    ("nact", "nwell"): 0.31, ("nwell", "nact"): 0.31, ("psd", "ntap"): 0.31, ("ntap", "psd"): 0.31,
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def gate_contacts(length):
    """Contacts along a gate pad of this length."""
    return max(1, int((max(length, 0.30) - 0.14 - CONT) / CONT_PITCH + 1 + 1e-6))


def report(message):
    print(f"ring_core: {message}", flush=True)


class LayoutError(Exception):
    pass


# Netlist check

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise LayoutError(f"cannot read the value '{text}'")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    return lines


def size_row(name):
    for key, row in SIZES.items():
        if fnmatch.fnmatchcase(name, key):
            return key, row
    raise LayoutError(f"{name} has no row in the size table of layout/ring_core.py")


def check_netlist(path):
    """Stop where a device or stage connection of the netlist differs from what is drawn."""
    files = [path]
    for line in read_lines(path):
        if line.lower().startswith(".include"):
            files.append(os.path.join(os.path.dirname(path), line.split()[1].strip("'\"")))
    used, devices, stage_devices = set(), 0, set()
    for source in files:
        subcircuit = None
        for line in read_lines(source):
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                subcircuit = tokens[1]
                continue
            if not tokens[0].lower().startswith("x") or subcircuit is None:
                continue
            positional = [token for token in tokens[1:] if "=" not in token]
            parameters = {key.lower(): value for key, value in
                          (token.split("=", 1) for token in tokens[1:] if "=" in token)}
            model = positional[-1]
            if model == "delay_cell":
                index = int(tokens[0][len("xstage"):]) - 1
                if positional[:len(PORTS)] != STAGES[index]:
                    raise LayoutError(f"{source}: {tokens[0]} connects {' '.join(positional[:len(PORTS)])}, "
                                      f"but the layout draws {' '.join(STAGES[index])}")
                continue
            key, (kind, width, length, fingers) = size_row(tokens[0])
            used.add(key)
            devices += 1
            if subcircuit == "delay_cell" and kind != "rppd":
                stage_devices.add(tokens[0])
            kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
            found = (kinds.get(model, model), spice_number(parameters["w"]) * 1e6,
                     spice_number(parameters["l"]) * 1e6, int(spice_number(parameters.get("ng", "1"))))
            if found[0] != kind or abs(found[1] - width) > 1e-6 or abs(found[2] - length) > 1e-6 \
                    or found[3] != fingers:
                raise LayoutError(f"{source}: {tokens[0]} is {found[0]} w={found[1]:g}u l={found[2]:g}u "
                                  f"ng={found[3]}, but the size table draws {kind} w={width:g}u l={length:g}u "
                                  f"ng={fingers}")
    stale = sorted(set(SIZES) - used)
    if stale:
        raise LayoutError(f"the size table has rows for no netlist device: {', '.join(stale)}")
    return devices, stage_devices


# Kit cells

class Kit:
    def __init__(self, folder, python):
        self.folder, self.python = folder, python
        self.cells = {}

    def cell(self, device, **parameters):
        text = {key: (f"{value:.3f}".rstrip("0").rstrip(".") + "u" if isinstance(value, float) else str(value))
                for key, value in parameters.items()}
        name = device + "_" + "_".join(f"{key}{value}" for key, value in text.items()).replace(".", "p")
        if name not in self.cells:
            path = os.path.join(self.folder, name + ".gds")
            writer = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
            command = [self.python, writer, path, name, device] + [f"{key}={value}" for key, value in text.items()]
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise LayoutError(f"the PCell {name} failed:\n{result.stdout}{result.stderr}")
            report(result.stdout.strip().replace("pcells: ", "PCell "))
            cells = [cell for cell in gdstk.read_gds(path).cells if cell.name == name]
            if len(cells) != 1:
                raise LayoutError(f"{path} holds no cell {name}")
            self.cells[name] = cells[0]
        return self.cells[name]


# Drawing

class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.shapes = []          # layer, x0, y0, x1, y1, net
        self.references = []      # cell, x, y and a turn in degrees
        self.labels = []          # text, layer, x, y
        self.fingers = {}         # (column, device): [fingers, width, length]

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)), net))

    def via(self, layer, x, y, net):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, net)

    def strap(self, y, xs, net):
        """Metal2 track over xs, at least the minimum length."""
        low, high = min(xs) - VIA_PAD, max(xs) + VIA_PAD
        short = max(0.0, MIN_STRAP - (high - low)) / 2
        self.box("m2", low - short, y - WIRE / 2, high + short, y + WIRE / 2, net)

    def stack(self, x, y, net, direction=1):
        """Metal1 up to Metal2 at one point, with a Metal2 pad long enough for M2.d."""
        self.via("via1", x, y, net)
        self.box("m2", x - WIRE / 2, y - direction * VIA_PAD, x + WIRE / 2, y + direction * (MIN_STRAP - VIA_PAD),
                 net)


class Finger:
    def __init__(self, device, gate, left, right):
        self.device, self.gate, self.left, self.right = device, gate, left, right


def chain(device, gate, first, second, count=None):
    """count fingers of one device, source and drain alternating from first."""
    count = count or SIZES[size_row(device)[0]][3]
    nets = [first, second]
    return [Finger(device, gate, nets[index % 2], nets[(index + 1) % 2]) for index in range(count)]


def interdigitated(first, second, first_gate, second_gate, first_drain, second_drain, source):
    """Two devices in A A B B order on one source, so that the row mirrors A into B."""
    count = SIZES[size_row(first)[0]][3]
    if count % 2 or SIZES[size_row(second)[0]][3] != count:
        raise LayoutError(f"{first} and {second} need one even finger count to interdigitate")
    fingers = []
    for _ in range(count // 2):
        fingers += chain(first, first_gate, source, first_drain, 2)
        fingers += chain(second, second_gate, source, second_drain, 2)
    return fingers


class Island:
    """Fingers of one kind, width and length on one Activ, columns shared."""

    def __init__(self, fingers):
        self.fingers = fingers
        kinds = set()
        for finger in fingers:
            kind, width, length, count = SIZES[size_row(finger.device)[0]]
            kinds.add((kind, snap(width / count), length))
        if len(kinds) != 1:
            raise LayoutError(f"{', '.join(sorted({finger.device for finger in fingers}))} differ in finger "
                              "size and share an Activ")
        self.kind, self.width, self.length = kinds.pop()
        for (device, other) in zip(fingers, fingers[1:]):
            if device.right != other.left:
                raise LayoutError(f"{device.device} ends on {device.right} where {other.device} starts on "
                                  f"{other.left}")
        self.pitch = snap(self.length + 0.38)
        self.span = self.pitch * len(fingers)


def tail_rows():
    """Fingers of the long-channel devices, in rows of TAIL_PER_ROW."""
    fingers = (chain("xtail", "tail_bias", "tail_source", "common") +
               chain("xsecondary_tail", "tail_bias", "tail_source", "scom"))
    rows = [fingers[start:start + TAIL_PER_ROW] for start in range(0, len(fingers), TAIL_PER_ROW)]
    return [split(row) for row in rows]


def stage_bands(index):
    """Islands of each band of one stage, left to right."""
    dummies = []
    if index > 0:
        stage = STAGES[index - 1]
        p, n = f"xdummy_{stage[4]}", f"xdummy_{stage[5]}"
        dummies = [chain(p + "a", "inp", "common", "common") + chain(p + "b", "inp", "common", "common"),
                   chain(n + "a", "inn", "common", "common") + chain(n + "b", "inn", "common", "common")]
    latch = chain("xlatch_n", "outp", "outn", "VDD") + chain("xlatch_p", "outn", "VDD", "outp")
    if index == 0:
        latch = chain("xhold", "hold_b", "VDD", "outn") + latch + chain("xhold_balance", "VDD", "outp", "VDD")
    bands = {
        "pair": [interdigitated("xprimary_p", "xprimary_n", "inp", "inn", "outn", "outp", "common")],
        "secpair": ([dummies[0]] if dummies else []) +
                   [interdigitated("xsecondary_n", "xsecondary_p", "secp", "secn", "outn", "outp", "scom")] +
                   ([dummies[1]] if dummies else []),
        "loads": [chain("xload_n", "load_gate", "VDD", "outn"), latch, chain("xload_p", "load_gate", "outp", "VDD")],
        "park": [chain("xpark_n", "run", "outn", "VDD") + chain("xpark_p", "run", "VDD", "outp")],
        "cut": [chain("xtail_cut", "run", "VSS", "tail_source")],
    }
    for number, row in enumerate(tail_rows()):
        bands[f"tail{number + 1}"] = row
    return {name: [piece for island in islands for piece in ([island] if isinstance(island, Island) else
                                                              split(island))]
            for name, islands in bands.items()}


def split(fingers):
    """Islands of a finger sequence, broken where the finger size or the shared net changes."""
    def size(finger):
        kind, width, length, count = SIZES[size_row(finger.device)[0]]
        return kind, snap(width / count), length
    pieces = [[fingers[0]]]
    for finger in fingers[1:]:
        if size(finger) == size(pieces[-1][-1]) and finger.left == pieces[-1][-1].right:
            pieces[-1].append(finger)
        else:
            pieces.append([finger])
    return [Island(piece) for piece in pieces]


# Devices of the aux column left of stage 1, with the x of their first Activ column.
# xsense_p is drawn apart, turned upright beside them.
AUX_BANDS = {
    "pair": [[Finger("xsense_n", "tail_bias", "sense", "VSS")], [Finger("xhold_drive_n", "sense", "VSS", "hold_b")]],
    "loads": [[Finger("xhold_drive_p", "sense", "hold_b", "VDD")]],
}
AUX_START = {"pair": 0.45, "loads": 1.75}
SENSE_X = 0.91             # right Activ edge of the upright xsense_p

# Band order bottom to top, with the kind, the gate wiring (a global Metal1 bar, or Metal2
# tracks by slot) and the source and drain tracks by slot. A slot may hold two roles whose
# tracks lie apart, or none. Tracks of a p net and its n net are kept apart, because they
# swing in antiphase, and "spread" sets the source and drain tracks evenly over the fingers.
# In the pair row outn and outp take the upper two spread slots, 1.6 um apart, so that both
# lie equally far from the VSS tie row below. "tie" names the source columns that drop in
# Metal1 onto the "rail" tie row, and "double" the track drawn two vias high.
def band_plan(tails):
    plan = [("vss_rail", "ptap", None, None, None),
            ("cut", "nmos", "run", None, {"stage": ["tail_source"], "tie": "VSS", "rail": "vss_rail",
                                          "double": "tail_source"})]
    for number in range(tails):
        plan.append((f"tail{number + 1}", "nmos", "tail_bias", None, {"stage": ["tail_source", "common", "scom"],
                                                                      "spread": True}))
    plan += [
        ("vss_tie", "ptap", None, None, None),
        ("pair", "nmos", None, {"stage": ["inp", None, "inn"], "aux": ["tail_bias", "sense"]},
         {"stage": ["common", "outn", "outp"], "aux": ["sense", "VSS", "hold_b"], "spread": True}),
        ("secpair", "nmos", None, {"stage": ["secp", ("inp", "inn"), "secn"]},
         {"stage": ["common", "outn", "scom", "outp"], "spread": True}),
        ("loads", "pmos", None, {"stage": ["outn", "load_gate", ("outp", "hold_b")],
                                 "aux": ["sense", "tail_bias", "hold_b"]},
         {"stage": [("outn", "outp"), "VDD"], "aux": ["VDD", "sense", "hold_b"]}),
        ("park", "pmos", "run", None, {"stage": [("outn", "outp"), "VDD"]}),
        ("vdd_rail", "ntap", None, None, None),
    ]
    return plan


GLOBAL_TRACKS = {"load_gate"}


class Core:
    def __init__(self, kit):
        self.kit = kit
        self.draw = Drawing(kit)
        self.stages = [stage_bands(index) for index in range(len(STAGES))]
        self.aux = {name: [Island(fingers) for fingers in islands] for name, islands in AUX_BANDS.items()}

        # Resistors of one size
        for name in ("xres_p", "xres_dummy_left", "xres_dummy_right"):
            if SIZES[name] != SIZES["xres_n"]:
                raise LayoutError(f"{name} differs from xres_n, so the row of resistors would not match")
        self.resistor_half = SIZES["xres_n"][1] / 2 + 0.2      # to the edge of its SalBlock
        self.res_offset = snap(max(RES_OFFSET, SIZES["xres_n"][1] / 2 + 0.5))

        # Stage width from the widest row, aux width from its devices and the end resistor
        def row(islands):
            return sum(island.span for island in islands) + ISLAND_GAP * (len(islands) - 1) + 0.3
        nmos = max(row(islands) + 2 * MARGIN for stage in self.stages for islands in stage.values()
                   if islands[0].kind == "nmos")
        pmos = max(row(islands) + 2 * (0.31 + WELL_GAP + self.resistor_half + self.res_offset)
                   for stage in self.stages for islands in stage.values() if islands[0].kind == "pmos")
        self.width = snap(2 * round(max(nmos, pmos) / 2 + 0.0049, 2))
        ends = {name: AUX_START[name] + sum(island.span for island in islands) + ISLAND_GAP * (len(islands) - 1)
                + 0.15 for name, islands in self.aux.items()}
        self.aux_well_high = snap(ends["loads"] + 0.31)
        self.aux_width = snap(max(ends["pair"] + MARGIN,
                                  self.aux_well_high + WELL_GAP + self.resistor_half + self.res_offset,
                                  max(AUX_SPINES.values()) + 0.5))
        self.centres = [snap(self.aux_width + (index + 0.5) * self.width) for index in range(len(STAGES))]
        self.right = snap(self.aux_width + len(STAGES) * self.width + self.res_offset + self.resistor_half + MARGIN)
        self.well_half = snap(self.width / 2 - self.res_offset - self.resistor_half - WELL_GAP)
        self.tracks = {}          # (column, role): y of its Metal2 landings
        self.reach = {}           # (column, role): y that its spine reaches without a via
        self.bus_taps = {}        # (column, role): y of its Metal4 bus
        self.plan = band_plan(len(tail_rows()))

    # Nets of a stage
    def net(self, column, role):
        if role is None:
            return None
        if column == "aux":
            return role
        nets = dict(zip(PORTS, STAGES[column]))
        if role == "scom":
            return f"xstage{column + 1}/secondary_common"
        if role == "tail_source":
            return f"xstage{column + 1}/tail_source"
        return nets.get(role, role)

    def landing(self, column, role, y):
        self.tracks.setdefault((column, role), []).append(snap(y))

    # Rows

    def place_islands(self, column, name, islands, y, top):
        """Place the kit fingers and run their gates up to the contacts; return columns and gates."""
        draw = self.draw
        if column == "aux":
            x = AUX_START[name]
        else:
            span = sum(island.span for island in islands) + ISLAND_GAP * (len(islands) - 1)
            x = self.centres[column] - span / 2
        columns, gates = [], []
        for island in islands:
            cell = self.kit.cell(island.kind, w=island.width, l=island.length, ng=1)
            for finger in island.fingers:
                draw.references.append((cell, snap(x - 0.15), y))
                entry = draw.fingers.setdefault((column, finger.device), [0, 0.0, island.length])
                entry[0] += 1
                entry[1] += island.width
                gates.append((snap(x + island.pitch / 2), finger.gate, island))
                columns.append((snap(x), finger.left, island))
                x += island.pitch
            columns.append((snap(x), island.fingers[-1].right, island))
            x += ISLAND_GAP

            # Poly up to the gate contacts
            for gx, net, owner in gates:
                if owner is island:
                    half = island.length / 2
                    pad = max(half, 0.15)
                    draw.box("poly", gx - half, y + island.width, gx + half, y + top + 0.46, self.net(column, net))
                    draw.box("poly", gx - pad, y + top + 0.16, gx + pad, y + top + 0.46, self.net(column, net))
                    count = gate_contacts(island.length)
                    for number in range(count):
                        cx = gx + (number - (count - 1) / 2) * CONT_PITCH
                        draw.box("cont", cx - CONT / 2, y + top + 0.23, cx + CONT / 2, y + top + 0.39,
                                 self.net(column, net))
        return columns, gates

    def draw_band(self, column, name, kind, bar, gate_slots, drain_slots, y, top, islands):
        draw = self.draw
        group = "aux" if column == "aux" else "stage"
        columns, gates = self.place_islands(column, name, islands, y, top)

        # Sources and drains on their Metal2 tracks
        pitch = TRACK
        if drain_slots.get("spread"):
            count = len(drain_slots["stage"]) - 1
            pitch = max(TRACK, 2 * GRID * int((top - VIA_PAD - SPREAD_CLEARANCE) / count / (2 * GRID) + 1e-6))
        track_y = {}
        for slot, roles in enumerate(drain_slots.get(group, [])):
            for role in (roles if isinstance(roles, tuple) else (roles,)):
                track_y[role] = y + 0.145 + slot * pitch
        tie = drain_slots.get("tie")
        for role in {net for _, net, _ in columns} - {tie}:
            if role not in track_y:
                raise LayoutError(f"band {name} has no track for {role}")

        # Tie columns run down in Metal1 onto the substrate tie row below the band
        if tie:
            rail = self.band_y[drain_slots["rail"]][0] + 0.28
            for cx, net, _ in columns:
                if net == tie:
                    draw.box("m1", cx - 0.08, rail - 0.1, cx + 0.08, y + 0.3, self.net(column, tie))

        reach = {role: max(ty, track_y.get(PARTNER.get(role), ty)) for role, ty in track_y.items()}
        spans = {}
        for role, ty in track_y.items():
            columns_here = [(cx, island) for cx, net, island in columns if net == role]
            xs = [cx for cx, _ in columns_here]
            if not xs:
                continue
            points = xs + self.spine_xs(column, role)
            short = max(0.0, MIN_STRAP - (max(points) - min(points)) - 2 * VIA_PAD) / 2
            low, high = min(points) - VIA_PAD - short, max(points) + VIA_PAD + short
            for other, (other_y, other_low, other_high) in spans.items():
                if abs(other_y - ty) < 1e-6 and low < other_high + 0.21 and other_low < high + 0.21:
                    raise LayoutError(f"band {name}: the {role} and {other} tracks share a slot and meet")
            spans[role] = (ty, low, high)
            # A heavy track is two tracks wide, with two vias at every column and spine
            rows = [ty, ty + VIA_STEP] if role == drain_slots.get("double") else [ty]
            for cx, island in columns_here:
                if reach[role] + VIA_PAD > y + island.width:
                    # Metal1 of a short finger column up to its track, or its partner's
                    draw.box("m1", cx - 0.08, y, cx + 0.08, reach[role] + VIA_PAD, self.net(column, role))
                draw.box("m1", cx - 0.105, ty - VIA_PAD, cx + 0.105, rows[-1] + VIA_PAD, self.net(column, role))
                for row in rows:
                    draw.via("via1", cx, row, self.net(column, role))
            for row in rows:
                draw.strap(row, xs + self.spine_xs(column, role), self.net(column, role))
                self.landing(column, role, row)
            if len(rows) > 1:
                points = xs + self.spine_xs(column, role)
                draw.box("m2", min(points) - VIA_PAD, ty, max(points) + VIA_PAD, rows[-1], self.net(column, role))

        # Gates on one Metal1 bar, or on Metal2 tracks with sticks of equal length
        g0 = y + top
        if bar:
            return
        # A gate on the net of its own source is tied to that column in Metal1
        column_net = {cx: net for cx, net, _ in columns}
        tracked = []
        for gx, role, island in gates:
            side = [cx for cx in (snap(gx - island.pitch / 2), snap(gx + island.pitch / 2))
                    if column_net.get(cx) == role]
            if not side:
                tracked.append((gx, role, island))
                continue
            net = self.net(column, role)
            draw.box("m1", side[0] - 0.08, y + island.width, side[0] + 0.08, g0 + 0.54, net)
            draw.box("m1", min(gx - 0.13, side[0] - 0.08), g0 + 0.18, max(gx + 0.13, side[0] + 0.08), g0 + 0.54, net)

        slots = gate_slots.get(group, [])
        top_track = g0 + 0.325 + (len(gate_slots["stage"]) - 1) * TRACK
        track_y = {role: g0 + 0.325 + slot * TRACK for slot, roles in enumerate(slots)
                   for role in (roles if isinstance(roles, tuple) else (roles,)) if role}
        for gx, role, _ in tracked:
            if role not in track_y:
                raise LayoutError(f"band {name} has no gate track for {role}")
        spans = {}
        for role, ty in track_y.items():
            xs = [(gx, island) for gx, net, island in tracked if net == role]
            if not xs:
                continue
            net = self.net(column, role)
            for gx, island in xs:
                count = gate_contacts(island.length)
                half = max(0.13, (count - 1) * CONT_PITCH / 2 + CONT / 2 + 0.05)
                draw.box("m1", gx - half, g0 + 0.18, gx + half, top_track + VIA_PAD, net)
                draw.via("via1", gx, ty, net)
            if role in GLOBAL_TRACKS:
                self.globals.setdefault(role, []).append((ty, [gx for gx, _ in xs]))
                continue

            # The hold gate's track runs on to the aux column
            owner = "aux" if role == "hold_b" else column
            points = [gx for gx, _ in xs] + self.spine_xs(owner, role)
            low, high = min(points) - VIA_PAD, max(points) + VIA_PAD
            for other, (other_y, other_low, other_high) in spans.items():
                if abs(other_y - ty) < 1e-6 and low < other_high + 0.21 and other_low < high + 0.21:
                    raise LayoutError(f"band {name}: the {role} and {other} gate tracks share a slot and meet")
            spans[role] = (ty, low, high)
            draw.strap(ty, points, net)
            self.landing(owner, role, ty)

    def draw_sense(self, y, top, slots, band_top):
        """xsense_p turned upright: source below on the VDD track, drain up to the sense gate track."""
        draw = self.draw
        kind, width, length, fingers = SIZES["xsense_p"]
        if fingers != 1:
            raise LayoutError("xsense_p is drawn upright as one finger")
        if length + 0.68 > band_top:
            raise LayoutError(f"xsense_p upright is {length + 0.68:.2f} um tall, more than its band's "
                              f"{band_top:.2f} um")
        cell = self.kit.cell(kind, w=width, l=length, ng=1)
        x = SENSE_X
        draw.references.append((cell, x, y, 90))
        draw.fingers[("aux", "xsense_p")] = [1, width, length]
        g0 = y + top
        tracks = {role: g0 + 0.325 + slot * TRACK for slot, role in enumerate(slots) if role}

        # Source strip onto the VDD track
        draw.box("m1", x - width - 0.25, y + 0.04, x, y + 0.25, "VDD")
        draw.via("via1", x - width / 2, y + 0.145, "VDD")
        draw.strap(y + 0.145, [x - width / 2, AUX_SPINES["VDD"]], "VDD")

        # Drain strip to the sense track
        drain = y + length + 0.38 + 0.07
        draw.box("m1", x - width, min(drain, tracks["sense"] - VIA_PAD), x,
                 max(drain + CONT, tracks["sense"] + VIA_PAD), "sense")
        draw.via("via1", x - width / 2, tracks["sense"], "sense")
        draw.strap(tracks["sense"], [x - width / 2, AUX_SPINES["sense"]], "sense")

        # Gate contacts along the right edge, up to the tail_bias track
        count = gate_contacts(length)
        middle = y + 0.34 + length / 2
        draw.box("poly", x + 0.16, y + 0.34, x + 0.46, y + 0.34 + length, "tail_bias")
        for number in range(count):
            cy = middle + (number - (count - 1) / 2) * CONT_PITCH
            draw.box("cont", x + 0.23, cy - CONT / 2, x + 0.39, cy + CONT / 2, "tail_bias")
        reach = (count - 1) / 2 * CONT_PITCH + CONT / 2 + 0.05
        draw.box("m1", x + 0.18, middle - reach, x + 0.44, max(middle + reach, tracks["tail_bias"] + VIA_PAD),
                 "tail_bias")
        draw.via("via1", x + 0.31, tracks["tail_bias"], "tail_bias")
        draw.strap(tracks["tail_bias"], [x + 0.31, AUX_SPINES["tail_bias"]], "tail_bias")
        self.landing("aux", "tail_bias", tracks["tail_bias"])

    def spine_xs(self, column, role):
        if column == "aux":
            return [AUX_SPINES[role]] if role in AUX_SPINES else []
        return [snap(self.centres[column] + x) for x in SPINES.get(role, [])]

    # Vertical extents of a band, from its own y

    def extents(self, name, kind, bar, gate_slots, drain_slots):
        if kind == "ptap":
            return {"activ": (0, 0.3), "psd": (-0.03, 0.33), "m1": (0.02, 0.28), "m2": (0.0, 0.3)}, 0.0
        if kind == "ntap":
            return {"ntap": (0, 0.52), "activ": (0, 0.52), "m1": (0.13, 0.39), "m2": (0.11, 0.41),
                    "nwell": (-0.24, 0.76)}, 0.0
        islands = [island for stage in self.stages for island in stage.get(name, [])] + self.aux.get(name, [])
        height = max(island.width for island in islands)
        drains = max(len(slots) for key, slots in drain_slots.items() if key != "spread")
        top = snap(max(height, 0.29 + TRACK * (drains - 1)))
        if bar:
            gate_top = top + 0.54
        else:
            tracks = 0.325 + TRACK * (len(gate_slots["stage"]) - 1) + VIA_PAD
            if name == "loads":
                # Room for the upright xsense_p up to the gate tracks' top
                top = snap(max(top, SIZES["xsense_p"][2] + 0.68 - tracks))
            gate_top = top + tracks
        extent = {"activ": (0, height), "poly": (-0.18, top + 0.46), "cont": (0.07, top + 0.39),
                  "m1": (0, gate_top), "m2": (0.045, gate_top)}
        if kind == "nmos":
            extent.update({"nact": (0, height), "ngate": (-0.18, top + 0.46)})
        else:
            extent.update({"psd": (-0.3, height + 0.3), "nwell": (-0.31, height + 0.31)})
        return extent, top

    def build(self):
        draw = self.draw
        self.globals, self.bars, self.ties = {}, [], []
        self.band_y, previous = {}, None
        for name, kind, bar, gate_slots, drain_slots in self.plan:
            # Stack each band as low as its spacing to the band below allows
            extent, top = self.extents(name, kind, bar, gate_slots, drain_slots)
            y = 0.0
            if previous:
                old_y, old = previous
                for (lower, upper), space in SPACING.items():
                    if lower in old and upper in extent:
                        y = max(y, old_y + old[lower][1] + space - extent[upper][0])
            y = snap(y)
            self.band_y[name] = (y, kind, top, extent)
            previous = (y, extent)

            # Draw its rows in every column
            if kind in ("nmos", "pmos"):
                for column in range(len(STAGES)):
                    self.draw_band(column, name, kind, bar, gate_slots, drain_slots, y, top,
                                   self.stages[column][name])
                if name in self.aux:
                    self.draw_band("aux", name, kind, bar, gate_slots, drain_slots, y, top, self.aux[name])
                if name == "loads":
                    self.draw_sense(y, top, gate_slots["aux"], extent["m1"][1])
                # Global gate bar across the core
                if bar:
                    low = 0.3 if bar in AUX_SPINES else self.aux_width
                    draw.box("m1", low, y + top + 0.18, self.right - 0.3, y + top + 0.54, bar)
                    self.bars.append((bar, y + top + 0.36, low))
                    if bar in AUX_SPINES:
                        draw.stack(AUX_SPINES[bar], y + top + 0.36, bar, -1)
                        self.landing("aux", bar, y + top + 0.36)
            elif kind == "ptap":
                self.draw_ptap(name, y)
            elif kind == "ntap":
                self.draw_ntap(y)
        self.top = self.band_y["vdd_rail"][0] + 0.76

        # Global gate tracks, then the rest
        for role, pieces in self.globals.items():
            for ty in {ty for ty, _ in pieces}:
                draw.box("m2", self.aux_width + 0.2, ty - WIRE / 2, self.right - 0.3, ty + WIRE / 2, role)
        self.draw_resistors()
        self.draw_wells()
        self.draw_buses()
        self.draw_spines()
        self.draw_labels()

    def draw_ptap(self, name, y):
        draw = self.draw
        length = snap(self.right - 0.6)
        cell = self.kit.cell("ptap1", w=length, l=0.3)
        draw.box("m2", 0.1, y, self.right - 0.1, y + 0.3, "VSS")
        draw.references.append((cell, 0.3, y))
        self.rail_vias(cell, 0.3, y + 0.15, "VSS")
        for column in range(len(STAGES)):
            self.landing(column, "VSS", y + 0.15)
        self.landing("aux", "VSS", y + 0.15)
        self.ties.append(y)

    def draw_ntap(self, y):
        draw = self.draw
        self.rail_y = y + 0.26
        wells = [(centre - self.well_half, centre + self.well_half) for centre in self.centres]
        wells.append(self.aux_well)
        for low, high in wells:
            length = snap(high - low - 2 * 0.5)
            cell = self.kit.cell("ntap1", w=length, l=0.52)
            draw.references.append((cell, snap(low + 0.5), y))
            self.rail_vias(cell, snap(low + 0.5), self.rail_y, "VDD")
        draw.box("m2", 0.1, self.rail_y - 0.15, self.right - 0.1, self.rail_y + 0.15, "VDD")
        for column in range(len(STAGES)):
            self.landing(column, "VDD", self.rail_y)
        self.landing("aux", "VDD", self.rail_y)

    def rail_vias(self, cell, origin, y, net):
        """Via1 along the Metal1 of a tap cell."""
        boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (8, 0)]
        (low, _), (high, _) = max(boxes, key=lambda box: box[1][0] - box[0][0])
        x = origin + low + VIA_PAD
        while x <= origin + high - VIA_PAD + 1e-6:
            self.draw.via("via1", x, y, net)
            x += RAIL_VIA_PITCH

    @property
    def aux_well(self):
        return MARGIN, self.aux_well_high

    def draw_wells(self):
        draw = self.draw
        low = self.band_y["loads"][0] - 0.31
        high = self.band_y["vdd_rail"][0] + 0.76
        park_y, _, _, park_extent = self.band_y["park"]
        psd_high = park_y + park_extent["psd"][1]
        wells = [(centre - self.well_half, centre + self.well_half) for centre in self.centres] + [self.aux_well]
        for left, right in wells:
            draw.box("nwell", left, low, right, high)
            draw.box("psd", left + 0.31 - 0.18, low + 0.01, right - 0.31 + 0.18, psd_high)

    def draw_resistors(self):
        """Two resistors a stage, side by side across each stage edge, and a dummy at each end."""
        draw = self.draw
        kind, width, length, _ = SIZES["xres_n"]
        cell = self.kit.cell(kind, w=width, l=length)
        origin = snap(self.rail_y - length - 0.28)
        head = snap(origin - 0.28)
        edges = [self.aux_width + index * self.width for index in range(len(STAGES) + 1)]
        places = []
        for index, edge in enumerate(edges):
            if index > 0:
                places.append((snap(edge - self.res_offset), index - 1, "outp"))
            if index < len(STAGES):
                places.append((snap(edge + self.res_offset), index, "outn"))
        places = ([(snap(edges[0] - self.res_offset), None, "dummy")] + places +
                  [(snap(edges[-1] + self.res_offset), None, "dummy")])
        for x, column, role in places:
            draw.references.append((cell, snap(x - width / 2), origin))
            for dx in ((-0.25, 0.25) if width >= 0.9 else (0.0,)):
                draw.via("via1", x + dx, self.rail_y, "VDD")
            if role == "dummy":
                draw.stack(x, head, "VDD")
                draw.via("via2", x, head, "VDD")
                draw.box("m3", x - WIRE / 2, head - VIA_PAD, x + WIRE / 2, self.rail_y + VIA_PAD, "VDD")
                draw.via("via2", x, self.rail_y, "VDD")
                continue
            net = self.net(column, role)
            spine = self.spine_xs(column, role)[0]
            draw.stack(x, head, net)
            draw.via("via2", x, head, net)
            draw.box("m3", min(x - VIA_PAD, spine - WIRE / 2), head - WIRE / 2, max(x + VIA_PAD, spine + WIRE / 2),
                     head + WIRE / 2, net)
            self.reach.setdefault((column, role), []).append(head)

    def draw_buses(self):
        """Ring phases on Metal4 and Metal5, spread evenly over the pair and secondary pair rows."""
        draw = self.draw
        low = self.band_y["pair"][0] + 0.3
        high = self.band_y["secpair"][0] + self.band_y["secpair"][2]
        pitch = max(TRACK, 2 * GRID * int((high - low) / (len(BUSES) - 1) / (2 * GRID)))
        self.bus_y = {net: snap(low + slot * pitch) for slot, net in enumerate(BUSES)}
        self.bus_layer = {net: BUS_LAYERS[slot % 2] for slot, net in enumerate(BUSES)}
        taps = {net: [] for net in BUSES}
        for column in range(len(STAGES)):
            for role in ("outn", "outp", "inp", "inn", "secp", "secn"):
                net = self.net(column, role)
                taps[net] += self.spine_xs(column, role)
                self.bus_taps.setdefault((column, role), []).append(self.bus_y[net])
        taps["VSS"] = [AUX_SPINES["VSS"], self.right - 0.5]
        self.bus_taps.setdefault(("aux", "VSS"), []).append(self.bus_y["VSS"])
        self.bus_span = {}
        for net in BUSES:
            partner = {"p": "n", "n": "p"}.get(net[0], "") + net[1:] if net != "VSS" else net
            xs = taps[net] + taps.get(partner, [])
            self.bus_span[net] = (min(xs) - VIA_PAD, max(xs) + VIA_PAD)
            y = self.bus_y[net]
            layer = self.bus_layer[net]
            draw.box(layer, min(xs) - VIA_PAD, y - WIRE / 2, max(xs) + VIA_PAD, y + WIRE / 2, net)

            # The shield is drawn on both layers, so the Metal5 pair either side of it sees it too
            if net == "VSS":
                draw.box("m5", min(xs) - VIA_PAD, y - WIRE / 2, max(xs) + VIA_PAD, y + WIRE / 2, net)
                draw.via("via4", AUX_SPINES["VSS"], y, net)

            # Metal5 taps stand on a Metal4 pad over the spine's Via3
            if layer == "m5":
                for x in taps[net]:
                    draw.via("via4", x, y, net)
                    draw.box("m4", x - WIRE / 2, y - MIN_STRAP / 2, x + WIRE / 2, y + MIN_STRAP / 2, net)

    def draw_spines(self):
        draw = self.draw
        placed = []
        for column in list(range(len(STAGES))) + ["aux"]:
            roles = AUX_SPINES if column == "aux" else SPINES
            for role in roles:
                own = [self.tracks, self.reach, self.bus_taps]
                ys = [y for table in own for y in table.get((column, role), [])]
                partner = PARTNER.get(role)
                if partner:
                    ys += [y for table in own for y in table.get((column, partner), [])]
                if len(ys) < 2:
                    if ys:
                        raise LayoutError(f"the {role} spine of column {column} has a single landing")
                    continue
                low, high = min(ys) - VIA_PAD, max(ys) + VIA_PAD
                net = self.net(column, role)
                for x in self.spine_xs(column, role):
                    for other in placed:
                        if abs(other[0] - x) < TRACK - 1e-6 and other[1] < high + 0.21 and low < other[2] + 0.21:
                            raise LayoutError(f"the {role} spine of column {column} at {x:.2f} um meets {other[3]}")
                    placed.append((x, low, high, f"{role} of column {column}"))
                    draw.box("m3", x - WIRE / 2, low, x + WIRE / 2, high, net)
                    for y in sorted(set(self.tracks.get((column, role), []))):
                        draw.via("via2", x, y, net)
                    for y in sorted(set(self.bus_taps.get((column, role), []))):
                        draw.via("via3", x, y, net)

    def draw_labels(self):
        draw = self.draw
        labels = [("VSS", "m2", 0.5, self.band_y["vss_rail"][0] + 0.15),
                  ("VDD", "m2", 0.5, self.rail_y)]
        for bar, y, low in self.bars:
            if bar not in [label[0] for label in labels]:
                labels.append((bar, "m1", low + 0.3, y))
        for role, pieces in self.globals.items():
            labels.append((role, "m2", self.aux_width + 0.5, pieces[0][0]))
        for net in BUSES:
            if net != "VSS":
                labels.append((net, self.bus_layer[net], self.bus_span[net][0] + 0.2, self.bus_y[net]))
        for column in range(len(STAGES)):
            y = self.tracks[(column, "common")][0]
            labels.append((self.net(column, "common"), "m3", self.spine_xs(column, "common")[0], y))
        ys = self.tracks[("aux", "hold_b")]
        labels.append(("hold_b", "m3", AUX_SPINES["hold_b"], ys[0]))
        missing = set(CORE_PORTS + PROBES) - {label[0] for label in labels}
        if missing:
            raise LayoutError(f"no label for {', '.join(sorted(missing))}")
        draw.labels = labels


# Checks

def check_sizes(drawing, stage_devices):
    for column in range(len(STAGES)):
        missing = stage_devices - {device for (drawn, device) in drawing.fingers if drawn == column}
        if missing:
            raise LayoutError(f"stage {column + 1} draws no {', '.join(sorted(missing))}")
    for (column, device), (count, width, length) in drawing.fingers.items():
        kind, total, netlist_length, fingers = SIZES[size_row(device)[0]]
        if count != fingers or abs(width - total) > 1e-3 or abs(length - netlist_length) > 1e-6:
            raise LayoutError(f"{device} drawn as {count} fingers, {width:.3f} um, but the table has "
                              f"{fingers} fingers, {total:.3f} um")


def wire_balance(drawing):
    totals = {}
    for layer, x0, y0, x1, y1, net in drawing.shapes:
        if net is None:
            continue
        entry = totals.setdefault(net, {})
        entry[layer] = entry.get(layer, 0.0) + (1 if layer.startswith("via") else (x1 - x0) * (y1 - y0))
    unequal = []
    for stage in STAGES:
        p, n = stage[4], stage[5]
        first, second = totals.get(p, {}), totals.get(n, {})
        text = []
        for layer in sorted(set(first) | set(second)):
            a, b = first.get(layer, 0), second.get(layer, 0)
            text.append(f"{layer} {a:g}/{b:g}" if layer.startswith("via") else f"{layer} {a:.3f}/{b:.3f} um2")
            if abs(a - b) > 1e-6:
                unequal.append(f"{p}/{n} {layer}")
        report(f"wire {p}/{n}: {', '.join(text)}")
    return unequal


def latch_up(core):
    """Farthest N+ row edge from a substrate tie."""
    worst = 0.0
    for name, (y, kind, top, extent) in core.band_y.items():
        if kind == "nmos":
            for edge in (y, y + extent["activ"][1]):
                worst = max(worst, min(max(tie - edge, edge - tie - 0.3, 0.0) for tie in core.ties))
    return worst


def write(core, path):
    drawing = core.draw
    library = gdstk.Library("ring_core", unit=1e-6, precision=1e-9)
    for cell in core.kit.cells.values():
        library.add(cell)
    top = library.new_cell("ring_core")
    for layer, x0, y0, x1, y1, net in drawing.shapes:
        number, datatype = LAYERS[layer]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for cell, x, y, *turn in drawing.references:
        top.add(gdstk.Reference(cell, (x, y), rotation=math.radians(turn[0]) if turn else 0))
    for text, layer, x, y in drawing.labels:
        number, texttype = TEXT[layer]
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the ring core with the kit's PCells.")
    parser.add_argument("--netlist", default="spice/ring_core.spice", help="ring_core netlist (includes delay_cell)")
    parser.add_argument("--output", default="build/layout/ring_core.gds")
    parser.add_argument("--cells", default="build/layout/pcells", help="folder for the PCell GDS files")
    arguments = parser.parse_args()

    try:
        devices, stage_devices = check_netlist(arguments.netlist)
        report(f"{devices} devices of {arguments.netlist} match the size table")
        core = Core(Kit(arguments.cells, os.environ.get("PYTHON_EXE", sys.executable)))
        core.build()
        check_sizes(core.draw, stage_devices)
        width, height = core.right, core.top - core.band_y["vss_rail"][0]
        report(f"stage {core.width:.2f} um wide; core {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
        distance = latch_up(core)
        report(f"farthest N+ row edge from a substrate tie {distance:.1f} um (LU.b: {TIE_LU:.0f})")
        if distance > TIE_LU:
            raise LayoutError("a substrate tie is too far away")
        unequal = wire_balance(core.draw)
        if unequal:
            raise LayoutError(f"unequal wire on {', '.join(unequal)}")
        write(core, arguments.output)
    except LayoutError as error:
        sys.exit(f"ring_core: {error}")
    report(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
