import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from welsh.spectrum import SpectrumError, harmonic_bins, harmonics, measure, parse_samples

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def tone(count, signal_bin, phase=0.3):
    return np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)


def dbc(level_db):
    return 10 ** (level_db / 20)


# FIGURES

def test_harmonics_of_bin_31():
    # 2 x 31 = 62 folds to bin 2 and 3 x 31 = 93 folds to bin 29 in 64 points
    record = 0.4 * (tone(64, 31) + dbc(-70) * tone(64, 62, 1.1) + dbc(-65) * tone(64, 93, 0.7))
    result = measure(record, 31, 64)
    assert result.sfdr_db == pytest.approx(65.0, abs=0.1)
    assert result.sndr_db == pytest.approx(-10 * math.log10(10**-7 + 10**-6.5), abs=0.1)


@pytest.mark.parametrize("low, high, worst", [(-72, -66, 66), (-66, -72, 66)])
def test_worst_spur_in_either_order(low, high, worst):
    record = tone(64, 31) + dbc(low) * tone(64, 5, 0.4) + dbc(high) * tone(64, 20, 2.0)
    assert measure(record, 31, 64).sfdr_db == pytest.approx(worst, abs=0.1)


def test_nyquist_spur_and_dc():
    # a tone at N/2 sampled at its peaks has an rms equal to its amplitude,
    # so it sits 3 dB closer to the carrier than a sine of the same size
    record = 0.3 + tone(64, 31) + dbc(-60) * np.cos(np.pi * np.arange(64))
    assert measure(record, 31, 64).sfdr_db == pytest.approx(60.0 - 10 * math.log10(2), abs=0.1)


def test_sndr_of_long_record():
    record = tone(4096, 1001) + dbc(-66) * tone(4096, 7) + dbc(-66) * tone(4096, 1500)
    result = measure(record, 1001, 4096)
    assert result.sfdr_db == pytest.approx(66.0, abs=0.1)
    assert result.sndr_db == pytest.approx(66.0 - 10 * math.log10(2), abs=0.1)


# HARMONICS

def distorted(count, signal_bin, sizes):
    record = 0.5 * tone(count, signal_bin)
    for order, size in sizes.items():
        record += size * tone(count, order * signal_bin, 0.2 * order)
    return record


def test_folds_of_bin_31():
    assert harmonic_bins(31, 64) == {2: 2, 3: 29, 4: 4, 5: 27, 6: 6, 7: 25}
    assert harmonic_bins(1001, 4096) == {2: 2002, 3: 1093, 4: 92, 5: 909, 6: 1910, 7: 1185}


def test_harmonic_sizes_at_their_folds():
    sizes = {2: 20e-6, 3: 103e-6, 4: 7e-6, 5: 41e-6, 6: 3e-6, 7: 12e-6}
    found = harmonics(distorted(64, 31, sizes), 31, 64)
    assert found == pytest.approx(sizes, abs=0.01e-6)


@pytest.mark.parametrize("third, fifth", [(150e-6, 30e-6), (30e-6, 150e-6)])
def test_harmonics_in_either_order(third, fifth):
    found = harmonics(distorted(64, 31, {3: third, 5: fifth}), 31, 64)
    assert found[3] == pytest.approx(third, abs=0.01e-6)
    assert found[5] == pytest.approx(fifth, abs=0.01e-6)
    assert max(found[order] for order in (2, 4, 6, 7)) < 1e-9


@pytest.mark.parametrize("count, signal_bin, reason", [
    (7, 2, "onto DC"),               # 7 x 2 = 14
    (8, 3, "onto the carrier"),      # 7 x 3 = 21, folds to 3
    (12, 5, "Nyquist"),              # 6 x 5 = 30, folds to 6
    (9, 2, "harmonics 4 and 5"),     # 8 and 10 both fold to 1
])
def test_harmonics_that_fold_together(count, signal_bin, reason):
    with pytest.raises(SpectrumError, match=reason):
        harmonics(tone(count, signal_bin), signal_bin, count)


