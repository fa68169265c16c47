# Hold settling at converged tolerances

## Symptom

The settle bench read 0.0092 mV at tt and 0.46 mV at ss_hot on the redrawn core with its own
settings (reltol=1e-3, 5 ns step limit). The first runs of the convergence study on the same
extraction, with the step held to 0.2 and 0.1 ns, read 0.120 mV at tt and 0.922 and 0.925 mV at
ss_hot, against the settling row's 0.5 mV (`signoff sim signoff/welsh.toml settle --at
maxstep=...`, 2026-12-24). The same deck on the schematic with the earlier input switch read
0.767 mV at ss_hot, so neither the layout nor the new input switch caused it: the 5 ns step had
hidden it.

## Cause

The 50 ns before the end of the hold show a single exponential with a time constant of about
8 ns at ss_hot. The hold loop crossed over at 19.8 MHz at ss_hot (loop_hold on the extracted
core), 1/(2 pi 19.8 MHz) = 8.0 ns. Settling a 0.4 V step to 0.5 mV takes 6.7 time constants
after the slew, which 8 ns does not leave. The op-amp's GBW was about 47 MHz at ss_hot, below
the 80 MHz that the plan's budget asks for, because the Miller capacitors grew to 8.45 pF for
noise while the input pair stayed at 270 uA.

## Attempts

Each figure is from `signoff sim` on the schematic at a 0.2 ns step limit unless it says
extracted, 2026-12-24.

1. Input pair, cascodes and tail 1.6 times (96 um, 864 uA), loads 1.5 times at L = 0.75 um: the
   hold crossover rose to 31 MHz at ss_hot and the error to 0.157 mV, but the output common
   mode moved by 13.4 and 15.6 mV at full scale at ss_hot, over the own rows' 10 mV.
2. As 1 with the CMFB scaled 1.5 times as well (tails, pairs, mirror): the output common mode
   sat 17 to 25 mV below VCM at rest at every corner, and 22.4 mV at full scale.
3. As 1 with the loads at 15.5 times the CMFB diode (93 um): 0.178 mV at ss_hot with 6.1 and
   6.7 mV of common mode; on the extracted core 0.324 mV, 10.5 mV of common mode at ss_hot, and
   at ss_cold the full-scale holds lost the common mode altogether (524 mV). loop_cm read 46.3
   degrees at ff_cold on the extraction.
4. As 3 with 8.4k between the CMFB sources: loop_cm rose by 1 degree only.
5. As 3 with the loads and the CMFB mirror at L = 0.6 um, which brings the gate capacitance on
   CMG back to that of the earlier loads: loop_cm 61.8 degrees at ff_cold and 2.5 and 3.9 mV of
   common mode at ss_hot, but 0.605 mV at ss_cold. There the falling output slewed on the
   430 uA of its sink for 16 ns and overshot by 74 mV.
6. As 5 with the sinks at 28 bias units (550 uA): 0.093 mV at ss_cold and 0.074 mV at ss_hot,
   with at most 3.7 mV of common mode.

## Fix

Attempt 6 is kept: the input pair and its cascodes at 96 um with 16 fingers, the tail at 44 bias
units, the loads at 74.4/0.6 um with the CMFB mirror at the same L, and the sinks at 28 bias
units. The hold loop crosses over at 33 MHz at ss_hot on the schematic, the noise reads at most
225 uV (ff_cold) and the trim range at least 3.45 mV (ff_cold). The power at tt rises from 1.99 to
2.61 mW (the sfdr bench on the schematic). The figures of the sign-off run are in the README.
