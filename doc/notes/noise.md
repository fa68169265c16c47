# Output noise above its limit

## Symptom

The noise bench on the first cut read 397 uV at tt against the specification's 250 uV, with
333 uV from the sample phase and 216 uV from the hold phase. The sample phase of that run sat on
the false balance of the start-up detector (see startup-balance.md), and later runs showed that
the DC solve of the noise bench landed on a wrong state more than once, so several early figures
were not of the working circuit.

## Cause

The plan's estimate of 205 uV counted only the first stage of the op-amp.

- In sample the summing nodes freeze the op-amp output noise with the noise gain
  (C1 + C2 + Cin)/C1 of about 2.4, on top of S_fb's own kT/C of the summing node. The second
  stage (XM7/XM8, the sinks and their cascodes, the nulling resistors) led, because its output
  noise spreads far beyond the loop crossover.
- In hold the output had no capacitance that was not behind a switch or a nulling resistor, so
  its noise spread out to several GHz (over half of it above 1 GHz).
- ngspice misreports the per-device totals of these models in the integrated noise plot. A first
  breakdown of the hold part that named the first stage as the leader came from those totals and
  was wrong. Summing the named noise sources gives totals that match the plot's total.

## Attempts

1. S_fb cut to NMOS 16/0.28 um, so its resistance filters the op-amp output noise. The sample part
   fell only from 271 to 259 uV at tt, and the static transfer at ss_cold got worse. Reverted.
2. Nulling resistors cut from rppd 2/3 um to 2/1.2 um, about 1/gm of the second stage. Hold noise
   fell from 232 to 209 uV at tt.
3. A capacitor across the outputs (cap_cmim). 0.5 pF took the hold part from 209 to 150 uV at tt,
   1.0 pF to 131 uV and 2.0 pF to about 102 uV.
4. Cc of 6 pF took the sample part from 252 to 233 uV at tt. 8 pF, and 6.5 pF with the short
   nulling resistor, broke hold settling at ss_hot (0.60 and 0.55 mV).
5. Second stage 1.5 times wider (0.5 mW more) gave only about 7 uV and was dropped. Degenerated
   first-stage loads gave 5 to 10 uV but moved the output common mode to 1.04 V at ss_hot, and a
   1.5 times larger tail made the sample part worse. Neither was kept.
6. With Cc at 7 pF, nulling resistors of 1.8, 2.4 and 3.0 um gave about the same noise at
   ss_hot, but 2.4 um left a slow doublet that broke settling there (0.72 mV). 2.7 um with the
   first second stage settles at 0.36 mV.
7. S_fb at NMOS 8, 5 and 4 um took 3 to 10 uV off the sample part for 5 to 15 degrees of sample
   margin. At 5 um (about 800 ohm) the whole sign-off run then found SFDR of 53 dB at ss_hot and
   ss_cold, with the static transfer bent at the ends (INL 0.59 mV at ss_hot), where 16 um gives
   76 and 70 dB. S_fb went back to 16 um.

## Fix

In the first circuit Cc is 7 pF, the nulling resistors are rppd 2/2.7 um (zero near 65 MHz, below the output pole),
a 2 pF cap_cmim sits across the outputs, and S_fb is NMOS 16/0.28 um with PMOS 4/0.13 um (about
250 ohm). With the operating-point fixes of the noise bench (a 1 Gohm DC path to the floating
summing nodes in hold), single-bench runs read 238 uV at tt, 247 uV at ss_hot, 211 uV at ss_cold
and 239 uV at ff_cold. The margin at ss_hot is thin. The sample part now sits close to the
summing node's own kT/C floor of about 141 uV at tt, so more margin would need larger capacitors. The sizes of today's core come from the crossing
attempts further down.

## Summing-node capacitance

The sample part used to take the summing-node capacitance at its budget of 0.4 C1. The noise
bench now measures it on the netlist it simulates. A differential AC current into the summing
nodes in hold, at 10 MHz where the node still moves against the output, gives C1 + C2 + Cin and
C1 from the real and imaginary parts, and a reference of the four C2 units gives C2 at the
corner. C1 comes out within 1.5% of C2, which checks the method.

Two first tries of the measurement failed and were dropped:

- A second copy of the core at the sampling instant, its outputs tied to VCM. Its op-amp then had
  no common-mode control, START came on, and the figure read 187 fF at ss_cold against 350 fF at
  tt. Feeding the CMFB through 1 Mohm did not help, because the dividers of the two-pair CMFB
  draw 2 uA from each output.
