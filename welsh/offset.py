import os
import re
import subprocess
import sys
from pathlib import Path

from welsh.trim import TrimError, search, trim_bits

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 100
# The operating point is the settled sample phase, so the first hold is read. A run that read
# two holds first gave the same figures within 4 uV.
WARM_CYCLES = 0
SETTLE_CYCLES = 0
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The typical sections that replace the corner's, keeping the mismatch and the seed.
TYPICAL = [
    (r"(cornerMOS[lh]v\.lib\s+mos_)(tt|ss|ff|sf|fs)", r"\1tt"),
    (r"(cornerRES\.lib\s+res_)(typ|wcs|bcs)", r"\1typ"),
    (r"(cornerCAP\.lib\s+cap_)(typ|wcs|bcs)", r"\1typ"),
    (r"(cornerHBT\.lib\s+hbt_)(typ|wcs|bcs)", r"\1typ"),
    (r"(cornerDIO\.lib\s+dio_)(tt|ss|ff|sf|fs)", r"\1tt"),
    (r"^\.temp\s+\S+", ".temp 27"),
    (r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.2"),
]


class SimulationError(RuntimeError):
    pass


def typical_header(text: str) -> str:
    for pattern, replacement in TYPICAL:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0 and "HBT" not in pattern and "DIO" not in pattern:
            raise SimulationError(f"header has no line for {pattern!r}")
    return text


def pwl(times_levels: list[tuple[float, int]], vdd: float) -> str:
    points = []
    previous = None
    for time_ns, level in times_levels:
        if previous is not None and level != previous:
            points.append(f"{time_ns}n {previous * vdd} {time_ns + 1}n {level * vdd}")
        elif previous is None:
            points.append(f"0 {level * vdd}")
        previous = level
    return "pwl(" + " ".join(points) + ")"


class NgspiceHolds:
    """Held outputs of the transistor macro with a zero input, one transient per call.

    The operating point costs more than a held cycle, so each transient also reads the codes of
    read_ahead that it was not asked for, and a later call that asks only for codes already read
    (with the same count) is answered from them.
    """

    def __init__(self, header: str, vdd: float, folder: Path, tag: str, read_ahead: tuple[int, ...] = ()):
        self.header = header
        self.vdd = vdd
        self.folder = folder
        self.tag = tag
        self.read_ahead = read_ahead
        self.read: dict[tuple[int, int], list[float]] = {}
        self.runs = 0

    def hold(self, codes: list[int], count: int) -> list[list[float]]:
        if all((code, count) in self.read for code in codes):
            return [self.read[(code, count)] for code in codes]
        wanted = list(codes) + [code for code in self.read_ahead if code not in codes]
        for code, values in zip(wanted, self._transient(wanted, count)):
            self.read[(code, count)] = values
        return [self.read[(code, count)] for code in codes]

    def _transient(self, codes: list[int], count: int) -> list[list[float]]:
        self.runs += 1
        name = f"{self.tag}_{self.runs}"
        schedule = [0] * WARM_CYCLES
        reads = []
        for code in codes:
            schedule += [code] * SETTLE_CYCLES
            reads.append(list(range(len(schedule), len(schedule) + count)))
            schedule += [code] * count

        # Pins change 10 ns into each sample phase, while the trim cells sit at the code-0 pattern.
        sources = []
        for pin in ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"):
            levels = [(cycle * PERIOD_NS + 10, trim_bits(code)[pin]) for cycle, code in enumerate(schedule)]
            sources.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(levels, self.vdd)}")

        measures = []
        for index, cycle in enumerate(c for read in reads for c in read):
            measures.append(f"meas tran t{index} when v(p2e)={self.vdd / 2} fall={cycle + 1}")
            measures.append(f"meas tran h{index} find outd at=$&t{index}")
            measures.append(f'echo "held_{index} = $&h{index}"')

        stop_ns = (len(schedule) + 0.5) * PERIOD_NS
        deck = "\n".join([
            f"WELSH offset, codes {' '.join(str(code) for code in codes)}",
            self.header,
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.path.expandvars(STDCELLS)}",
            f".include {ROOT / 'benches' / 'harness.spice'}",
            f".include {ROOT / 'cells' / 'welsh_sha.spice'}",
            # gmin stepping never converges on this bench and cost about 17 s a run before source
            # stepping and the transient operating point, which do; the held values came out the
            # same to every printed digit without it.
            ".option gminsteps=0 method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12",
            f"vdd vdd 0 {self.vdd}",
            f"vddb vddb 0 {self.vdd}",
            "vcm vcms 0 0.6",
            f"vclk clks 0 pulse({self.vdd} 0 50n 0.5n 0.5n 49.5n {PERIOD_NS}n)",
            *sources,
            "xbench vcms vcms clks trim4 trim3 trim2 trim1 trim0 outp outn p2e vdd vddb vcms welsh_bench",
            ".control",
            "save v(vdd) v(outp) v(outn) v(p2e)",
            f"tran 0.2n {stop_ns}n 0 5n",
            "let outd = v(outp) - v(outn)",
            *measures,
            ".endc",
            ".end",
            "",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=1800)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
        if re.search(r"^\s*(Error|.*failed!)", result.stdout, flags=re.MULTILINE):
            raise SimulationError(f"{name}: ngspice reported an error, see {name}.log")

        values = {}
        for match in re.finditer(r"^held_(\d+) = (\S+)$", result.stdout, flags=re.MULTILINE):
            values[int(match.group(1))] = float(match.group(2))
        held = []
        for index in range(sum(len(read) for read in reads)):
            if index not in values:
                raise SimulationError(f"{name}: no reading {index}")
            held.append(values[index])
        return [held[start:start + count] for start in range(0, len(held), count)]


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # CODE AT TT
    # ngspice devices are silent in transient, so one hold per code is the average of any number.
    # The same sample gives the same typical figures in the run of every corner, which shows that
    # its mismatch is drawn alike under each corner's models.
    # The first transient reads codes -2 to +2 as well, which hold every neighbour that the search
    # asks for next when its estimate is within a step of zero.
    typical = NgspiceHolds(typical_header(header), 1.2, folder, "typical", read_ahead=(-2, -1, 1, 2))
    result = search(typical, count=1)

    # CODE AT THE CORNER
    # At the typical corner the search has already read both codes on the same models.
    if typical_header(header) == header:
        untrimmed, trimmed = result.untrimmed, result.trimmed
    else:
        corner = NgspiceHolds(header, vdd, folder, "corner")
        if result.code == 0:
            untrimmed = trimmed = corner.hold([0], 1)[0][0]
        else:
            untrimmed, trimmed = (values[0] for values in corner.hold([0, result.code], 1))

    for code, offset in result.offsets.items():
        print(f"typical_code_{code + 16:02d}_mv = {1e3 * offset:.4f}")
    print(f"typical_untrimmed_mv = {1e3 * result.untrimmed:.4f}")
    print(f"corner_signed_untrimmed_mv = {1e3 * untrimmed:.4f}")
    print(f"corner_signed_trimmed_mv = {1e3 * trimmed:.4f}")
    print(f"code = {result.code}")
    print(f"untrimmed_mv = {1e3 * abs(untrimmed):.4f}")
    print(f"trimmed_mv = {1e3 * abs(trimmed):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrimError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
