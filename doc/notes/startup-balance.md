# Start-up detector held the op-amp at a false balance

## Symptom

The first sample-phase loop-gain run at tt read a loop gain of 58.5 dB and a crossover of 29 MHz,
where the op-amp alone gives about 74 dB and over 100 MHz. The operating point had both outputs
and both summing nodes at 0.29 V, the tail node at 17 mV and START at 0.65 V, half on. The noise
bench landed on the same point in its sample phase.

## Cause

In sample the op-amp input sits at its own output, so a low output common mode also starves the
input pair. The start-up detector (two 0.3/4 um NMOS against one 0.28 uA trim unit) switched at
about 0.35 V at tt and 0.30 V at ff_cold. START then regulated the outputs at the detector
threshold, where the input pair still carries too little current for the CMFB to take over, so
the DC solution stayed there. The threshold of 0.3 V in the plan was set for the hold phase only.

## First fix, not enough

The detector devices are now 0.3/0.13 um. Their higher threshold moves the switching point to
0.42 V at tt, 0.45 V at ss_hot, 0.52 V at ss_cold and 0.37 V at ff_cold (DC sweep of the detector
against the real bias, run outside CI). Normal operation keeps at least one output above 0.6 V
minus the swing, far from it. The sample-phase loop gain then read 70.6 dB at tt, but the loop
benches, which now print START and the output common mode of their operating point, showed that
every corner still lands on a false balance: START at 0.51 to 0.59 V and an output common mode of
0.34 to 0.49 V. The input pair needs a common mode close to VCM before the CMFB can take over, so
no detector threshold sits safely between that and VCM at ss_cold. The loop benches withhold
their margin when START is on, and the row stays open until the start-up is redesigned.