def test_harmonics_of_short_record():
    with pytest.raises(SpectrumError, match="63 samples"):
        harmonics(distorted(64, 31, {3: 1e-4})[:63], 31, 64)


# REFUSALS

def test_swapped_bins():
    record = tone(64, 31) + dbc(-65) * tone(64, 29)
    with pytest.raises(SpectrumError, match="largest tone"):
        measure(record, 29, 64)

    # reading every third sample moves the carrier to bin 93 mod 64 = 29
    shuffled = record[(3 * np.arange(64)) % 64]
    with pytest.raises(SpectrumError, match="largest tone"):
        measure(shuffled, 31, 64)


@pytest.mark.parametrize("signal_bin, reason", [
    (0, "outside"), (32, "outside"), (33, "outside"), (-31, "outside"), (30, "coprime"), (16, "coprime"),
])
def test_bad_bin(signal_bin, reason):
    with pytest.raises(SpectrumError, match=reason):
        measure(tone(64, signal_bin), signal_bin, 64)


def test_truncated_record():
    with pytest.raises(SpectrumError, match="63 samples"):
        measure(tone(64, 31)[:63], 31, 64)


def test_nan_sample():
    record = tone(64, 31)
    record[10] = np.nan
    with pytest.raises(SpectrumError):
        measure(record, 31, 64)


@pytest.mark.parametrize("text", [
    "0.1\n0.2\nnan\n0.3\n",
    "0.1\n0.2\n\n0.3\n",
    "0.1\n0.2\nError: timestep too small\n",
    "0 0.1\n1 0.2\n2 abc\n",
    "0 0.1\n1\n",
    "",
])
def test_garbled_text(text):
    with pytest.raises(SpectrumError):
        parse_samples(text)


def test_value_is_last_column():
    assert parse_samples(" 0.0e+00  1.5e-01\n 1.0e-07 -2.5e-01\n\n") == [0.15, -0.25]


# COMMAND LINE

def run(*args):
    return subprocess.run([sys.executable, "-m", "welsh.spectrum", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_prints_figures():
    done = run(str(CASES / "sine_bin31.txt"), "--samples", "64", "--bin", "31", "--prefix", "model")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["model_sfdr_db"]) == pytest.approx(65.0, abs=0.1)
    assert float(figures["model_sndr_db"]) == pytest.approx(63.81, abs=0.1)


@pytest.mark.parametrize("name", ["sine_bin31_garbled.txt", "sine_bin31_truncated.txt"])
def test_command_line_refuses(name):
    done = run(str(CASES / name), "--samples", "64", "--bin", "31")
    assert done.returncode != 0
    assert done.stdout == ""
    assert name in done.stderr


def test_command_line_prints_harmonics():
    done = run(str(CASES / "sine_bin31.txt"), "--samples", "64", "--bin", "31", "--harmonics")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(figures) == ["sfdr_db", "sndr_db", "hd2_uv", "hd3_uv", "hd4_uv", "hd5_uv", "hd6_uv", "hd7_uv"]
    # -70 dBc at bin 2 and -65 dBc at bin 29 on a 0.4 V carrier
    assert figures["hd2_uv"] == pytest.approx(126.49, abs=0.02)
    assert figures["hd3_uv"] == pytest.approx(224.94, abs=0.02)
    assert max(figures[f"hd{order}_uv"] for order in (4, 5, 6, 7)) < 0.01


@pytest.mark.parametrize("name", ["sine_bin31_garbled.txt", "sine_bin31_truncated.txt"])
def test_command_line_refuses_harmonics(name):
    done = run(str(CASES / name), "--samples", "64", "--bin", "31", "--harmonics")
    assert done.returncode != 0
    assert done.stdout == ""
    assert name in done.stderr
