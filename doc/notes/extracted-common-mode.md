# Common-mode loop on the extracted core

## Symptom

The first extracted core, with the two-pair CMFB as it was tuned on the schematic, failed two
things that the schematic met (single `signoff sim` runs on the extracted core):

- loop_cm at ff_cold read 44.4 degrees against the row's 45, where the schematic gave 61.5.
- With that margin restored, the output common mode at full scale moved by up to 14.8 mV at
  ss_hot and 13.0 mV at ss_cold, against the own rows' 10 mV, and alternated in sign with the
  held value.

A waveform of the settle bench at ss_hot showed a common-mode kick of about 29 mV at each change
of the differential output, followed by a tail that had not decayed by the end of the phase.

## Cause

- The wiring of the first layout loads the CMFB nodes. CMG, DP, DR and REFG each carry about
  0.2 pF, which lowers the non-dominant poles of the common-mode loop.
- The wiring is not symmetric. SENN carries 230 fF against 120 fF on SENP (61 fF of it to OUTN),
  and OUTN 215 fF against 130 fF on OUTP. With bypass capacitors of 200 fF and 100 fF the two
  dividers no longer divided alike above their corner, so every differential step became a
  common-mode step, and the mismatch left a slow doublet in the loop.

## Attempts

1. 8k in place of 4k between the sources of each pair. loop_cm rose to 54.1 degrees at ff_cold
   and 58.5 at tt, but with the lower loop gain the common mode at full scale moved by 14.8 mV
   at ss_hot.
2. Back to 4k for comparison. The common mode stayed within 9.0 mV at ss_hot, but the margin at
   ff_cold was the failing 44.4 degrees, so 8k was kept.
3. Divider capacitors of 400 fF and 200 fF. The hold reading fell to 10.2 mV at ss_hot and 10.8 mV
   at ss_cold, still over.
4. Divider capacitors of 800 fF and 400 fF. The common mode stays within 7.6 mV at both ss corners
   and loop_cm reads 57.0 degrees at ff_cold. Hold settling at ss_hot improved from 0.46 to
   0.38 mV with it.

## Fix

The cell keeps 8k between the sources and has 800 fF and 400 fF in its dividers, large against
the wiring on SENP and SENN. The series pair adds about 0.27 pF to each output. A symmetric
route of the CMFB and the outputs would let the capacitors shrink again and is left for the next
layout revision.

## Bench fault found on the way

The first version of the settle bench read its "sample" common mode at 3499 ns, 3599 ns and so
on, which are the ends of holds, because the clock of that bench is low before each full-scale
sample. The reads now sit at the ends of the sample phases (3549 ns, 3649 ns and so on). The
output_cm_sample figures of the first-cut table in cmfb-two-pairs.md come from the earlier reads.

## Crossing at ff, 85 C and 1.14 V

At the crossing ff_hot_low of runs/crossings.toml, output_cm_sample and output_cm_hold read 11.4
and 12.3 mV (doc/runs/crossings-2026-12-23.md), and the noise bench put the output common mode at
0.609 V at rest in sample.

### Cause

We ran the sample operating point of the noise bench from a scratch deck that instantiates
welsh_core and the bench parts of benches/harness.spice on the schematic cells of commit fcae219.
It reads 0.6092 V at ff_hot_low, the same as the extracted core (0.6091 V), because the extraction
adds capacitance only.

| Corner | Output CM (mV) | TAIL (V) | SPA (V) | Op-amp tail per unit (uA) | CMFB tail per unit (uA) | Loads (uA) | XM9 (uA) | Loads/XM9 |
|---|---|---|---|---|---|---|---|---|
| tt | +2.4 | 0.202 | 0.410 | 19.65 | 22.81 | 230.9 | 29.05 | 7.95 |
| ss_hot | +3.6 | 0.185 | 0.374 | 18.83 | 21.81 | 220.7 | 27.82 | 7.93 |
| ss_cold | -1.2 | 0.149 | 0.333 | 18.47 | 21.92 | 217.0 | 27.33 | 7.94 |
| ff_cold | +0.1 | 0.230 | 0.459 | 20.37 | 23.78 | 240.0 | 30.12 | 7.97 |
| ff_hot_low | +9.2 | 0.268 | 0.462 | 20.66 | 23.15 | 241.9 | 30.48 | 7.94 |

The ratio of the loads to XM9 stays between 7.93 and 7.97, and the drain of XM9 is within 16 mV
of the loads' at ff_hot_low, so the mirror does not drift. What drifts is the load current against
the CMFB tails. The op-amp tail sits one pair Vgs below VCM, at 0.15 to 0.27 V, where its current
still rises steeply with drain voltage. The CMFB tails sit at 0.33 to 0.46 V, on the flat part,
and their level follows a third of VDD. At ff_hot_low the fast, hot pair lifts TAIL 38 mV above
ff_cold, while the low supply keeps the CMFB sources where they are at ff_cold. The op-amp tail
then gives 0.892 of the CMFB tail current per bias unit, against 0.843 to 0.863 at the locked
corners. XM9 must carry 1.14 uA more than the balanced pairs give, and at about 125 uA/V from the
two pairs into XM9 this takes 9.1 mV of output common mode.

### Attempts

