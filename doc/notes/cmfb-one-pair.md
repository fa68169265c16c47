# CMFB built as one pair on the averaged outputs

The specification names a continuous-time CMFB of two source-coupled pairs, and the first cut had
that: each output reached its own pair at half its swing through a 100k rppd divider to VCM. Its
output common mode rested on a diode-to-load size ratio trimmed at tt and came out at 0.635 to
0.66 V at ss_cold, and its low conductance let the op-amp settle on a false balance in sample
(see startup-balance.md).

The CMFB in the cell now averages OUTP and OUTN through two 200k rppd resistors bypassed by
cap_cmim, and one pair (30/0.5 um, three bias units under each side, sources joined by 1k)
compares the average with VCM. The pair sees no differential swing, so its gain at full scale
equals its gain at rest, and the output common mode stays within 8 mV of VCM in transient at
every corner.

## Attempt at two pairs

A two-pair version was tried with the same pairs, one on each output through a half-swing
divider with equal bypass capacitors on both legs. The half-swing divider halves each pair's
signal, so at the same diode current the common-mode loop gain is half that of the single pair.
At tt its operating point put the output common mode at 0.54 V, 60 mV low, where the single pair
gives 0.601 V, and its sensing ratio at full scale fell to 0.84. It was not kept.

The two-pair CMFB of the specification is therefore not built yet and stands in the list of
open items.