- DC paths of 100 Mohm and 10 Mohm to the floating summing nodes. The operating point left the
  summing nodes 70 to 200 mV off VCM, and 10 Mohm added about 27 uV of its own noise above
  100 kHz. The bench kept 1 Gohm, prints the summing-node common mode and withholds the figure
  when it is off.

With the larger input pair of the crossing attempts below, the crossing run at ff with wcs
passives (1.26 V, 27 C) withheld its figure, because the hold summing nodes sat 60 mV above the
outputs (26 mV at ff_cold). Leakage into the summing nodes of some 60 pA crossed the 1 Gohm. The
bench now ties each summing node to its output through a voltage-controlled current source of
10 nS, a 100 Mohm conductance that makes no noise. The summing nodes then sit within 7 mV of the
outputs there, and the noise reads 201.5 uV at ff_passives_wcs and 245.5 uV at ff_hot_low, against
245.6 uV with the resistors (single `signoff sim` runs of the changed deck on commit 456e381).

On the schematic Cin reads 122 to 225 fF over the corners, and 238 fF at tt on the first
extracted core, so the noise is lower than the budget assumed (224 uV at tt and 227 uV at ss_hot
on the extracted core, single `signoff sim` runs).

## Crossing at ff, 85 C and 1.14 V

At the crossing ff_hot_low (ff MOS, 1.14 V, 85 C, bcs passives) the core read 262.7 uV, with
235.3 uV from the sample phase, 116.9 uV from the hold phase and Cin at 246 fF. Hold settling at
ss_hot read 0.38 mV against the design target of 0.35 mV. Every figure below is a single
`signoff sim` run on the extracted core, made in the worktree of branch opamp-margin over commit
fcae219 with only cells/welsh_opamp.spice changed and not committed:

    make gds
    signoff sim runs/crossings.toml noise --corner ff_hot_low --out build/aN/noise_ffhl
    signoff sim signoff/welsh.toml settle --corner ss_hot --out build/aN/settle_sshot
    signoff sim signoff/welsh.toml loop_hold loop_sample loop_cm --corner ss_hot --out build/aN/loops_sshot
    signoff sim signoff/welsh.toml loop_hold loop_sample loop_cm --corner ff_cold --out build/aN/loops_ffcold

### Sample noise by device

We split the sample part of the unchanged core at ff_hot_low into its named noise sources with
`noise v(qp,qn) vref dec 10 100k 10G 1` on the bench's own deck, summed per device. Of the
core's share, the switches take 38%, XM7/XM8 15%, the loads 14%, the nulling resistors 13%, the
input pair 12% and the sinks 6%.

- The parts of XM7/XM8, the sinks and XR1/XR2 behave like kT/C of the output node. A second stage
  1.45 times wider, with XR1 shortened to keep its product with gm, moved them by 4% at most.
- The first stage falls with Cc when gm1/Cc is held, which is the guidance of the architecture.
- A larger XC3 lowers both parts, the hold part most.
- Cin enters the noise gain and the hold feedback factor, so a wider pair gives back part of
  what its gm wins.

### Attempts

1. Tail at 26 bias units, pair, cascodes and loads at 56 um, Cc 8.45 pF (75 um, the largest side
   the cap_cmim model covers), second stage at 32 units (XM7 320 um, XM11 88 um) and XR1 at 1.8 um.
   Noise read 256.2 uV (229.9 sample, 112.9 hold, Cin 277 fF), and hold settling at ss_hot broke
   with 0.71 mV. A waveform of the settle deck showed one exponential 13% slower than before
   (7.0 against 6.2 ns), not a slow tail. Dropped.
2. Tail at 28 units, pair, cascodes and loads at 60 um, Cc 8.45 pF, XR1 at 3.4 um, XC3 at 5 pF
   and the second stage as before. Noise read 242.2 uV (222.6, 95.3, Cin 297 fF) and settling
   0.155 mV at ss_hot. At ss_cold the full-scale holds overshoot by 0.89 mV at the sampling edge,
   and SFDR fell to 66.6 dB (`signoff sim signoff/welsh.toml sfdr --corner ss_cold`), against
   68.2 dB in the runs of 2026-12-23.
3. As attempt 2 with XC3 at 4 pF. Noise reads 245.8 uV (224.8, 99.4, Cin 296 fF), settling
   0.327 mV at ss_hot and SFDR 67.98 dB at ss_cold. Kept.

