# Known input offset runs of 2026-12-23

The input pins carry 3 mV and then -3 mV differential, which offset storage keeps as signal, so
the code search at tt (27 C, 1.2 V, the sample's own mismatch) must reach well away from code 0.
The codes found at tt are then applied at the corner. Both signs share each transient, and every
figure is from the extracted core with merged fingers and the clock generator and bias as
schematic. The runs were made one corner at a time on two cores, and each CPU time below is the
user and system time of its `signoff sim` process:

    signoff sim signoff/welsh.toml offset_known --corner CORNER -j 2 --out OUT
    signoff sim signoff/welsh.toml offset_end --corner CORNER --samples 0 -j 2 --out OUT

OUT was a scratch folder outside the repository.

offset_known ran on the code of commit be17a45 at every corner and again at tt on commit dc197ff,
which adds the figure neighbour_dnl and leaves the others alike. offset_end ran on commit 3089220.

## Ten mismatch samples at 3 mV and -3 mV

| Corner | After trim, 3 mV | After trim, -3 mV | Worst | CPU time |
|---|---|---|---|---|
| tt | -0.193 to 0.109 mV | -0.135 to 0.039 mV | 0.193 mV (sample 2) | 6.6 min |
| ss_hot | -0.726 to -0.469 mV | 0.390 to 0.645 mV | 0.726 mV (sample 2) | 7.4 min |
| ss_cold | -0.005 to 0.224 mV | -0.320 to -0.134 mV | 0.320 mV (sample 10) | 8.2 min |
| ff_cold | 0.020 to 0.412 mV | -0.371 to -0.173 mV | 0.412 mV (sample 10) | 7.2 min |

Every sample chose code 8 for 3 mV, and code -8 for -3 mV except samples 4 and 8, which chose -9.
The three own rows were met at the four corners. The worst offset after trim is 0.73 mV at ss_hot
against the 1.0 mV of offset_known_trimmed, and every sample chose two codes away from zero. At tt
the held output at code 0 read 2.796 to 3.064 mV for 3 mV and -3.192 to -2.922 mV for -3 mV. The
part that is not the input agrees with the zero-input offset bench on the same seed (sample 1
reads -0.061 and -0.048 mV here and -0.053 mV there, the difference being the gain of 0.998).

Each step between the neighbouring codes that the search read lies within 0.17 of the mean step
from -16 to +15 (neighbour_dnl at most 0.166, sample 2), against 0.5 for offset_known_dnl. With
TRIM0 and TRIM1 swapped that figure would be 1 or more for any estimate, as the unit tests show on
a synthetic macro.

The offset after trim changes sign between ss_hot and the cold corners, because the step is
larger than at tt at 85 C and smaller at 0 C (next section).

## End of the trim range, no mismatch

The input is 5 mV and then -5 mV, and code 0 is read at the corner as well, so the step is
fitted to the two shifts on the corner's own models.

| Corner | Code 0, 5 mV | Code 13 | Code 0, -5 mV | Code -14 | Step | CPU time |
|---|---|---|---|---|---|---|
| tt | 4.862 mV | -0.023 mV | -5.120 mV | 0.119 mV | 374.9 uV | 42 s |
| ss_hot | 4.876 mV | -0.881 mV | -5.108 mV | 1.049 mV | 441.2 uV | 48 s |
| ss_cold | 4.877 mV | 0.285 mV | -5.105 mV | -0.187 mV | 352.2 uV | 55 s |
| ff_cold | 4.845 mV | 0.331 mV | -5.134 mV | -0.288 mV | 346.6 uV | 56 s |

Among these corners the step follows temperature more than process. It is 18% above tt at
ss_hot, 6% below at ss_cold and 8% below at ff_cold, so ss_hot against ff_cold is 1.27 times.
Code -14 leaves 1.05 mV at ss_hot where it left 0.12 mV at tt, close to 14 times the 66 uV that
the step gained there. A part whose own offset needs a code near the end of the range, trimmed at
tt, would therefore miss the 1.0 mV of the offset rows at ss_hot, while the 3 mV case keeps
0.27 mV of margin.

## Cost of a transient

A deck of the offset bench (tt, sample 1, merged netlist) was run by hand with its stop time
changed. It took 2.9 s to 1 ns, which is the operating point and the loading, and 61.6 s for
20 held cycles, so a held cycle costs about 3 s, as much as the operating point. For that reason
the known-offset search reads only the codes that it asks for, and reads them for both signs in
one transient. A sample takes two transients of six cycles at tt and a third of two cycles at
the other corners.
