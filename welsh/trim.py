import math
from dataclasses import dataclass
from typing import Protocol

CODE_MIN = -16
CODE_MAX = 15
PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")


class TrimError(ValueError):
    pass


class HoldSource(Protocol):
    def hold(self, codes: list[int], count: int) -> list[list[float]]:
        """Held differential output samples in volts, zero input, count per code."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    offsets: dict[int, float]  # averaged offset per measured code, V
    untrimmed: float  # offset at code 0, V
    trimmed: float  # offset at the chosen code, V


# CODES AND PINS

def check_code(code: int) -> None:
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"trim code must be an integer, got {code!r}")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")


def trim_bits(code: int) -> dict[str, int]:
    check_code(code)
    word = code & (2 ** len(PINS) - 1)
    return {pin: (word >> (len(PINS) - 1 - index)) & 1 for index, pin in enumerate(PINS)}


# MEASUREMENT

def average_offsets(source: HoldSource, codes: list[int], count: int) -> dict[int, float]:
    for code in codes:
        check_code(code)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise TrimError(f"sample count must be a positive integer, got {count!r}")

    records = source.hold(list(codes), count)
    if records is None or len(records) != len(codes):
        got = 0 if records is None else len(records)
        raise TrimError(f"asked for {len(codes)} codes, got {got} records")

    offsets = {}
    for code, record in zip(codes, records):
        if record is None or len(record) != count:
            got = 0 if record is None else len(record)
            raise TrimError(f"code {code}: asked for {count} samples, got {got}")
        try:
            values = [float(value) for value in record]
        except (TypeError, ValueError):
            raise TrimError(f"code {code}: missing or non-numeric reading") from None
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"code {code}: non-finite reading")
        offsets[code] = math.fsum(values) / count
    return offsets


# SEARCH

def _crossing(offsets: dict[int, float]) -> int:
    low, middle, high = offsets[CODE_MIN], offsets[0], offsets[CODE_MAX]

    # Interpolate over the half that brackets zero, not a fit over all three
    # codes, because a curved characteristic pulls a fit several codes away.
    if middle * high <= 0:
        first, last = 0, CODE_MAX
    elif low * middle <= 0:
        first, last = CODE_MIN, 0
    elif abs(high) < abs(low):
        first, last = 0, CODE_MAX
    else:
        first, last = CODE_MIN, 0

    slope = (offsets[last] - offsets[first]) / (last - first)
    if slope == 0:
        raise TrimError("offset does not change with the trim code")
    estimate = first - offsets[first] / slope
    return round(min(max(estimate, CODE_MIN), CODE_MAX))


def search(source: HoldSource, count: int = 32) -> TrimResult:
    offsets = average_offsets(source, [0, CODE_MAX, CODE_MIN], count)

    estimate = _crossing(offsets)
    nearby = [code for code in (estimate - 1, estimate, estimate + 1)
              if CODE_MIN <= code <= CODE_MAX and code not in offsets]
    if nearby:
        offsets.update(average_offsets(source, nearby, count))

    code = min(offsets, key=lambda item: (abs(offsets[item]), abs(item)))
    return TrimResult(code=code, offsets=dict(sorted(offsets.items())),
                      untrimmed=offsets[0], trimmed=offsets[code])
