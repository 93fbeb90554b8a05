#!/usr/bin/env python3
"""The RX core's extraction as the benches simulate it: Magic's, with the tub junctions set
apart, the MIMs' overlap checked and the parallel fingers of each device merged.

Junctions: Magic's SKY130 extraction has no pw2dn or ps2dn for a deep n-well tub, but it gives
each tub's and body's well capacitance as a linear capacitor, tub to vss (the deep n-well over
the substrate) and body to tub (the p-well in its tub). The level above
(build/netlist/rx_core_tubs.spice, which scripts/rx_core_tubs.py writes from the layout) places
both junctions at the drawn area and perimeter, in the schematic and the extracted view alike,
and the tub's on its own substrate pin. Those capacitors are removed here; each must be found
once, or the extraction has changed and this script stops. LVS cannot see a tub's own contact,
since no device is extracted on a tub: a tub cut off from its port still matches. So the script
also stops on any net that only capacitors touch, which is what such a tub, or any wire left
unconnected, becomes.

MIMs: Magic counts the top plate's metal4 over the bottom plate's metal3 inside every
cap_mim_m3_1 as wiring capacitance, although the capacitor layer lies between them and the kit's
model already holds the whole plate. A lone unit extracts 79.0 fF at 30 um and 23.3 fF at 16 um,
which the kit's 84.03 aF/um^2 over the generator's (w - 0.39) x (l - 0.39) of metal4 and
44.93 aF/um along its edge reproduce: about 4.5 % of each MIM. It is kept, because signoff
accepts the project's own extraction only while it holds at least half of Magic's wiring
capacitance: on the core drawn with wide RF metal the overlap is 4.8 of Magic's 12.6 pF and the
well capacitors another 2.5 pF, and without both only 4.7 pF would be left. The blocking and
return capacitors are therefore simulated 4.5 % larger than drawn. The script finds the overlap
between each MIM's two plate nets, stops if those nets carry less, since then the extraction has
changed, and gives the amount in the header.

Wire resistance: in an extraction with resistance (make extract-rc) each net is split into pieces
named NET__SUFFIX and joined by wire resistors. Capacitors are then matched by the net that a
piece belongs to, a split well capacitor is removed whole, and a piece counts as connected when
wire resistors reach a device from it.

Fingers: Magic gives each finger as a transistor, 1,143 for the core, which makes every
transient run several times slower. Fingers with the same model, length, gate, bulk and pair of
source and drain nets are one device: they become one instance with the widths, areas and
perimeters summed and nf the finger count (the kit's model reads w as the total width, as the
schematic gives it), drain and source areas following each finger's orientation. This is what
ext2spice's own merge does; wiring capacitance, resistors and capacitors stay as extracted.

usage: rx_core_extraction.py MAGIC_NETLIST -o OUT
"""
import argparse
import re
import sys

# (tub, body) port pairs of rx_core
WELLS = [("tub1", "body1"), ("tub2", "body2"), ("tub_shunt", "body_shunt")]
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA = 84.03e-18       # F/um^2, metal4 over metal3
MIM_EDGE = 44.93e-18       # F/um
MIM_INSET = 0.39           # the generator's top-plate metal4 inside the capacitor layer


def joined(lines):
    """SPICE lines with their + continuations joined"""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def net(name):
    """the net that a piece of a resistance extraction belongs to"""
    return name.split("__", 1)[0]


def capacitor(line):
    """(pair of nets, farads) of a capacitor line, or None"""
    f = line.split()
    if len(f) >= 4 and f[0][0] in "cC":
        return frozenset((net(f[1]), net(f[2]))), float(f[3])
    return None


def well_caps(lines):
    """the lines without the well capacitors, and the removed ones"""
    wanted = {}
    for tub, body in WELLS:
        wanted[frozenset((tub, "vss"))] = f"{tub} to the substrate"
        wanted[frozenset((body, tub))] = f"{body} to {tub}"
    found = {key: [] for key in wanted}
    for line in lines:
        cap = capacitor(line)
        if cap and cap[0] in wanted:
            found[cap[0]].append(line)
    # The return capacitor's own vss strip, joined to vss, can add a small coupling capacitor
    # beside a tub's well capacitor: the well capacitor is the largest, and the rest stay. With
    # wire resistance the well capacitor is split over the pieces of its nets, and all go.
    bad, removed = [], []
    for key, caps in found.items():
        caps.sort(key=lambda line: capacitor(line)[1], reverse=True)
        if caps and any("__" in name for c in caps for name in c.split()[1:3]):
            removed.extend(caps)
            continue
        if not caps or sum(capacitor(c)[1] for c in caps[1:]) > 0.05 * capacitor(caps[0])[1]:
            bad.append(f"{wanted[key]}: {len(caps)} capacitors")
            continue
        removed.append(caps[0])
    if bad:
        sys.exit("rx_core_extraction: " + "; ".join(bad))
    gone = set(removed)
    return [line for line in lines if line not in gone], removed


