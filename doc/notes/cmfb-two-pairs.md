# CMFB of two source-coupled pairs

The CMFB in welsh_cmfb is now the one the specification names. Two NMOS pairs (10/0.5 um)
compare OUTP and OUTN each with VCM, and their output-side drains are summed at DP into the
diode XM9 that sets CMG. Each output and VCM reach their pair through the same rppd divider of
100k and 200k to VDD, bypassed by 800 fF and 400 fF of cap_cmim, so the gates sit a third of the
way from VCM to VDD (0.78 to 0.82 V) and see two thirds of the output swing. Every source has its
own tail of 1.22 bias units, and 8k between the sources of a pair sets its linear range.
The divider capacitors and the 8k come from the extracted core (see extracted-common-mode.md),
the first cut had 200 fF, 100 fF and 4k.

The VCM-side drains meet at DR in XM10, and XM14 copies half of that current into DP. At balance
XM9 therefore carries half of the total, (2 x 28 + 1.8)/2 = 29 uA, where 28 uA is one tail at its
0.4 V of drain and 1.8 uA the level-shift sink. The op-amp loads XM5/XM6 must carry half of the
tail less the 10 uA of the cascode bias, plus the one-unit start-up sink, less the 4.5 uA that the
trim feeds into each X1 at every code, (431 - 10)/2 + 24 - 4.5 = 230 uA at tt. The loads are
therefore eight times XM9 (48 um against 6 um at L = 0.75 um), and XM5/XM6 were left as they are.
The mirrored half gives XM9 1.5 times the sensing gain of the plain sum and takes its current to
about 5% of the balance value once the output common mode is 0.25 V low, also with a full-scale
held output, which is what the start-up scheme of the op-amp needs (see startup-balance.md).

A sink of 0.1 bias unit pulls 1.8 uA through 110k between DP and CMG, so the pair drains sit
0.2 V above CMG. At ss CMG is only 0.45 V, and without the shift the upper pair device would be
left with almost no drain voltage at full scale. A 0.5 pF cap_cmim across the 110k keeps the
diode from acting as an inductor with the load gates. The cell draws 0.145 mW at tt (0.131 to
0.161 mW over the corners). VBP stays in the port list but is no longer used inside the cell.

## Results of the first cut

Single-bench runs with `signoff sim` on the schematic, with 200 fF, 100 fF and 4k.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| settle.output_cm_sample_mv | 0.49 | 1.66 | 3.56 | 2.57 | at most 10 |
| settle.output_cm_hold_mv | 5.44 | 2.34 | 7.16 | 7.52 | at most 10 |
| settle.tail_vds_v | 0.202 | 0.185 | 0.149 | 0.229 | at least 0.1 |
| settle.error_mv | 0.016 | 0.410 | 0.050 | 0.038 | at most 0.5 |
| loop_cm.pm_deg (rest, full scale) | 65.2, 65.9 | 67.6, 68.9 | 69.8, 69.7 | 61.5, 62.5 | at least 45 |
| loop_cm crossover at rest (MHz) | 19.7 | 15.3 | 17.8 | 23.3 | |
| loop_cm output common mode (rest, full scale, V) | 0.6013, 0.5981 | 0.6040, 0.6028 | 0.5973, 0.5930 | 0.6025, 0.5996 | |
| loop_sample.pm_deg | 87.3 | 80.0 | 81.0 | 89.1 | at least 45 |
| loop_sample output common mode (V) | 0.6017 | 0.6024 | 0.5993 | 0.6001 | within 0.03 of VCM |
| loop_hold.pm_deg | 93.6 | 93.0 | 97.3 | 92.7 | at least 55 |
| cmfb.sense_ratio | 0.862 | 0.842 | 0.852 | 0.842 | at least 0.5 |
| cmfb.rest_gain | -1.003 | -0.966 | -0.971 | -1.038 | |
| powerup.settled_us | 0.300 | 0.300 | 0.300 | | at most 5 |
| sfdr.sfdr_db | 80.74 | | 70.55 | | at least 62 |
| sfdr.power_mw | 1.822 | | 1.677 | | at most 3 at tt |
| transfer.inl_mv | 0.136 | 0.353 | | | at most 0.25 at tt, 0.49 |
| transfer.gain | 0.99931 | 0.99831 | | | 0.995 to 1.005 |

