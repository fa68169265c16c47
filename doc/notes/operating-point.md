# Operating points that did not converge

## Symptom

In the first whole sign-off run, nine of the 80 offset runs, the noise bench at ss_cold and the
loop benches at several corners stopped with "Transient op failed, timestep too small" or
"initial timepoint: trouble with node vcm".

## Cause

- In hold the summing nodes float, with only capacitors and gates on them, so the DC matrix is
  close to singular.
- The loop and noise benches gave the floating summing nodes a 1 Tohm DC path to the outputs.
  Once the simulator's 1 Tohm shunt to ground was added, the two made a divider that put the
  summing nodes at half the output level and starved the input pair, so the solve wandered.

## Fix

The sign-off configuration sets `rshunt=1e12` for every simulation, which lets the first
timepoint converge and leaks only 0.6 pA per node. The DC paths of the loop and noise benches are
now 1 Gohm, a thousand times stronger than the shunt, with their poles far below the lowest
frequency that the benches read. With both changes and the unique DC state of the op-amp (see
startup-balance.md), every operating point of the benches converged at the four corners.

signoff still notes that several benches reach their operating point only through ngspice's
transient fallback. The transient benches run warm-up cycles before they read anything, and the
loop benches print START and the output common mode of their operating point and withhold the
margin when START is on. In the run recorded in doc/runs, START was off and the common mode within
12 mV of VCM in every loop bench.
