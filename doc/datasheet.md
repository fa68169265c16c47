# WELSH sample-and-hold macro

WELSH is a fully differential sample-and-hold macro for the front of a 10-bit, 10 MS/s pipeline
ADC. It is built from IHP SG13G2 sg13_lv devices at 1.2 V and uses the pseudo flip-around
technique with offset storage. In sample the op-amp sits in unity feedback while the input
capacitor C2 stores the input against the op-amp offset, with bottom-plate sampling on the early
phase p1e. In hold the second capacitor C1 flips around the op-amp for a gain of one, and the
stored offset cancels. A 5-bit signed current trim, switched on only in hold, takes out the
residual offset once on the tester.

```
            +-------------------------- welsh_sha --------------------------+
            |                                                               |
 CLK ------>| welsh_clkgen --> p1e p1 p2 (and complements) --+--> P2E ------|--> next stage
            |                                                 |             |
 IBIAS ---->| welsh_bias --> VBN VBP --+                      |             |
            |                          v                      v             |
            |   +---------------------- welsh_core -----------------------+ |
 INP, INN ->|   | S_in --> C2 --+                                         | |
            |   |               +--> summing node --> welsh_opamp ---+----|-|--> OUTP, OUTN
 VCM ------>|   | S_c1/S_flip -> C1 -+      ^            ^  ^        |    | |
            |   |                    S_fb --+----------------|--------+    | |
            |   |                 welsh_trim (hold only) ----+  welsh_cmfb | |
 TRIM4..0 ->|   +---------------------------------------------------------+ |
            +---------------------------------------------------------------+
```

The op-amp is a two-stage Miller amplifier with an NMOS input pair, its output common mode held
by a continuous-time CMFB of two source-coupled pairs. The switches are CMOS transmission gates
with half-size dummies, and each capacitor is four 0.25 pF cap_cmim units per side.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.26 V |
| INP, INN | input | 1.0 Vpp differential around 0.6 V, from 200 ohm per side |
| OUTP, OUTN | output | Held output, valid at the falling edge of P2E, 1 pF load per side |
| VCM | input | 0.6 V, the output common mode and the capacitor reset level |
| CLK | input | 10 MHz, 50% duty, 0.5 ns edges. High samples, low holds |
| IBIAS | input | 20 uA into the pin |
| TRIM4 to TRIM0 | input | Static trim code, two's complement, -16 to +15 |
| P2E | output | Next-stage sampling phase. High during hold, falls before the hold ends |

## Operation and timing

CLK high is the sample phase and CLK low the hold phase. The clock generator makes p1e, p1, p2
and P2E from CLK with non-overlap gaps. The input is sampled where p1e falls, shortly after CLK
falls, and p1 opens the input switches after it. In hold, p2 closes the flip switches and the
output settles onto the held value for about 49 ns. P2E rises with p2 and falls before p2 does,
and the held output is valid at that falling edge.

| Interval | Minimum | Maximum | Corner of the minimum |
|---|---|---|---|
| p1e falling to p1 falling (bottom-plate sampling) | 0.43 ns | 0.75 ns | ff_cold |
| p1 falling to p2 rising | 0.60 ns | 1.09 ns | ff_cold |
| p2 falling to p1e rising | 0.59 ns | 1.04 ns | ff_cold |
| P2E falling to p2 falling | 0.43 ns | 0.76 ns | ff_cold |
| p2 high (hold time for settling) | 48.9 ns | 49.4 ns | ss_hot |
| 10 to 90% edge at any switch gate | 0.10 ns | 0.15 ns | |

## Electrical characteristics

Every figure below comes from the sign-off run of commit eedf3f3 (doc/runs/signoff-2026-12-23-model.md)
at the four corners tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, 0 C) and ff_cold
(1.26 V, 0 C), on welsh_sha with welsh_core extracted from its layout (capacitance only) and the
clock generator and bias as schematic. The source column says extracted for those runs, and
model for figures of the real-number model. The noise is an estimate from .noise of the two
phases, because ngspice has no periodic noise analysis.

