# Crossing runs of 2026-12-23

Made on commit aa078df with the bench list of `make crossings`, one `signoff sim` process per
corner of runs/crossings.toml run side by side:

    signoff sim runs/crossings.toml clkgen cmfb loop_hold loop_sample trim transfer settle noise sfdr --corner CORNER

Every figure is from the extracted core with the schematic clock generator and bias. The corners
are ff MOS at 1.14 V and 85 C with bcs passives (ff_hot_low), ss MOS at 1.14 V and 27 C with bcs
passives (ss_passives_bcs), and ff MOS at 1.26 V and 27 C with wcs passives (ff_passives_wcs).
ss at 0 C is a sign-off corner already. No mismatch was drawn.

| Row | Limit | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| sfdr | at least 62 dB | 84.42 | 71.9 | 76.44 |
| settling | at most 0.5 mV | 0.039 | 0.136 | 0.056 |
| noise | at most 250 uV | 262.7 (missed) | 229.8 | 215.3 |
| trim_range | at least 3 mV | 8.11 | 7.22 | 6.79 |
| phase_margin_hold | at least 55 deg | 88.6 | 90.1 | 96.4 |
| phase_margin_sample | at least 45 deg | 77.8 | 70.2 | 96.3 |
| function | at most 0.49 mV | 0.102 | 0.097 | 0.113 |
| gain | 0.995 to 1.005 | 0.99692 | 0.99725 | 0.99783 |
| clock_early | 0.3 to 1 ns | 0.567 | 0.682 | 0.455 |
| clock_gap_sample_hold | 0.4 to 1.5 ns | 0.768 | 1.029 | 0.621 |
| clock_gap_hold_sample | 0.4 to 1.5 ns | 0.761 | 0.975 | 0.610 |
| clock_p2e_early | 0.3 to 1 ns | 0.571 | 0.697 | 0.455 |
| clock_hold | at least 45 ns | 49.22 | 48.92 | 49.37 |
| clock_edge | at most 0.4 ns | 0.121 | 0.141 | 0.109 |
| output_cm_sample | at most 10 mV | 11.42 (missed) | 3.31 | 2.35 |
| output_cm_hold | at most 10 mV | 12.34 (missed) | 4.08 | 7.02 |
| tail_headroom | at least 0.1 V | 0.268 | 0.157 | 0.242 |
| cmfb_sensing | at least 0.5 | 0.931 | 0.887 | 0.968 |

## Misses

Both misses are at ff_hot_low and stand in signoff/pending.

- Noise reads 262.7 uV, of which 235.3 uV is the sample part and 116.9 uV the hold part, with Cin
  at 246 fF and C1 at 0.91 pF. The summing node's own floor is about 162 uV there (bcs capacitors
  at 358 K), and the op-amp's share is higher than at any sign-off corner. Mending it needs more
  input-pair gm and Cc together, which has not been tried yet.
- The output common mode sits 9 mV high at rest (0.609 V at the sample operating point of the
  noise bench), and the full-scale steps add the few mV of kick described in
  doc/notes/extracted-common-mode.md. The static part is the drift of the derived
  diode-to-load ratio at fast, hot and low supply.

## Second run, after the op-amp and CMFB changes

Made on commit 456e381 (first stage of 28 bias units, Cc 8.45 pF, 4 pF across the outputs, CMFB
tails cascoded to the op-amp tail level) with the same command, one process per corner. Every
figure is from the extracted core.

| Row | Limit | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| sfdr | at least 62 dB | 85.01 | 72.56 | 86.45 |
| settling | at most 0.5 mV | 0.029 | 0.144 | 0.109 |
| noise | at most 250 uV | 245.6 | 216.9 | withheld, 201.5 with the changed deck |
| trim_range | at least 3 mV | 6.58 | 5.84 | 5.48 |
| phase_margin_hold | at least 55 deg | 89.0 | 91.0 | 100.1 |
| phase_margin_sample | at least 45 deg | 78.0 | 69.5 | 94.5 |
| power | at most 3 mW | 1.91 | 1.83 | 2.11 |
| function | at most 0.49 mV | 0.027 | 0.052 | 0.096 |
| gain | 0.995 to 1.005 | 0.99693 | 0.99740 | 0.99769 |
| clock_early | 0.3 to 1 ns | 0.567 | 0.682 | 0.455 |
| clock_gap_sample_hold | 0.4 to 1.5 ns | 0.768 | 1.029 | 0.621 |
| clock_gap_hold_sample | 0.4 to 1.5 ns | 0.761 | 0.975 | 0.610 |
| clock_p2e_early | 0.3 to 1 ns | 0.571 | 0.697 | 0.455 |
| clock_hold | at least 45 ns | 49.22 | 48.92 | 49.37 |
| clock_edge | at most 0.4 ns | 0.121 | 0.141 | 0.109 |
| output_cm_sample | at most 10 mV | 4.69 | 6.60 | 3.92 |
| output_cm_hold | at most 10 mV | 6.91 | 10.66 (missed) | 7.42 |
| tail_headroom | at least 0.1 V | 0.260 | 0.155 | 0.238 |
| cmfb_sensing | at least 0.5 | 0.913 | 0.873 | 0.952 |

Both misses of the first run are mended. Two new findings:

- At ff_passives_wcs the noise bench withheld its figure, because its hold summing nodes sat
  60 mV above the outputs. The bench's DC path was changed (doc/notes/noise.md), and a single run
  of the changed deck at that corner reads 201.5 uV with the summing nodes within 7 mV. The whole
  crossing run was not repeated with it.
- At ss_passives_bcs the output common mode at the end of a full-scale hold reads 10.66 mV. The
  attempts are in doc/notes/extracted-common-mode.md, and the case stands in signoff/pending.
