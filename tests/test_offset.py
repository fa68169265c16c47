import re
from pathlib import Path

import pytest

from welsh import offset
from welsh.offset import (NgspiceHolds, SimulationError, held_values, known_figures, known_offset,
                          neighbour_dnl, search_inputs)
from welsh.offset import typical_header
from welsh.trim import TrimError, TrimResult, trim_bits

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.4e-3
OFFSET = 0.1e-3
KNOWN = 3e-3


def held(differential, code, step=STEP, offset=OFFSET):
    return differential + offset - step * code


def swapped_low_bits(code):
    word = code & 31
    word = (word & ~3) | (word & 1) << 1 | (word >> 1) & 1
    return word - 32 if word >= 16 else word


class Macro:
    def __init__(self, step=STEP, drop=None, wiring=lambda code: code):
        self.step = step
        self.drop = drop
        self.wiring = wiring
        self.read = {}
        self.transients = []

    def measure(self, groups, count):
        self.transients.append(list(groups))
        for differential, code in groups:
            if (differential, code) != self.drop:
                value = held(differential, self.wiring(code), self.step)
                self.read[(differential, code, count)] = [value] * count


# SEARCH OVER BOTH SIGNS

@pytest.mark.parametrize("step, positive, negative", [
    (STEP, 8, -7),          # 3.1 mV / 0.4 mV = 7.75 and -2.9 mV / 0.4 mV = -7.25
    (-STEP, -8, 7),         # trim pushing the other way
    (2 * STEP, 4, -4),      # 3.875 and -3.625
])
def test_codes_of_both_signs(step, positive, negative):
    macro = Macro(step)
    results = search_inputs(macro, [KNOWN, -KNOWN])
    assert results[KNOWN].code == positive
    assert results[-KNOWN].code == negative
    assert results[KNOWN].untrimmed == pytest.approx(KNOWN + OFFSET)
    assert results[-KNOWN].untrimmed == pytest.approx(-KNOWN + OFFSET)
    assert results[KNOWN].trimmed == pytest.approx(held(KNOWN, positive, step))


def test_signs_share_transients():
    macro = Macro()
    search_inputs(macro, [KNOWN, -KNOWN])
    assert len(macro.transients) == 2
    assert macro.transients[0] == [(KNOWN, 0), (KNOWN, 15), (KNOWN, -16),
                                   (-KNOWN, 0), (-KNOWN, 15), (-KNOWN, -16)]
    assert macro.transients[1] == [(KNOWN, 7), (KNOWN, 8), (KNOWN, 9), (-KNOWN, -8), (-KNOWN, -7), (-KNOWN, -6)]


def test_count_reaches_the_readings():
    macro = Macro()
    search_inputs(macro, [KNOWN, -KNOWN], count=32)
    assert {count for _, _, count in macro.read} == {32}
    assert all(len(values) == 32 for values in macro.read.values())


def test_missing_reading():
    with pytest.raises(SimulationError, match="unread"):
        search_inputs(Macro(drop=(-KNOWN, 15)), [KNOWN, -KNOWN])


# FIGURES

def result(code, untrimmed, trimmed):
    offsets = {other: untrimmed - STEP * other for other in (-16, 15, 0, code - 1, code + 1)}
    offsets[code] = trimmed
    return TrimResult(code=code, offsets=offsets, untrimmed=untrimmed, trimmed=trimmed)


