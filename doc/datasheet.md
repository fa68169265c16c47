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
| p1e falling to p1 falling (bottom-plate sampling) | 0.49 ns | 0.81 ns | ff_cold |
| p1 falling to p2 rising | 0.61 ns | 1.11 ns | ff_cold |
| p2 falling to p1e rising | 0.59 ns | 1.04 ns | ff_cold |
| P2E falling to p2 falling | 0.40 ns | 0.71 ns | ff_cold |
| p2 high (hold time for settling) | 48.8 ns | 49.3 ns | ss_hot |
| 10 to 90% edge at any switch gate | 0.20 ns | 0.28 ns | ff_cold |

## Electrical characteristics

Every figure below comes from the sign-off run of commit 3f7f9e9 (doc/runs/signoff-2026-12-24.md)
at the four corners tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, 0 C) and ff_cold
(1.26 V, 0 C), on welsh_sha with welsh_core extracted from its layout (capacitance only) and the
clock generator and bias as schematic, unless the source column names another run. The source
column says extracted for those runs, and model for figures of the real-number model. The noise
is an estimate from .noise of the two phases, because ngspice has no periodic noise analysis.
The SFDR record runs at reltol=1e-4 with a 0.2 ns step limit and the settle deck at a 0.2 ns
step limit, the settings of their convergence study (doc/runs/convergence-2026-12-24.md).

| Parameter | Condition | Minimum | Typical (tt) | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| SFDR | full scale, 64 samples, 4.84 MHz, 1 pF load per side reset to VCM before each sample | 65.2 (ss_cold), 62.6 (ss_cold) with the first MDAC stage as load | 88.4 | 88.4 | dB | extracted, the figure with the stage doc/runs/mdac-sine-2026-12-24.md |
| Hold settling error | 0.8 V differential step, 1 pF load per side reset to VCM before each sample | | 0.023 | 0.117 (ss_hot) | mV | extracted |
| Output noise | rms differential | | 225 | 232 (ff_cold) | uV | extracted, estimate |
| Offset after trim | largest of 20 mismatch samples, code chosen at tt | | 0.130 | 0.209 (ss_hot) | mV | extracted |
| Offset before trim | largest of 20 mismatch samples | | 0.200 | 0.301 (ff_cold) | mV | extracted |
| Trim range at the input | smaller direction | 3.56 (ff_cold) | 3.82 | 4.47 (ss_hot) | mV | extracted |
| Trim step at the input | | 237 (ff_cold) | 254 | 297 (ss_hot) | uV | extracted, doc/runs/offset-end-2026-12-24.md |
| Gain | staircase fit | 0.9964 (tt) | 0.9964 | 0.9967 (ss_cold) | | extracted |
| INL | 17-step staircase | | 0.18 | 0.18 (tt) | mV | extracted |
| Phase margin in hold | | 92.5 (ff_cold) | 94.7 | 100.9 | deg | extracted, doc/runs/loop-2026-12-25.md |
| Phase margin in sample | unity feedback | 52.6 (ss_cold) | 59.8 | 60.0 | deg | extracted, doc/runs/loop-2026-12-25.md |
| Common-mode loop margin | hold | 56.5 (ff_cold) | 60.2 | 64.4 | deg | extracted |
| Output common mode | full-scale hold, from VCM | | 3.0 | 5.8 (ss_hot) | mV | extracted |
| Power-up | supply from 0 V in 2 us, or held nodes at 0 V | | 0.30 | 0.30 | us | extracted |
| Power | during the SFDR record | 2.40 (ss_cold) | 2.62 | 2.82 (ff_cold) | mW | extracted |
| Model SFDR | same record, noise off | 65.1 (ss_cold) | 90.0 | 90.0 | dB | model, doc/runs/signoff-2026-12-24-model.md |
| Model SFDR against the transistors' | same record | 0.06 (ss_hot) | 1.59 | 1.59 (tt) | dB | model and extracted, doc/runs/signoff-2026-12-24-model.md |
| Model SNDR | 4096 samples, noise on, ss_hot | | | 62.8 | dB | model, doc/runs/signoff-2026-12-24-model.md |

