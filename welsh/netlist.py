import math
import re
from dataclasses import dataclass

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str  # "" for a plain resistor or capacitor
    value: float  # ohms or farads; 0 for an instance
    line: int


def value(text: str) -> float:
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    number = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"the value {text!r} is not finite")
    return number


def net(node: str) -> str:
    """The schematic net of a node. A resistance extraction names a net's other pieces NET__*."""
    return node.split("__", 1)[0].lower()


def subcircuit(text: str, cell: str) -> tuple[list[str], list[Element]]:
    """Ports and elements of one flat subcircuit as Magic writes it: R, C and kit instances."""
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            start = number
            ports = fields[2:]
            break
    if start is None:
        raise NetlistError(f"no .subckt {cell}")

    elements = []
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".ends":
            return ports, elements
        if head.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if head[0] in "rc":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: expected NAME NODE NODE VALUE, got {line.strip()!r}")
            try:
                elements.append(Element(fields[0], tuple(fields[1:3]), "", value(fields[3]), number))
            except NetlistError as error:
                raise NetlistError(f"line {number}: {error}") from None
        elif head[0] == "x":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2 or words != fields[1:len(words) + 1]:
                raise NetlistError(f"line {number}: cannot read the instance {line.strip()!r}")
            elements.append(Element(fields[0], tuple(words[:-1]), words[-1], 0.0, number))
        else:
            raise NetlistError(f"line {number}: not a resistor, capacitor or instance: {line.strip()!r}")
    raise NetlistError(f".subckt {cell} has no .ends")
