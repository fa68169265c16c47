import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


class StaircaseError(ValueError):
    pass


@dataclass(frozen=True)
class Staircase:
    gain: float  # signed slope of the best-fit line
    offset_mv: float  # its value at zero input
    inl_mv: float  # worst deviation from it


# READING

def parse_levels(text: str) -> list[tuple[float, float]]:
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    pairs = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise StaircaseError(f"line {number}: expected input and held output, got {line.strip()!r}")
        try:
            level, held = (float(field) for field in fields)
        except ValueError:
            raise StaircaseError(f"line {number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(level) and math.isfinite(held)):
            raise StaircaseError(f"line {number}: non-finite reading: {line.strip()!r}")
        pairs.append((level, held))
    return pairs


# FIT

def fit(pairs: list[tuple[float, float]], steps: int) -> Staircase:
    if len(pairs) != steps:
        raise StaircaseError(f"expected {steps} levels, got {len(pairs)}")
    levels = [level for level, _ in pairs]
    if len(set(levels)) != len(levels):
        raise StaircaseError("input levels repeat")

    mean_level = math.fsum(levels) / steps
    mean_held = math.fsum(held for _, held in pairs) / steps
    spread = math.fsum((level - mean_level) ** 2 for level in levels)
    slope = math.fsum((level - mean_level) * (held - mean_held) for level, held in pairs) / spread
    intercept = mean_held - slope * mean_level
    worst = max(abs(held - (intercept + slope * level)) for level, held in pairs)
    return Staircase(gain=slope, offset_mv=1e3 * intercept, inl_mv=1e3 * worst)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Best-fit line of a held-output staircase.")
    parser.add_argument("file")
    parser.add_argument("--steps", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        result = fit(parse_levels(Path(args.file).read_text()), args.steps)
    except (OSError, StaircaseError) as error:
        print(f"staircase: {args.file}: {error}", file=sys.stderr)
        return 1
    print(f"gain = {result.gain:.6f}")
    print(f"offset_mv = {result.offset_mv:.4f}")
    print(f"inl_mv = {result.inl_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
