# Real-number model

The model in model/welsh_sha.sv computes one held value per clock cycle from the equations
below. It has no memory from one hold to the next, so a held value depends only on the input,
its slope and the trim code at the falling edge of CLK. It runs in Verilator with its testbench
model/welsh_sha_tb.sv, and a 64-sample record takes a few milliseconds.

## Equations

We write x for the excursion of one input side from VCM (0.6 V) and d for the differential
sampled input. The held differential output is built in this order:

1. Each side is sampled where CLK falls, late by its tracking lag, as
   v - (rsrc + ron0 + ron1 x + ron2 x^2 + ron4 x^4) cs dv/dt. The ron1 term cancels between the two sides
   of a balanced input.
2. Charge conservation on C1 and C2 gives out = d (c2/c1) / (1 + 1/(A(out) beta)) with
   beta = c1/(c1 + c2 + cp) and A(v) = a0 (1 + a1 v + a2 v^2 + a3 v^3 + a4 v^4). Six fixed-point steps start from
   the ideal d c2/c1. A gain that is not positive stops the run.
3. The switch charge q0 + q1 d + ... + q5 d^5 over c1, the offset and trim_step times the code are
   added.
4. The output settles from 0 V. It slews at `slew` while the remaining error exceeds slew tau,
   and settles exponentially with tau = 1/(2 pi gbw beta) for the rest of t_hold.
5. With noise on, one Gaussian of rms noise_sample and one of rms noise_hold are added. They
   come from a xorshift generator seeded by `+seed` (1 when not given), so a record repeats.

OUTP and OUTN take VCM plus and minus half the held value where P2E falls. The model cannot see
the next rising edge of CLK, so P2E falls one sample phase after the falling edge, less 1 ns.
This is 1 ns before the hold ends only for a clock of 50% duty.

## Parameter file

Every line reads `name = value` in SI units, and lines that begin with `*` or `#` are comments.
Each name below must be given exactly once. An unknown or repeated name, a line that does not
parse, a value that is not finite, a missing name or a file whose last line has no newline stops
the model with `$fatal`. welsh.model.read_params applies the same checks.

| Name | Unit | Meaning | Condition |
|---|---|---|---|
| c1, c2 | F | Feedback and sampling capacitor, per side | positive |
| cp | F | Summing-node capacitance, per side | not negative |
| cs | F | Capacitance that the input switch charges while tracking | not negative |
| rsrc | ohm | Source resistance per side | not negative |
| ron0, ron1, ron2, ron4 | ohm, ohm/V, ohm/V^2, ohm/V^4 | Input switch resistance against x | |
| a0, a1 to a4 | 1, 1/V to 1/V^4 | Open-loop gain against the differential output | a0 positive |
| gbw | Hz | Gain-bandwidth of the op-amp | positive |
| slew | V/s | Slew rate of the differential output | positive |
| t_hold | s | Settling time in hold | positive |
| q0 to q5 | C, C/V to C/V^5 | Charge that the switches inject and the plate junctions hold, against d | |
| offset | V | Differential output offset | |
| trim_step | V | Output change per trim code | |
| noise_sample, noise_hold | V | rms differential output noise frozen in sample and added in hold | not negative |

The values in tests/cases/model_tt.params are a test case of the right size. They are not the
parameters of a corner, which are still to be derived from block simulations.

## Testbench

The testbench takes `+params=FILE`, `+out=FILE`, `+mode`, `+fs` and `+noise=0|1`, and every one
of them is required. The clock starts in sample and falls half a period later, like the
transistor SFDR bench, so both records hold the same input instants.

| Mode | Further plusargs | Output lines |
|---|---|---|
| sine | `+nrec +nbin +nwarm +amp` (amplitude per side) | `k value` for k from 1 to nrec, read at P2E fall number k + nwarm - 1 |
| trim | `+schedule=FILE` of lines `code count`, `+dc` (differential input) | `code value`, one per hold, after two settling cycles per code |

`make model` builds the testbench into build/model/welsh_sha_tb. welsh.model runs it from Python
(run_sine, and ModelHolds for the trim search of welsh.trim). Each ModelHolds call is a new run
whose seed is one higher than the last, so calls never share a noise record.
