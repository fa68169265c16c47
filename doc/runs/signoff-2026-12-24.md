# Sign-off runs of 2026-12-24, the redrawn core

Each run was `time bash .ci/run` in a clean clone of main with an empty HOME, on an 8-core
machine on which nothing else ran. `.ci/run` calls `make test`, which runs
`signoff run` on signoff/welsh.toml and then on signoff/welsh_core.toml, and stops at the first
configuration that fails.

## Run of commit 3f7f9e9 (the sign-off run)

20 min 8 s of wall time, 8,662 s of user and 51 s of system time (145 CPU-minutes), within the
budget of about 150. pytest reported 206 passed. `signoff run signoff/welsh.toml` ended
SIGNOFF OPEN: the only failed row was model_trim at ff_cold, which stands in signoff/pending,
and both planted circuit faults were caught. `signoff run signoff/welsh_core.toml` ended
SIGNOFF PASS (DRC, LVS, extraction, core_loop, supply drop, wiring and area, and the planted
layout fault caught). CI printed signoff/pending: model_trim, mdac and crossing_common_mode.

The commits after 3f7f9e9 that carry this record change only documents and plots.

Every row ran on welsh_sha with welsh_core extracted by Magic from build/gds/welsh_core.gds
(capacitance only, parallel fingers merged) and the clock generator and bias as schematic, so
signoff labels the rows "met on the schematic". The SFDR record runs at reltol=1e-4 with a
0.2 ns step limit and the settle deck at a 0.2 ns step limit (doc/runs/convergence-2026-12-24.md);
the offset decks with trapezoidal integration at reltol=1e-3 and a 2 ns step limit
(doc/notes/offset-timestep.md).