| Attempt | Noise at ff_hot_low | Settling at ss_hot | Hold margin | Sample margin | CM margin |
|---|---|---|---|---|---|
| Before | 262.7 uV | 0.382 mV | 92.4 deg | 78.6 deg | 64.2 / 57.0 deg |
| 1 | 256.2 uV | 0.710 mV | 92.5 / 92.6 deg | 78.7 / 88.5 deg | 62.0 / 54.9 deg |
| 2 | 242.2 uV | 0.155 mV | 91.1 / 90.4 deg | 73.6 / 81.4 deg | 65.1 / 58.0 deg |
| 3 | 245.8 uV | 0.327 mV | 94.5 / 94.1 deg | 78.8 / 87.3 deg | 65.1 / 58.0 deg |

Margins are given at ss_hot / ff_cold. Our run of the unchanged core covered ss_hot only, and its
CM margin at ff_cold is the one recorded in extracted-common-mode.md.

Before attempts 2 and 3 we edited sizes in a copy of the extracted netlist of the unchanged core
and ran the noise and settle decks on it with ngspice. These are trials, not figures of a drawn
layout:

- XC3 at 4 pF alone read 252.8 uV at ff_hot_low and settled at 0.26 mV at ss_hot.
- Cc at 8.45 pF alone read 255.0 uV, with gm1/Cc 17% lower.
- With the larger Cc, tail and XC3, XR1 at 2.0 um read 6 uV more than at 2.7 um and 3.4 um 1 uV
  less.
- An input pair at L = 0.35 um and 0.7 of its width took Cin from 246 to 156 fF and the noise to
  257.5 uV, but the tail node fell by 32 mV and the full-scale common mode at ss_hot moved by
  35 mV. We did not pursue it.

### Settling

Hold settling at ss_hot was limited by a single exponential, so the speed of the closed hold loop
is what counts. Two changes set it. The tail grows by 27% against Cc's 21%, which raises the hold
crossover at ss_hot from 18.7 to 19.7 MHz. XC3 lowers the output pole towards the zero of XR1,
so the hold loop is less over-damped (4 pF alone took settling from 0.38 to 0.26 mV in the
trial). The longer XR1 moves the zero down again, which saves noise and takes back part of that
gain. With 5 pF the full-scale steps overshoot at ss_cold, so XC3 stays at 4 pF.

### Result

Attempt 3 at the locked corners and the crossing, on the same state of the worktree (commands as
above with the corner and `--out build/final/...`, and `sfdr` at tt and ss_cold):

| Corner | Noise (sample, hold) | Cin | Settling | Full scale | CM sample / hold | Hold / sample / CM margin |
|---|---|---|---|---|---|---|
| tt | 209.5 uV (190.0, 88.1) | 282 fF | 0.056 mV | 0.149 mV | 5.8 / 6.6 mV | 95.4 / 85.6 / 62.1 deg |
| ss_hot | 213.5 uV (191.5, 94.3) | 229 fF | 0.327 mV | 0.187 mV | 6.1 / 7.1 mV | 94.5 / 78.8 / 65.1 deg |
| ss_cold | 183.2 uV (162.0, 85.5) | 204 fF | 0.074 mV | 0.317 mV | 4.0 / 6.4 mV | 100.4 / 77.1 / 66.5 deg |
| ff_cold | 213.2 uV (194.7, 86.7) | 316 fF | 0.036 mV | 0.098 mV | 5.0 / 4.1 mV | 94.1 / 87.3 / 58.0 deg |
| ff_hot_low | 245.8 uV (224.8, 99.4) | 296 fF | 0.028 mV | 0.041 mV | 12.4 / 13.8 mV | |

SFDR reads 82.95 dB at tt and 67.98 dB at ss_cold, and the power at tt is 1.97 mW (1.83 mW
before). `signoff run signoff/welsh_core.toml` passes on this state (DRC, LVS and core_loop at
94.1 degrees), and the core grew from 425 x 456 um to 454 x 462 um. The output common mode at
ff_hot_low was already over its 10 mV before the change (11.4 and 12.3 mV) and moved 1 to 1.5 mV
further out. The CMFB change of extracted-common-mode.md mends it.

The loads now carry (548 - 10)/2 + 24 - 4.5 = 289 uA at the density of XM9 in the CMFB, which is
ten times its 29 uA, so XM5/XM6 grew to 60 um and XM9 stays at 6 um.

With that CMFB change merged, the sign-off run of doc/runs/signoff-2026-12-23-margin.md reads
214 uV worst (ss_hot) and 0.30 mV of hold settling at ss_hot, and the crossing run of
doc/runs/crossings-2026-12-23.md reads 245.6 uV at ff_hot_low.
