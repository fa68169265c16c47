import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from welsh.ngspice import SimulationError, bench_body, figures, macro_deck, run
from welsh.trim import trim_bits

PERIOD_NS = 100
SAMPLE_END_NS = 50  # CLK falls here in every cycle of the harness clock
LEVELS = [-0.48, -0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375, 0.48]
AMPLITUDE = 0.5  # differential full scale, V
FREQUENCY = 31 / 64 * 10e6
RAMP_NS = 20
SETTLE_READS_NS = [float(step) for step in range(1, 31)]
TRIM_CODES = (15, -16)
HELD_LEVELS = (-0.5, -0.25, 0.0, 0.25, 0.5)


def sine_slope(level: float) -> float:
    """The slope that the full-scale sine of the SFDR record has where it passes this level."""
    return 2 * math.pi * FREQUENCY * math.sqrt(AMPLITUDE**2 - level**2)


@dataclass(frozen=True)
class Cycle:
    level: float  # differential input at the sampling instant, V
    slope: int  # -1, 0 or +1 times the sine's slope at the level
    code: int = 0


def schedule() -> list[Cycle]:
    # Each level is held once after a zero input, so every static hold starts from the same
    # previous hold. A run that also held zero after each level saw at most 14 uV from the level
    # before at ss_cold.
    cycles = [Cycle(0.0, 0)]  # bias and common mode settle
    for level in LEVELS:
        cycles += [Cycle(0.0, 0), Cycle(level, 0), Cycle(level, +1), Cycle(level, -1)]
    cycles += [Cycle(0.0, 0, code) for code in TRIM_CODES]
    return cycles


# STIMULUS

def input_pwl(cycles: list[Cycle], centre_ns: float, sign: int) -> str:
    """One side of the input. Each level is set in the middle of the hold before its sample."""
    points = []
    for index, cycle in enumerate(cycles):
        centre = index * PERIOD_NS + centre_ns
        start = cycle.level - cycle.slope * sine_slope(cycle.level) * RAMP_NS * 1e-9
        end = cycle.level + cycle.slope * sine_slope(cycle.level) * 5e-9
        change = index * PERIOD_NS - 25
        side = lambda level: 0.6 + sign * level / 2
        if index == 0:
            points.append(f"0 {side(start):.6f}")
        else:
            points.append(f"{change}n {side(previous):.6f} {change + 1}n {side(start):.6f}")
        if cycle.slope:
            points.append(f"{centre - RAMP_NS:.3f}n {side(start):.6f} {centre + 5:.3f}n {side(end):.6f}")
        previous = end
    return "pwl(" + " ".join(points) + ")"


def trim_sources(cycles: list[Cycle], vdd: float) -> list[str]:
    lines = []
    for pin in ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"):
        points = [f"0 {trim_bits(cycles[0].code)[pin] * vdd}"]
        for index in range(1, len(cycles)):
            before, after = trim_bits(cycles[index - 1].code)[pin], trim_bits(cycles[index].code)[pin]
            if before != after:
                time = index * PERIOD_NS + 10
                points.append(f"{time}n {before * vdd} {time + 1}n {after * vdd}")
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    return lines


