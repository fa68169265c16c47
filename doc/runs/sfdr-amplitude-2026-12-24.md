# SFDR against input amplitude and common mode, 2026-12-24

## On the extracted core of commit adfd9e1

`make sfdr-amplitude` (runs/sfdr_amplitude.toml) ran the sfdr bench's own deck, benches/sfdr.sp,
with its amplitude (amp, per side) and input common mode (vicm) set, on the extracted core with
merged fingers and the clock generator and bias as schematic, without mismatch. Every run used
reltol=1e-3, trtol=3 and a 0.05 ns step limit, passed with `--at` on the command line. The three
`signoff sim` calls of the target ran by hand with -j 2 or -j 1 in place of -j 3 on an 8-core machine that
also ran the convergence study. The harmonics are the peak amplitudes of each tone in the
differential held output, printed by `python3 -m welsh.spectrum --harmonics`, in uV.

At ss_cold these tolerances agree with the converged setting of the sfdr bench (reltol=1e-4,
0.2 ns) within 0.1 dB of full-scale SFDR. At tt, where the spurs are about 20 uV, reltol=1e-3
reads 1 to 2 dB apart from it (86.7 against 88.4 dB at full scale,
doc/runs/convergence-2026-12-24.md), so the tt column is good to about 2 dB.

| Corner | Input | Common mode | SFDR (dB) | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 dBFS | 0.60 V | 86.73 | 7.67 | 22.99 | 0.25 | 16.66 | 0.19 | 6.35 |
| tt | -6 dBFS | 0.60 V | 92.54 | 1.82 | 5.89 | 0.26 | 2.30 | 0.14 | 1.31 |
| tt | -20 dBFS | 0.60 V | 115.45 | 0.08 | 0.08 | 0.02 | 0.06 | 0.02 | 0.06 |
| tt | 0 dBFS | 0.50 V | 87.63 | 7.00 | 20.74 | 0.61 | 10.22 | 0.22 | 8.64 |
| tt | 0 dBFS | 0.55 V | 85.98 | 6.72 | 22.59 | 0.18 | 25.07 | 0.38 | 11.76 |
| tt | 0 dBFS | 0.65 V | 82.65 | 7.33 | 29.67 | 0.15 | 36.79 | 0.14 | 9.30 |
| tt | 0 dBFS | 0.70 V | 75.52 | 8.31 | 83.57 | 0.65 | 70.83 | 0.19 | 10.55 |
| ss_cold | 0 dBFS | 0.60 V | 65.18 | 13.80 | 275.60 | 2.08 | 199.75 | 0.67 | 20.27 |
| ss_cold | -6 dBFS | 0.60 V | 73.36 | 2.40 | 53.67 | 0.16 | 7.12 | 0.19 | 0.20 |
| ss_cold | -20 dBFS | 0.60 V | 105.91 | 0.09 | 0.25 | 0.03 | 0.01 | 0.02 | 0.01 |
| ss_cold | 0 dBFS | 0.50 V | 65.16 | 12.67 | 276.26 | 2.28 | 44.49 | 0.34 | 13.79 |
| ss_cold | 0 dBFS | 0.55 V | 63.07 | 13.26 | 351.23 | 2.43 | 46.17 | 0.29 | 61.15 |
| ss_cold | 0 dBFS | 0.65 V | 65.50 | 14.22 | 265.56 | 1.49 | 235.20 | 1.09 | 131.79 |
| ss_cold | 0 dBFS | 0.70 V | 58.97 | 14.45 | 563.46 | 0.93 | 107.36 | 1.27 | 62.70 |
| ss_hot | 0 dBFS | 0.55 V | 69.41 | 11.78 | 169.17 | 1.64 | 38.35 | 0.43 | 16.09 |
| ss_hot | 0 dBFS | 0.65 V | 70.90 | 13.13 | 142.54 | 0.79 | 136.14 | 0.09 | 15.75 |
| ff_cold | 0 dBFS | 0.55 V | 78.52 | 5.19 | 59.10 | 0.34 | 18.24 | 0.88 | 12.03 |
| ff_cold | 0 dBFS | 0.65 V | 77.75 | 5.14 | 64.62 | 0.47 | 21.30 | 0.31 | 6.44 |
| ss_hot | 0 dBFS | 0.60 V | 68.71 | 12.45 | 183.42 | 1.63 | 44.70 | 0.50 | 25.97 |
| ff_cold | 0 dBFS | 0.60 V | 77.59 | 5.56 | 65.83 | 0.21 | 9.35 | 0.41 | 5.45 |
The full-scale figures at 0.6 V of common mode at ss_hot and ff_cold are those of the
convergence study at the sfdr bench's setting (reltol=1e-4, 0.2 ns).

### Against amplitude

At ss_cold HD3 falls from 276 uV at full scale to 54 uV at -6 dBFS (14 dB for 6 dB of amplitude)
and to 0.25 uV at -20 dBFS; at tt from 23 to 5.9 and 0.08 uV. The distortion falls with amplitude
at both corners, which is what review case E7 asked of the input switch.

### Against input common mode

The SFDR row (at least 62 dB) holds at every corner from 0.55 to 0.65 V of input common mode, the
range run at all four corners, with 63.1 dB at ss_cold and 0.55 V the least. At 0.5 V it holds at
tt and ss_cold, the corners run there. At 0.7 V it fails at ss_cold, 59.0 dB with 563 uV of HD3:
there each input reaches 0.95 V, well above the 0.75 V where the NMOS of the input switch turns
off at ss_cold (doc/notes/input-switch-size.md). The cause was not probed further.

## Earlier runs on the schematic

