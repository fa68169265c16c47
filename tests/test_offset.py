import pytest

import welsh.offset as offset
from welsh.trim import TrimResult

HEADER = """* {corner} sample {seed}
.lib /kit/cornerMOSlv.lib mos_{mos}_mismatch
.lib /kit/cornerMOShv.lib mos_{mos}_mismatch
.lib /kit/cornerRES.lib res_{passive}_mismatch
.lib /kit/cornerCAP.lib cap_{passive}_mismatch
.option seed={seed} rshunt=1e12
.temp {temp}
.param vdd={vdd}
"""


def header(corner, seed):
    mos, passive, temp, vdd = {"tt": ("tt", "typ", 27, 1.2), "ss_cold": ("ss", "wcs", 0, 1.14),
                               "ff_hot": ("ff", "bcs", 85, 1.26)}[corner]
    return HEADER.format(corner=corner, seed=seed, mos=mos, passive=passive, temp=temp, vdd=vdd)


@pytest.fixture
def searches(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt welsh_core\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    made = []

    class Holds:
        def __init__(self, text, vdd, folder, name, read_ahead=()):
            made.append((text, folder))

    def search(source, count):
        seed = int(made[-1][0].split("seed=")[1].split()[0])
        return TrimResult(code=-seed, untrimmed=1e-3 * seed, trimmed=1e-5,
                          offsets={0: 1e-3 * seed, -seed: 1e-5})

    monkeypatch.setattr(offset, "NgspiceHolds", Holds)
    monkeypatch.setattr(offset, "search", search)
    return made


def run_folder(tmp_path, name):
    folder = tmp_path / "offset" / name
    folder.mkdir(parents=True)
    return folder


def test_search_made_once_a_sample(tmp_path, searches):
    first = offset.typical_search(header("ss_cold", 3), run_folder(tmp_path, "ss_cold_sample_3"))
    again = offset.typical_search(header("tt", 3), run_folder(tmp_path, "tt_sample_3"))
    third = offset.typical_search(header("ff_hot", 3), run_folder(tmp_path, "ff_hot_sample_3"))
    assert len(searches) == 1
    assert ".temp 27" in searches[0][0] and "mos_tt_mismatch" in searches[0][0]
    assert first == again == third


def test_other_sample_searches_again(tmp_path, searches):
    one = offset.typical_search(header("tt", 1), run_folder(tmp_path, "tt_sample_1"))
    two = offset.typical_search(header("tt", 2), run_folder(tmp_path, "tt_sample_2"))
    assert len(searches) == 2
    assert (one.code, two.code) == (-1, -2)


def test_other_netlist_searches_again(tmp_path, searches, monkeypatch):
    offset.typical_search(header("tt", 1), run_folder(tmp_path, "tt_sample_1"))
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(".subckt welsh_core\nC1 a b 1f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    offset.typical_search(header("ss_cold", 1), run_folder(tmp_path, "ss_cold_sample_1"))
    assert len(searches) == 2
