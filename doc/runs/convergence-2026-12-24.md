# Convergence study of the sfdr and settle decks, 2026-12-24

The study ran on commit adfd9e1 (the redrawn core with the op-amp of doc/notes/hold-settling.md),
on the extracted core with merged fingers and the clock generator and bias as schematic, at the
four corners, without mismatch. `make convergence` runs it through `python3 -m welsh.convergence`
and runs/convergence.toml, whose bench sfdr_record is the transistor record of benches/sfdr.sp
with its harmonics printed. Each run is one `signoff sim` process with one ngspice, the settings
passed with `--at`; its CPU time is the user time of that process, measured with up to eight
processes side by side on an 8-core machine. The rule, from review case E5: a bench keeps the
loosest setting of its ladder that completes at every corner and at which it and the next two
tighter settings agree, for the sfdr deck within 0.5 dB of SFDR and 5 uV of each of HD3, HD5 and
HD7, for the settle deck within 10 uV of error_mv (2% of its row).

## Sequence

1. Both ladders climbed the step limit at reltol=1e-3 (5, 0.2, 0.1, 0.05, 0.025 ns), each
   candidate first at tt and one slow corner (ss_cold for sfdr, ss_hot for settle).
2. The settle ladder held at 0.2 ns with 0.1 and 0.05 ns at all four corners. The settle deck
   now runs at reltol=1e-3, trtol=7 and 0.2 ns: 11.9 CPU-minutes for the four corners.
3. The sfdr ladder at reltol=1e-3 did not hold at tt: the spurs there are about 20 uV, and the
   steps of 0.2, 0.1 and 0.05 ns spread by 1.59 dB, those of 0.1, 0.05 and 0.025 ns by 2.54 dB
   and 6.5 uV of HD3. At ss_cold the same settings agreed within 0.13 dB. The study was stopped
   before its 0.0125 ns runs, which could not have brought 0.05 and 0.025 ns together at tt.
4. The sfdr ladder was then climbed at reltol=1e-4 (welsh/convergence.py as committed), with
   the reltol=1e-3 runs printed beside it. 0.2 ns held with 0.1 and 0.05 ns at all four
   corners, and reltol=1e-4 completed at ff_cold. The sfdr deck now runs at reltol=1e-4, trtol=3
   and 0.2 ns: 39.9 CPU-minutes of records for the four corners.

At ss_cold, the corner of the lowest SFDR, every setting from 0.2 ns down at either reltol reads
65.1 to 65.3 dB. The 5 ns step of the earlier deck read 67.9 dB there and 74.3 dB at tt, and the
settle deck's 5 ns step read 0.017 mV at ss_hot where the converged figure is 0.119 mV.

## Tables

The tables below are the output of `python3 -m welsh.convergence build/convergence --report`
over the run folders of the study, as printed.

## settle

| corner | setting | error_mv | fullscale_error_mv | output_cm_sample_mv | output_cm_hold_mv | CPU s |
|---|---|---|---|---|---|---|
| tt | reltol=1e-3 trtol=7 step 5 ns | 0.0623 | 0.1725 | 2.063 | 3.1674 | 80 |
| tt | reltol=1e-3 trtol=7 step 0.2 ns | 0.0233 | 0.0512 | 2.6075 | 3.0329 | 191 |
| tt | reltol=1e-3 trtol=7 step 0.1 ns | 0.0202 | 0.0505 | 2.6186 | 3.119 | 313 |
| tt | reltol=1e-3 trtol=7 step 0.05 ns | 0.0174 | 0.0538 | 2.6154 | 2.8872 | 513 |
| tt | reltol=1e-4 trtol=7 step 0.1 ns | 0.021 | 0.0496 | 2.6021 | 3.2483 | 411 |
| ss_hot | reltol=1e-3 trtol=7 step 5 ns | 0.0174 | 0.1473 | 3.2817 | 6.9552 | 76 |
| ss_hot | reltol=1e-3 trtol=7 step 0.2 ns | 0.1173 | 0.1261 | 2.646 | 5.8155 | 189 |
| ss_hot | reltol=1e-3 trtol=7 step 0.1 ns | 0.1193 | 0.1205 | 2.6235 | 5.5492 | 284 |
| ss_hot | reltol=1e-3 trtol=7 step 0.05 ns | 0.119 | 0.1207 | 2.622 | 5.5777 | 512 |
| ss_hot | reltol=1e-4 trtol=7 step 0.1 ns | 0.1189 | 0.1177 | 2.6453 | 5.5656 | 419 |
| ss_cold | reltol=1e-3 trtol=7 step 0.2 ns | 0.0298 | 0.5195 | 2.2913 | 2.162 | 166 |
| ss_cold | reltol=1e-3 trtol=7 step 0.1 ns | 0.0277 | 0.5143 | 2.3024 | 2.0951 | 266 |
| ss_cold | reltol=1e-3 trtol=7 step 0.05 ns | 0.0261 | 0.5119 | 2.3034 | 2.2701 | 490 |
| ff_cold | reltol=1e-3 trtol=7 step 0.2 ns | 0.0012 | 0.0073 | 4.9401 | 5.8023 | 168 |
| ff_cold | reltol=1e-3 trtol=7 step 0.1 ns | 0.0014 | 0.0071 | 4.9602 | 5.9308 | 296 |
| ff_cold | reltol=1e-3 trtol=7 step 0.05 ns | 0.0011 | 0.0072 | 4.9581 | 6.0294 | 536 |