The sfdr record (64 held samples, bin 31, 4.84 MHz) was run at 0, -3, -6 and -12 dBFS with 0.6 V
of input common mode, and at full scale with 0.55 and 0.65 V, at tt and ss_cold, for the input
switch before and after its resizing. Every figure is from the schematic of every cell, with no
mismatch drawn. The deck was runs/sfdr_amplitude.sp of commit f5f771b, the record of the sfdr bench of that day
with these settings:

- reltol=1e-4 and the time step held to 0.05 ns (the sfdr bench has reltol=1e-3 and 5 ns),
- method=gear, trtol=3, vntol=1e-6, abstol=1e-12, gminsteps=0, as in the sfdr bench,
- amp (amplitude per side) and vicm (input common mode) as deck parameters.

Each point ran as one `signoff sim` process with `-j 1`, three side by side, on a configuration
that includes signoff/welsh.toml and adds that deck:

    signoff sim CONFIG study --schematic -j 1 --corner CORNER --at amp=AMPLITUDE
    signoff sim CONFIG study --schematic -j 1 --corner CORNER --at vicm=COMMON_MODE

The harmonics were read from each run's held.txt by a scratch script, with harmonic k = 2 to 7
folded to bins 2, 29, 4, 27, 6 and 25. Each is the peak amplitude of that tone in the differential
held output, in uV. `make sfdr-amplitude` runs the same points through runs/sfdr_amplitude.toml,
whose post step prints the same figures through `welsh.spectrum --harmonics`. That option is not
on this branch yet, so the target was not run as a whole here.

The earlier switch (NMOS 140/0.3 um, PMOS 50/0.13 um) ran on the cells of commit 9ba4c04 and the
new switch (NMOS 280/0.4 um, PMOS 60/0.3 um) on those of commit 501e4b6, both with the deck of
commit f5f771b. One record took 12 to 17 minutes of CPU time on a shared machine.

| Switch | Corner | Input | Common mode | SFDR | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 |
|---|---|---|---|---|---|---|---|---|---|---|
| old | tt | 0 dBFS | 0.60 V | 76.36 | 0.2 | 76.1 | 0.2 | 44.9 | 0.1 | 7.8 |
| old | tt | -3 dBFS | 0.60 V | 88.56 | 0.0 | 13.2 | 0.2 | 5.0 | 0.1 | 1.4 |
| old | tt | -6 dBFS | 0.60 V | 93.81 | 0.1 | 5.1 | 0.1 | 0.9 | 0.1 | 0.2 |
| old | tt | -12 dBFS | 0.60 V | 107.63 | 0.1 | 0.5 | 0.1 | 0.1 | 0.0 | 0.1 |
| old | tt | 0 dBFS | 0.55 V | 75.83 | 0.2 | 80.9 | 0.1 | 29.1 | 0.1 | 8.4 |
| old | tt | 0 dBFS | 0.65 V | not run |  |  |  |  |  |  |
| old | ss_cold | 0 dBFS | 0.60 V | 64.91 | 0.4 | 285.0 | 0.4 | 199.0 | 0.1 | 110.0 |
| old | ss_cold | -3 dBFS | 0.60 V | 71.42 | 0.1 | 61.6 | 0.1 | 95.4 | 0.3 | 13.5 |
| old | ss_cold | -6 dBFS | 0.60 V | 70.80 | 0.1 | 72.5 | 0.1 | 19.7 | 0.2 | 2.0 |
| old | ss_cold | -12 dBFS | 0.60 V | 79.74 | 0.1 | 13.0 | 0.1 | 0.3 | 0.1 | 0.2 |
| old | ss_cold | 0 dBFS | 0.55 V | 64.56 | 0.5 | 296.8 | 0.4 | 240.2 | 0.3 | 23.6 |
| old | ss_cold | 0 dBFS | 0.65 V | 59.34 | 0.4 | 541.5 | 0.2 | 111.5 | 0.1 | 30.6 |
| new | tt | 0 dBFS | 0.60 V | 72.48 | 0.2 | 119.0 | 0.0 | 32.5 | 0.2 | 7.1 |
| new | tt | -3 dBFS | 0.60 V | not run |  |  |  |  |  |  |
| new | tt | -6 dBFS | 0.60 V | 86.53 | 0.1 | 11.8 | 0.1 | 1.1 | 0.1 | 0.1 |
| new | tt | -12 dBFS | 0.60 V | not run |  |  |  |  |  |  |
| new | tt | 0 dBFS | 0.55 V | not run |  |  |  |  |  |  |
| new | tt | 0 dBFS | 0.65 V | 70.56 | 0.1 | 148.4 | 0.2 | 49.9 | 0.1 | 4.6 |
| new | ss_cold | 0 dBFS | 0.60 V | 64.09 | 0.4 | 313.4 | 0.5 | 182.2 | 0.5 | 37.8 |
| new | ss_cold | -3 dBFS | 0.60 V | 71.57 | 0.2 | 93.7 | 0.1 | 1.9 | 0.2 | 14.3 |
| new | ss_cold | -6 dBFS | 0.60 V | 78.92 | 0.2 | 28.4 | 0.1 | 5.3 | 0.2 | 0.7 |
| new | ss_cold | -12 dBFS | 0.60 V | not run |  |  |  |  |  |  |
| new | ss_cold | 0 dBFS | 0.55 V | not run |  |  |  |  |  |  |
| new | ss_cold | 0 dBFS | 0.65 V | 62.67 | 0.3 | 369.1 | 0.3 | 182.7 | 0.2 | 96.4 |

HD2, HD4 and HD6 stay below 1 uV, as they must without mismatch.
