# Offset search stopped on a timestep too small

## Symptom

In the CI run of commit 74d4845 (2026-12-24) the code search of offset_known for mismatch
sample 3 at tt stopped at 550 ns, on a sampling edge, with "Timestep too small ... trouble with
node xbench.vcm". The bench withheld its figures for that sample at all four corners, because
every corner repeats the search at tt, and the three known-offset rows read "not measured".

## Cause

The offset decks of welsh/offset.py ran at reltol=1e-3 and trtol=7 with a 5 ns step limit. At
the edge where p1e falls, the first step after a long one was cut down to nothing. The same
deck, rerun by hand on that sample's netlist, failed the same way.

## Fix

The step limit of the offset decks is 2 ns. On the failing deck, rerun by hand at tt:

| Setting | Completes | CPU time | Held values of the reads before 550 ns |
|---|---|---|---|
| 5 ns, trtol=7 (before) | no | 16.6 s to the failure | |
| 2 ns, trtol=7 (kept) | yes | 16.6 s | within 2 uV of the 5 ns values |
| 5 ns, trtol=3 | yes | 20.7 s | within 0.5 uV of the 5 ns values |

The change applies to every deck that welsh/offset.py writes: the offset, offset_known, trim_32
and offset_end runs.
