# Held value that depended on the previous sample at ss_cold

## Symptom

A sign-off run of the first cut found SFDR of 60 dB at ss_cold, with the third harmonic on top,
and a static staircase INL of 0.45 mV with a gain of 0.9946. The settle bench at the same corner,
whose input alternates sign, read a gain above one, so the held value depended on the previous
sample. A waveform of the staircase showed why: after S_fb pulls the output back to zero at the
start of each sample, the sample phase rang at about 60 MHz, decaying by about 3.5 per half
period, and the summing nodes still moved by about 0.5 mV at p1e.

## Cause

The output common mode sat at 0.635 to 0.66 V at ss_cold instead of 0.6 V, and the small-signal
margin of the sample loop was taken at a false operating point (see startup-balance.md), so the
loop benches did not show the problem. A small S_fb (NMOS 16/0.28 um at the time) made it worse.

## Fix

The always-on sinks and the new CMFB put the output common mode within 8 mV of VCM, and the loop
benches now check their operating point. With S_fb at NMOS 16/0.28 um the staircase at ss_cold
reads INL 0.20 mV and gain 0.9992, and SFDR at ss_cold is 69.8 dB. An S_fb of 5 um brought the
same collapse back at both ss corners (53 dB), see noise.md.

The settle bench had a related fault of its own: its first compared pair sat in the first few
cycles, before the bias and the common mode had settled, and read 0.22 mV at tt. Six cycles of
alternating input now come first.
