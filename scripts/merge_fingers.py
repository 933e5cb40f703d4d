"""Merge the parallel fingers of Magic's extracted ring_core into multi-finger devices.

Generator of build/extracted/ring_core_merged.spice (not committed), which the signoff
configurations simulate in place of Magic's netlist (the cell's `extracted` key).

Magic writes each gate stripe of a multi-finger PCell as a device of its own, so the drawn
core is 422 PSP instances, and every transient pays for each one. The fingers that share
model, gate, bulk, length, finger width and the same two diffusion nets (in either order) are
one device of the kit's, with ng the number of fingers, w their total width, and ad, as, pd and
ps their sums. Where Magic gave a finger as = 0 (it puts a shared diffusion's whole area on one
finger), the kit's sg13_lv_nmos and sg13_lv_pmos compute all four from the finger's width,
w x z1 and 2 (w + z1), so the sums count that finger with those values, as the simulation of
Magic's own netlist does. Capacitors, resistors and every other line pass unchanged.

    python3 scripts/merge_fingers.py MAGIC.spice MERGED.spice
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the kit's per-finger defaults in sg13_lv_nmos and sg13_lv_pmos (z1 and wmin)
KIT_Z1 = 0.34e-6
KIT_WMIN = 0.15e-6
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)")


class MergeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if match is None or match.group(2).lower() not in SCALE:
        raise MergeError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def mos_finger(tokens, where):
    """(key, drain, source, ad, as, pd, ps) of one extracted MOS finger."""
    if len(tokens) < 6:
        raise MergeError(f"{where}: a MOS device needs four nets and a model")
    drain, gate, source, bulk, model = tokens[1:6]
    params = {}
    for token in tokens[6:]:
        if token.count("=") != 1:
            raise MergeError(f"{where}: cannot read the parameter {token!r}")
        name, text = token.split("=")
        params[name.lower()] = text
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in params:
            raise MergeError(f"{where}: no {name} on the device")
    extra = set(params) - {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
    if extra or params.get("pre_layout", "0") != "0":
        raise MergeError(f"{where}: parameters the merge does not carry: {sorted(extra) or 'pre_layout'}")
    w = value(params["w"], where)
    length = value(params["l"], where)
    ad, as_, pd, ps = (value(params[name], where) for name in ("ad", "as", "pd", "ps"))
    if as_ <= 1e-50:
        # the kit's own values for one finger, which it takes when as is zero
        width = max(w, KIT_WMIN)
        as_ = ad = width * KIT_Z1
        ps = pd = 2 * (width + KIT_Z1)
    if drain > source:
        drain, source, ad, as_, pd, ps = source, drain, as_, ad, ps, pd
    key = (model, drain, gate, source, bulk, length, w)
    return key, ad, as_, pd, ps


def merge(lines):
    """The merged lines, and the numbers of fingers and devices."""
    out = []
    groups = None
    fingers = devices = 0
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        lower = line.lower()
        if lower.startswith(".subckt"):
            if groups is not None:
                raise MergeError(f"{where}: a .subckt inside a .subckt")
            groups = OrderedDict()
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if groups is None:
                raise MergeError(f"{where}: .ends with no .subckt")
            for index, (key, parts) in enumerate(groups.items()):
                model, drain, gate, source, bulk, length, w = key
                count = len(parts)
                ad, as_, pd, ps = (sum(part[i] for part in parts) / count for i in range(4))
                out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={w:.6g} "
                           f"l={length:.6g} m={count} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} "
                           f"ps={ps:.6g} pre_layout=0")
                devices += 1
            groups = None
            out.append(line)
            continue
        tokens = line.split()
        if groups is not None and tokens and tokens[0][0] in "xX" and len(tokens) > 5 \
                and tokens[5] in MOS_MODELS:
            key, *sizes = mos_finger(tokens, where)
            groups.setdefault(key, []).append(sizes)
            fingers += 1
            continue
        if groups is not None and tokens and tokens[0][0] in "xX" and \
                any(model in line for model in MOS_MODELS):
            raise MergeError(f"{where}: a MOS device the merge cannot read: {line.strip()}")
        out.append(line)
    if groups is not None:
        raise MergeError("the netlist ends inside a .subckt")
    if fingers == 0:
        raise MergeError("no MOS finger found")
    return out, fingers, devices


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's netlist, from signoff extract")
    parser.add_argument("merged", help="the netlist to write")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            lines = handle.read().splitlines()
        out, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    header = [f"* generated by scripts/merge_fingers.py from {args.extracted}: "
              f"{fingers} fingers merged into {devices} devices"]
    with open(args.merged, "w") as handle:
        handle.write("\n".join(header + out) + "\n")
    print(f"merge_fingers: {fingers} fingers in {devices} devices, written to {args.merged}")


if __name__ == "__main__":
    main()
