"""Merge the parallel fingers, unit capacitors and series resistor segments of a Magic
extraction into single instances, so the whole stage simulates each switch or resistor
as one device rather than a hundred.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice

Series rppd segments merge through every inner node that is no port and joins exactly
two segment ends of the same width, body and b, and nothing else but wire capacitance.
The merged resistor has the summed length plus the body length that matches the heads
at its inner nodes, so its resistance is that of the segments. A chain of short
segments, where that length would pass 0.8% of the sum, is left as drawn. The inner
nodes' wire capacitors move to the two ends of the merged resistor, split by their
distance along it, so all of Magic's capacitance is kept.

Transistors then merge when model, gate, bulk, the unordered drain and source pair and
every size but the junctions agree (a finger turned round swaps ad with as and pd with
ps); cap_cmim units and rppd resistors merge when both ends and the size agree. Devices
with every terminal on one net are dropped, nets that only wire capacitors reach are
eliminated exactly, and wire capacitors between the same two nets are summed. Every
other line passes through unchanged.
"""

import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")

# the kit's rppd has 35e-6/w ohm in each head and 260 ohm a square, so the two heads
# at an inner node weigh as much as 0.269 um of body at any width
HEAD_LENGTH = 2 * 35e-6 / 260.0
# beyond this the merged length strays too far from the drawn segments for LVS (1%)
MOST_ADDED = 0.008