The model runs on the sfdr bench's own record at each corner, from block simulations of the same
netlist in the same run (sign-off run of commit e29e299, doc/runs/signoff-2026-12-24-model.md).
It integrates each side's sampling network, with the input switch's conductance and both node
capacitances from a block deck at 25 input levels, and comes within 1.6 dB of the transistors'
SFDR at every corner, inside the 2 dB of its agreement row. Its equations and parameters are in
the design note on the real-number model.

At three crossings of the specification's ranges outside the locked corners (ff at 1.14 V and
85 C with bcs passives, ss at 1.14 V and 27 C with bcs passives, ff at 1.26 V and 27 C with wcs
passives) every row holds except the noise at ff and 85 C, which reads 259.9 uV against 250 uV at
1.14 V (doc/runs/crossings-2026-12-24.md, commit 4ca74a5) and also fails at 1.26 V.

### SFDR against amplitude and input common mode

From `make sfdr-amplitude` on the extracted core of commit adfd9e1, whose circuit is that of the
sign-off run, at reltol=1e-3 and a 0.05 ns step limit (doc/runs/sfdr-amplitude-2026-12-24.md).
At ss_cold these tolerances read within 0.1 dB of the sign-off setting; at tt, where the spurs
are about 20 uV, within about 2 dB. The full-scale figures at 0.6 V at ss_hot and ff_cold are the
convergence study's, at the sign-off setting.

| Input | Common mode | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 0 dBFS | 0.60 V | 86.7 dB | 68.7 dB | 65.2 dB | 77.6 dB |
| -6 dBFS | 0.60 V | 92.5 dB | | 73.4 dB | |
| -20 dBFS | 0.60 V | 115.5 dB | | 105.9 dB | |
| 0 dBFS | 0.50 V | 87.6 dB | | 65.2 dB | |
| 0 dBFS | 0.55 V | 86.0 dB | 69.4 dB | 63.1 dB | 78.5 dB |
| 0 dBFS | 0.65 V | 82.7 dB | 70.9 dB | 65.5 dB | 77.8 dB |
| 0 dBFS | 0.70 V | 75.5 dB | | 59.0 dB | |

The SFDR row (62 dB) holds at every corner for an input common mode of 0.55 to 0.65 V, the range
run at all four corners. At 0.70 V it fails at ss_cold. At ss_cold HD3 falls from 276 uV at full
scale to 54 uV at -6 dBFS and 0.25 uV at -20 dBFS.

With a 100 us supply ramp at tt, the held output is within 1 mV of its final value 8.8 us before
the supply reaches 90% (doc/runs/powerup-100us-2026-12-23.md, fourth run, commit 5909df4).

## Trim

The trim code is two's complement on TRIM4 to TRIM0 (TRIM4 the sign), from -16 to +15, and the
pins are static. One code moves the output by about -255 uV at tt, so a positive code takes out a
positive offset. The step follows temperature more than process, from 237 uV at ss_cold and
ff_cold to 297 uV at ss_hot (doc/runs/offset-end-2026-12-24.md, commit adfd9e1), so a code chosen
at tt and 27 C leaves up to about a sixth of its own shift at the hot corner.

The production trim program (welsh/trim.py) holds a zero input, reads codes 0, +15 and -16,
interpolates the code where the offset crosses zero and reads its neighbours, then reports the
code of least offset; on the tester it averages 32 held samples per code. Over 20 mismatch
samples the offset before trim is 0.30 mV at most, so the search at tt chose code 0 on 64 of the
80 corner runs, -1 on 12 and +1 on 4. With 3 mV and then -3 mV at the input, which offset storage
keeps as signal, it chose codes +11 to +13 and -11 or -12 on each of ten mismatch samples, and
those codes left at most 0.689 mV at any corner (ss_hot). Both are from the sign-off run of
commit 3f7f9e9 (doc/runs/signoff-2026-12-24.md). The 32-hold run of the program on the
transistors at tt chose code 0 on both mismatch samples it ran, and the 32 holds of each code
spread by 3.5 uV at most (`make trim32` on commit 4ca74a5, doc/runs/trim32-2026-12-24.md):

