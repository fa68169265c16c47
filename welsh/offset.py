import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from welsh.trim import CODE_MAX, CODE_MIN, TrimError, TrimResult, search, trim_bits

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 100
# The operating point is the settled sample phase, so the first hold is read. A run that read
# two holds first gave the same figures within 4 uV.
WARM_CYCLES = 0
SETTLE_CYCLES = 0
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUT_CM = 0.6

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


def pwl(times_values: list[tuple[float, float]]) -> str:
    points = []
    previous = None
    for time_ns, value in times_values:
        if previous is None:
            points.append(f"0 {value:.9g}")
        elif value != previous:
            points.append(f"{time_ns}n {previous:.9g} {time_ns + 1}n {value:.9g}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


def held_values(text: str, total: int, name: str) -> list[float]:
    values = {}
    for match in re.finditer(r"^held_(\d+) = (\S+)$", text, flags=re.MULTILINE):
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{name}: reading {match.group(1)} is {match.group(2)!r}") from None
    held = []
    for index in range(total):
        if index not in values or not math.isfinite(values[index]):
            raise SimulationError(f"{name}: no reading {index}")
        held.append(values[index])
    return held


class NgspiceHolds:
    """Held outputs of the transistor macro, one transient per call.

    Every cycle of a transient holds one differential input and one code. hold() keeps the input
    at zero and also reads the codes of read_ahead that it was not asked for, and a later call
    that asks only for codes already read (with the same count) is answered from them.
    """

    def __init__(self, header: str, vdd: float, folder: Path, tag: str, read_ahead: tuple[int, ...] = ()):
        self.header = header
        self.vdd = vdd
        self.folder = folder
        self.tag = tag
        self.read_ahead = read_ahead
        self.read: dict[tuple[float, int, int], list[float]] = {}
        self.runs = 0

    def hold(self, codes: list[int], count: int) -> list[list[float]]:
        keys = [(0.0, code, count) for code in codes]
        if not all(key in self.read for key in keys):
            wanted = list(codes) + [code for code in self.read_ahead if code not in codes]
            self.measure([(0.0, code) for code in wanted], count)
        return [self.read[key] for key in keys]

    def measure(self, groups: list[tuple[float, int]], count: int) -> None:
        for (differential, code), values in zip(groups, self._transient(groups, count)):
            self.read[(differential, code, count)] = values

    def deck(self, groups: list[tuple[float, int]], count: int) -> tuple[str, int]:
        schedule = [(0.0, 0)] * WARM_CYCLES
        reads = []
        for group in groups:
            schedule += [group] * SETTLE_CYCLES
            reads += range(len(schedule), len(schedule) + count)
            schedule += [group] * count

        # Pins and inputs change 10 ns into each sample phase, while the trim cells sit at the
        # code-0 pattern.
        sources = []
        for pin in ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"):
            levels = [(cycle * PERIOD_NS + 10, trim_bits(code)[pin] * self.vdd)
                      for cycle, (_, code) in enumerate(schedule)]
            sources.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(levels)}")
        inputs = "vcms vcms"
        if any(differential for differential, _ in schedule):
            inputs = "inps inns"
            for net, sign in (("inps", 1), ("inns", -1)):
                levels = [(cycle * PERIOD_NS + 10, INPUT_CM + sign * differential / 2)
                          for cycle, (differential, _) in enumerate(schedule)]
                sources.append(f"v{net} {net} 0 {pwl(levels)}")

        measures = []
        for index, cycle in enumerate(reads):
            measures.append(f"meas tran t{index} when v(p2e)={self.vdd / 2} fall={cycle + 1}")
            measures.append(f"meas tran h{index} find outd at=$&t{index}")
            measures.append(f'echo "held_{index} = $&h{index}"')

        title = f"WELSH offset, codes {' '.join(str(code) for _, code in groups)}"
        if inputs != "vcms vcms":
            title += f", inputs {' '.join(f'{1e3 * differential:g}' for differential, _ in groups)} mV"
        stop_ns = (len(schedule) + 0.5) * PERIOD_NS
        text = "\n".join([
            title,
            self.header,
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.path.expandvars(STDCELLS)}",
            f".include {ROOT / 'benches' / 'harness.spice'}",
            f".include {ROOT / 'cells' / 'welsh_sha.spice'}",
            # gmin stepping never converges on this bench and cost about 17 s a run before source
            # stepping and the transient operating point, which do; the held values came out the
            # same to every printed digit without it.
            # Trapezoidal integration: gear stopped on a timestep too small at a sampling edge on
            # two mismatch samples, and trap completes both in two thirds of the time, within 7 uV
            # of a reference at reltol=1e-4 and a 0.5 ns step (doc/notes/offset-timestep.md).
            ".option gminsteps=0 method=trap reltol=1e-3 vntol=1e-6 abstol=1e-12",
            f"vdd vdd 0 {self.vdd}",
            f"vddb vddb 0 {self.vdd}",
            "vcm vcms 0 0.6",
            f"vclk clks 0 pulse({self.vdd} 0 50n 0.5n 0.5n 49.5n {PERIOD_NS}n)",
            *sources,
            f"xbench {inputs} clks trim4 trim3 trim2 trim1 trim0 outp outn p2e vdd vddb vcms welsh_bench",
            ".control",
            "save v(vdd) v(outp) v(outn) v(p2e)",
            # With a 5 ns step limit trap moved one read by 21 uV from its 2 ns value; at 2 ns it
            # stays within 7 uV of the reference (doc/notes/offset-timestep.md).
            f"tran 0.2n {stop_ns}n 0 2n",
            "let outd = v(outp) - v(outn)",
            *measures,
            ".endc",
            ".end",
            "",
        ])
        return text, len(reads)

    def _transient(self, groups: list[tuple[float, int]], count: int) -> list[list[float]]:
        self.runs += 1
        name = f"{self.tag}_{self.runs}"
        text, total = self.deck(groups, count)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=1800)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
        if re.search(r"^\s*(Error|.*failed!)", result.stdout, flags=re.MULTILINE):
            raise SimulationError(f"{name}: ngspice reported an error, see {name}.log")
        held = held_values(result.stdout, total, name)
        return [held[start:start + count] for start in range(0, total, count)]


