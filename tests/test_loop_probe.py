import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from welsh.ngspice import figures, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "loop_known.spice"
COMMON_MODE = CASES / "loop_current_common_mode.patch"
DECKS = ["loop_hold", "loop_sample", "mdac_loop"]
PROBES = ["vprp", "vprn", "iprp", "iprn"]
SCALE = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "p": 1e-12}


def parameters():
    values = {}
    for line in KNOWN.read_text().splitlines():
        if line.startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=([\d.]+)(meg|k|m|u|p|)(?=\s|$)", line):
                values[name] = float(number) * SCALE[suffix]
    return values


def margin(loop):
    """Phase margin in degrees at the first fall of |loop| through 1."""
    below = np.flatnonzero(np.abs(loop) < 1)
    assert below.size and below[0] > 0, "the loop gain never crosses 1"
    index = below[0]
    return 180 + np.degrees(np.angle(loop[index]))


def known_margins():
    """Margins of the true loop gain and of the voltage ratio alone, from the case's values."""
    p = parameters()
    frequency = np.logspace(3, 10, 1_400_001)
    s = 2j * np.pi * frequency
    parallel = lambda a, b: a * b / (a + b)
    z1 = parallel(p["r1"], 1 / (s * p["c1"]))
    driver = parallel(p["ro"], 1 / (s * p["co"]))
    load = parallel(p["rl"], 1 / (s * p["cl"]))
    loop = p["gm1"] * p["gm2"] * p["beta"] * z1 * parallel(driver, load)
    voltage_ratio = loop * (1 + driver / load) + driver / load
    return margin(loop), margin(voltage_ratio)


def deck(bench: Path) -> str:
    """The bench's own probe and .control block around the known loop."""
    text = bench.read_text()
    probes = {line.split()[0].lower(): line for line in text.splitlines()
              if line.split() and line.split()[0].lower() in PROBES}
    missing = [name for name in PROBES if name not in probes]
    assert not missing, f"{bench.name} has no probe element {missing}"
    control = re.search(r"^\.control$.*?^\.endc$", text, flags=re.MULTILINE | re.DOTALL)
    assert control, f"{bench.name} has no .control block"
    loadp, oap = probes["vprp"].split()[1:3]
    loadn, oan = probes["vprn"].split()[1:3]
    return "\n".join([f"Known loop under the probe of {bench.name}", f".include {KNOWN}",
                      f"xcore {loadp} {loadn} {oap} {oan} vcm known_loop", *probes.values(),
                      control.group(0), ".end", ""])


def read_margin(folder: Path, bench: Path) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    values = figures(run(folder, bench.stem, deck(bench), timeout=120))
    assert "pm_deg" in values, f"{bench.name} printed no margin on the known loop"
    return values["pm_deg"]


def test_case_tells_the_voltage_ratio_apart():
    loop, voltage_ratio = known_margins()
    assert 60 < loop < 70
    assert voltage_ratio - loop > 5


@pytest.mark.parametrize("name", DECKS)
def test_deck_reads_the_known_margin(tmp_path, name):
    loop, _ = known_margins()
    assert read_margin(tmp_path, ROOT / "benches" / f"{name}.sp") == pytest.approx(loop, abs=0.5)


# The planted patch puts the injected current back in common mode on a copy of the decks, and
# the margin then read is the voltage ratio's.
@pytest.mark.parametrize("name", DECKS)
def test_common_mode_current_is_caught(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "benches", copy / "benches")
    subprocess.run(["git", "apply", str(COMMON_MODE)], cwd=copy, check=True)
    loop, voltage_ratio = known_margins()
    read = read_margin(tmp_path / "run", copy / "benches" / f"{name}.sp")
    assert read != pytest.approx(loop, abs=0.5)
    assert read == pytest.approx(voltage_ratio, abs=0.5)
