# Sign-off run of 2026-12-23, first circuit

This run is of the first circuit on the schematic, before the two-pair CMFB and the drawn core.

Made by `bash .ci/run` in a clean clone of commit 7066c90, with an empty HOME, on an 8-core machine. It took 17 min 47 s of wall time and 126 CPU-minutes, and its last line read SIGNOFF OPEN (the only failing row, model_agreement, is on the pending list). The table below is copied from the run's build/signoff/welsh/spec/table.md, which signoff writes. Every figure is from the schematic: no layout is extracted yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, full scale, 64-sample coherent record at bin 31 (4.84 MHz) | at least 62 | 69.84 | dB | ss_cold | 69.84 | 89.5 | met on the schematic |
| SFDR on the same record at typical (stretch) | at least 68 | 84.47 | dB | tt | 84.47 | 84.47 | met on the schematic (stretch) |
| hold output from its final value at the end of the hold phase, 0.8 V differential step | at most 0.5 | 0.4487 | mV | ss_hot | 0.0188 | 0.4487 | met on the schematic |
| output noise, rms differential, estimated from .noise of the sample and hold phases | at most 250 | 247.27 | uV | ss_hot | 211.24 | 247.27 | met on the schematic |
| offset magnitude after trim, code chosen per sample at tt and 27 C | at most 1 | 0.2923 | mV | ff_cold sample 6 | 0.0042 | 0.2923 | met on the schematic |
| offset magnitude before trim (printed) | no limit | 0.0726 |  | tt sample 1 | 0.0042 | 0.2923 | measured on the schematic (stretch) |
| trim range referred to the input, smaller of the two directions | at least 3 | 6.407 | mV | ff_cold | 6.407 | 8.2461 | met on the schematic |
| op-amp differential loop phase margin in hold | at least 55 | 92.628 | deg | ff_cold | 92.628 | 97.243 | met on the schematic |
| op-amp differential loop phase margin in sample (unity feedback) | at least 45 | 80.484 | deg | ss_hot | 80.484 | 88.96 | met on the schematic |
| common-mode feedback loop phase margin in hold | at least 45 | 74.523 | deg | ff_cold | 74.523 | 80.836 | met on the schematic |
| from the supply at 90% to held output within 1 mV of its final value, power-up from zero supply | at most 5 | 0.2999 | us | tt | 0.2999 | 0.2999 | met on the schematic |
| supply power during the SFDR record | at most 3 | 1.8263 | mW | tt | 1.8263 | 1.8263 | met on the schematic |
| held output against a 17-step DC staircase, worst deviation from the best-fit line | at most 0.25 | 0.1477 | mV | tt | 0.1477 | 0.1477 | met on the schematic |
| the same staircase at every corner, half an LSB | at most 0.49 | 0.326 | mV | ss_hot | 0.0466 | 0.326 | met on the schematic |
| model SFDR with noise off against the transistors on the same record | at most 2 |  | dB |  |  |  | not measured |
| model SNDR with noise on, 4096 samples (stretch) | at least 59 |  | dB |  |  |  | not measured (stretch) |
| signed slope of the staircase fit, so a wrong gain or a crossed output fails | at least 0.995, at most 1.005 | 0.99818 |  | ss_hot | 0.99818 | 0.99941 | met on the schematic |
| p1e falling to p1 falling, the bottom-plate sampling interval | at least 0.3, at most 1 | 0.4338 | ns | ff_cold | 0.4338 | 0.7411 | met on the schematic |
| p1 falling to p2 rising | at least 0.4, at most 1.5 | 0.5999 | ns | ff_cold | 0.5999 | 1.0845 | met on the schematic |
| p2 falling to p1e rising | at least 0.4, at most 1.5 | 0.5855 | ns | ff_cold | 0.5855 | 1.0412 | met on the schematic |
| P2E falling before p2 falling, so the next stage stops sampling while S_flip still holds | at least 0.3, at most 1 | 0.4335 | ns | ff_cold | 0.4335 | 0.7556 | met on the schematic |
| hold time available for settling | at least 45 | 48.869 | ns | ss_hot | 48.869 | 49.387 | met on the schematic |
| worst 10 to 90% edge at the switch gates | at most 0.4 | 0.1534 | ns | ss_hot | 0.1049 | 0.1534 | met on the schematic |
| CMFB sensing gain with 0.25 V per side against its value at rest, so the common-mode loop holds at full scale | at least 0.5 | 1 |  | tt | 1 | 1 | met on the schematic |
