#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py   parallel fingers of an extracted netlist as one device
# ----------------------------------------------------------------------------
"""Merge the parallel MOS fingers of Magic's flat netlist.

Magic writes every finger of the drawn core as a device of its own, 276 in
all. Fingers on the same four nets (drain and source either way round) with
the same model, width and length become one device with m, and a finger
given as=0 first takes the junctions that the kit's subcircuit would compute
for it, so the merged netlist is the circuit that the kit reads from Magic's.
PSP's own finger count (ng) is not used, because it gave two 2 um fingers
13 % less gate capacitance than the same fingers as two devices. Devices
with all four terminals on one net are dropped.

    merge_fingers.py IN OUT
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
KIT_Z1 = 0.34e-6     # source and drain length of sg13_lv_nmos and _pmos
KIT_WMIN = 0.15e-6   # least finger width in the same formulas
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """Return (name, nets, model, params) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        params[key] = text
    return fields[0], fields[1:5], fields[5], params


def junctions(params):
    """Junction areas as the kit's subcircuit takes them.

    A finger given as=0 gets both junctions from the kit's own formulas for
    one finger, so a merged group must carry those values to stay equal.
    """
    areas = {key: value(params[key]) for key in ("ad", "as", "pd", "ps")}
    if areas["as"] <= 1e-50:
        width = max(value(params["w"]), KIT_WMIN)
        areas["ad"] = areas["as"] = width * KIT_Z1
        areas["pd"] = areas["ps"] = 2 * (width + KIT_Z1)
    return areas


def merge(lines):
    groups = {}
    out = []
    fingers = dropped = 0
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, params = device
        if "ng" in params or "m" in params:
            raise ValueError(f"{name}: an extracted finger with ng or m")
        if drain == gate == source == bulk:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in ("ad", "as", "pd", "ps")))
        key = (ends, gate, bulk, model, rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source,
                           "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        # a finger drawn the other way round adds its source to the drain
        flip = drain != group["drain"]
        areas = junctions(params)
        for area, other in (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd")):
            group[area] += areas[other if flip else area]

    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        _, gate, bulk, model, rest = entry
        group = groups[entry]
        drain, source = group["drain"], group["source"]
        params = dict(rest)
        count = group["count"]
        fields = [group["name"], drain, gate, source, bulk, model,
                  f"ad={group['ad'] / count / 1e-12:.6g}p",
                  f"pd={group['pd'] / count / 1e-6:.6g}u",
                  f"as={group['as'] / count / 1e-12:.6g}p",
                  f"ps={group['ps'] / count / 1e-6:.6g}u"]
        fields += [f"{k}={v}" for k, v in params.items()]
        if count > 1:
            fields.append(f"m={count}")
        text.append(" ".join(fields) + "\n")
    return text, fingers, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py IN OUT")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    text, before, after, dropped = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("* parallel fingers merged by layout/merge_fingers.py\n")
        handle.writelines(text)
    print(f"{argv[2]}: {before} devices in, {after} out, "
          f"{dropped} shorted dummies dropped")


if __name__ == "__main__":
    main(sys.argv)