START was below 0.12 mV in every loop bench. Both power-up cases (supply ramp, and outputs and
summing nodes at 0 V) settled within 0.30 us at tt, ss_cold and ss_hot. The one-pair cell reads
0.350 mV of INL at ss_hot on the same transfer bench. The common-mode margin is lower than the
77.7 degrees of the one-pair cell at tt, because the loop gain is about twice as high.

The hold reading of the settle bench is taken on the falling edge of P2E, where the switch of the
next stage kicks the common mode by a few mV for a fraction of a nanosecond. One nanosecond
before the four edges the tt run reads 0.5 to 1.2 mV, where the bench reports 5.4 mV. The
one-pair cell reads 0.40 mV in sample and 4.31 mV in hold at tt on the same bench.

The dividers add no measurable noise, although rppd does make thermal noise in .noise
(40.2 nV/rtHz for 97.6k at tt, as expected). With the noise bench that measures the summing-node
capacitance, the schematic with this cell reads 222.9 uV at tt, 226.1 uV at ss_hot, 192.2 uV at
ss_cold and 228.4 uV at ff_cold (single `signoff sim` runs).

## The one-pair cell

The cell it replaces averaged OUTP and OUTN through two 200k resistors and fed the average to a
single pair. That met the rows but departed from the specification, and it was built because the
first two-pair cut missed VCM by 35 to 60 mV. That cut had two faults.

- Its gates sat at VCM, and at ss_cold its pair needed so much Vgs that the tails had no drain
  left.
- Its diode-to-load ratio was trimmed to land at tt, not derived from the balance currents, so
  every corner that moved a current moved the common mode.

A two-pair CMFB must also hold its sensing gain with each pair seeing the full differential swing,
and at the same time switch the loads off at a low common mode for the start-up scheme of the
op-amp. A pair that stays linear over the full swing is still half on at a common mode 0.25 V
low, which the one-pair cell never had to face.

## Attempts

1. Divider gates, 10/0.5 um pairs with 1.25-unit tails, 6.5k between the sources, diode 12.4 um
   (1:3.9) and a 0.25-unit level shift. A scratch hold operating point at tt put the output
   common mode 6.9 mV high, and at ss_cold and ss_hot it settled at 0.37 and 0.32 V with START
   half on. XM9 still carried 33 uA there, because each pair was less than half steered at its
   two-thirds share of a 0.23 V drop.
2. 2.3k between the sources and a 0.1-unit level-shift sink. cmfb.sense_ratio was 0.65 at
   ss_cold, but loop_sample at ss_cold and ss_hot still landed on START (0.53 and 0.38 V, common
   mode 0.366 and 0.321 V), and loop_cm at tt read 61.5 degrees and a full-scale common mode of
   0.618 V.
3. A fixed 75 trim units from VBP into DP, 3k between the sources, diode 8 um (1:6). The sample
   loop now came up at every corner, but loop_cm at ss_cold found a second full-scale operating
   point at 0.293 V with START off, and at ss_hot the common mode was 14.3 mV high at rest and
   24.8 mV at full scale. settle at ss_hot read 16.5 mV in sample and 17.3 mV in hold, and loop_cm
   read 49.8 degrees there. The fixed current tracks the PMOS trim unit, the tails track the NMOS
   unit at 0.4 V of drain, and the subtraction amplified their 3% drift over temperature.
4. Half of the DR current mirrored into DP in place of the fixed current, diode 6 um (1:8), and
   the 0.5 pF across the level-shift resistor. All currents at DP now scale with the same tails.
   With a 0.135 V shift and 3k the scratch full-scale hold point read +11.4 mV at ss_hot. A 0.2 V
   shift brought that to +1.3 mV but left ss_cold at -8.5 mV, and 4k between the sources brought
   ss_cold to -7.0 mV, which is the cell of the figures above.

## Open points

- The hold-phase common mode at ss_cold and ff_cold (7.2 and 7.5 mV) is the closest row, and most
  of it is the edge kick of the next stage described above.
