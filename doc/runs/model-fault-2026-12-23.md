# Planted capacitor fault through the model bench

The planted circuit fault tests/faults/caps_unit_on_sampling_plate.patch wires one unit of C1P to
the sampling plate, so the P side holds with a gain of about 5/3. In CI it is a [[fault]] entry of
signoff/welsh.toml, caught by the staircase gain row. Here the same patch was applied to a
detached worktree of commit eedf3f3 (`git apply`), the core was drawn and extracted there with
`make extracted`, and the model bench was run at tt:

    signoff sim signoff/welsh.toml model --corner tt --out OUT

OUT was a scratch folder outside the repository.

It took about 10 minutes on one core. The column without the fault is the model bench of the
sign-off run in doc/runs/signoff-2026-12-23-model.md, at tt.

| Figure | Without the fault | With the fault |
|---|---|---|
| c1 from the noise deck's capacitance reading (model parameter) | 1.014 pF | 0.751 pF |
| cp, summing-node capacitance (model parameter) | 0.281 pF | 0.566 pF |
| transistor_gain | 0.99765 | 1.2828 |
| model_gain | 0.99765 | 1.2828 |
| transistor_sfdr_db | 81.93 | 66.21 |
| model_sfdr_db | 74.67 | 64.98 |
| sfdr_delta_db | 7.26 | 1.23 |

The slip reaches the model through the capacitances that its block simulation reads, and the
model's gain moves with the transistors' to the fifth digit. The SFDR of both falls, because the
unbalanced sides turn the common-mode swing into a differential one.