| Code | Held output at zero input, tt, 32-hold mean, mismatch sample 1 | Sample 2 |
|---|---|---|
| -16 | 4.0803 mV | 3.9836 mV |
| -1 | 0.1751 mV | 0.1464 mV |
| 0 | -0.0709 mV | -0.1232 mV |
| +1 | -0.3331 mV | -0.3821 mV |
| +15 | -3.9765 mV | -3.9617 mV |

## Connecting the macro

- The next stage samples OUTP and OUTN while P2E is high and must stop sampling on the falling
  edge of P2E. Every figure above is with a 1 pF load per side whose plate is reset to VCM
  before each sample. With the first MDAC stage as the load, WELSH's SFDR at ss_cold reads
  62.6 dB at the tolerances of the stage's transfer deck (doc/runs/mdac-sine-2026-12-24.md), and
  its hold settling with the stage is not characterised.
- VCM must be a low-impedance 0.6 V. The benches drive it through 10 ohm, and it takes the reset
  charge of both capacitor pairs at every phase change.
- IBIAS takes 20 uA into the pin from a PMOS mirror on the same supply, and the macro starts
  from it without a separate start-up signal.
- The input drivers see the switched 1 pF per side of C2 through the input switches, and every
  figure assumes 200 ohm per side. A higher source resistance lengthens the tracking lag that
  sets the SFDR at the slow corners.

## Layout

The drawn core welsh_core is 276.2 by 257.8 um (71,199 um2; the first drawn core was 453.8 by
466.3 um), drawn by layout/welsh_core.py with the kit's PCells and standard cells about one
vertical mirror axis. Every row is its left half, a centre and the mirror image of the left half
with each device's partner; matched devices are common-centroid quads in two rows, the input pair
with dummies in a p+ ring tied to VSS. The 6 x 6 sampling array of C1 and C2 units sits in a ring
of dummy units over the switch rows beside the input pair, and the Miller and output capacitors
lie side by side about the axis over the PMOS rows. A Metal4 shield of supply strips covers the
rows and ends on a ring of Metal5 and TopMetal1 whose ports sit at the middle of its lower side.
signoff/welsh_core.toml passes the kit's DRC with zero errors, LVS, the hold margin of the
extracted core, a supply drop of 2.75 mV below VDD and 2.56 mV above VSS at tt on a resistance
extraction, and the area goal; the P/N pairs of the extraction differ by at most 2.04% in wiring
capacitance (SUMP/SUMN). The clock generator and bias are not drawn yet.

![layout](layout.png)

## First MDAC stage

welsh_mdac is the first 1.5-bit stage of the ADC behind WELSH, on its own instance of welsh_opamp
and welsh_cmfb and its own welsh_bias. It samples WELSH's held output while P2E is high, with
bottom-plate sampling on Cs and Cf (0.5 pF each per side), and amplifies while CLK is high: Cf
flips around the op-amp and each Cs plate goes to VREFP, VCM or VREFN as the decision logic
selects, so the residue is 2 Vin - D Vref with Vref = 0.5 V. Two dynamic comparators on a
resistor ladder decide at plus and minus 0.125 V on the held value as P2E falls; the decision
logic, synthesised SystemVerilog through the kit's OpenROAD flow, drives the selects and
registers D1 D0 at the end of amplify.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | From WELSH's OUTP and OUTN |
| RESP, RESN | output | Residue, valid at the end of amplify, 0.5 pF load per side |
| D1, D0 | output | Stage code, registered at the fall of amplify: 10 for +1, 01 for 0, 00 for -1 |
| VREFP, VREFN, VCM | input | 0.85 V, 0.35 V and 0.6 V from the ADC's reference buffer |
| CLK, P2E | input | The macro clock and WELSH's P2E |
| IBIAS | input | 20 uA into the pin |
| RSTN | input | Logic reset, low active: every select off, code 00 |
| VDD, VSS | supply | 1.14 V to 1.26 V |

Timing against P2E and CLK, from mdac_clkgen with the comparators and the routed logic as loads
(doc/runs/signoff-2026-12-24-mdac.md):

