# Sign-off run of 2026-12-23 with the model and the known-offset rows

Made by `bash .ci/run` in a clean clone of commit eedf3f3, with an empty HOME and CI=true, on an
8-core machine, under `/usr/bin/time -v`. It took 19 min 45 s of wall time and 7,347 s of user
and 42 s of system time (123 CPU-minutes). One model bench run under a planted fault
(doc/runs/model-fault-2026-12-23.md) used one core beside it for about 10 minutes. pytest reported
151 passed. `signoff run signoff/welsh.toml` ended SIGNOFF OPEN: the only failed row was
model_agreement, which stands in signoff/pending, and both planted circuit faults were caught.
`signoff run signoff/welsh_core.toml` ended SIGNOFF PASS.

Every row ran on welsh_sha with welsh_core extracted by Magic from build/gds/welsh_core.gds
(capacitance only, parallel fingers merged) and the clock generator and bias as schematic, so
signoff labels the rows "met on the schematic". The model rows compare the real-number model,
whose parameters the model bench takes from block simulations on the same netlist and corner,
with the transistors.

The known-offset rows ran at tt alone in this run, because they named no corners, while the
specification wants the code carried to every corner. Commit 7b2ddc0 names the four corners.

Bench time, summed from the start and end of each run folder while up to eight ran at once:
offset 2,188 s, model 1,942 s, sfdr 1,028 s, offset_known 434 s (tt only), powerup 400 s, settle
331 s, transfer 282 s, model_noise 232 s, offset_end 230 s, the other benches less.

## Figures at each corner

| Row | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| SFDR (dB) | 81.93 | 74.77 | 67.69 | 80.86 | at least 62 |
| Hold settling (mV) | 0.040 | 0.308 | 0.070 | 0.042 | at most 0.5 |
| Noise (uV) | 209.4 | 213.6 | 182.8 | 213.0 | at most 250 |
| Offset after trim, 20 samples (mV) | 0.139 | 0.204 | 0.142 | 0.182 | at most 1.0 |
| Offset before trim, 20 samples (mV) | 0.010 to 0.339 | 0.009 to 0.265 | 0.013 to 0.236 | 0.003 to 0.478 | printed |
| Trim range (mV) | 5.64 | 6.64 | 5.30 | 5.21 | at least 3 |
| Trim step at the input, 5 mV case (uV) | 374.9 | 441.2 | 352.2 | 346.6 | printed |
| Phase margin in hold (deg) | 95.4 | 94.4 | 100.4 | 94.0 | at least 55 |
| Phase margin in sample (deg) | 85.8 | 79.0 | 77.2 | 87.3 | at least 45 |
| Common-mode phase margin (deg) | 59.8 | 63.0 | 64.7 | 55.3 | at least 45 |
| Power-up (us) | 0.299 | 0.299 | 0.299 | 0.299 | at most 5 |
| Power (mW) | 1.97 | 1.82 | 1.81 | 2.12 | at most 3 at tt |
| Staircase INL (mV) | 0.072 | 0.329 | 0.218 | 0.072 | 0.25 at tt, 0.49 |
| Staircase gain | 0.9977 | 0.9973 | 0.9980 | 0.9975 | 0.995 to 1.005 |
| Output common mode in sample, hold (mV) | 3.3, 5.0 | 4.2, 7.7 | 2.3, 5.2 | 3.4, 3.1 | at most 10 |
| Input-pair tail in sample (V) | 0.198 | 0.182 | 0.147 | 0.226 | at least 0.1 |
| CMFB sensing gain | 0.939 | 0.915 | 0.944 | 0.929 | at least 0.5 |
| Model SFDR less transistor SFDR (dB) | 7.26 | 5.50 | 0.89 | 8.24 | at most 2 |
| Transistor and model SFDR (dB) | 81.93, 74.67 | 74.77, 69.28 | 67.69, 68.58 | 80.86, 89.10 | |
| Model SNDR with noise, 4096 samples (dB) | | 63.03 | | | at least 59 (stretch) |

The clock rows (p1e advance 0.43 to 0.75 ns, non-overlaps 0.59 to 1.09 ns, P2E advance 0.43 to 0.76 ns,
hold time 48.9 ns or more, edges 0.15 ns or less) and the known-offset rows at tt (0.193 mV after
trim, codes 8 and -8 or -9, step error 0.17 of a mean step) were met as well.

## Run of commit 7b2ddc0

The same command on a clean clone of commit 7b2ddc0, which runs the known-offset rows at every
corner and adds the own row model_trim, took 20 min 43 s of wall time and 8,813 s of user and
49 s of system time (148 CPU-minutes), within the budget of 150 but with little to spare. A
characterisation run of the model work used one core beside it for about 5 minutes. pytest
reported 151 passed, `signoff run signoff/welsh.toml` ended SIGNOFF OPEN with only
model_agreement failing, and signoff/welsh_core.toml ended SIGNOFF PASS.

Every row of the table above read the same. The known-offset rows held at the four corners over
ten samples each: 0.726 mV worst after trim (ss_hot, sample 2), two codes away from zero on every
sample, and a step error of 0.17 of a mean step at most at tt. The trim program on the model with
noise on found the noiseless model's code for 3 mV at every corner (model_trim 0). offset_known
took 1,819 s of summed run time over its 40 runs.

## Run of commit 7b1a2ff

The same command on a clean clone of commit 7b1a2ff, which changes only documents and the open
items against 7b2ddc0, ran on an idle machine. It took 18 min 54 s of wall time and 8,288 s of
user and 46 s of system time (139 CPU-minutes). It ended as the run before: SIGNOFF OPEN for
signoff/welsh.toml with only model_agreement failing, and SIGNOFF PASS for
signoff/welsh_core.toml.
