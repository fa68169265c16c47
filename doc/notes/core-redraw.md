# Failures met while the core was redrawn

The core was redrawn about one mirror axis (layout/welsh_core.py, from commit 83d69cd). Each
failure below was seen on a run of the redrawn core at tt by hand (`signoff sim` or
`signoff run signoff/welsh_core.toml`), on 2026-12-23 and 2026-12-24.

## Held gain below its row

Symptom: the first redrawn array gave a held gain of 0.99485 on the transfer bench, below the
gain row's 0.995.

Cause: in the 6 x 6 sampling array the plate tracks were laid in a fixed order that did not follow
the columns, and each summing-node strap ran beside C1 tracks only. The strap's wiring capacitance
to the C1 plates added to C1 and none to C2, so the ratio that sets the held gain moved.

Fix: the tracks follow the columns of their units, and each summing-node strap runs between a C2
track and a C1 track of its own side. The transfer bench then read 0.99697.

## Supply drop of the first redrawn core

Symptom: the first resistance extraction of the redrawn core read 6.2 mV below VDD and 12.0 mV
above VSS at tt, against the 5 mV row.

Cause and fix: see doc/notes/resistance-extraction.md. Every supply source strip has its own via
stack, wide sources are strapped across their source strips, and each channel runs its supply
rail on the side its pins come from. The drop read 2.25 mV on each rail, and 2.75 mV below
VDD and 2.56 mV above VSS once the op-amp of commit adfd9e1 drew 1.99 mA in the core.

## Area above the plan's target

The core measures 276.2 x 257.8 um, 71,199 um2 (sign-off of signoff/welsh_core.toml on commit
adfd9e1, 2026-12-24): within the goal of 80,000 um2 but above the plan's target of 50,000 um2. The rows of
the bias, trim and second-stage devices are wider than the Miller capacitors above them, and the
trim logic needs a row of its own. No attempt to reach the target is recorded yet; it is not a
limit of the specification.
