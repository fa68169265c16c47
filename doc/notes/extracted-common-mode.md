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
