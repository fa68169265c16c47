# Output noise above its limit

## Symptom

The noise bench on the first cut read 397 uV at tt against the specification's 250 uV, with
333 uV from the sample phase and 216 uV from the hold phase. The sample phase of that run sat on
the false balance of the start-up detector (see startup-balance.md). With that fixed it read
271 uV in sample and 217 uV in hold, 347 uV in all.

## Cause

Both parts are far above the plan's estimate of 205 uV, whose formula counted only the first
stage of the op-amp.

- In sample the summing nodes freeze the op-amp output noise with the noise gain
  (C1 + C2 + Cin)/C1 of about 2.4. About half of that comes from the second stage (XM7/XM8, the
  sinks and their cascodes, and the nulling resistors), whose output noise spreads up to the
  output pole, far beyond the loop crossover. S_fb's own kT/C on the summing node is about a fifth.
- In hold about 63% comes from the first stage, input pair and loads in equal shares. The loop
  gain of the hold phase showed a zero near 90 MHz from a nulling resistor of about 425 ohm, twice
  1/gm of the second stage, so the loop gain flattened above the crossover and widened the
  noise bandwidth.

## Attempts

1. S_fb cut to NMOS 16/0.28 um (about 250 ohm), so that its resistance with the summing node
   filters the op-amp output noise. Noise at tt fell only from 271 to 259 uV in sample, and the
   static transfer at ss_cold got worse (INL 0.45 mV, gain 0.9946 against 0.26 mV and 0.9975).
   Reverted.
2. Nulling resistors cut from rppd 2/3 um to 2/1.2 um, about 1/gm of the second stage. Hold noise
   fell from 232 to 209 uV at tt and the hold margin stayed at 87 degrees. Kept.

The row stays open. A larger Miller capacitor with more first-stage current, quieter loads and
trim sources, and a lower noise gain are the next steps.