| Parameter | Condition | Minimum | Typical (tt) | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| SFDR | full scale, 64 samples, 4.84 MHz | 67.7 (ss_cold) | 81.9 | 81.9 | dB | extracted |
| Hold settling error | 0.8 V differential step | | 0.040 | 0.31 (ss_hot) | mV | extracted |
| Output noise | rms differential | | 209 | 214 (ss_hot) | uV | extracted, estimate |
| Offset before trim | 20 mismatch samples | 0.003 | | 0.48 (ff_cold) | mV | extracted |
| Offset after trim | code chosen at tt, 20 samples | | 0.14 | 0.20 (ss_hot) | mV | extracted |
| Trim range at the input | smaller direction | 5.2 (ff_cold) | 5.6 | 6.6 (ss_hot) | mV | extracted |
| Trim step at the input | | 347 (ff_cold) | 375 | 441 (ss_hot) | uV | extracted |
| Gain | staircase fit | 0.9973 (ss_hot) | 0.9977 | 0.9980 (ss_cold) | | extracted |
| INL | 17-step staircase | | 0.072 | 0.33 (ss_hot) | mV | extracted |
| Phase margin in hold | | 94.0 (ff_cold) | 95.4 | 100.4 | deg | extracted |
| Phase margin in sample | unity feedback | 77.2 (ss_cold) | 85.8 | 87.3 | deg | extracted |
| Common-mode loop margin | hold | 55.3 (ff_cold) | 59.8 | 64.7 | deg | extracted |
| Output common mode | full-scale hold, from VCM | | 5.0 | 7.7 (ss_hot) | mV | extracted |
| Power-up | supply from 0 V in 2 us, or held nodes at 0 V | | 0.30 | 0.30 | us | extracted |
| Power | | 1.81 (ss_cold) | 1.97 | 2.12 (ff_cold) | mW | extracted |
| Model SFDR | same record, noise off | 68.6 (ss_cold) | 74.7 | 89.1 (ff_cold) | dB | model |
| Model SNDR | 4096 samples, noise on, ss_hot | | | 63.0 | dB | model |

The model's SFDR is 0.9 to 8.2 dB away from the transistors' at the same corner, against the
2 dB that its agreement row allows. That row is open (doc/notes/model-agreement.md), so the
model is not yet a stand-in for the transistors in linearity.

With a 100 us supply ramp at tt the held output was within 1 mV of its final value 7.3 us before
the supply reached 90% (doc/runs/powerup-100us-2026-12-23.md).

## Trim

The trim code is two's complement on TRIM4 to TRIM0 (TRIM4 the sign), from -16 to +15, and the
pins are static. One code moves the output by about -375 uV at tt, so a positive code takes out a
positive offset. The step follows temperature more than process, from 347 uV at ff_cold to
441 uV at ss_hot, so a code chosen at tt and 27 C leaves up to about a fifth of its own shift at
the hot corner.

The production trim program (welsh/trim.py) holds a zero input, averages 32 held samples per
code, reads codes 0, +15 and -16, interpolates the code where the offset crosses zero and reads
its neighbours, then reports the code of least offset. On the transistors at tt with 32 holds a
code, the averages of each code spread by at most 4 uV (doc/runs/trim32-2026-12-23.md). With 3 mV
and then -3 mV at the input, the search at tt chose codes 8 and -8 (or -9) on every one of ten
mismatch samples (doc/runs/offset-known-2026-12-23.md).

| Code | Held output at zero input, tt, mismatch sample 1 |
|---|---|
| -16 | 5.904 mV |
| -1 | 0.235 mV |
| 0 | -0.053 mV |
| +1 | -0.441 mV |
| +15 | -5.742 mV |

## Connecting the macro

- The next stage samples OUTP and OUTN while P2E is high and must stop sampling on the falling
  edge of P2E. Its load must stay near 1 pF per side, the load of every figure above.
- VCM must be a low-impedance 0.6 V. The benches drive it through 10 ohm, and it takes the reset
  charge of both capacitor pairs at every phase change.
- IBIAS takes 20 uA into the pin from a PMOS mirror on the same supply, and the macro starts
  from it without a separate start-up signal.
- The input drivers see the switched 1 pF per side of C2 through the input switches, and every
  figure assumes 200 ohm per side. A higher source resistance lengthens the tracking lag that
  sets the SFDR at the slow corners.

## Layout

The drawn core welsh_core is 453.8 by 466.3 um, drawn by layout/welsh_core.py with the kit's
PCells and standard cells. Its input pair is a common-centroid quad with dummies, each side's C1
and C2 units are interleaved inside a ring of dummy units, and every port is labelled on metal
in the top cell. signoff/welsh_core.toml passes the kit's DRC with zero errors, LVS and its hold
margin row on the extracted core. The clock generator and bias are not drawn yet.

![layout](layout.png)

## Plots

The plots are made by doc/plots.py from the run folder of the sign-off run named under each one.

![spectrum](spectrum.png) ![settling](settling.png)

![staircase](staircase.png) ![noise](noise.png)

![trim](trim.png)