def characterisation_deck(header: str, vdd: float, cycles: list[Cycle], centre_ns: float) -> str:
    settle_cycles = [index for index, cycle in enumerate(cycles) if cycle.slope == +1 and abs(cycle.level) == max(LEVELS)]
    measures = []
    for index in range(len(cycles)):
        measures += [
            f"meas tran te{index} when v(p2e)={vdd / 2} fall={index + 1}",
            f"meas tran tp{index} when v(xbench.xdut.p2)={vdd / 2} rise={index + 1}",
            f"meas tran ts{index} when v(xbench.xdut.p1e)={vdd / 2} fall={index + 1}",
            f"meas tran ho{index} find outd at=$&te{index}",
            f"meas tran hs{index} find sumd at=$&te{index}",
            f'echo "out_{index} = $&ho{index}"',
            f'echo "sum_{index} = $&hs{index}"',
            f'echo "hold_start_{index} = $&tp{index}"',
            f'echo "hold_end_{index} = $&te{index}"',
            f'echo "sampled_{index} = $&ts{index}"',
        ]
    for index in settle_cycles:
        for step, delay in enumerate(SETTLE_READS_NS):
            measures += [f"let tr = tp{index} + {delay}n",
                         f"meas tran sr find outd at=$&tr",
                         f'echo "step_{index}_{step} = $&sr"']
    stop_ns = (len(cycles) + 0.2) * PERIOD_NS
    body = "\n".join([
        ".option gminsteps=0 method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12 trtol=3",
        f"vdd vdd 0 {vdd}",
        f"vddb vddb 0 {vdd}",
        "vcm vcms 0 0.6",
        f"vinp inps 0 {input_pwl(cycles, centre_ns, +1)}",
        f"vinn inns 0 {input_pwl(cycles, centre_ns, -1)}",
        f"vclk clks 0 pulse({vdd} 0 {SAMPLE_END_NS}n 0.5n 0.5n 49.5n {PERIOD_NS}n)",
        *trim_sources(cycles, vdd),
        "xbench inps inns clks trim4 trim3 trim2 trim1 trim0 outp outn p2e vdd vddb vcms welsh_bench",
        ".control",
        "save v(outp) v(outn) v(p2e) v(xbench.xdut.p2) v(xbench.xdut.p1e) "
        "v(xbench.xdut.xcore.sump) v(xbench.xdut.xcore.sumn)",
        f"tran 0.1n {stop_ns}n 0 2n",
        "let outd = v(outp) - v(outn)",
        "let sumd = v(xbench.xdut.xcore.sump) - v(xbench.xdut.xcore.sumn)",
        *measures,
        ".endc",
        ".end",
    ])
    return macro_deck("WELSH model parameters, staircase with input ramps, trim codes and hold steps", header, body)


# PARAMETERS

def redistributed(level: float, gain: float, beta: float, curve) -> float:
    out = level * gain
    for _ in range(8):
        amplifier = curve(out)
        if amplifier <= 0:
            raise SimulationError(f"fitted op-amp gain {amplifier:.3g} at {out:.3f} V is not positive")
        out = level * gain / (1 + 1 / (amplifier * beta))
    return out


def fit_parameters(values: dict[str, float], cycles: list[Cycle], parts: dict, centre_ns: float):
    """The model's parameters, and what the fit leaves: unfitted rms, static holds, settling error."""
    def value(name):
        if name not in values or not math.isfinite(values[name]):
            raise SimulationError(f"no reading {name}")
        return values[name]

    count = len(cycles)
    out = np.array([value(f"out_{index}") for index in range(count)])
    sampled = np.array([value(f"sampled_{index}") for index in range(count)])
    c1, c2, cp = parts["c1"], parts["c2"], parts["cp"]
    beta = c1 / (c1 + c2 + cp)
    ratio = c2 / c1

    # OFFSET AND STATIC CURVE
    # Every level held after a zero input, so the previous hold adds the same residue to each.
    offset = float(np.mean(out[[index for index in range(1, count) if cycles[index] == Cycle(0.0, 0)]]))
    static = [(cycles[index].level, out[index]) for index in range(1, count)
              if cycles[index].slope == 0 and cycles[index].code == 0 and cycles[index - 1] == Cycle(0.0, 0)]
    levels = np.array([level for level, _ in static])
    held = np.array([level for _, level in static]) - offset

    # GAIN CURVE AND SWITCH CHARGE
    # The loop gain over the swing gives the op-amp's curve, and what it and the capacitor ratio
    # leave of the static staircase is the charge that the switches inject.
    curve = np.polyfit(HELD_LEVELS, np.array(parts["loop_gains"]) / beta, 4)[::-1]
    a0 = curve[0]
    a1, a2, a3, a4 = curve[1:] / a0
    amplifier = lambda v: a0 * (1 + a1 * v + a2 * v**2 + a3 * v**3 + a4 * v**4)
    rest = held - np.array([redistributed(level, ratio, beta, amplifier) for level in levels])
    powers = np.vstack([levels**power for power in range(1, 6)]).T
    charge = np.linalg.lstsq(powers, rest * c1, rcond=None)[0]
    residual = float(np.sqrt(np.mean((rest - powers @ charge / c1) ** 2)))

    # TRACKING
    # The held pair differs by twice the slope times the lag behind the real sampling instant.
    pairs = [(index, index + 1) for index in range(count - 1)
             if cycles[index].slope == +1 and cycles[index + 1].slope == -1]
    pair_levels = np.array([cycles[rise].level for rise, _ in pairs])
    slopes = np.array([sine_slope(level) for level in pair_levels])
    delay = np.array([(sampled[rise] + sampled[fall]) / 2 - centre_ns * 1e-9
                      - (rise + fall) / 2 * PERIOD_NS * 1e-9 for rise, fall in pairs])
    lag = -(out[[rise for rise, _ in pairs]] - out[[fall for _, fall in pairs]]) / (2 * slopes * ratio) + delay
    t4, t2, t0 = np.polyfit(pair_levels**2, lag, 2)
    cs = c2
    rsrc = 200.0

    # TRIM
    trim = {cycle.code: out[index] for index, cycle in enumerate(cycles) if cycle.code}
    trim_step = (trim[15] - trim[-16]) / 31

    # HOLD
    starts = np.array([value(f"hold_start_{index}") for index in range(count)])
    ends = np.array([value(f"hold_end_{index}") for index in range(count)])
    slews, taus, settle_errors = [], [], []
    times = np.array(SETTLE_READS_NS) * 1e-9
    for index, cycle in enumerate(cycles):
        if cycle.slope == +1 and abs(cycle.level) == max(LEVELS):
            reads = np.array([value(f"step_{index}_{step}") for step in range(len(SETTLE_READS_NS))])
            slews.append(np.max(np.abs(np.diff(reads))) / 1e-9)
            error = np.abs(out[index] - reads)
            late = (times >= 12e-9) & (error > 1e-4)
            if late.sum() < 3:
                raise SimulationError(f"cycle {index}: the hold step settles too fast to fit")
            slope, intercept = np.polyfit(times[late], np.log(error[late]), 1)
            taus.append(-1 / slope)
            settle_errors.append(math.exp(intercept + slope * (ends[index] - starts[index])))

    return {
        "c1": c1, "c2": c2, "cp": cp, "cs": cs, "rsrc": rsrc,
        "ron0": t0 / cs - rsrc, "ron1": 0.0, "ron2": 4 * t2 / cs, "ron4": 16 * t4 / cs,
        "a0": a0, "a1": a1, "a2": a2, "a3": a3, "a4": a4,
        "gbw": 1 / (2 * math.pi * beta * float(np.mean(taus))), "slew": float(np.mean(slews)),
        "t_hold": float(np.median(ends[1:] - starts[1:])),
        "q0": 0.0, **{f"q{power}": float(charge[power - 1]) for power in range(1, 6)},
        "offset": offset, "trim_step": float(trim_step),
        "noise_sample": parts["noise_sample"], "noise_hold": parts["noise_hold"],
    }, {"unfitted": residual, "levels": levels, "held": held + offset,
        "settle_error": float(np.mean(settle_errors))}