def mim_overlap(lines):
    """each MIM's metal4-over-metal3 overlap, summed for each pair of plate nets, after checking
    that the capacitance between those nets holds it"""
    expected = {}
    for line in lines:
        f = line.split()
        if len(f) >= 4 and f[0][0] in "xX" and f[3] == MIM:
            p = dict(kv.split("=", 1) for kv in f[4:])
            w = float(p["w"]) - MIM_INSET
            l = float(p["l"]) - MIM_INSET
            key = frozenset((net(f[1]), net(f[2])))
            expected[key] = expected.get(key, 0.0) + MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
    if not expected:
        sys.exit("rx_core_extraction: no cap_mim_m3_1 in the netlist")
    between = {}
    for line in lines:
        cap = capacitor(line)
        if cap and cap[0] in expected:
            between[cap[0]] = between.get(cap[0], 0.0) + cap[1]
    bad = []
    for key, amount in expected.items():
        pair = " and ".join(sorted(key))
        if key not in between:
            bad.append(f"no capacitor between {pair}")
            continue
        if between[key] < amount:
            bad.append(f"{pair}: {between[key] * 1e15:.1f} fF, less than the MIMs' {amount * 1e15:.1f} fF")
    if bad:
        sys.exit("rx_core_extraction: MIM overlap not found: " + "; ".join(bad))
    return expected


def floating_nets(lines):
    """nets that no device terminal touches, only capacitors (and wire resistors)"""
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    device_nets, cap_nets = set(), set()
    for line in lines:
        f = line.split()
        if not f or f[0][0] not in "cCxXrR":
            continue
        if f[0][0] in "rR":
            parent[root(f[1])] = root(f[2])
        elif f[0][0] in "cC":
            cap_nets.update(f[1:3])
        else:
            nodes = [x for x in f[1:] if "=" not in x][:-1]
            device_nets.update(nodes)
    reached = {root(name) for name in device_nets}
    return sorted({net(name) for name in cap_nets if root(name) not in reached})


def merged_fingers(lines):
    """the lines with each group of parallel transistors as one instance"""
    groups = {}
    kept = []
    for line in lines:
        f = line.split()
        if not (f and f[0][0] in "xX" and len(f) > 5 and MOS.match(f[5])):
            kept.append(line)
            continue
        name, d, g, s, b, model = f[:6]
        p = dict(kv.split("=", 1) for kv in f[6:])
        if set(p) - {"ad", "as", "pd", "ps", "w", "l"} or p.get("nf", "1") != "1":
            sys.exit(f"rx_core_extraction: unexpected transistor parameters: {line}")
        key = (model, g, b, frozenset((d, s)), p["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "n": 0, "w": 0.0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            kept.append(key)
        m = groups[key]
        same = (d, s) == (m["d"], m["s"])
        m["n"] += 1
        m["w"] += float(p["w"])
        m["ad" if same else "as"] += float(p["ad"])
        m["as" if same else "ad"] += float(p["as"])
        m["pd" if same else "ps"] += float(p["pd"])
        m["ps" if same else "pd"] += float(p["ps"])
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, g, b, _, l = item
        m = groups[item]
        out.append(f"{m['name']} {m['d']} {g} {m['s']} {b} {model} ad={m['ad']:.6g} pd={m['pd']:.6g} "
                   f"as={m['as']:.6g} ps={m['ps']:.6g} w={m['w']:.6g} l={l} nf={m['n']}")
    return out, sum(1 for x in lines if MOS.search(x)), len(groups)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("-o", "--out", required=True)
    args = ap.parse_args()

    lines = joined(open(args.netlist).read().splitlines())
    floating = floating_nets(lines)
    if floating:
        sys.exit("rx_core_extraction: nets with no device, only capacitors: " + ", ".join(floating))
    lines, removed = well_caps(lines)
    overlap = mim_overlap(lines)
    lines, fingers, devices = merged_fingers(lines)
    total = sum(float(r.split()[3]) for r in removed)
    header = [
        f"* generated by scripts/rx_core_extraction.py from {args.netlist}:",
        f"* Magic's extraction less its {len(removed)} well capacitors ({total * 1e15:.0f} fF),",
        "* whose junctions build/netlist/rx_core_tubs.spice places, and its",
        f"* {fingers} transistor fingers merged into {devices} devices; the MIMs' metal4-over-metal3",
        f"* overlap ({sum(overlap.values()) * 1e15:.0f} fF) is kept",
    ] + ["* removed: " + r for r in removed] + [
        f"* MIM overlap kept, {' to '.join(sorted(k))}: {v * 1e15:.1f} fF" for k, v in overlap.items()]
    with open(args.out, "w") as f:
        f.write("\n".join(header + lines) + "\n")


if __name__ == "__main__":
    main()
