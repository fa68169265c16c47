import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def flat_core(netlist: str) -> bool:
    """An extracted welsh_core is flat, and Magic names an inner net x1/n as x1_n."""
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "welsh_core"]:
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            return True
        elif inside and fields and fields[0].lower() == "xamp":
            return False
    raise SimulationError("the netlist holds no welsh_core")


def macro_deck(title: str, header: str, body: str) -> str:
    """A deck around welsh_bench with the run's models and netlist in place of the bench's includes."""
    lines = [line for line in body.splitlines() if not line.lower().startswith(".include")]
    if flat_core(Path(os.environ["SIGNOFF_NETLIST"]).read_text()):
        inner = re.compile(r"\b(xcore)\.(\w+(?:\.\w+)+)")
        lines = [inner.sub(lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", line)
                 for line in lines]
    return "\n".join([
        title,
        header,
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.expandvars(STDCELLS)}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".include {ROOT / 'cells' / 'welsh_sha.spice'}",
        *lines,
        "",
    ])


def bench_body(name: str) -> str:
    """A bench deck of benches/ without its title line, to run inside another deck."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return text.split("\n", 1)[1]


def run(folder: Path, name: str, deck: str, timeout: int = 1800) -> str:
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    if re.search(r"^\s*(Error|.*failed!)|Timestep too small", result.stdout + result.stderr,
                 flags=re.MULTILINE):
        raise SimulationError(f"{name}: ngspice reported an error, see {name}.log")
    return result.stdout


def figures(text: str) -> dict[str, float]:
    values = {}
    for match in FIGURE.finditer(text):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unreadable figure line: {match.group(0)!r}") from None
    return values
