# Start-up detector held the op-amp at a false balance

## Symptom

The first sample-phase loop-gain run at tt read a loop gain of 58.5 dB and a crossover of 29 MHz,
where the op-amp alone gives about 74 dB and over 100 MHz. The operating point had both outputs
and both summing nodes at 0.29 V, the tail node at 17 mV and START at 0.65 V, half on. The noise
bench landed on the same point in its sample phase, and at ss_cold the DC solve failed outright.

## Cause

In sample the op-amp input sits at its own output. At a low common mode the tail XM0 runs close to
triode, and its current then rises with the common mode, a positive common-mode feedback of about
0.34 mS per side at ss_hot. The first CMFB gave only about 0.3 mS, so a starved input pair lost to
the loads, and the start-up detector (two 0.3/4 um NMOS against one 0.28 uA trim unit) regulated
the outputs at its own switching point of about 0.35 V. The DC solution stayed there.

## Attempts

1. Detector devices of 0.3/0.13 um, which raise the switching point to 0.42 V at tt and 0.52 V at
   ss_cold. The loop benches, which print START and the output common mode of their operating
   point, still landed on START at 0.51 to 0.59 V and a common mode of 0.34 to 0.49 V at every
   corner, and at ss_cold the operating point no longer converged. No threshold sits safely
   between the takeover common mode and VCM. Reverted to 0.3/4 um.
2. A quarter-unit sink on each first-stage output. At ss_cold it settled with the outputs at
   0.12 V, because the trim puts 4.4 uA into X1P in sample at code 0.

## Fix

- XM26/XM27 sink one bias unit (20 uA in the bias branch, about 24 uA at the drain voltage of X1) from X1P and X1N at all times, more than twice the
  largest trim current. With the outputs below VCM the CMFB steers its diode current off, the
  loads fall away and the sinks pull X1 down, whatever the input common mode. Forcing the output
  common mode from 0 to 1.1 V with the START pull-downs removed, the op-amp output current
  changes sign exactly once, between 0.55 and 0.6 V, at all four corners. The detector chain is
  kept only to speed up power-up.
- The CMFB was rebuilt so that its conductance is well above the positive feedback of the tail.
  The two-pair CMFB that followed keeps this and turns its diode off at a common mode 0.25 V low,
  also with a full-scale held output (see cmfb-two-pairs.md).

The loop benches now find START at 0 V and the output common mode within 12 mV of VCM at every
corner with no node set, and the power-up bench leaves the 0 V state in both of its cases.
