import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from welsh.netlist import Element, NetlistError, net, subcircuit
from welsh.ngspice import ROOT, STDCELLS, SimulationError, run

SUPPLIES = ("vdd", "vss")
PIECE = re.compile(r"^piece (\d+) (\S+)$", re.MULTILINE)
STATE = re.compile(r"^state (\w+) (\S+)$", re.MULTILINE)
SIZES = re.compile(r"^X\S*\s.*?\s(sg13_[lh]v_\w+)\s.*?\bw=(\S+)\s+l=(\S+)", re.MULTILINE)


@dataclass(frozen=True)
class Drop:
    volts: float  # below the VDD port, or above the VSS port
    node: str
    devices: tuple[Element, ...]


# NETLIST

def pieces(elements: list[Element]) -> dict[str, list[str]]:
    """The nodes of each supply net other than its port, once the net has wire resistance."""
    found = {supply: set() for supply in SUPPLIES}
    resistors = dict.fromkeys(SUPPLIES, 0)
    for element in elements:
        for node in element.nodes:
            if net(node) in found and node.lower() != net(node):
                found[net(node)].add(node)
        ends = {net(node) for node in element.nodes}
        if element.name[0] in "Rr" and len(ends) == 1 and ends <= found.keys():
            resistors[ends.pop()] += 1
    for supply in SUPPLIES:
        if not resistors[supply] or not found[supply]:
            raise NetlistError(f"no wire resistance on {supply.upper()}, so no drop can be read "
                               '(the cell needs parasitics = "rc")')
    return {supply: sorted(found[supply]) for supply in SUPPLIES}


def devices_on(elements: list[Element], node: str) -> tuple[Element, ...]:
    return tuple(element for element in elements if element.model and node in element.nodes)


def same_layout(own: Path, other: Path, cell: str) -> None:
    """Fails unless two extractions hold the same ports and the same devices, size for size."""
    def inventory(path: Path) -> tuple[list[str], list[tuple[str, ...]]]:
        text = path.read_text()
        ports, elements = subcircuit(text, cell)
        sizes = SIZES.findall(text)
        if len(sizes) != sum(1 for element in elements if element.model.startswith(("sg13_lv_", "sg13_hv_"))):
            raise NetlistError(f"{path}: a device without its w and l")
        return ports, sorted(sizes)

    if inventory(own) != inventory(other):
        raise NetlistError(f"{other} is not an extraction of the layout that this run simulates")


# DECK

def deck(header: str, netlist: str, nodes: list[str]) -> str:
    probes = []
    for index, node in enumerate(nodes):
        probes += [f"let piece{index} = v(xcore.{node.lower()})", f'echo "piece {index} $&piece{index}"']
    return "\n".join([
        "WELSH supply drop of the extracted core at the hold-phase operating point",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'welsh_bias.spice'}",
        f".include {os.path.expandvars(STDCELLS)}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "",
        "* SUPPLIES",
        "* The core has a source of its own, so its current is read apart from the testbench's.",
        "vdd vddcore 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vcm vcms 0 0.6",
        "",
        "* HOLD PHASE",
        "vp1e p1e 0 0",
        "vp1eb p1eb 0 {vdd}",
        "vp1 p1 0 0",
        "vp1b p1b 0 {vdd}",
        "vp2 p2 0 {vdd}",
        "vp2b p2b 0 0",
        "",
        "* CORE",
        "* OUTP and OUTN are joined to the op-amp outputs as in the macro, and the VSS port is ground.",
        "xfix inp inn vcm outp outn vbn vbp vddb vddb vcms welsh_bench_core",
        "xcore inp inn outp outn outp outn vcm p1e p1eb p1 p1b p2 p2b 0 0 0 0 0 vbn vbp vddcore 0 welsh_core",
        "",
        "* SUMMING NODES",
        "* They float in hold. 1 Gohm from each output gives them the charge of a zero held output.",
        "rop outp xcore.sump 1e9",
        "ron outn xcore.sumn 1e9",
        ".nodeset v(outp)=0.6 v(outn)=0.6 v(xcore.sump)=0.6 v(xcore.sumn)=0.6",
        ".nodeset v(xcore.xamp_start)=0 v(xcore.xamp_det)=0",
        "",
        "* KLU factors the resistance mesh of the supplies several times faster than the default solver.",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let start = v(xcore.xamp_start)",
        "let cm = 0.5 * (v(outp) + v(outn))",
        "let idd = -i(vdd)",
        "let port = v(vddcore)",
        'echo "state start $&start"',
        'echo "state cm $&cm"',
        'echo "state idd $&idd"',
        'echo "state vdd $&port"',
        *probes,
        ".endc",
        ".end",
        "",
    ])


