# Sign-off run of 2026-12-23, after the margin changes

Made by `bash .ci/run` in a clean clone of commit 2da6805, with an empty HOME and CI=true, on an
8-core machine, under `/usr/bin/time -v`. It took 23 min 11 s of wall time and 9,878 s of user
time (165 CPU-minutes), over the budget of 150 (see signoff/pending). pytest reported 71 passed.
`signoff run signoff/welsh.toml` ended SIGNOFF OPEN with only the model row failing, and both
planted circuit faults were caught. `signoff run signoff/welsh_core.toml` ended SIGNOFF PASS:
DRC, LVS and extraction of the drawn core, its row, and the planted layout fault caught by LVS.

The circuit is the one of 456e381: a first stage of 28 bias units with a 60 um pair, Cc of
8.45 pF, 4 pF across the outputs, and CMFB tails cascoded to the drain level of the op-amp tail.
Every row ran on welsh_sha with welsh_core extracted by Magic from build/gds/welsh_core.gds
(capacitance only) and the clock generator and bias as schematic. signoff labels the rows "met
on the schematic" in its table. The table below is copied from the run's
build/signoff/welsh/spec/table.md, which signoff writes.

Bench time, summed from the start and end of each run folder (wall time of each run while up to
eight ran at once): offset 4,538 s over its 80 runs, sfdr 1,565 s, powerup 814 s, settle 550 s,
transfer 544 s, trim 273 s, clkgen 237 s, noise 194 s, loop_sample 182 s, the other benches less.
At tt the search chose code -1 for 5 of the 20 samples and code 0 for the rest.

An earlier run of the same circuit on commit 38feb9f, with the offset search reading only codes
-1 and +1 ahead, was green as well and took 27 min 25 s and 10,964 s of user time (183
CPU-minutes). 28 of its 80 offset runs needed a second transient for code -2. A 100 us power-up
run was using one core beside it, and its clkgen bench, which no change touched, took 1.6 times
the time of the run of 9f4f6eb, so the two budget figures were not made on equally loaded or
equally fast machines.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, full scale, 64-sample coherent record at bin 31 (4.84 MHz) | at least 62 | 67.77 | dB | ss_cold | 67.77 | 82.35 | met on the schematic |
| SFDR on the same record at typical (stretch) | at least 68 | 82.35 | dB | tt | 82.35 | 82.35 | met on the schematic (stretch) |
| hold output from its final value at the end of the hold phase, 0.8 V differential step | at most 0.5 | 0.3033 | mV | ss_hot | 0.0407 | 0.3033 | met on the schematic |
| output noise, rms differential, estimated from .noise of the sample and hold phases | at most 250 | 213.57 | uV | ss_hot | 182.84 | 213.57 | met on the schematic |
| offset magnitude after trim, code chosen per sample at tt and 27 C | at most 1 | 0.2721 | mV | ff_cold sample 16 | 0.0041 | 0.2721 | met on the schematic |
| offset magnitude before trim (printed) | no limit | 0.0543 |  | tt sample 1 | 0.0041 | 0.4872 | measured on the schematic (stretch) |
| trim range referred to the input, smaller of the two directions | at least 3 | 5.2084 | mV | ff_cold | 5.2084 | 6.6393 | met on the schematic |
| op-amp differential loop phase margin in hold | at least 55 | 94.047 | deg | ff_cold | 94.047 | 100.36 | met on the schematic |
| op-amp differential loop phase margin in sample (unity feedback) | at least 45 | 77.164 | deg | ss_cold | 77.164 | 87.33 | met on the schematic |
| common-mode feedback loop phase margin in hold | at least 45 | 55.259 | deg | ff_cold | 55.259 | 64.255 | met on the schematic |
| from the supply at 90% to held output within 1 mV of its final value, power-up from zero supply | at most 5 | 0.299 | us | tt | 0.299 | 0.299 | met on the schematic |
| supply power during the SFDR record | at most 3 | 1.9721 | mW | tt | 1.9721 | 1.9721 | met on the schematic |
| held output against a 17-step DC staircase, worst deviation from the best-fit line | at most 0.25 | 0.0755 | mV | tt | 0.0755 | 0.0755 | met on the schematic |
| the same staircase at every corner, half an LSB | at most 0.49 | 0.3726 | mV | ss_hot | 0.0727 | 0.3726 | met on the schematic |
| model SFDR with noise off against the transistors on the same record | at most 2 |  | dB |  |  |  | not measured |
| model SNDR with noise on, 4096 samples (stretch) | at least 59 |  | dB |  |  |  | not measured (stretch) |
| signed slope of the staircase fit, so a wrong gain or a crossed output fails | at least 0.995, at most 1.005 | 0.99728 |  | ss_hot | 0.99728 | 0.99804 | met on the schematic |
| p1e falling to p1 falling, the bottom-plate sampling interval | at least 0.3, at most 1 | 0.4338 | ns | ff_cold | 0.4338 | 0.7411 | met on the schematic |
| p1 falling to p2 rising | at least 0.4, at most 1.5 | 0.5999 | ns | ff_cold | 0.5999 | 1.0845 | met on the schematic |
| p2 falling to p1e rising | at least 0.4, at most 1.5 | 0.5855 | ns | ff_cold | 0.5855 | 1.0412 | met on the schematic |
| P2E falling before p2 falling, so the next stage stops sampling while S_flip still holds | at least 0.3, at most 1 | 0.4335 | ns | ff_cold | 0.4335 | 0.7556 | met on the schematic |
| hold time available for settling | at least 45 | 48.869 | ns | ss_hot | 48.869 | 49.387 | met on the schematic |
| worst 10 to 90% edge at the switch gates | at most 0.4 | 0.1534 | ns | ss_hot | 0.1049 | 0.1534 | met on the schematic |
| output common mode from VCM at the end of sample, between full-scale holds | at most 10 | 4.1428 | mV | ss_hot | 2.3026 | 4.1428 | met on the schematic |
| output common mode from VCM at the end of a full-scale hold | at most 10 | 7.703 | mV | ss_hot | 3.2113 | 7.703 | met on the schematic |
| input-pair tail drain voltage at the operating point of the sample phase | at least 0.1 | 0.14724 | V | ss_cold | 0.14724 | 0.22623 | met on the schematic |
| CMFB sensing gain with 0.25 V per side against its value at rest, so the common-mode loop holds at full scale | at least 0.5 | 0.91458 |  | ss_hot | 0.91458 | 0.94357 | met on the schematic |