| corner | setting | error_mv spread | fullscale_error_mv spread | output_cm_sample_mv spread | output_cm_hold_mv spread |
|---|---|---|---|---|---|
| tt | reltol=1e-3 trtol=7 step 5 ns | 0.0421 (over) | 0.122 (over) | 0.556 (over) | 0.135 (over) |
| tt | reltol=1e-3 trtol=7 step 0.2 ns | 0.0059 | 0.0033 | 0.0111 | 0.232 (over) |
| ss_hot | reltol=1e-3 trtol=7 step 5 ns | 0.102 (over) | 0.0268 (over) | 0.658 (over) | 1.41 (over) |
| ss_hot | reltol=1e-3 trtol=7 step 0.2 ns | 0.002 | 0.0056 | 0.024 | 0.266 (over) |
| ss_cold | reltol=1e-3 trtol=7 step 0.2 ns | 0.0037 | 0.0076 | 0.0121 | 0.175 (over) |
| ff_cold | reltol=1e-3 trtol=7 step 0.2 ns | 0.0003 | 0.0002 | 0.0201 | 0.227 (over) |

settle: reltol=1e-3 trtol=7 step 0.2 ns, 11.9 CPU-minutes for the four corners

## sfdr_record

| corner | setting | sfdr_db | hd2_uv | hd3_uv | hd4_uv | hd5_uv | hd6_uv | hd7_uv | power_mw | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | reltol=1e-4 trtol=3 step 5 ns | 89.78 | 7.91 | 16.18 | 0.04 | 16.07 | 0.2 | 2.58 | 2.6169 | 537 |
| tt | reltol=1e-4 trtol=3 step 0.2 ns | 88.44 | 7.71 | 18.9 | 0.33 | 17.28 | 0.12 | 3.5 | 2.61688 | 623 |
| tt | reltol=1e-4 trtol=3 step 0.1 ns | 88.06 | 7.37 | 19.73 | 0.54 | 17.43 | 0.24 | 3.36 | 2.6169 | 797 |
| tt | reltol=1e-4 trtol=3 step 0.05 ns | 87.98 | 7.52 | 19.92 | 0.36 | 16.84 | 0.09 | 3.38 | 2.61692 | 812 |
| tt | reltol=1e-3 trtol=3 step 5 ns | 74.29 | 7.39 | 96.31 | 0.91 | 17.52 | 0.62 | 9.94 | 2.61698 | 254 |
| tt | reltol=1e-3 trtol=3 step 0.2 ns | 87.97 | 7.05 | 19.93 | 0.91 | 17.06 | 0.32 | 4.01 | 2.61687 | 348 |
| tt | reltol=1e-3 trtol=3 step 0.1 ns | 86.38 | 8.32 | 23.95 | 1.49 | 19.04 | 2.16 | 3 | 2.61696 | 470 |
| tt | reltol=1e-3 trtol=3 step 0.05 ns | 86.73 | 7.67 | 22.99 | 0.25 | 16.66 | 0.19 | 6.35 | 2.61695 | 646 |
| tt | reltol=1e-3 trtol=3 step 0.025 ns | 88.92 | 7.22 | 17.44 | 0.47 | 17.87 | 0.05 | 4.91 | 2.61694 | 1281 |
| tt | reltol=1e-3 trtol=1 step 5 ns | 80.53 | 7.94 | 46.95 | 0.64 | 14.53 | 1.01 | 4.89 | 2.61697 | 375 |
| ss_hot | reltol=1e-4 trtol=3 step 0.2 ns | 68.71 | 12.45 | 183.42 | 1.63 | 44.7 | 0.5 | 25.97 | 2.40278 | 555 |
| ss_hot | reltol=1e-4 trtol=3 step 0.1 ns | 68.67 | 12.26 | 184.3 | 1.08 | 45 | 0.23 | 25.55 | 2.40279 | 664 |
| ss_hot | reltol=1e-4 trtol=3 step 0.05 ns | 68.72 | 12.4 | 183.25 | 1.31 | 41.9 | 0.28 | 26.08 | 2.40283 | 877 |
| ss_cold | reltol=1e-4 trtol=3 step 5 ns | 66.33 | 13.73 | 241.46 | 2.05 | 204.16 | 0.38 | 18.81 | 2.3994 | 568 |
| ss_cold | reltol=1e-4 trtol=3 step 0.2 ns | 65.24 | 14.6 | 273.5 | 1.88 | 198.76 | 0.78 | 19.26 | 2.39933 | 657 |
| ss_cold | reltol=1e-4 trtol=3 step 0.1 ns | 65.2 | 14.55 | 274.86 | 1.75 | 198.64 | 0.7 | 20 | 2.39934 | 735 |
| ss_cold | reltol=1e-4 trtol=3 step 0.05 ns | 65.25 | 13.77 | 273.34 | 2 | 198.56 | 0.69 | 19.98 | 2.39937 | 834 |
| ss_cold | reltol=1e-3 trtol=3 step 5 ns | 67.89 | 11.83 | 201.57 | 2.81 | 193.99 | 3.52 | 28.79 | 2.39962 | 288 |
| ss_cold | reltol=1e-3 trtol=3 step 0.2 ns | 65.1 | 14.39 | 277.93 | 1.69 | 199.78 | 0.55 | 19.58 | 2.39936 | 381 |
| ss_cold | reltol=1e-3 trtol=3 step 0.1 ns | 65.23 | 14.78 | 273.79 | 1.62 | 200.59 | 0.16 | 21.91 | 2.39948 | 510 |
| ss_cold | reltol=1e-3 trtol=3 step 0.05 ns | 65.18 | 13.8 | 275.6 | 2.08 | 199.75 | 0.67 | 20.27 | 2.39949 | 659 |
| ss_cold | reltol=1e-3 trtol=3 step 0.025 ns | 65.21 | 13.77 | 274.72 | 2.24 | 199.45 | 0.42 | 19.58 | 2.39943 | 1317 |
| ss_cold | reltol=1e-3 trtol=1 step 5 ns | 67.2 | 12.79 | 218.43 | 3.84 | 201.26 | 1.52 | 22.71 | 2.39951 | 397 |
| ff_cold | reltol=1e-4 trtol=3 step 0.2 ns | 77.59 | 5.56 | 65.83 | 0.21 | 9.35 | 0.41 | 5.45 | 2.82286 | 560 |
| ff_cold | reltol=1e-4 trtol=3 step 0.1 ns | 77.63 | 5.66 | 65.52 | 0.23 | 9.63 | 0.31 | 5.4 | 2.8229 | 680 |
| ff_cold | reltol=1e-4 trtol=3 step 0.05 ns | 77.62 | 5.68 | 65.6 | 0.23 | 10.21 | 0.5 | 5.19 | 2.8229 | 896 |

| corner | setting | sfdr_db spread | hd3_uv spread | hd5_uv spread | hd7_uv spread | hd2_uv spread |
|---|---|---|---|---|---|---|
| tt | reltol=1e-4 trtol=3 step 5 ns | 1.72 (over) | 3.55 | 1.36 | 0.92 | 0.54 |
| tt | reltol=1e-4 trtol=3 step 0.2 ns | 0.46 | 1.02 | 0.59 | 0.14 | 0.34 |
| ss_hot | reltol=1e-4 trtol=3 step 0.2 ns | 0.05 | 1.05 | 3.1 | 0.53 | 0.19 |
| ss_cold | reltol=1e-4 trtol=3 step 5 ns | 1.13 (over) | 33.4 (over) | 5.52 (over) | 1.19 | 0.87 |
| ss_cold | reltol=1e-4 trtol=3 step 0.2 ns | 0.05 | 1.52 | 0.2 | 0.74 | 0.83 |
| ff_cold | reltol=1e-4 trtol=3 step 0.2 ns | 0.04 | 0.31 | 0.86 | 0.26 | 0.12 |

sfdr_record: reltol=1e-4 trtol=3 step 0.2 ns, 39.9 CPU-minutes for the four corners

