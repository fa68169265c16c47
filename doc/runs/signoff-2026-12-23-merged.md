# Sign-off run of 2026-12-23 on the merged extraction

Made by `bash .ci/run` in a clean clone of commit 56c6735, with an empty HOME and CI=true, on an
8-core machine, under `/usr/bin/time -v`. It took 15 min 21 s of wall time and 4,888 s of user
and 26 s of system time (82 CPU-minutes), against the budget of 150. pytest reported 81 passed.
`signoff run signoff/welsh.toml` ended SIGNOFF OPEN with only the model row failing, and both
planted circuit faults were caught. `signoff run signoff/welsh_core.toml` ended SIGNOFF PASS:
DRC, LVS and extraction of the drawn core, its row, and the planted layout fault caught by LVS.

The machine was not idle. Two other jobs and one characterisation run of the model work ran
beside it, with a load average near 11, so the wall time is longer than an idle machine gives,
and the CPU time may be a little higher.

Every row ran on welsh_sha with welsh_core extracted by Magic from build/gds/welsh_core.gds
(capacitance only) and its parallel fingers merged into one instance each (`make extracted`,
doc/notes/ci-budget.md), with the clock generator and bias as schematic. signoff labels the rows
"met on the schematic" in its table because those two blocks are not drawn. The table below is
copied from the run's build/signoff/welsh/spec/table.md, which signoff writes.

Bench time, summed from the start and end of each run folder while up to eight ran at once:
offset 3,334 s over its 80 runs, sfdr 1,435 s, powerup 465 s, settle 407 s, transfer 332 s, trim
167 s, the other benches less. At tt the search chose code -1 for 5 of the 20 samples and code 0
for the rest.

## Runs before it

- Commit 654f3ce, with the search at tt shared between the corners of a sample: green, 18 min
  19 s and 118.7 CPU-minutes on Magic's own netlist. The sharing was withdrawn (see
  doc/notes/ci-budget.md).
- Commit e812dd0, the first on the merged netlist: 11 min 38 s and 84 CPU-minutes, on an idle
  machine, but SIGNOFF FAIL. The SFDR record at tt stopped on a timestep too small at 5.45 us.
  Commit 56c6735 holds the record's truncation error at trtol=3, as the comment in the deck says.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, full scale, 64-sample coherent record at bin 31 (4.84 MHz) | at least 62 | 67.69 | dB | ss_cold | 67.69 | 81.93 | met on the schematic |
| SFDR on the same record at typical (stretch) | at least 68 | 81.93 | dB | tt | 81.93 | 81.93 | met on the schematic (stretch) |
| hold output from its final value at the end of the hold phase, 0.8 V differential step | at most 0.5 | 0.3081 | mV | ss_hot | 0.0401 | 0.3081 | met on the schematic |
| output noise, rms differential, estimated from .noise of the sample and hold phases | at most 250 | 213.56 | uV | ss_hot | 182.84 | 213.56 | met on the schematic |
| offset magnitude after trim, code chosen per sample at tt and 27 C | at most 1 | 0.204 | mV | ss_hot sample 4 | 0.0029 | 0.204 | met on the schematic |
| offset magnitude before trim (printed) | no limit | 0.0531 |  | tt sample 1 | 0.0029 | 0.4777 | measured on the schematic (stretch) |
| trim range referred to the input, smaller of the two directions | at least 3 | 5.2084 | mV | ff_cold | 5.2084 | 6.6394 | met on the schematic |
| op-amp differential loop phase margin in hold | at least 55 | 94.05 | deg | ff_cold | 94.05 | 100.37 | met on the schematic |
| op-amp differential loop phase margin in sample (unity feedback) | at least 45 | 77.164 | deg | ss_cold | 77.164 | 87.33 | met on the schematic |
| common-mode feedback loop phase margin in hold | at least 45 | 55.275 | deg | ff_cold | 55.275 | 64.733 | met on the schematic |
| from the supply at 90% to held output within 1 mV of its final value, power-up from zero supply | at most 5 | 0.299 | us | tt | 0.299 | 0.299 | met on the schematic |
| supply power during the SFDR record | at most 3 | 1.9724 | mW | tt | 1.9724 | 1.9724 | met on the schematic |
| held output against a 17-step DC staircase, worst deviation from the best-fit line | at most 0.25 | 0.0716 | mV | tt | 0.0716 | 0.0716 | met on the schematic |
| the same staircase at every corner, half an LSB | at most 0.49 | 0.3285 | mV | ss_hot | 0.0716 | 0.3285 | met on the schematic |
| model SFDR with noise off against the transistors on the same record | at most 2 |  | dB |  |  |  | not measured |
| model SNDR with noise on, 4096 samples (stretch) | at least 59 |  | dB |  |  |  | not measured (stretch) |
| signed slope of the staircase fit, so a wrong gain or a crossed output fails | at least 0.995, at most 1.005 | 0.99726 |  | ss_hot | 0.99726 | 0.99804 | met on the schematic |
| p1e falling to p1 falling, the bottom-plate sampling interval | at least 0.3, at most 1 | 0.4346 | ns | ff_cold | 0.4346 | 0.745 | met on the schematic |
| p1 falling to p2 rising | at least 0.4, at most 1.5 | 0.6 | ns | ff_cold | 0.6 | 1.0874 | met on the schematic |
| p2 falling to p1e rising | at least 0.4, at most 1.5 | 0.5858 | ns | ff_cold | 0.5858 | 1.0426 | met on the schematic |
| P2E falling before p2 falling, so the next stage stops sampling while S_flip still holds | at least 0.3, at most 1 | 0.4339 | ns | ff_cold | 0.4339 | 0.7581 | met on the schematic |
| hold time available for settling | at least 45 | 48.865 | ns | ss_hot | 48.865 | 49.386 | met on the schematic |
| worst 10 to 90% edge at the switch gates | at most 0.4 | 0.1532 | ns | ss_hot | 0.1049 | 0.1532 | met on the schematic |
| output common mode from VCM at the end of sample, between full-scale holds | at most 10 | 4.1816 | mV | ss_hot | 2.284 | 4.1816 | met on the schematic |
| output common mode from VCM at the end of a full-scale hold | at most 10 | 7.7185 | mV | ss_hot | 3.0529 | 7.7185 | met on the schematic |
| input-pair tail drain voltage at the operating point of the sample phase | at least 0.1 | 0.14724 | V | ss_cold | 0.14724 | 0.22623 | met on the schematic |
| CMFB sensing gain with 0.25 V per side against its value at rest, so the common-mode loop holds at full scale | at least 0.5 | 0.91458 |  | ss_hot | 0.91458 | 0.94357 | met on the schematic |
