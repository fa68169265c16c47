import math

import numpy as np
import pytest

from welsh.blocks import (HELD_LEVELS, PERIOD_NS, SETTLE_READS_NS, Cycle, fit_parameters, redistributed,
                          schedule, sine_slope)
from welsh.ngspice import SimulationError, figures, flat_core

CENTRE_NS = 51.0
DELAY_NS = 0.3
KNOWN = {"c1": 1.1e-12, "c2": 1.1e-12, "cp": 0.25e-12, "ron0": 280.0, "ron2": 600.0, "ron4": 0.0,
         "a0": 4000.0, "a2": -0.6, "a4": -0.4, "q1": 1.2e-14, "q3": -8e-16, "offset": -1.3e-4,
         "trim_step": -3.7e-4, "tau": 5e-9, "t_hold": 48.5e-9}


def synthetic(known):
    """Readings that a macro with these parameters gives on the characterisation schedule."""
    cycles = schedule()
    c1, c2, cp = known["c1"], known["c2"], known["cp"]
    beta = c1 / (c1 + c2 + cp)
    amplifier = lambda v: known["a0"] * (1 + known["a2"] * v**2 + known["a4"] * v**4)
    lag = lambda d: c2 * (200 + known["ron0"] + known["ron2"] * (d / 2) ** 2 + known["ron4"] * (d / 2) ** 4)
    values = {}
    for index, cycle in enumerate(cycles):
        slope = cycle.slope * sine_slope(cycle.level)
        sampled = cycle.level + slope * DELAY_NS * 1e-9 - slope * lag(cycle.level)
        out = redistributed(sampled, c2 / c1, beta, amplifier) + (known["q1"] * sampled + known["q3"] * sampled**3) / c1
        out += known["offset"] + known["trim_step"] * cycle.code
        start = (index * PERIOD_NS + 52.0) * 1e-9
        values |= {f"out_{index}": out, f"sampled_{index}": (index * PERIOD_NS + CENTRE_NS + DELAY_NS) * 1e-9,
                   f"hold_start_{index}": start, f"hold_end_{index}": start + known["t_hold"]}
        for step, delay in enumerate(SETTLE_READS_NS):
            values[f"step_{index}_{step}"] = out * (1 - math.exp(-delay * 1e-9 / known["tau"]))
    parts = {"c1": c1, "c2": c2, "cp": cp, "noise_sample": 190e-6, "noise_hold": 90e-6,
             "loop_gains": [amplifier(level) * beta for level in HELD_LEVELS]}
    return values, cycles, parts


def test_known_macro_returns_its_parameters():
    values, cycles, parts = synthetic(KNOWN)
    params, fit = fit_parameters(values, cycles, parts, CENTRE_NS)
    beta = KNOWN["c1"] / (KNOWN["c1"] + KNOWN["c2"] + KNOWN["cp"])
    assert params["ron0"] == pytest.approx(KNOWN["ron0"], rel=0.01)
    assert params["ron2"] == pytest.approx(KNOWN["ron2"], rel=0.05)
    assert params["a0"] == pytest.approx(KNOWN["a0"], rel=1e-6)
    assert params["a2"] == pytest.approx(KNOWN["a2"], rel=1e-6)
    assert params["q1"] == pytest.approx(KNOWN["q1"], rel=0.01)
    assert params["q3"] == pytest.approx(KNOWN["q3"], rel=0.01)
    assert params["offset"] == pytest.approx(KNOWN["offset"], abs=1e-9)
    assert params["trim_step"] == pytest.approx(KNOWN["trim_step"], rel=1e-9)
    assert params["t_hold"] == pytest.approx(KNOWN["t_hold"], rel=1e-9)
    assert params["gbw"] == pytest.approx(1 / (2 * math.pi * beta * KNOWN["tau"]), rel=1e-3)
    assert fit["unfitted"] < 1e-7
    assert len(fit["levels"]) == len(fit["held"])
    full_scale = (abs(values["out_3"]) + abs(values["out_35"])) / 2
    assert fit["settle_error"] == pytest.approx(full_scale * math.exp(-KNOWN["t_hold"] / KNOWN["tau"]), rel=1e-3)


def test_doubled_switch_resistance_is_seen():
    values, cycles, parts = synthetic(KNOWN | {"ron0": 2 * KNOWN["ron0"]})
    params, _ = fit_parameters(values, cycles, parts, CENTRE_NS)
    assert params["ron0"] == pytest.approx(2 * KNOWN["ron0"], rel=0.01)


def test_swapped_ramps_are_seen():
    values, cycles, parts = synthetic(KNOWN)
    swapped = dict(values)
    for index in range(len(cycles) - 1):
        if cycles[index].slope == +1:
            swapped[f"out_{index}"], swapped[f"out_{index + 1}"] = values[f"out_{index + 1}"], values[f"out_{index}"]
    params, _ = fit_parameters(swapped, cycles, parts, CENTRE_NS)
    assert params["ron0"] < 0


@pytest.mark.parametrize("name", ["out_7", "sampled_3", "hold_end_12", "step_35_5"])
def test_missing_reading_fails(name):
    values, cycles, parts = synthetic(KNOWN)
    del values[name]
    with pytest.raises(SimulationError, match=name):
        fit_parameters(values, cycles, parts, CENTRE_NS)


def test_non_finite_reading_fails():
    values, cycles, parts = synthetic(KNOWN)
    values["out_4"] = float("nan")
    with pytest.raises(SimulationError, match="out_4"):
        fit_parameters(values, cycles, parts, CENTRE_NS)


def test_figures_read_and_refuse():
    assert figures("gain_db = 62.1\nnoise\nsample_uv = 1.9e2\n") == {"gain_db": 62.1, "sample_uv": 190.0}
    with pytest.raises(SimulationError):
        figures("gain_db = sixty\n")


def test_flat_and_hierarchical_core():
    flat = ".subckt welsh_core A B\nXM0 a b c d sg13_lv_nmos w=1u l=1u\n.ends welsh_core\n"
    hierarchical = ".subckt welsh_core A B\nxamp a b welsh_opamp\n.ends welsh_core\n"
    assert flat_core(flat)
    assert not flat_core(hierarchical)
    with pytest.raises(SimulationError):
        flat_core(".subckt welsh_bias A\n.ends\n")
