# SFDR against input amplitude and common mode, 2026-12-24

The sfdr record (64 held samples, bin 31, 4.84 MHz) was run at 0, -3, -6 and -12 dBFS with 0.6 V
of input common mode, and at full scale with 0.55 and 0.65 V, at tt and ss_cold, for the input
switch before and after its resizing. Every figure is from the schematic of every cell, with no
mismatch drawn. The deck is runs/sfdr_amplitude.sp, which is the record of the sfdr bench with
these settings:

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
