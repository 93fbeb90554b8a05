import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_seq import NetlistError, load, shown, write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ROOT / "benches" / "seq_sim" / "tb_seq_bbm.sv"

# Storage nodes of the kit cells, read from their transistor netlists: each
# node's level as a pin's level, "!" for the complement. The master of a flop
# holds D (transparent, or D has not moved for many clocks), the slave holds Q.
FLOP = {"a_761_289#": "D", "a_543_47#": "!D", "a_1108_47#": "Q", "a_1283_21#": "!Q"}
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": FLOP,
    "sky130_fd_sc_hd__dfrtp_2": FLOP,
    "sky130_fd_sc_hd__dfrtp_4": FLOP,
    "sky130_fd_sc_hd__dfrtn_1": FLOP,
    # the gate latch is transparent with CLK low, as at the benches' t = 0
    "sky130_fd_sc_hd__dlclkp_1": {"a_642_307#": "GATE", "a_476_413#": "!GATE"},
}
# every flop, latch and clock gate of the hd library (not the delay cells)
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(s?e?df|s?dlclkp|dl[rx]|lpflow_inputisolatch)")

STATES = {
    "tx": "steady TX (txen = 1) from the gate-level bench's snapshot",
    "rx": "steady RX (txen = 0) from the gate-level bench's snapshot",
}


def storage_cells(netlist):
    cells = []
    for instance in netlist.instances:
        if instance.cell in STORAGE:
            cells.append(instance)
        elif SEQUENTIAL.match(instance.cell):
            raise NetlistError(f"no storage-node map for {instance.cell} ({instance.name})")
    if not cells:
        raise NetlistError("the netlist has no flops or latches")
    return cells


def mirror_text(netlist):
    # the SPICE netlist as gate-level Verilog, so the probe names match it
    def reference(bit):
        return {"0": "1'b0", "1": "1'b1"}.get(bit) if isinstance(bit, str) else netlist.verilog[bit]

    ports = [r for _, _, _, r in netlist.ports]
    if any("[" in r for r in ports):
        raise NetlistError("the probe mirror takes one-bit ports only")
    lines = [f"module {netlist.name} ({', '.join(r.strip() for r in ports)});"]
    for _, direction, _, port in netlist.ports:
        lines.append(f"  {direction} {port};")
    for name, width, left, right in netlist.declarations:
        lines.append(f"  wire [{left}:{right}] {name};" if width > 1 else f"  wire {name};")
    for bit in netlist.hidden:
        lines.append(f"  wire {netlist.verilog[bit]};")
    for _, _, bit, port in netlist.ports:
        if not isinstance(bit, int) or netlist.verilog[bit] != port:
            lines.append(f"  assign {port} = {reference(bit)};")
    for alias, bit in netlist.aliases:
        lines.append(f"  assign {alias} = {netlist.verilog[bit]};")
    for instance in netlist.instances:
        pins = [f".{p}({reference(b)})" for p, b in instance.pins.items() if b is not None]
        lines.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def probe_text(netlist):
    lines = []
    for bit, name in netlist.spice.items():
        lines.append(f'    $fdisplay(snap_fd, "%s {name} %b", snap_tag, dut.{netlist.verilog[bit]});')
    return "\n".join(lines) + "\n"


def run(command, log):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise NetlistError(f"{command[0]} not found")
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-10:]
        raise NetlistError(f"{command[0]} failed ({log}):\n" + "\n".join(tail))


def snapshot(netlist, work, bench):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    cells = Path(root) / KIT_VERILOG
    for path in (cells / "primitives.v", cells / "sky130_fd_sc_hd.v", bench):
        if not Path(path).is_file():
            raise NetlistError(f"missing {path}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    write(work / "mirror.v", mirror_text(netlist))
    write(work / "probe_flops.vh", probe_text(netlist))
    image, table = work / "probe.vvp", work / "snapshot.txt"
    table.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-DGATE", "-DPROBE", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
         f"-I{work}", "-s", "tb_seq_bbm", "-o", str(image),
         str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
         str(work / "mirror.v"), str(bench)], work / "compile.log")
    run(["vvp", "-n", str(image), f"+snap={table}"], work / "probe.log")
    if not table.is_file():
        raise NetlistError(f"the probe run wrote no {table}")

    levels, failures = {tag: {} for tag in STATES}, None
    for line in table.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "failures":
            failures = int(words[1])
        elif len(words) == 3 and words[0] in levels:
            levels[words[0]][words[1]] = words[2]
        else:
            raise NetlistError(f"{table}: garbled line {line!r}")
    if failures != 0:
        raise NetlistError(f"the probe run reports {failures} failures ({work / 'probe.log'})")
    for tag, table_levels in levels.items():
        if not table_levels:
            raise NetlistError(f"no {tag} snapshot in {table}")
    return levels


def level(levels, net, invert=False):
    value = levels.get(net)
    if value not in ("0", "1"):
        raise NetlistError(f"net {net} is {value or 'missing'} in the snapshot")
    return (value == "1") != invert


def value(levels, net, invert=False):
    """The node's level in both states, in terms of the deck parameters txen and vlogic."""
    tx, rx = (level(levels[tag], net, invert) for tag in ("tx", "rx"))
    return {(True, True): "{vlogic}", (False, False): "0",
            (True, False): "{txen*vlogic}", (False, True): "{(1-txen)*vlogic}"}[(tx, rx)]


def nodeset_text(netlist, levels, path, source):
    ports = {name for name, _, _, _ in netlist.ports}
    outputs = [f"{n} = {levels['tx'][n]} / {levels['rx'][n]}"
               for n, d, _, _ in netlist.ports if d == "output"]
    lines = [
        f"* generated by scripts/nodeset_seq.py from {shown(source)}; {STATES['tx']},",
        f"* or {STATES['rx']}, as the deck parameter txen says; clock low",
        "* ports take the parent's node names, so they carry no nodeset (TX / RX): "
        + ", ".join(outputs),
    ]
    for instance in storage_cells(netlist):
        pins = {p: netlist.spice[b] if isinstance(b, int) else None for p, b in instance.pins.items()}
        for node, pin in STORAGE[instance.cell].items():
            net = pins[pin.lstrip("!")]
            lines.append(f".nodeset v({path}.{instance.name}.{node})="
                         f"{value(levels, net, pin.startswith('!'))}")
        for pin, bit in instance.pins.items():
            net = pins[pin]
            if instance.directions.get(pin) == "output" and net and net not in ports:
                lines.append(f".nodeset v({path}.{net})={value(levels, net)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point nodesets of the sequencer")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="nodeset file of both steady states")
    parser.add_argument("--library", help="kit cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--bench", default=str(BENCH), help="Icarus bench with the PROBE snapshot")
    parser.add_argument("--work", default="build/seq/probe", help="folder of the probe run")
    parser.add_argument("--path", default="xdut.xseq", help="instance path of the sequencer")
    args = parser.parse_args(argv)
    try:
        netlist = load(args.json, args.library)
        storage_cells(netlist)
        levels = snapshot(netlist, args.work, args.bench)
        write(args.output, nodeset_text(netlist, levels, args.path, args.json))
    except NetlistError as error:
        print(f"nodeset_seq: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
