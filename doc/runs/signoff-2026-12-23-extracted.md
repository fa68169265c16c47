# Sign-off run of 2026-12-23, extracted core

Made by `bash .ci/run` in a clean clone of commit 9f4f6eb, with an empty HOME and CI=true, on an
8-core machine with nothing else running, under `/usr/bin/time -v`. It took 22 min 44 s of wall
time and 10,141 s of user time (169 CPU-minutes), over the budget of 150 (see signoff/pending).
pytest reported 71 passed. `signoff run signoff/welsh.toml` ended SIGNOFF OPEN with only the model
row failing, and both planted circuit faults were caught. `signoff run signoff/welsh_core.toml`
ended SIGNOFF PASS: DRC, LVS and extraction of the drawn core, its row core_phase_margin_hold, and
the planted layout fault caught by LVS.

Every row ran on welsh_sha with welsh_core extracted by Magic from build/gds/welsh_core.gds
(capacitance only) and the clock generator and bias as schematic. signoff labels the rows "met
on the schematic" in its table. The table below is copied from the run's
build/signoff/welsh/spec/table.md, which signoff writes.

Bench CPU time, from the start and end of each run folder: offset 6,035 s over its 80 runs, sfdr
1,300 s, settle 527 s, powerup 516 s, transfer 393 s, trim 235 s, noise 158 s, clkgen 161 s,
loop_sample 155 s, the other benches less.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, full scale, 64-sample coherent record at bin 31 (4.84 MHz) | at least 62 | 68.18 | dB | ss_cold | 68.18 | 91.66 | met on the schematic |
| SFDR on the same record at typical (stretch) | at least 68 | 83.45 | dB | tt | 83.45 | 83.45 | met on the schematic (stretch) |
| hold output from its final value at the end of the hold phase, 0.8 V differential step | at most 0.5 | 0.3822 | mV | ss_hot | 0.0202 | 0.3822 | met on the schematic |
| output noise, rms differential, estimated from .noise of the sample and hold phases | at most 250 | 228.39 | uV | ff_cold | 192.96 | 228.39 | met on the schematic |
| offset magnitude after trim, code chosen per sample at tt and 27 C | at most 1 | 0.3097 | mV | ss_hot sample 6 | 0.0087 | 0.3097 | met on the schematic |
| offset magnitude before trim (printed) | no limit | 0.1005 |  | tt sample 1 | 0.0087 | 0.6514 | measured on the schematic (stretch) |
| trim range referred to the input, smaller of the two directions | at least 3 | 6.4322 | mV | ff_cold | 6.4322 | 8.239 | met on the schematic |
| op-amp differential loop phase margin in hold | at least 55 | 92.137 | deg | ff_cold | 92.137 | 96.716 | met on the schematic |
| op-amp differential loop phase margin in sample (unity feedback) | at least 45 | 78.635 | deg | ss_hot | 78.635 | 87.648 | met on the schematic |
| common-mode feedback loop phase margin in hold | at least 45 | 56.999 | deg | ff_cold | 56.999 | 65.685 | met on the schematic |
| from the supply at 90% to held output within 1 mV of its final value, power-up from zero supply | at most 5 | 0.2999 | us | tt | 0.2999 | 0.2999 | met on the schematic |
| supply power during the SFDR record | at most 3 | 1.8306 | mW | tt | 1.8306 | 1.8306 | met on the schematic |
| held output against a 17-step DC staircase, worst deviation from the best-fit line | at most 0.25 | 0.1143 | mV | tt | 0.1143 | 0.1143 | met on the schematic |
| the same staircase at every corner, half an LSB | at most 0.49 | 0.344 | mV | ss_hot | 0.0238 | 0.344 | met on the schematic |
| model SFDR with noise off against the transistors on the same record | at most 2 |  | dB |  |  |  | not measured |
| model SNDR with noise on, 4096 samples (stretch) | at least 59 |  | dB |  |  |  | not measured (stretch) |
| signed slope of the staircase fit, so a wrong gain or a crossed output fails | at least 0.995, at most 1.005 | 0.99732 |  | ss_hot | 0.99732 | 0.99799 | met on the schematic |
| p1e falling to p1 falling, the bottom-plate sampling interval | at least 0.3, at most 1 | 0.4338 | ns | ff_cold | 0.4338 | 0.7411 | met on the schematic |
| p1 falling to p2 rising | at least 0.4, at most 1.5 | 0.5999 | ns | ff_cold | 0.5999 | 1.0845 | met on the schematic |
| p2 falling to p1e rising | at least 0.4, at most 1.5 | 0.5855 | ns | ff_cold | 0.5855 | 1.0412 | met on the schematic |
| P2E falling before p2 falling, so the next stage stops sampling while S_flip still holds | at least 0.3, at most 1 | 0.4335 | ns | ff_cold | 0.4335 | 0.7556 | met on the schematic |
| hold time available for settling | at least 45 | 48.869 | ns | ss_hot | 48.869 | 49.387 | met on the schematic |
| worst 10 to 90% edge at the switch gates | at most 0.4 | 0.1534 | ns | ss_hot | 0.1049 | 0.1534 | met on the schematic |
| output common mode from VCM at the end of sample, between full-scale holds | at most 10 | 6.5648 | mV | ss_hot | 2.184 | 6.5648 | met on the schematic |
| output common mode from VCM at the end of a full-scale hold | at most 10 | 7.592 | mV | ss_cold | 3.1381 | 7.592 | met on the schematic |
| input-pair tail drain voltage at the operating point of the sample phase | at least 0.1 | 0.14886 | V | ss_cold | 0.14886 | 0.22953 | met on the schematic |
| CMFB sensing gain with 0.25 V per side against its value at rest, so the common-mode loop holds at full scale | at least 0.5 | 0.91908 |  | ss_hot | 0.91908 | 0.95575 | met on the schematic |
