from pathlib import Path

import pytest

from welsh.netlist import NetlistError, subcircuit
from welsh.wiring import PAIRS, main, mismatch_pct, wiring

CASES = Path(__file__).parent / "cases"
NETS = [name for pair in PAIRS for name in pair]


def totals_ff(case):
    _, elements = subcircuit((CASES / case).read_text(), "welsh_core")
    return {name: farads * 1e15 for name, farads in wiring(elements, NETS).items()}


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_known_sums():
    totals = totals_ff("wiring_outp_larger.spice")
    # The coupling capacitor between the summing nodes counts on both, the MIM units on neither.
    assert totals["sump"] == pytest.approx(50.0, rel=1e-9)
    assert totals["sumn"] == pytest.approx(50.0, rel=1e-9)
    assert totals["oap"] == pytest.approx(200.0, rel=1e-9)
    assert totals["x1p"] == pytest.approx(100.0, rel=1e-9)
    assert totals["inp"] == pytest.approx(50.0, rel=1e-9)
    assert totals["outp"] == pytest.approx(150.0, rel=1e-9)
    assert totals["outn"] == pytest.approx(100.0, rel=1e-9)


def test_mismatch_is_symmetric():
    assert mismatch_pct(150.0, 100.0) == pytest.approx(40.0)
    assert mismatch_pct(100.0, 150.0) == pytest.approx(40.0)
    assert mismatch_pct(100.0, 100.0) == 0.0


def test_worst_pair_with_p_larger(capsys):
    assert main([str(CASES / "wiring_outp_larger.spice")]) == 0
    values = figures(capsys)
    assert float(values["outp_outn_pct"]) == pytest.approx(40.0)
    assert float(values["x1p_x1n_pct"]) == pytest.approx(100 * 20 / 110, abs=0.01)
    assert float(values["worst_pair_pct"]) == pytest.approx(40.0)


def test_worst_pair_with_n_larger(capsys):
    assert main([str(CASES / "wiring_x1n_larger.spice")]) == 0
    values = figures(capsys)
    assert float(values["outp_outn_pct"]) == pytest.approx(100 * 10 / 105, abs=0.01)
    assert float(values["x1p_x1n_pct"]) == pytest.approx(40.0)
    assert float(values["worst_pair_pct"]) == pytest.approx(40.0)


def test_missing_net_fails(capsys):
    assert main([str(CASES / "wiring_missing.spice")]) == 1
    assert "net bn" in capsys.readouterr().err


def test_garbled_line_fails(capsys):
    assert main([str(CASES / "wiring_garbled.spice")]) == 1
    assert "line 11" in capsys.readouterr().err


def test_schematic_without_wiring_fails():
    text = (CASES / "wiring_outp_larger.spice").read_text()
    plain = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    _, elements = subcircuit(plain, "welsh_core")
    with pytest.raises(NetlistError, match="no parasitic capacitor"):
        wiring(elements, NETS)


def test_unreadable_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice")]) == 1