def capacitors_and_noise(header: str, folder: Path) -> dict[str, float]:
    """The noise bench's own deck: summing-node capacitances and the noise of each phase."""
    text = run(folder, "noise", macro_deck("WELSH model parameters, capacitances and noise", header,
                                           bench_body("noise")))
    values = figures(text)
    for name in ("c1_pf", "c2_pf", "cin_ff", "sample_uv", "hold_uv", "output_uv"):
        if name not in values:
            raise SimulationError(f"noise: no {name}, the operating point was off")
    return {"c1": values["c1_pf"] * 1e-12, "c2": values["c2_pf"] * 1e-12, "cp": values["cin_ff"] * 1e-15,
            "noise_sample": values["sample_uv"] * 1e-6, "noise_hold": values["hold_uv"] * 1e-6}


def loop_gain(header: str, folder: Path) -> dict[str, float]:
    """The hold loop deck's own DC loop gain at held outputs across the swing."""
    gains = []
    for index, held in enumerate(HELD_LEVELS):
        body = bench_body("loop_hold").replace(".param held=0", f".param held={held}")
        values = figures(run(folder, f"loop_hold_{index}", macro_deck("WELSH model parameters, hold loop", header, body)))
        # The deck withholds its margin when the operating point is off.
        for name in ("gain_db", "pm_deg"):
            if name not in values:
                raise SimulationError(f"loop_hold at {held} V: no {name}, the operating point was off")
        gains.append(10 ** (values["gain_db"] / 20))
    return {"loop_gains": gains}


def characterise(header: str, vdd: float, folder: Path):
    parts = capacitors_and_noise(header, folder) | loop_gain(header, folder)
    cycles = schedule()
    centre_ns = SAMPLE_END_NS + 1.0
    text = run(folder, "blocks", characterisation_deck(header, vdd, cycles, centre_ns))
    return fit_parameters(figures(text), cycles, parts, centre_ns)