def test_figures_take_the_worse_sign():
    results = {KNOWN: result(8, 3.1e-3, -0.1e-3), -KNOWN: result(-7, -2.9e-3, -0.1e-3)}
    figures = known_figures(results, {KNOWN: 0.2e-3, -KNOWN: -0.7e-3})
    assert figures["code_positive"] == 8
    assert figures["code_negative"] == -7
    assert figures["typical_untrimmed_positive_mv"] == pytest.approx(3.1)
    assert figures["typical_untrimmed_negative_mv"] == pytest.approx(-2.9)
    assert figures["trimmed_positive_mv"] == pytest.approx(0.2)
    assert figures["trimmed_negative_mv"] == pytest.approx(-0.7)
    assert figures["trimmed_mv"] == pytest.approx(0.7)
    assert figures["nonzero_codes"] == 2
    assert figures["neighbour_dnl"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_step_sign(direction):
    results = {5e-3: result(13, 5.1e-3, -0.1e-3), -5e-3: result(-12, -4.9e-3, -0.1e-3)}
    untrimmed = {5e-3: 5.1e-3, -5e-3: -4.9e-3}
    trimmed = {value: untrimmed[value] - direction * STEP * results[value].code for value in untrimmed}
    assert known_figures(results, trimmed, untrimmed)["step_uv"] == pytest.approx(direction * 400)


def test_no_step_without_a_code():
    results = {KNOWN: result(0, 0.1e-3, 0.1e-3), -KNOWN: result(0, -0.1e-3, -0.1e-3)}
    with pytest.raises(TrimError, match="step"):
        known_figures(results, {KNOWN: 0.1e-3, -KNOWN: -0.1e-3}, {KNOWN: 0.1e-3, -KNOWN: -0.1e-3})


@pytest.mark.parametrize("crossing", [4.2, 5.2, 6.2, 7.2, 14.6, -15.6])
def test_swapped_low_bits_show(crossing):
    known = STEP * crossing - OFFSET
    straight = search_inputs(Macro(), [known, -known])
    swapped = search_inputs(Macro(wiring=swapped_low_bits), [known, -known])
    trimmed = {value: result.trimmed for value, result in swapped.items()}
    assert known_figures(straight, trimmed)["neighbour_dnl"] == pytest.approx(0, abs=1e-9)
    assert known_figures(swapped, trimmed)["neighbour_dnl"] >= 1


def test_neighbour_dnl():
    offsets = {-16: 16 * STEP, 15: -15 * STEP, 0: 0.0, 7: -7 * STEP, 8: -8.3 * STEP, 9: -9 * STEP}
    assert neighbour_dnl(offsets) == pytest.approx(0.3)
    with pytest.raises(TrimError, match="neighbouring"):
        neighbour_dnl({-16: 16 * STEP, 15: -15 * STEP, 0: 0.0})
    with pytest.raises(TrimError, match="does not change"):
        neighbour_dnl({-16: 1e-3, 15: 1e-3, 0: 1e-3, 1: 1e-3})


def test_figures_count_a_zero_code():
    results = {KNOWN: result(0, 0.1e-3, 0.1e-3), -KNOWN: result(-7, -2.9e-3, -0.1e-3)}
    assert known_figures(results, {KNOWN: 0.1e-3, -KNOWN: -0.1e-3})["nonzero_codes"] == 1


# CODES CARRIED TO THE CORNER

@pytest.fixture
def slow_corner(monkeypatch):
    # the slow corner's step is 1.15 times the typical one, and its offset 0.2 mV higher
    def transient(self, groups, count):
        slow = "mos_ss" in self.header
        step, offset = (1.15 * STEP, OFFSET + 0.2e-3) if slow else (STEP, OFFSET)
        return [[held(differential, code, step, offset)] * count for differential, code in groups]

    monkeypatch.setattr(NgspiceHolds, "_transient", transient)
    return (CASES / "header_ss_cold.spice").read_text()


def test_codes_from_tt_applied_at_the_corner(slow_corner, tmp_path):
    figures = known_offset(slow_corner, 1.14, tmp_path, KNOWN)
    assert (figures["code_positive"], figures["code_negative"]) == (8, -7)
    assert figures["trimmed_positive_mv"] == pytest.approx(3.3 - 1.15 * 0.4 * 8)
    assert figures["trimmed_negative_mv"] == pytest.approx(-2.7 + 1.15 * 0.4 * 7)
    assert figures["trimmed_mv"] == pytest.approx(0.52)
    assert "step_uv" not in figures


def test_step_at_the_corner(slow_corner, tmp_path):
    figures = known_offset(slow_corner, 1.14, tmp_path, KNOWN, step=True)
    assert figures["corner_untrimmed_positive_mv"] == pytest.approx(3.3)
    assert figures["corner_untrimmed_negative_mv"] == pytest.approx(-2.7)
    assert figures["step_uv"] == pytest.approx(460)


def test_step_at_tt(slow_corner, tmp_path):
    figures = known_offset(typical_header(slow_corner), 1.2, tmp_path, KNOWN, step=True)
    assert figures["corner_untrimmed_positive_mv"] == pytest.approx(3.1)
    assert figures["step_uv"] == pytest.approx(400)


# DECK

def pwl_value(line, time):
    numbers = [float(word.rstrip("n")) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    value = points[0][1]
    for at, level in points:
        if at <= time:
            value = level
    return value


def test_deck_drives_each_cycle(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    groups = [(KNOWN, 0), (-KNOWN, 0), (KNOWN, 7), (-KNOWN, -6)]
    text, total = NgspiceHolds("* header", 1.2, Path("."), "case").deck(groups, 2)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert total == 8
    assert re.search(r"^xbench inps inns clks ", text, flags=re.MULTILINE)
    for cycle in range(8):
        differential, code = groups[cycle // 2]
        time = cycle * offset.PERIOD_NS + 40
        positive, negative = pwl_value(sources["vinps"], time), pwl_value(sources["vinns"], time)
        assert positive - negative == pytest.approx(differential)
        assert (positive + negative) / 2 == pytest.approx(0.6)
        for pin, bit in trim_bits(code).items():
            assert pwl_value(sources[f"v{pin.lower()}"], time) == pytest.approx(1.2 * bit)
    falls = [int(fall) for fall in re.findall(r"fall=(\d+)", text)]
    assert falls == list(range(1, 9))
    assert text.count('echo "held_') == 8


def test_zero_input_deck_ties_the_inputs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, _ = NgspiceHolds("* header", 1.2, Path("."), "case").deck([(0.0, 0), (0.0, 15)], 1)
    assert re.search(r"^xbench vcms vcms clks ", text, flags=re.MULTILINE)
    assert "vinps" not in text


# READINGS

def test_readings_of_a_log():
    values = held_values((CASES / "held_known.txt").read_text(), 6, "case")
    assert values[0] == pytest.approx(2.93943e-3)
    assert values[4] == pytest.approx(-8.735e-3)
    assert len(values) == 6


@pytest.mark.parametrize("name, missing", [("held_known_truncated.txt", 5), ("held_known_failed.txt", 3)])
def test_missing_reading_in_a_log(name, missing):
    with pytest.raises(SimulationError, match=f"no reading {missing}"):
        held_values((CASES / name).read_text(), 6, "case")


def test_more_readings_asked_than_printed():
    with pytest.raises(SimulationError, match="no reading 6"):
        held_values((CASES / "held_known.txt").read_text(), 7, "case")


@pytest.mark.parametrize("argv", [
    ["--known", "-3e-3"], ["--known", "0"], ["--known", "x"], ["--step"], ["--known", "3e-3", "--count", "32"],
])
def test_bad_arguments(argv):
    with pytest.raises(SystemExit):
        offset.main(argv)
