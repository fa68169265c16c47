# Loop margins, 2026-12-25

The differential loop decks of commit 0c40749, run with `signoff sim` at the four locked corners
without mismatch. loop_hold, loop_sample and mdac_loop simulate the core extracted by
`make extracted` (capacitance only, fingers merged), with the clock generator and bias as
schematic and, for mdac_loop, the stage's core as schematic with the routed logic of
`make logic`. core_loop simulates signoff's own capacitance-only extraction of the core, with
each finger a device of its own:

```
signoff sim signoff/welsh.toml loop_hold loop_sample --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/loop
signoff sim signoff/welsh_core.toml core_loop --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/core-loop
signoff sim signoff/welsh_mdac.toml mdac_loop --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/mdac-loop
```

The three commands took 1 min 31 s, 1 min 11 s and 8 s of wall time (2 min 43 s, 1 min 11 s and
9 s of CPU time). Each deck breaks the loop at OAP/OAN of the extracted core and injects the
probe voltage and then the probe current in antiphase on the two sides. On the known loop of
tests/test_loop_probe.py (64.68 degrees) the same decks read 64.68 degrees.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Hold margin, welsh_sha (loop_hold.pm_deg) | 94.7 deg | 94.4 deg | 100.9 deg | 92.5 deg |
| Hold crossover | 44.4 MHz | 32.7 MHz | 48.7 MHz | 53.5 MHz |
| Hold margin, core alone (core_loop.pm_deg) | 94.7 deg | 94.4 deg | 101.1 deg | 92.5 deg |
| Sample margin (loop_sample.pm_deg) | 59.8 deg | 60.0 deg | 52.6 deg | 59.9 deg |
| Sample crossover | 117.6 MHz | 75.4 MHz | 102.3 MHz | 147.8 MHz |
| Amplify margin of the MDAC stage, D = +1 (mdac_loop.pm_deg) | 96.4 deg | 95.6 deg | 102.1 deg | 94.6 deg |
| Amplify crossover and feedback factor | 35.1 MHz, 0.331 | 26.9 MHz, 0.344 | 37.1 MHz, 0.344 | 41.2 MHz, 0.314 |

Every deck found its operating point with START off and the output common mode within 11 mV of
VCM. The rows phase_margin_hold (at least 55 degrees), phase_margin_sample (at least 45),
core_phase_margin_hold (at least 55) and mdac_phase_margin (at least 55) hold at every corner.
The common-mode decks, loop_cm and mdac_cm, were not rerun; they inject both quantities in common
mode and their figures stand in the sign-off records.
