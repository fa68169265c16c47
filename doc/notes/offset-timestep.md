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

## First fix: a 2 ns step limit

The step limit of the offset decks became 2 ns (commit af9081f). On the failing deck, rerun by hand at tt:

| Setting | Completes | CPU time | Held values of the reads before 550 ns |
|---|---|---|---|
| 5 ns, trtol=7 (before) | no | 16.6 s to the failure | |
| 2 ns, trtol=7 (kept) | yes | 16.6 s | within 2 uV of the 5 ns values |
| 5 ns, trtol=3 | yes | 20.7 s | within 0.5 uV of the 5 ns values |

The change applies to every deck that welsh/offset.py writes: the offset, offset_known, trim_32
and offset_end runs.

## The failure came back at 2 ns

In the CI run of commit af9081f (2026-12-24) the search of offset_known for mismatch sample 8 at
tt stopped the same way, at 550.14 ns on the rising clock edge, trouble with node xbench.vcm. The
2 ns limit had only moved the failure to another sample: gear integration at reltol=1e-3 can cut
its step to nothing on the fast charge exchange between VCM's 10 ohm source and the plates at
that edge.

## Second fix: trapezoidal integration

The offset decks run with method=trap, reltol=1e-3 and a 2 ns step limit. Both failing decks,
and four other decks of that run (offset at ss_hot and ss_cold, offset_known at ff_cold and
ss_hot), were rerun by hand with ngspice on that run's netlists, one thread each. CPU time and
the largest distance of any held value from a reference deck (gear, reltol=1e-4, 0.5 ns):

| Deck | gear, 1e-3, 2 ns (before) | trap, 1e-3, 2 ns (kept) | trap, 1e-3, 5 ns | trap, 1e-4, 2 ns |
|---|---|---|---|---|
| offset_known tt sample 8, search | stops at 550 ns, 16.5 s | completes, 11.9 s, 7.3 uV | | |
| offset_known tt sample 3, search | completes, 24.1 s | completes, 14.3 s | completes, 14.5 s, 21 uV off the 2 ns trap value on one read | |
| offset_known tt sample 3, search, 5 ns gear | stops at 550 ns, 22.5 s | | | |
| offset_known ss_hot sample 2, search | 23.9 s, 2.1 uV | 16.3 s, 6.4 uV | | 24.1 s, 0.3 uV |
| offset ss_cold sample 7, search | 26.4 s | 18.1 s, within 1.2 uV of gear | | |
| offset ss_hot sample 1, corner read | 6.6 s | 8.5 s, within 0.3 uV of gear | | |
| offset_known ff_cold sample 5, corner read | 9.5 s | 8.0 s, within 0.9 uV of gear | | |

The reference read 36.1 s and 33.9 s on the two decks where it was run. Trap at reltol=1e-3
stays within 7.3 uV of it, against 3.3 uV for gear; the rows read the offset against 1.0 mV and
the codes 237 to 297 uV apart, so neither matters to them. Trap completes both decks that gear
stopped on, and the search decks take about two thirds of gear's time. Whether it completes
every sample is shown only by the CI run that follows; its record is
doc/runs/signoff-2026-12-24.md.

Like the first fix, this applies to every deck that welsh/offset.py writes, so `make trim32` and
`make offset-end` now run with trap too; their records (doc/runs/trim32-2026-12-23.md,
doc/runs/offset-end-2026-12-24.md) were made with gear and have not been repeated.
