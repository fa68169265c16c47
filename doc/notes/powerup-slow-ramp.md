# Power-up bench at a slow supply ramp

## Symptom

The power-up with a 100 us supply ramp at tt first read 9.70 us against the row's 5 us. A second
run on commit fcae219, with the input held, then ended without a figure: the meas of the
final held value failed with "out of interval".

## Cause

- The bench ramped VCM and the input with the supply, so the held output could not reach its
  final value before the input ramp ended, 10 us after the supply's 90% point. The figure timed
  the stimulus, not the macro.
- The reads sat 0.1 ns before each clock edge and reach meas as text of six digits. At 100.8 us
  the final read rounded to the end of the transient, and the hold reads near 100 us rounded onto
  the clock edges.

## Fix

- The parameter held keeps VCM and the input at their final values while the supply ramps.
  runs/powerup.toml sets it, and the CI case with its 2 us ramp is unchanged.
- Every read sits 1 ns before the clock edge, where six digits still resolve it. The 2 us case at
  tt read the same 0.30 us after the change.

With both, the output settles 5.9 us before the supply reaches 90% (doc/runs/powerup-100us-2026-12-23.md).
