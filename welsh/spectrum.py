import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


HIGHEST_HARMONIC = 7


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    sfdr_db: float
    sndr_db: float


# READING

def parse_samples(text: str) -> list[float]:
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpectrumError("no samples")

    values = []
    columns = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise SpectrumError(f"line {number}: empty line where a sample should be")
        if len(fields) > 2:
            raise SpectrumError(f"line {number}: {len(fields)} columns, expected one or two")
        if columns is None:
            columns = len(fields)
        elif len(fields) != columns:
            raise SpectrumError(f"line {number}: {len(fields)} columns, earlier lines have {columns}")

        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise SpectrumError(f"line {number}: non-finite reading: {line.strip()!r}")
        values.append(numbers[-1])
    return values


def read_samples(path: str | Path) -> list[float]:
    return parse_samples(Path(path).read_text())


# FIGURES

def check_bin(signal_bin: int, count: int) -> None:
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise SpectrumError(f"signal bin must be an integer, got {signal_bin!r}")
    if not 1 <= signal_bin <= count / 2 - 1:
        raise SpectrumError(f"signal bin {signal_bin} is outside 1..{count // 2 - 1} for {count} samples")
    if math.gcd(int(signal_bin), count) != 1:
        raise SpectrumError(f"signal bin {signal_bin} is not coprime with {count} samples")


def as_record(samples, count: int) -> np.ndarray:
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("samples are not numbers") from None
    if record.ndim != 1:
        raise SpectrumError(f"samples must form one record, got shape {record.shape}")
    if record.size != count:
        raise SpectrumError(f"record has {record.size} samples, expected {count}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record contains missing or non-finite samples")
    return record


def measure(samples, signal_bin: int, count: int) -> Spectrum:
    record = as_record(samples, count)
    check_bin(signal_bin, count)

    # single-sided power per bin
    power = np.abs(np.fft.rfft(record)) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    tones = power[1:]

    peak = int(np.argmax(tones)) + 1
    if peak != signal_bin:
        raise SpectrumError(f"largest tone is at bin {peak}, not at the signal bin {signal_bin}")
    carrier = tones[signal_bin - 1]
    if carrier == 0:
        raise SpectrumError("record holds no signal")

    others = np.delete(tones, signal_bin - 1)
    return Spectrum(sfdr_db=_ratio_db(carrier, others.max()), sndr_db=_ratio_db(carrier, others.sum()))


def _ratio_db(carrier: float, rest: float) -> float:
    return math.inf if rest == 0 else 10 * math.log10(carrier / rest)


# HARMONICS

def folded_bin(order: int, signal_bin: int, count: int) -> int:
    place = order * signal_bin % count
    return min(place, count - place)


def harmonic_bins(signal_bin: int, count: int, highest: int = HIGHEST_HARMONIC) -> dict[int, int]:
    check_bin(signal_bin, count)
    bins = {order: folded_bin(order, signal_bin, count) for order in range(2, highest + 1)}
    for order, place in bins.items():
        if place == 0:
            raise SpectrumError(f"harmonic {order} of bin {signal_bin} folds onto DC in {count} samples")
    for order, place in bins.items():
        if place == signal_bin:
            raise SpectrumError(f"harmonic {order} of bin {signal_bin} folds onto the carrier in {count} samples")

    # A tone at N/2 is read at one phase only, so its size is not known.
    for order, place in bins.items():
        if 2 * place == count:
            raise SpectrumError(f"harmonic {order} of bin {signal_bin} folds onto bin {place}, the Nyquist bin of {count} samples")
    for order, place in bins.items():
        clash = [other for other, there in bins.items() if other < order and there == place]
        if clash:
            raise SpectrumError(f"harmonics {clash[0]} and {order} of bin {signal_bin} both fold onto bin {place} in {count} samples")
    return bins


def harmonics(samples, signal_bin: int, count: int, highest: int = HIGHEST_HARMONIC) -> dict[int, float]:
    """Peak amplitude of each harmonic at its folded bin, in the record's units."""
    record = as_record(samples, count)
    bins = harmonic_bins(signal_bin, count, highest)
    spectrum = np.fft.rfft(record)
    return {order: 2 * abs(spectrum[place]) / count for order, place in bins.items()}


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m welsh.spectrum",
        description="SFDR and SNDR of a coherent record of held samples.",
    )
    parser.add_argument("file", type=Path, help="one sample per line, the value in the last column")
    parser.add_argument("--samples", type=int, required=True, help="expected record length")
    parser.add_argument("--bin", type=int, required=True, dest="signal_bin", help="signal bin")
    parser.add_argument("--prefix", default="", help="printed as NAME_sfdr_db and NAME_sndr_db")
    parser.add_argument("--harmonics", action="store_true",
                        help="also print hd2_uv to hd7_uv, each harmonic's amplitude in microvolts")
    args = parser.parse_args(argv)

    try:
        samples = read_samples(args.file)
        result = measure(samples, args.signal_bin, args.samples)
        amplitudes = harmonics(samples, args.signal_bin, args.samples) if args.harmonics else {}
    except (OSError, UnicodeDecodeError, SpectrumError) as error:
        print(f"spectrum: {args.file}: {error}", file=sys.stderr)
        return 1

    name = f"{args.prefix}_" if args.prefix else ""
    print(f"{name}sfdr_db = {result.sfdr_db:.2f}")
    print(f"{name}sndr_db = {result.sndr_db:.2f}")
    for order, amplitude in amplitudes.items():
        print(f"{name}hd{order}_uv = {1e6 * amplitude:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