| Edge | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| P2E falling to LATCH rising (comparators start) | 0.135 ns | 0.188 ns | 0.183 ns | 0.100 ns |
| LATCH rising to S1E falling (the stage's sampling instant) | 0.252 ns | 0.344 ns | 0.322 ns | 0.196 ns |
| S1E falling ahead of WELSH's own p2 | 0.196 ns | 0.262 ns | 0.196 ns | 0.164 ns |
| S1 falling to S2 rising (own row mdac_gap, 0.4 to 1.5 ns) | 0.596 ns | 0.818 ns | 0.740 ns | 0.458 ns |
| P2E falling to S2 rising (amplify starts) | 1.588 ns | 2.184 ns | 1.992 ns | 1.220 ns |
| LATCH rising to S2 rising (the decision's window) | 1.453 ns | 1.996 ns | 1.809 ns | 1.120 ns |
| CLK falling to S2 falling (amplify ends) | 0.337 ns | 0.465 ns | 0.445 ns | 0.256 ns |
| S2 falling to S1E rising (sampling starts) | 2.018 ns | 2.773 ns | 2.563 ns | 1.545 ns |
| Amplify | 48.4 ns | 47.8 ns | 48.0 ns | 48.8 ns |
| Worst 10 to 90% edge of a phase line | 0.183 ns | 0.233 ns | 0.210 ns | 0.148 ns |

Figures, WELSH's core as extracted and the stage as schematic (doc/runs/signoff-2026-12-24-mdac.md,
and for the amplify loop's margin and crossover doc/runs/loop-2026-12-25.md):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Residue error after the fitted gain, at the input (mdac_function_typical, mdac_function) | 0.25 mV at tt, 0.49 mV | 0.0818 mV | 0.1077 mV | 0.0928 mV | 0.0880 mV |
| Fitted stage gain G | printed | 0.99878 | 0.99644 | 0.99830 | 0.99925 |
| Decisions off the ideal rule at plus and minus 0.065 and 0.185 V (own row) | 0 | 0 | 0 | 0 | 0 |
| Start-up from the supply at 90%, RSTN released there (own row) | at most 5 us | 0.147 us | 0.147 us | 0.147 us | 0.147 us |
| Differential phase margin in amplify, D = +1 (mdac_phase_margin) | at least 55 deg | 96.4 deg | 95.6 deg | 102.1 deg | 94.6 deg |
| Loop crossover and feedback factor | printed | 35.1 MHz, 0.331 | 26.9 MHz, 0.344 | 37.1 MHz, 0.344 | 41.2 MHz, 0.314 |
| Common-mode margin in amplify (own row) | at least 45 deg | 69.4 deg | 72.0 deg | 74.3 deg | 65.7 deg |
| Late sampling phase to amplify (own row mdac_gap) | 0.4 to 1.5 ns | 0.596 ns | 0.818 ns | 0.740 ns | 0.458 ns |

The decision logic passes its self-checking bench and its reset test, and the kit's OpenROAD flow
reports no routing, DRC or antenna violation, a worst setup slack of 0.44 ns and a worst hold
slack of 0.28 ns at the slow and fast corners with a 5% derate. The residue error is read at the
cheapest tolerances that completed at all four corners, not at converged ones: between settings
it moved by up to 36 uV (signoff/pending, mdac_convergence). The start-up of 0.147 us is the first
residue that the bench reads after the supply reaches 90%, where it also releases RSTN: the stage
had started by then at every corner, and the bench does not resolve a shorter start-up.

The residue over the staircase at the four corners, with the thresholds dashed:

![mdac residue](mdac_residue.png)

Connecting the stage: RESP and RESN drive the second stage, which samples while CLK is high
and must let go at CLK's fall, before the stage leaves amplify. D1 D0 change at the fall of
amplify: S2 falls 0.26 to 0.47 ns after CLK, and the logic takes 0.41 ns at tt from its
amplify input to the code (`make logic`, its simulation of the routed netlist). RSTN may be released at any time after the supply is up;
only the first code after a release close to amplify's fall may be wrong.

## Plots

The plots are made by doc/plots.py from the run folder of the sign-off run named under each one.

![spectrum](spectrum.png) ![settling](settling.png)

![staircase](staircase.png) ![noise](noise.png)

![trim](trim.png)