Each attempt was built with `make gds` and run with
`signoff sim runs/crossings.toml settle --corner ff_hot_low --out build/c1/settle_ffhl` and with
loop_cm at ff_cold (signoff/welsh.toml) and ff_hot_low (runs/crossings.toml), in build/c1 to
build/c3 of the worktree. settle was also run at ss_hot, the locked corner closest to its row.

1. Cascodes XM15 to XM18 between each pair source and its tail, 6.4/0.5 um at the op-amp pair's
   current density with their gates on VCM, so every CMFB tail drain follows TAIL. The tails went
   from 6.1 to 6.7 um to carry 28 uA again at the lower drain level. The scratch operating point
   puts the output common mode at -1.4, +2.1, -2.0, -2.6 and +0.8 mV at tt, ss_hot, ss_cold,
   ff_cold and ff_hot_low. With 6.0 um cascodes ss_hot read +4.5 mV, because their Vgs sat 12 mV
   above the op-amp pair's. settle at ff_hot_low read 2.98 mV in sample and 5.01 mV in hold, and
   loop_cm read 57.8 degrees at ff_cold and 57.3 at ff_hot_low. At ss_hot the hold reading rose to
   8.46 mV, above the 7.59 mV worst of the sign-off run, because at full scale the cascode of the
   low side is left with 0.1 V and its tail loses about 3% of current.
2. Attempt 1 with 6.3k (24 um) in place of 8.3k (32 um) between the sources. settle at ff_hot_low
   read 3.14 and 4.77 mV and at ss_hot 4.22 and 7.22 mV. loop_cm read 53.9 degrees at ff_cold and
   54.0 at ff_hot_low.
3. Attempt 1 with 7.3k (28 um). settle at ff_hot_low read 3.03 and 4.89 mV and at ss_hot 4.43 and
   7.81 mV. loop_cm read 55.9 degrees at ff_cold and 55.7 at ff_hot_low.

The cell keeps attempt 2, the only one that brings every common-mode reading below the worst of
the sign-off run. It costs 3.1 degrees of common-mode margin at ff_cold against the old cell.

### Results of attempt 2

Single runs of `signoff sim signoff/welsh.toml settle loop_cm cmfb noise --corner CORNER` on the
extracted core, and of runs/crossings.toml for ff_hot_low, on the uncommitted worktree of
branch cmfb-ffhot over commit fcae219.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | Limit |
|---|---|---|---|---|---|---|
| settle.output_cm_sample_mv | 1.36 | 4.22 | 3.31 | 1.25 | 3.14 | at most 10 |
| settle.output_cm_hold_mv | 4.43 | 7.22 | 5.03 | 4.61 | 4.77 | at most 10 |
| settle.error_mv | 0.045 | 0.368 | 0.065 | 0.044 | 0.045 | at most 0.5 |
| loop_cm.pm_deg | 58.2 | 61.6 | 63.0 | 53.9 | 54.0 | at least 45 |
| cmfb.sense_ratio | 0.939 | 0.915 | 0.944 | 0.929 | 0.913 | at least 0.5 |
| noise.sample_tail_v | 0.199 | 0.183 | 0.148 | 0.228 | 0.261 | at least 0.1 |
| noise.output_uv | 223.4 | 227.1 | 193.0 | 228.4 | 262.6 | at most 250 |

The noise at ff_hot_low is that of the op-amp before the change of noise.md, which brings it to
245.6 uV. The
extracted sample operating point at ff_hot_low now reads 0.6005 V.

The four cascodes are placed next to their tails in the amp_n row of layout/welsh_core.py, and
the core grows from 455.6 to 459.6 um in height. `signoff run signoff/welsh_core.toml` on this
state ended SIGNOFF PASS (DRC, LVS, and core_phase_margin_hold at 92.1 degrees worst, ff_cold).

### With the larger op-amp, and ss against bcs passives

Merged with the larger first stage of noise.md (tail of 28 units, loads ten times XM9), the core
was run at the four locked corners and the three crossings on commit 456e381 (`signoff sim
signoff/welsh.toml settle noise loop_hold loop_sample loop_cm cmfb --corner CORNER` and the
`make crossings` benches, one process per corner). Every row holds at the locked corners and at
ff_hot_low (4.7 mV in sample and 6.9 mV in hold there, loop_cm 55.3 degrees at ff_cold), but at
ss_passives_bcs (ss, 1.14 V, 27 C, bcs passives) the full-scale hold reads 10.66 mV against the
own row's 10 mV, where the cell before the cascodes read 4.1 mV. The common mode at the ends of
the holds spreads from 2.8 to 10.7 mV with the held value, so it is the full-scale loss of the
low side's cascode that grows there, not the static balance.

The source resistors were tried again on the merged core, with settle at ss_passives_bcs:

4. 5.3k (20 um) read 8.3 mV in sample and 11.0 mV in hold, and loop_cm 53.4 degrees at ff_cold.
5. 8.3k (32 um) read 3.9 mV in sample and 10.15 mV in hold.

Neither meets the row, so the cell keeps 6.3k and the case stands in signoff/pending. The headroom
of the cascodes at full scale is set by the pair gates a third of the way from VCM to VDD, so the
next step is a higher tap of the dividers, which moves the sensing gain and the drain headroom of
the pairs together and needs its own round of runs.