# READING

def readings(log: str, count: int) -> tuple[dict[str, float], list[float]]:
    if "Transient op" in log:
        raise SimulationError("the operating point converged only through ngspice's transient fallback")
    if "simulation(s) aborted" in log:
        raise SimulationError("the operating point did not converge")
    state = {}
    for name, text in STATE.findall(log):
        state[name] = float_of(text, f"state {name}")
    for name in ("start", "cm", "idd", "vdd"):
        if name not in state:
            raise SimulationError(f"the log has no state line for {name}")
    volts = {}
    for index, text in PIECE.findall(log):
        volts[int(index)] = float_of(text, f"piece {index}")
    missing = [index for index in range(count) if index not in volts]
    if missing:
        raise SimulationError(f"the log has no reading for {len(missing)} of {count} supply pieces")
    return state, [volts[index] for index in range(count)]


def balanced(state: dict[str, float]) -> None:
    """A start-up device left on, or a common mode away from VCM, draws other currents than in hold."""
    if state["start"] > 0.1 or abs(state["cm"] - 0.6) > 0.03:
        raise SimulationError(f"the core is not at its hold balance: START at {state['start']:.3f} V, "
                              f"output common mode {state['cm']:.3f} V")


def float_of(text: str, name: str) -> float:
    try:
        number = float(text)
    except ValueError:
        raise SimulationError(f"{name} reads {text!r}") from None
    if not math.isfinite(number):
        raise SimulationError(f"{name} reads {text!r}")
    return number


def worst(nodes: list[str], volts: list[float], port: float, elements: list[Element], sign: int) -> Drop:
    """The piece that lies furthest from its port: below it for sign 1 (VDD), above it for -1 (VSS)."""
    index = max(range(len(nodes)), key=lambda index: sign * (port - volts[index]))
    return Drop(sign * (port - volts[index]), nodes[index], devices_on(elements, nodes[index]))


def drops(nodes: dict[str, list[str]], state: dict[str, float], volts: list[float],
          elements: list[Element]) -> tuple[Drop, Drop]:
    """The worst VDD drop and VSS rise, with the readings in the order of the VDD and then the VSS pieces."""
    count = len(nodes["vdd"])
    return (worst(nodes["vdd"], volts[:count], state["vdd"], elements, 1),
            worst(nodes["vss"], volts[count:], 0.0, elements, -1))


def describe(element: Element) -> str:
    return f"{element.name} {element.model} ({' '.join(net(node) for node in element.nodes)})"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Supply drop inside the extracted core at its hold-phase operating point.")
    parser.add_argument("--cell", default="welsh_core")
    parser.add_argument("--netlist", type=Path,
                        help="a resistance extraction of the same layout, in place of the run's own netlist")
    args = parser.parse_args(argv)
    try:
        netlist, header = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"supply: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        if args.netlist:
            same_layout(netlist, args.netlist, args.cell)
            netlist = args.netlist
        _, elements = subcircuit(netlist.read_text(), args.cell)
        nodes = pieces(elements)
        order = nodes["vdd"] + nodes["vss"]
        run(folder, "supply", deck(str(header), str(netlist), order))
        # ngspice writes its notes on the transient fallback to stderr, which only the log holds.
        state, volts = readings((folder / "supply.log").read_text(), len(order))
        balanced(state)
    except (OSError, NetlistError, SimulationError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    high, low = drops(nodes, state, volts, elements)
    print(f"idd_ma = {state['idd'] * 1e3:.4f}")
    print(f"vdd_drop_mv = {high.volts * 1e3:.3f}")
    print(f"vss_rise_mv = {low.volts * 1e3:.3f}")
    print(f"drop_mv = {max(high.volts, low.volts) * 1e3:.3f}")
    for supply, drop in (("VDD", high), ("VSS", low)):
        print(f"worst {supply} piece {drop.node}, at {', '.join(map(describe, drop.devices)) or 'no device'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
