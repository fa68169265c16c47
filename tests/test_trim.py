import numpy as np
import pytest

from welsh.trim import CODE_MAX, CODE_MIN, TrimError, average_offsets, search, trim_bits

STEP = 0.4e-3


class Curve:
    def __init__(self, offset, noise=0.0, seed=7):
        self.offset = offset
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.asked = []
        self.returned = {}

    def hold(self, codes, count):
        self.asked.extend(codes)
        records = []
        for code in codes:
            record = self.offset(code) + self.noise * self.rng.standard_normal(count)
            self.returned[code] = record
            records.append(list(record))
        return records


class Fixed:
    def __init__(self, records):
        self.records = records

    def hold(self, codes, count):
        return self.records(codes, count)


def best_code(offset):
    return min(range(CODE_MIN, CODE_MAX + 1), key=lambda code: abs(offset(code)))


# SEARCH

@pytest.mark.parametrize("slope", [STEP, -STEP])
@pytest.mark.parametrize("crossing, code", [
    (0.3, 0), (-2.4, -2), (6.6, 7), (-15.7, -16), (-15.3, -15), (14.6, 15), (13.8, 14),
    (18.0, 15), (-19.0, -16),
])
def test_linear_curve(slope, crossing, code):
    source = Curve(lambda c: slope * (c - crossing))
    result = search(source)
    assert result.code == code
    assert result.untrimmed == pytest.approx(-slope * crossing)
    assert result.trimmed == pytest.approx(slope * (code - crossing))
    assert len(source.asked) == len(set(source.asked))
    assert set(result.offsets) == set(source.asked)


@pytest.mark.parametrize("offset0", [-2.5e-3, 2.5e-3])
def test_curved_curve(offset0):
    # the straight line lands one code off, so a neighbour must win
    curve = lambda c: STEP * c + 6e-6 * c * c + offset0
    assert search(Curve(curve)).code == best_code(curve)


def test_average_beats_noise():
    curve = lambda c: STEP * (c - 5)
    assert search(Curve(curve, noise=0.6e-3), count=1).code != 5

    source = Curve(curve, noise=0.6e-3)
    result = search(source, count=32)
    assert result.code == 5
    for code, offset in result.offsets.items():
        assert offset == pytest.approx(np.mean(source.returned[code]))


# REFUSALS

def test_truncated_record():
    source = Fixed(lambda codes, count: [[0.0] * (count - 1) for _ in codes])
    with pytest.raises(TrimError, match="31"):
        search(source)


def test_missing_record():
    source = Fixed(lambda codes, count: [[0.0] * count for _ in codes[1:]])
    with pytest.raises(TrimError, match="records"):
        search(source)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "x"])
def test_missing_reading(bad):
    source = Fixed(lambda codes, count: [[STEP * code] * (count - 1) + [bad] for code in codes])
    with pytest.raises(TrimError):
        search(source)


def test_bad_count_and_codes():
    source = Curve(lambda c: STEP * c)
    with pytest.raises(TrimError):
        search(source, count=0)
    with pytest.raises(TrimError):
        average_offsets(source, [16], 32)
    with pytest.raises(TrimError):
        average_offsets(source, [-17], 32)
    assert source.asked == []


def test_flat_curve():
    with pytest.raises(TrimError, match="does not change"):
        search(Curve(lambda c: 1e-3))


# PINS

@pytest.mark.parametrize("code, bits", [(-16, "10000"), (-1, "11111"), (0, "00000"), (15, "01111")])
def test_trim_bits(code, bits):
    pins = trim_bits(code)
    assert list(pins) == ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
    assert "".join(str(bit) for bit in pins.values()) == bits


@pytest.mark.parametrize("code", [-17, 16])
def test_trim_bits_out_of_range(code):
    with pytest.raises(TrimError):
        trim_bits(code)