def number(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def params_of(fields):
    return dict(item.split("=", 1) for item in fields)


def is_rppd(fields):
    return len(fields) >= 5 and fields[0][0] in "Xx" and fields[4] == "rppd"



def mos_key(fields):
    """Key and junction sizes of one finger, drain and source in a fixed order."""
    name, drain, gate, source, bulk, model = fields[:6]
    params = params_of(fields[6:])
    if (source, drain) < (drain, source):
        drain, source = source, drain
        params = {SWAP.get(key, key): value for key, value in params.items()}
    junction = [number(params.pop(key, "0")) for key in JUNCTION]
    return ("mos", model, drain, gate, source, bulk, tuple(sorted(params.items()))), junction


def cap_key(fields):
    name, top, bottom, model = fields[:4]
    return ("cap", model, top, bottom, tuple(sorted(fields[4:])))


def res_key(fields):
    name, first, second, body, model = fields[:5]
    first, second = sorted((first, second))
    return ("res", model, first, second, body, tuple(sorted(fields[5:])))


def device_nodes(fields):
    """Nodes of a device line other than a wire capacitor."""
    if fields[0][0] in "Xx":
        for index, field in enumerate(fields[1:], 1):
            if field in MOS or field in ("rppd", "cap_cmim") or "=" in field:
                return fields[1:index]
        return fields[1:-1]
    return fields[1:3]


def merge_series(lines, ports):
    """Join series rppd segments; returns the new lines, the merged resistors and the
    segments they replace."""
    uses = defaultdict(int)
    ends = defaultdict(list)
    for index, fields in enumerate(lines):
        if not fields or fields[0][0] in "*.+" or fields[0][0] in "Cc":
            continue
        for node in device_nodes(fields):
            uses[node] += 1
        if is_rppd(fields):
            for node in fields[1:3]:
                ends[node].append(index)

    def kind(index):
        fields = lines[index]
        params = params_of(fields[5:])
        params.pop("l", None)
        return (fields[3], tuple(sorted(params.items())))

    # an inner node joins two segment ends and nothing else
    inner = set()
    for node, segments in ends.items():
        if node in ports or node in ("0", "gnd") or len(segments) != 2 or uses[node] != 2:
            continue
        first, second = segments
        if first != second and kind(first) == kind(second):
            inner.add(node)

    # walk each chain from an outer end
    taken = set()
    chains = []
    for start, fields in enumerate(lines):
        if start in taken or not fields or not is_rppd(fields):
            continue
        a, b = fields[1:3]
        if a not in inner and b not in inner:
            continue
        if a in inner and b in inner:
            continue
        outer, node = (a, b) if b in inner else (b, a)
        path = [start]
        positions = []
        length = number(params_of(fields[5:])["l"])
        while node in inner:
            positions.append((node, length))
            following = [i for i in ends[node] if i != path[-1]][0]
            path.append(following)
            segment = lines[following]
            length += number(params_of(segment[5:])["l"])
            node = segment[2] if segment[1] == node else segment[1]
        taken.update(path)
        if (len(path) - 1) * HEAD_LENGTH > MOST_ADDED * length:
            continue
        if len(path) < 4:
            chains.append((outer, node, path, positions, length))
            continue
        # two halves: lumping a long leg's wire capacitance at its two ends alone moved the
        # lattice phase by 0.14 degree
        middle = min(range(len(positions)), key=lambda k: abs(positions[k][1] - length / 2))
        joint, at = positions[middle]
        chains.append((outer, joint, path[:middle + 1], positions[:middle], at))
        chains.append((joint, node, path[middle + 1:],
                       [(inner_node, position - at) for inner_node, position in positions[middle + 1:]],
                       length - at))

    moved = {}
    replace = {}
    drop = set()
    for outer, last, path, positions, length in chains:
        for node, position in positions:
            moved[node] = (outer, last, position / length)
        head = lines[path[0]]
        params = params_of(head[5:])
        params["l"] = f"{(length + (len(path) - 1) * HEAD_LENGTH) * 1e6:.6g}u"
        sizes = [f"{key}={value}" for key, value in params.items()]
        replace[path[0]] = [head[0], outer, last, head[3], head[4], *sizes]
        drop.update(path[1:])

    result = []
    for index, fields in enumerate(lines):
        if index in drop:
            continue
        if index in replace:
            result.append(replace[index])
            continue
        if fields and fields[0][0] in "Cc" and (fields[1] in moved or fields[2] in moved):
            result.extend(split_capacitor(fields, moved))
            continue
        result.append(fields)
    return result, len(chains), sum(len(chain[2]) for chain in chains)


def split_capacitor(fields, moved):
    """A wire capacitor on inner nodes, shared between the chain ends by distance."""
    name, first, second, value = fields[:4]
    shares = [[(first, 1.0)], [(second, 1.0)]]
    for side, node in enumerate((first, second)):
        if node in moved:
            outer, last, fraction = moved[node]
            shares[side] = [(outer, 1.0 - fraction), (last, fraction)]
    capacitance = number(value)
    pieces = []
    for node_a, weight_a in shares[0]:
        for node_b, weight_b in shares[1]:
            share = capacitance * weight_a * weight_b
            # both ends on one net: no charge moves through it
            if node_a == node_b or share == 0.0:
                continue
            pieces.append([f"{name}_{len(pieces)}", node_a, node_b, f"{share:.6g}", *fields[4:]])
    return pieces


def drop_shorted(lines):
    """Dummies with every terminal on one net carry no current and load nothing."""
    kept = []
    dropped = 0
    for fields in lines:
        if fields and fields[0][0] in "Xx" and len(set(device_nodes(fields))) == 1:
            dropped += 1
            continue
        kept.append(fields)
    return kept, dropped


def eliminate_floating(lines):
    """Nets that only wire capacitors reach, gone by a star-mesh transform.

    Magic gives each rppd body a net of its own, tied to nothing but its capacitors
    (and to ground by 1e15 ohm), which adds an unknown and a dense clique of coupling to
    every simulation. A node held only by capacitors C_i is replaced exactly by
    C_i * C_j / sum(C) between each pair of its neighbours.
    """
    floating = set()
    for fields in lines:
        if fields and fields[0][0] in "Rr" and fields[2] == "0" and number(fields[3]) >= 1e12:
            floating.add(fields[1])
    for fields in lines:
        if fields and fields[0][0] not in "*.+Cc" and not (fields[0][0] in "Rr" and fields[1] in floating):
            floating.difference_update(fields[1:])

    capacitors = defaultdict(float)
    names = {}
    result = []
    for fields in lines:
        if fields and fields[0][0] in "Rr" and fields[1] in floating:
            continue
        if fields and fields[0][0] in "Cc" and len(fields) == 4:
            pair = tuple(sorted(fields[1:3]))
            if pair[0] in floating or pair[1] in floating:
                capacitors[pair] += number(fields[3])
                names.setdefault(pair, fields[0])
                continue
        result.append(fields)

    around = defaultdict(dict)
    for (a, b), value in capacitors.items():
        around[a][b] = around[a].get(b, 0.0) + value
        around[b][a] = around[b].get(a, 0.0) + value
    serial = 0
    for node in sorted(floating):
        neighbours = around.pop(node, {})
        total = sum(neighbours.values())
        for other in neighbours:
            del around[other][node]
        others = sorted(neighbours)
        for index, a in enumerate(others):
            for b in others[index + 1:]:
                share = neighbours[a] * neighbours[b] / total
                around[a][b] = around[a].get(b, 0.0) + share
                around[b][a] = around[b].get(a, 0.0) + share
    # the new capacitors go inside the subcircuit, ahead of its .ends
    ends = next((index for index, fields in enumerate(result)
                 if fields and fields[0].lower() == ".ends"), len(result))
    added = []
    for a in sorted(around):
        for b in sorted(around[a]):
            if a < b and around[a][b] > 0.0:
                serial += 1
                added.append([f"Cf{serial}", a, b, f"{around[a][b]:.6g}"])
    return result[:ends] + added + result[ends:], len(floating)


def sum_wire_capacitors(lines):
    """One wire capacitor for each pair of nets."""
    totals = {}
    result = []
    for fields in lines:
        if fields and fields[0][0] in "Cc" and len(fields) == 4:
            pair = tuple(sorted(fields[1:3]))
            if pair not in totals:
                totals[pair] = [fields[0], 0.0]
                result.append(pair)
            totals[pair][1] += number(fields[3])
            continue
        result.append(fields)
    return [[totals[line][0], *line, f"{totals[line][1]:.6g}"] if isinstance(line, tuple) else line
            for line in result]


def main(source_path, merged_path):
    lines = [line.split() for line in open(source_path)]
    ports = set()
    for fields in lines:
        if fields and fields[0].lower() == ".subckt":
            ports.update(fields[2:])
    before = sum(1 for fields in lines if fields and fields[0][0] in "Xx")
    lines, chains, segments = merge_series(lines, ports)
    lines, dummies = drop_shorted(lines)
    lines, floating = eliminate_floating(lines)
    lines = sum_wire_capacitors(lines)

    groups = {}
    order = []
    out_lines = []
    for fields in lines:
        key = None
        junction = None
        if fields and fields[0][0] in "Xx" and not any(field.startswith("m=") for field in fields):
            if len(fields) >= 6 and fields[5] in MOS:
                key, junction = mos_key(fields)
            elif len(fields) >= 4 and fields[3] == "cap_cmim":
                key = cap_key(fields)
            elif is_rppd(fields):
                key = res_key(fields)
        if key is None:
            out_lines.append(" ".join(fields))
            continue
        if key not in groups:
            groups[key] = [fields[0], 0, [0.0] * len(JUNCTION)]
            order.append(key)
            out_lines.append(key)
        groups[key][1] += 1
        if junction:
            groups[key][2] = [total + value for total, value in zip(groups[key][2], junction)]

    # fingers at the ends of a row have larger junctions than inner ones; the merged
    # device takes their mean, which keeps every total area and perimeter
    with open(merged_path, "w") as out:
        out.write(f"* merged by layout/merge_fingers.py from {source_path}\n")
        for line in out_lines:
            if isinstance(line, str):
                out.write(line + "\n")
                continue
            name, count, junction = groups[line]
            if line[0] == "mos":
                _, model, drain, gate, source, bulk, params = line
                nodes = [drain, gate, source, bulk, model]
                sizes = [f"{key}={total / count:.6g}" for key, total in zip(JUNCTION, junction)]
                sizes += [f"{key}={value}" for key, value in params]
            elif line[0] == "res":
                _, model, first, second, body, params = line
                nodes = [first, second, body, model]
                sizes = list(params)
            else:
                _, model, top, bottom, params = line
                nodes = [top, bottom, model]
                sizes = list(params)
            out.write(" ".join([name, *nodes, *sizes, f"m={count}"]) + "\n")
    after = sum(1 for line in out_lines if not isinstance(line, str) or line[:1] in "Xx")
    print(f"{merged_path}: {before} devices in {after} instances, "
          f"{segments} series segments in {chains} resistors, {dummies} shorted dummies dropped, "
          f"{floating} floating nets eliminated")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
