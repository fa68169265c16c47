# Trim case near the end of the range, 2026-12-24

`make offset-end` (runs/offset_end.toml) on commit adfd9e1, on the extracted core with merged
fingers and the clock generator and bias as schematic, without mismatch. The bench puts 5 mV and
then -5 mV on the input pins, which offset storage keeps as signal, chooses each code at tt and
27 C, and applies it at the corner. The four corners ran one after another in one `signoff sim`
process, 2 min 38 s of CPU time in all. The case left CI on this day; it judges nothing and is
kept for the step's spread between corners.

| Corner | Code for 5 mV | After trim, 5 mV | Code for -5 mV | After trim, -5 mV | Trim step at the corner |
|---|---|---|---|---|---|
| tt | 15 | 1.164 mV | -16 | -0.923 mV | 254.3 uV |
| ss_hot | 15 | 0.519 mV | -16 | -0.234 mV | 297.4 uV |
| ss_cold | 15 | 1.417 mV | -16 | -1.197 mV | 237.4 uV |
| ff_cold | 15 | 1.419 mV | -16 | -1.197 mV | 237.1 uV |

With the op-amp of commit adfd9e1 the input pair carries 1.6 times its former current, so one
trim code moves the input by 237 to 297 uV, against 347 to 441 uV before. 5 mV is then beyond the
range at every corner: the search stops at the end codes, and the offset left is what the range
cannot reach. The trim range row, which reads the range at each corner, read 3.45 mV at ff_cold on
the schematic (doc/notes/hold-settling.md); its extracted figure is in the sign-off record. The step spreads by 25% between ss_cold and ss_hot, so a
code chosen at tt leaves up to about a sixth of its own shift at ss_hot.
