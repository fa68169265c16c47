import pytest

from welsh.staircase import StaircaseError, fit, main, parse_levels

LEVELS = [-0.5 + step / 16 for step in range(17)]


def staircase(gain, offset, bow=0.0):
    # The bow is a parabola that is zero at both ends, so its worst deviation from the
    # best-fit line is known in closed form for 17 evenly spaced levels.
    return [(level, offset + gain * level + bow * (1 - 4 * level * level)) for level in LEVELS]


def test_straight_line():
    result = fit(staircase(0.998, 0.0012), 17)
    assert result.gain == pytest.approx(0.998, abs=1e-9)
    assert result.offset_mv == pytest.approx(1.2, abs=1e-6)
    assert result.inl_mv == pytest.approx(0.0, abs=1e-9)


def test_bow_is_inl_not_gain():
    bow = 0.4e-3
    result = fit(staircase(1.0, 0.0, bow), 17)
    # Best fit of a symmetric bow keeps the slope and shifts the line by the bow's mean.
    mean = sum(1 - 4 * level * level for level in LEVELS) / 17
    assert result.gain == pytest.approx(1.0, abs=1e-9)
    assert result.inl_mv == pytest.approx(1e3 * bow * max(mean, 1 - mean), rel=1e-6)


def test_inverted_output_gives_negative_gain():
    assert fit(staircase(-1.0, 0.0), 17).gain == pytest.approx(-1.0)


def test_half_gain_is_seen():
    assert fit(staircase(0.5, 0.0), 17).gain == pytest.approx(0.5)


def test_worst_point_found_in_either_order():
    # Levels 3 and 13 mirror each other about zero, so both records have the same worst deviation.
    pairs = staircase(1.0, 0.0)
    first = list(pairs)
    first[3] = (first[3][0], first[3][1] + 2e-3)
    first[13] = (first[13][0], first[13][1] + 1e-3)
    second = list(pairs)
    second[3] = (second[3][0], second[3][1] + 1e-3)
    second[13] = (second[13][0], second[13][1] + 2e-3)
    assert fit(first, 17).inl_mv == pytest.approx(fit(second, 17).inl_mv, rel=1e-9)
    assert fit(first, 17).inl_mv > 1.5


def test_truncated_record_fails():
    with pytest.raises(StaircaseError):
        fit(staircase(1.0, 0.0)[:16], 17)


@pytest.mark.parametrize("line", ["0.1", "0.1 nan", "0.1 x", "", "0.1 0.2 0.3"])
def test_garbled_line_fails(line):
    text = "-0.5 -0.5\n" + line + "\n0.5 0.5\n"
    with pytest.raises(StaircaseError):
        parse_levels(text)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "staircase.txt"
    path.write_text("".join(f"{level} {held}\n" for level, held in staircase(1.0, 0.0)))
    assert main([str(path), "--steps", "17"]) == 0
    assert "inl_mv = 0.0000" in capsys.readouterr().out
    assert main([str(path), "--steps", "18"]) == 1
