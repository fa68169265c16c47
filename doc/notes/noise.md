# Output noise above its limit

## Symptom

The noise bench on the first cut read 397 uV at tt against the specification's 250 uV, with
333 uV from the sample phase and 216 uV from the hold phase. The sample phase of that run sat on
the false balance of the start-up detector (see startup-balance.md), and later runs showed that
the DC solve of the noise bench landed on a wrong state more than once, so several early figures
were not of the working circuit.

## Cause

The plan's estimate of 205 uV counted only the first stage of the op-amp.

- In sample the summing nodes freeze the op-amp output noise with the noise gain
  (C1 + C2 + Cin)/C1 of about 2.4, on top of S_fb's own kT/C of the summing node. The second
  stage (XM7/XM8, the sinks and their cascodes, the nulling resistors) led, because its output
  noise spreads far beyond the loop crossover.
- In hold the output had no capacitance that was not behind a switch or a nulling resistor, so
  its noise spread out to several GHz (over half of it above 1 GHz).
- ngspice misreports the per-device totals of these models in the integrated noise plot. A first
  breakdown of the hold part that named the first stage as the leader came from those totals and
  was wrong. Summing the named noise sources gives totals that match the plot's total.

## Attempts

1. S_fb cut to NMOS 16/0.28 um, so its resistance filters the op-amp output noise. The sample part
   fell only from 271 to 259 uV at tt, and the static transfer at ss_cold got worse. Reverted.
2. Nulling resistors cut from rppd 2/3 um to 2/1.2 um, about 1/gm of the second stage. Hold noise
   fell from 232 to 209 uV at tt.
3. A capacitor across the outputs (cap_cmim). 0.5 pF took the hold part from 209 to 150 uV at tt,
   1.0 pF to 131 uV and 2.0 pF to about 102 uV.
4. Cc of 6 pF took the sample part from 252 to 233 uV at tt. 8 pF, and 6.5 pF with the short
   nulling resistor, broke hold settling at ss_hot (0.60 and 0.55 mV).
5. Second stage 1.5 times wider (0.5 mW more) gave only about 7 uV and was dropped. Degenerated
   first-stage loads gave 5 to 10 uV but moved the output common mode to 1.04 V at ss_hot, and a
   1.5 times larger tail made the sample part worse. Neither was kept.
6. With Cc at 7 pF, nulling resistors of 1.8, 2.4 and 3.0 um gave about the same noise at
   ss_hot, but 2.4 um left a slow doublet that broke settling there (0.72 mV). 2.7 um with the
   first second stage settles at 0.36 mV.
7. S_fb at NMOS 8, 5 and 4 um took 3 to 10 uV off the sample part for 5 to 15 degrees of sample
   margin. At 5 um (about 800 ohm) the whole sign-off run then found SFDR of 53 dB at ss_hot and
   ss_cold, with the static transfer bent at the ends (INL 0.59 mV at ss_hot), where 16 um gives
   76 and 70 dB. S_fb went back to 16 um.

## Fix

Cc is 7 pF, the nulling resistors are rppd 2/2.7 um (zero near 65 MHz, below the output pole),
a 2 pF cap_cmim sits across the outputs, and S_fb is NMOS 16/0.28 um with PMOS 4/0.13 um (about
250 ohm). With the operating-point fixes of the noise bench (a 1 Gohm DC path to the floating
summing nodes in hold), single-bench runs read 238 uV at tt, 247 uV at ss_hot, 211 uV at ss_cold
and 239 uV at ff_cold. The margin at ss_hot is thin. The sample part now sits close to the
summing node's own kT/C floor of about 141 uV at tt, so more margin would need larger capacitors.

## Summing-node capacitance

The sample part used to take the summing-node capacitance at its budget of 0.4 C1. The noise
bench now measures it on the netlist it simulates. A differential AC current into the summing
nodes in hold, at 10 MHz where the node still moves against the output, gives C1 + C2 + Cin and
C1 from the real and imaginary parts, and a reference of the four C2 units gives C2 at the
corner. C1 comes out within 1.5% of C2, which checks the method.

Two first tries of the measurement failed and were dropped:

- A second copy of the core at the sampling instant, its outputs tied to VCM. Its op-amp then had
  no common-mode control, START came on, and the figure read 187 fF at ss_cold against 350 fF at
  tt. Feeding the CMFB through 1 Mohm did not help, because the dividers of the two-pair CMFB
  draw 2 uA from each output.
- DC paths of 100 Mohm and 10 Mohm to the floating summing nodes. The operating point left the
  summing nodes 70 to 200 mV off VCM, and 10 Mohm added about 27 uV of its own noise above
  100 kHz. The bench keeps 1 Gohm, prints the summing-node common mode and withholds the figure
  when it is off.

On the schematic Cin reads 122 to 225 fF over the corners, and 238 fF at tt on the first
extracted core, so the noise is lower than the budget assumed (224 uV at tt and 227 uV at ss_hot
on the extracted core, single `signoff sim` runs).
