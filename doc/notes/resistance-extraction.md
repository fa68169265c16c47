# Supply drop and the resistance extraction of the core

## Symptom

The supply-drop row reads an operating point of the drawn core on Magic's resistance extraction.
With the whole of signoff/welsh_core.toml extracted with resistance, its locked core-loop row
became the most expensive bench of the core. On the redrawn core (commit 83d69cd and after) one
core-loop run took 6 to 8 CPU-minutes a corner with ngspice's default solver (ss_cold and tt, by
hand with `signoff sim signoff/welsh_core.toml core_loop`, 2026-12-24), about 28 CPU-minutes for
the four corners, against about 1 CPU-minute on the capacitance-only netlist.

## Cause

The extraction holds about 9,000 resistors and 6,700 capacitors, most of them in the Metal4
shield, the supply ring and the via arrays. The operating point needs dynamic gmin stepping and
each AC point a full factorisation of that network. KLU factors it about three times faster and
gave the same margin (109.006 degrees at tt), but its operating point fell back to a transient
one at tt and ss_hot in one run and converged directly in another, with the same layout.

## Fix

- The core's own configuration simulates the capacitance-only extraction, as before.
- `make extracted` also writes a resistance extraction of the same GDS through a configuration
  that judges nothing (layout/extract_rc.toml), and the supply bench reads that one. The bench
  fails unless it holds the same ports and devices, size for size, as the netlist of the run.
- The loop-gain deck finds the crossover on a sweep of ten points a decade and reads the margin
  on a fine one around it, which needs less than half the AC points of the former 40 a decade
  (96.825 against 96.771 degrees at tt on the capacitance-only core).

The supply bench takes about 30 s at tt with KLU, which it uses for its operating point only.

## The drop itself

The first redrawn core read 6.2 mV below VDD and 12.0 mV above VSS at tt, against 59.7 and
48.6 mV on the former core. The ring and the strips accounted for at most 1.2 mV. The rest sat
between the source strips of the wide sources (the second-stage sinks, the tail, the loads)
and their rails:

1. Every supply source strip got its own stack, where the router had left some out: 12.0 mV.
   Magic's mesh of the thin source bus still left the end strips hundreds of ohms from a stack.
2. A Metal2 strap across the top of the source strips of each wide supply source, with vias:
   6.2 mV.
3. The strap also rises into the channel on the other side of the row, and each channel puts its
   supply rail on the side its pins come from: 2.25 mV below VDD and 2.25 mV above VSS at tt.
