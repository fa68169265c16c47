import argparse
import os
import sys
from pathlib import Path

from welsh.netlist import Element, NetlistError, net, subcircuit

PAIRS = (("sump", "sumn"), ("ap", "an"), ("bp", "bn"), ("outp", "outn"), ("oap", "oan"), ("x1p", "x1n"),
         ("inp", "inn"))


def wiring(elements: list[Element], nets: list[str]) -> dict[str, float]:
    """Parasitic capacitance on each net in farads. A coupling capacitor counts on both of its nets."""
    totals = {name: 0.0 for name in nets}
    seen = set()
    for element in elements:
        ends = {net(node) for node in element.nodes}
        seen |= ends
        if element.name[0] not in "Cc" or len(ends) < 2:
            continue
        for end in ends & totals.keys():
            totals[end] += element.value
    for name in nets:
        if name not in seen:
            raise NetlistError(f"net {name} is not in the netlist")
        if totals[name] <= 0:
            raise NetlistError(f"net {name} carries no parasitic capacitor, so this is no extraction")
    return totals


def mismatch_pct(positive: float, negative: float) -> float:
    return 100 * abs(positive - negative) / ((positive + negative) / 2)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Wiring capacitance of the P and N nets of the extracted core.")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="welsh_core")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        _, elements = subcircuit(Path(args.netlist).read_text(), args.cell)
        totals = wiring(elements, [name for pair in PAIRS for name in pair])
    except (OSError, NetlistError) as error:
        print(f"wiring: {args.netlist}: {error}", file=sys.stderr)
        return 1

    for name, farads in totals.items():
        print(f"{name}_ff = {farads * 1e15:.3f}")
    worst = None
    for positive, negative in PAIRS:
        pct = mismatch_pct(totals[positive], totals[negative])
        print(f"{positive}_{negative}_pct = {pct:.2f}")
        if worst is None or pct > worst[0]:
            worst = (pct, positive, negative)
    print(f"worst_pair_pct = {worst[0]:.2f}")
    print(f"worst pair: {worst[1]} and {worst[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