# SEARCH OVER SEVERAL INPUTS

class Unread(Exception):
    pass


class Readings:
    """The readings of one input so far, as a HoldSource that stops the search at a code not read yet."""

    def __init__(self, holds: NgspiceHolds, differential: float):
        self.holds = holds
        self.differential = differential

    def hold(self, codes: list[int], count: int) -> list[list[float]]:
        missing = [(self.differential, code) for code in codes
                   if (self.differential, code, count) not in self.holds.read]
        if missing:
            raise Unread(missing)
        return [self.holds.read[(self.differential, code, count)] for code in codes]


def search_inputs(holds: NgspiceHolds, differentials: list[float], count: int = 1) -> dict[float, TrimResult]:
    # Each pass runs every search again on the readings so far, then reads all the codes that the
    # searches asked for next in one transient, so the inputs share their operating points.
    while True:
        results, wanted = {}, []
        for differential in differentials:
            try:
                results[differential] = search(Readings(holds, differential), count)
            except Unread as unread:
                wanted += unread.args[0]
        if not wanted:
            return results
        holds.measure(wanted, count)
        if any((differential, code, count) not in holds.read for differential, code in wanted):
            raise SimulationError("a transient left codes unread")


# FIGURES

def neighbour_dnl(offsets: dict[int, float]) -> float:
    # With TRIM0 and TRIM1 swapped, three of every four steps between neighbouring codes read 2 or
    # -1, so the neighbours of any estimate show it.
    mean = (offsets[CODE_MIN] - offsets[CODE_MAX]) / (CODE_MAX - CODE_MIN)
    if mean == 0:
        raise TrimError("offset does not change with the trim code")
    steps = [(offsets[code] - offsets[code + 1]) / mean for code in offsets if code + 1 in offsets]
    if not steps:
        raise TrimError("the search read no neighbouring codes")
    return max(abs(step - 1) for step in steps)


