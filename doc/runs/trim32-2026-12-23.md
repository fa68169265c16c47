# Production trim run of 2026-12-23, 32 holds a code

The production trim program (welsh/trim.py) searched the code of the transistor macro at tt with
zero input, averaging 32 held cycles at each code it asked for. It ran on commit 3089220 with

    make trim32

which rebuilds the extracted core and runs
`signoff sim runs/trim32.toml trim_32 --corner tt --samples 2 -j 2 --out build/trim32`.
signoff sim draws no fewer than two mismatch samples, so samples 1 and 2 ran side by side. The
whole command took 906 s of CPU time (user and system) and 7 min 42 s of wall time, about
7.5 CPU-minutes a sample. The first transient of a sample held codes 0, 15 and -16 for 32 cycles
each and took 263 s, and the second held codes -1 and 1.

| Code | Sample 1 | Sample 2 |
|---|---|---|
| -16 | 5.9056 mV | 5.9161 mV |
| -1 | 0.2365 mV | 0.2420 mV |
| 0 | -0.0556 mV | -0.1216 mV |
| 1 | -0.4424 mV | -0.4984 mV |
| 15 | -5.7413 mV | -5.8108 mV |
| Chosen code | 0 | 0 |

Both samples chose code 0, as the one-hold search of the offset bench does on the same seeds.
That bench read -0.0531 mV and -0.1224 mV at code 0 on the same circuit (commit 66755b9), within
3 uV of the averages above.

Within the 32 holds of a code the readings spread by 4.0 uV at most, and the first hold after the
operating point or a code change lies up to 2.7 uV from the mean of the others. Both are near 1%
of the 0.38 mV step, so on these two samples the average changes no code against a single hold.

The known-offset case of 3 mV and -3 mV was not run with 32 holds. Its two transients hold twelve
codes, which at about 2.8 s a held cycle is near 18 CPU-minutes a sample.
