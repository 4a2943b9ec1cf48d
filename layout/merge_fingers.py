"""Merge the parallel fingers and unit capacitors of a Magic extraction into m-multiplied
instances, so the whole stage simulates each switch as one device rather than a hundred.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice

Transistors merge when model, gate, bulk, the unordered drain and source pair and every
size parameter agree (a finger turned round swaps ad with as and pd with ps); cap_cmim
units merge when both plates and the size agree. Resistors, wire capacitors and every
other line pass through unchanged, so all of Magic's capacitance is kept.
"""

import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def mos_key(fields):
    name, drain, gate, source, bulk, model = fields[:6]
    params = dict(item.split("=", 1) for item in fields[6:])
    if (source, drain) < (drain, source):
        drain, source = source, drain
        params = {SWAP.get(key, key): value for key, value in params.items()}
    return ("mos", model, drain, gate, source, bulk, tuple(sorted(params.items())))


def cap_key(fields):
    name, top, bottom, model = fields[:4]
    return ("cap", model, top, bottom, tuple(sorted(fields[4:])))


def main(source_path, merged_path):
    groups = {}
    order = []
    lines = []
    for line in open(source_path):
        fields = line.split()
        key = None
        if fields and fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in MOS:
            if not any(field.startswith("m=") for field in fields[6:]):
                key = mos_key(fields)
        elif fields and fields[0][0] in "Xx" and len(fields) >= 4 and fields[3] == "cap_cmim":
            if not any(field.startswith("m=") for field in fields[4:]):
                key = cap_key(fields)
        if key is None:
            lines.append(line.rstrip("\n"))
            continue
        if key not in groups:
            groups[key] = [fields[0], 0]
            order.append(key)
            lines.append(key)
        groups[key][1] += 1

    devices = 0
    with open(merged_path, "w") as out:
        out.write(f"* merged by layout/merge_fingers.py from {source_path}\n")
        for line in lines:
            if isinstance(line, str):
                out.write(line + "\n")
                continue
            name, count = groups[line]
            devices += count
            if line[0] == "mos":
                _, model, drain, gate, source, bulk, params = line
                nodes = [drain, gate, source, bulk, model]
            else:
                _, model, top, bottom, params = line
                nodes = [top, bottom, model]
            sizes = [f"{key}={value}" for key, value in params] if line[0] == "mos" else list(params)
            out.write(" ".join([name, *nodes, *sizes, f"m={count}"]) + "\n")
    print(f"{merged_path}: {devices} devices in {len(order)} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