def known_figures(results: dict[float, TrimResult], trimmed: dict[float, float],
                  untrimmed: dict[float, float] | None = None) -> dict[str, float]:
    figures = {}
    for differential, result in sorted(results.items(), reverse=True):
        sign = "positive" if differential > 0 else "negative"
        figures[f"typical_untrimmed_{sign}_mv"] = 1e3 * result.untrimmed
        figures[f"code_{sign}"] = result.code
        if untrimmed is not None:
            figures[f"corner_untrimmed_{sign}_mv"] = 1e3 * untrimmed[differential]
        figures[f"trimmed_{sign}_mv"] = 1e3 * trimmed[differential]
    figures["trimmed_mv"] = 1e3 * max(abs(value) for value in trimmed.values())
    figures["nonzero_codes"] = sum(result.code != 0 for result in results.values())
    figures["neighbour_dnl"] = max(neighbour_dnl(result.offsets) for result in results.values())

    # Step at the corner, least squares through zero
    if untrimmed is not None:
        squares = sum(result.code ** 2 for result in results.values())
        if squares == 0:
            raise TrimError("every chosen code is 0, so the step is not measured")
        shifts = sum(result.code * (untrimmed[value] - trimmed[value]) for value, result in results.items())
        figures["step_uv"] = 1e6 * shifts / squares
    return figures


def known_offset(header: str, vdd: float, folder: Path, differential: float, step: bool = False) -> dict[str, float]:
    # CODES AT TT
    # Both signs share each transient. Reading codes ahead does not pay here: on the merged
    # netlist the operating point costs about 3 s, as much as one held cycle, and the search's
    # last three codes move with the sample's own offset over about five codes.
    inputs = [differential, -differential]
    typical = NgspiceHolds(typical_header(header), 1.2, folder, "typical")
    results = search_inputs(typical, inputs)
    codes = {value: results[value].code for value in inputs}

    # CODES AT THE CORNER
    # With step, code 0 is read at the corner too, so the step is measured on the corner's models.
    if typical_header(header) == header:
        trimmed = {value: results[value].trimmed for value in inputs}
        untrimmed = {value: results[value].untrimmed for value in inputs}
    else:
        corner = NgspiceHolds(header, vdd, folder, "corner")
        groups = [(value, codes[value]) for value in inputs]
        if step:
            groups += [(value, 0) for value in inputs if codes[value] != 0]
        corner.measure(groups, 1)
        trimmed = {value: corner.read[(value, codes[value], 1)][0] for value in inputs}
        untrimmed = {value: corner.read[(value, 0, 1)][0] for value in inputs} if step else None
    return known_figures(results, trimmed, untrimmed if step else None)


def zero_input(header: str, vdd: float, folder: Path, count: int) -> dict[str, float]:
    # CODE AT TT
    # ngspice devices are silent in transient, so one hold per code is the average of any number.
    # The same sample gives the same typical figures in the run of every corner, which shows that
    # its mismatch is drawn alike under each corner's models.
    # With one hold per code the first transient reads codes -2 to +2 as well, which hold every
    # neighbour that the search asks for next when its estimate is within a step of zero.
    read_ahead = (-2, -1, 1, 2) if count == 1 else ()
    typical = NgspiceHolds(typical_header(header), 1.2, folder, "typical", read_ahead=read_ahead)
    result = search(typical, count=count)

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

    figures = {f"typical_code_{code + 16:02d}_mv": 1e3 * offset for code, offset in result.offsets.items()}
    if count > 1:
        figures["reading_spread_uv"] = 1e6 * max(max(values) - min(values) for values in typical.read.values())
    figures |= {
        "typical_untrimmed_mv": 1e3 * result.untrimmed,
        "corner_signed_untrimmed_mv": 1e3 * untrimmed,
        "corner_signed_trimmed_mv": 1e3 * trimmed,
        "code": result.code,
        "untrimmed_mv": 1e3 * abs(untrimmed),
        "trimmed_mv": 1e3 * abs(trimmed),
    }
    return figures


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m welsh.offset")
    parser.add_argument("--known", type=float, help="differential input in volts, searched with both signs")
    parser.add_argument("--step", action="store_true", help="with --known, read code 0 at the corner and print the step")
    parser.add_argument("--count", type=int, default=1, help="held cycles averaged per code")
    args = parser.parse_args(argv)
    if args.known is not None and not args.known > 0:
        parser.error("--known must be a positive voltage")
    if args.step and args.known is None:
        parser.error("--step needs --known")
    if args.count != 1 and args.known is not None:
        parser.error("--count applies to the search with zero input only")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.known is None:
        figures = zero_input(header, vdd, folder, args.count)
    else:
        figures = known_offset(header, vdd, folder, args.known, args.step)

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, TrimError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