Bench time, summed from the first and last file of each run folder while up to eight ran at
once: sfdr 3,461 s (the transistor record, the model's block simulations and the model), offset
1,588 s (80 runs), offset_known 1,281 s (40 runs), settle 752 s, powerup 349 s, transfer 201 s,
model_noise 201 s, trim 131 s, the other benches 66 s or less each. The planted faults took 76 s
of wall time, signoff/welsh_core.toml about 45 s.

### Figures at each corner

| Row | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| SFDR (dB) | 88.44 | 68.71 | 65.24 | 77.59 | at least 62 |
| SNDR of the same record (dB) | 85.24 | 68.36 | 63.27 | 77.42 | printed |
| HD3, HD5, HD7 (uV) | 18.9, 17.3, 3.5 | 183.4, 44.7, 26.0 | 273.5, 198.8, 19.3 | 65.8, 9.4, 5.5 | printed |
| Hold settling (mV) | 0.0233 | 0.1173 | 0.0298 | 0.0012 | at most 0.5 |
| Noise (uV) | 224.8 | 222.2 | 192.9 | 231.8 | at most 250 |
| Offset after trim, 20 samples (mV) | 0.130 | 0.209 | 0.154 | 0.181 | at most 1.0 |
| Offset before trim, 20 samples (mV) | 0.023 to 0.200 | 0.013 to 0.132 | 0.006 to 0.114 | 0.023 to 0.301 | printed |
| Trim range (mV) | 3.82 | 4.47 | 3.57 | 3.56 | at least 3 |
| Phase margin in hold (deg) | 104.0 | 102.3 | 108.8 | 102.2 | at least 55 |
| Phase margin in sample (deg) | 70.9 | 69.4 | 59.1 | 73.1 | at least 45 |
| Common-mode phase margin (deg) | 60.2 | 62.9 | 64.4 | 56.5 | at least 45 |
| Power-up (us) | 0.299 | 0.299 | 0.299 | 0.299 | at most 5 |
| Power during the SFDR record (mW) | 2.617 | 2.403 | 2.399 | 2.823 | at most 3 at tt |
| Staircase INL (mV) | 0.180 | 0.089 | 0.123 | 0.101 | 0.25 at tt, 0.49 |
| Staircase gain | 0.99643 | 0.99657 | 0.99668 | 0.99644 | 0.995 to 1.005 |
| Output common mode in sample, hold (mV) | 2.6, 3.0 | 2.6, 5.8 | 2.3, 2.2 | 4.9, 5.8 | at most 10 |
| Input-pair tail in sample (V) | 0.197 | 0.182 | 0.147 | 0.226 | at least 0.1 |
| CMFB sensing gain | 0.939 | 0.910 | 0.941 | 0.929 | at least 0.5 |
| Model SFDR less transistor SFDR (dB) | 1.191 | 1.001 | 0.288 | 1.357 | at most 2 |
| Model SFDR, same record (dB) | 87.245 | 67.710 | 65.532 | 76.230 | printed |
| Transistor and model gain | 0.99673, 0.99083 | 0.99653, 0.99645 | 0.99730, 0.97219 | 0.99654, 0.99643 | printed |
| Transistor and model settling error (mV) | 0.536, 2.831 | 0.013, 0.036 | 2.186, 12.058 | 0.042, 0.053 | printed |
| Trim code of the model's search, error against the noiseless code | 12, 0 | 10, 0 | 13, 0 | 12, 1 | error 0 (own row) |
| Model SNDR with noise, 4096 samples (dB) | | 62.53 | | | at least 59 (stretch) |
| Known-offset rows: trimmed offset, 10 samples (mV) | 0.112 | 0.689 | 0.400 | 0.412 | at most 1.0 |

The model's gain and settling error are those of its own step and static curve (the sfdr
bench's characterisation), not the staircase and settle rows above; the model at ss_cold and tt
settles more slowly than the transistors, which is the open model work of case E6.

The wiring balance row read 2.04% (SUMP/SUMN, at most 3%). The clock rows read: p1e advance 0.49
to 0.81 ns, non-overlaps 0.59 to 1.11 ns, P2E advance 0.40 to 0.71 ns, hold time 48.77 ns or
more, edges 0.28 ns or less, all met.

With 3 mV and then -3 mV at the input, the search at tt chose codes +11 to +13 and -11 or -12 on
each of ten mismatch samples, two codes away from zero on every sample at every corner; the
step error of neighbouring codes was 0.105 of a mean step at most (tt). With zero input the
offset search chose code 0 on 64 of the 80 runs, -1 on 12 and +1 on 4. The held output of mismatch
sample 1 at tt, as the search read it: code -16 4.081 mV, -1 0.175 mV, 0 -0.072 mV, +1
-0.332 mV, +15 -3.976 mV.

## Run of commit af9081f

21 min 44 s of wall time, 9,542 s of user and 49 s of system time (160 CPU-minutes), over the
budget. signoff/welsh.toml ended SIGNOFF FAIL: beside model_trim at ff_cold, the search of
offset_known for mismatch sample 8 at tt stopped on a timestep too small at 550 ns, so the three
known-offset rows withheld their figures for that sample. signoff/welsh_core.toml did not run in
CI after that failure; run alone on the same build it ended SIGNOFF PASS in 44 s of wall time and
140 s of user time. The failure and its fix, trapezoidal integration in the offset decks, which
also took about a quarter off their CPU time (offset 2,110 s and offset_known 1,683 s summed
in this run), are in doc/notes/offset-timestep.md. This run's folder was not kept; the lines
that CI printed give SFDR 88.44 dB at tt, model SNDR 62.533 dB and offset before trim 0.0039 to
0.3011 mV, as in the run of commit 3f7f9e9.

## Run of commit 74d4845

22 min 46 s of wall time, 9,204 s of user and 36 s of system time (154 CPU-minutes).
signoff/welsh.toml ended SIGNOFF FAIL: the search of offset_known for mismatch sample 3 at tt
stopped on a timestep too small, and model_trim read 1 at ff_cold: the trim program on the model
with noise on chose code 12 where the noiseless model chooses 13, which went into
signoff/pending. signoff/welsh_core.toml did not run in CI after that failure. The figures kept
from this run (SFDR, settling, noise, trim range, the phase margins, power-up, power, INL,
staircase gain, model SFDR and its difference, model SNDR, the largest output common mode, tail,
CMFB sensing and wiring balance) read as in the table above. The offset decks then ran with gear
integration and a 5 ns step limit: offset after trim 0.211 mV at most (ss_hot), before trim
0.003 to 0.301 mV.
