# Input switch sized for a flat tracking delay

S_in (welsh_tgate_in) is a CMOS transmission gate with half-size dummies on the plate side. It
tracks the input pin, driven from 200 ohm per side, onto the bottom plate of C2 while the summing
node is held through S_fb. The sample is taken when p1e opens S_fb, so what the switch adds is
the tracking error at that instant. For a slow input that error is the tracking delay times the
input slope, and the delay seen at the plate is

    tau(V) = (200 ohm + Ron(V) + R_fb) C2 + 200 ohm * C(V)

where C(V) is all the channel and junction capacitance that the switch and its dummies hang on
the pin and the plate. Only the change of tau over the swing makes distortion. We size the switch
so that tau stays flat over 0.3 to 0.9 V at tt and at ss_cold, which makes its distortion fall
with amplitude and move little with the input common mode.

| Device | W / L | Fingers | Reason |
|---|---|---|---|
| XMN | 280 / 0.4 um | 28 | carries the lower part of the swing; at 0.4 um its Vt is lower than at 0.3 um, so it conducts further up at ss_cold |
| XMP | 60 / 0.3 um | 8 | carries the top of the swing at ss_cold; the long L lowers its Vt and gives more channel charge per siemens |
| XDN | 140 / 0.4 um | 14 | half of XMN |
| XDP | 30 / 0.3 um | 4 | half of XMP |

The switch reads 16 ohm at 0.6 V at tt and 30 ohm at ss_cold and 1.14 V, with 171 ohm of spread
over 0.35 to 0.85 V at ss_cold. The plan's budget of 40 ohm of spread is not met, on purpose, for
the reason below. The input pin now sees about 2.9 pF at mid-swing (1.9 pF with the earlier
switch), and the P1 edge at the switch gates reads 0.24 ns at ss_cold against the 0.4 ns row.

## Symptom

The design review of the drawn core (E7) found SFDR at ss_cold that did not improve when the input
was made smaller: HD3 at -6 dBFS was as large in volts as at full scale. We repeated this on the
schematic with converged tolerances (reltol=1e-4, 0.05 ns step limit) and the earlier switch
(NMOS 140/0.3 um, PMOS 50/0.13 um). At ss_cold full scale read 64.9 dB, -6 dBFS only 70.8 dB with
72 uV of HD3, and 0.65 V of input common mode 59.3 dB with 541 uV of HD3.

## Cause

We measured tau(V) on a screening fixture: the 200 ohm sources, both welsh_tgate_in, the
reference and flip switches, welsh_caps and S_fb to a 0.6 V source, all gates static, and one
input ramped from 0.25 to 0.95 V in 250 ns. The fixture read the delay from the plate voltage
against the source. The harmonics that tau(V) predicts for a 4.84 MHz sine agree with a sine
through the same fixture within about a third on the harmonics above 20 uV, so tau(V) explains
the tracking distortion.

| tau in ps | 0.30 V | 0.40 V | 0.50 V | 0.60 V | 0.70 V | 0.80 V | 0.90 V |
|---|---|---|---|---|---|---|---|
| earlier switch, tt | 643 | 645 | 650 | 660 | 674 | 678 | 634 |
| earlier switch, ss_cold | 1056 | 1059 | 1071 | 1108 | 1200 | 1140 | 1072 |
| new switch, tt | 853 | 851 | 864 | 873 | 875 | 874 | 834 |
| new switch, ss_cold | 1257 | 1253 | 1259 | 1282 | 1319 | 1348 | 1261 |

With the earlier switch the NMOS is cut off near 0.7 V at ss_cold while the small PMOS is still
weak there, so tau has a 145 ps bump between 0.6 and 0.8 V. A full-scale sine crosses the whole
bump and its HD3 partly cancels, which is what the earlier sizing relied on. At -6 dBFS the sine
reaches only the rising flank, and at 0.65 V of common mode the bump sits off centre. Neither
sees the cancellation.

The sfdr record also holds distortion that the fixture does not have. In each record we split
every harmonic into its part in quadrature with the fundamental (the tracking error, which follows
the input slope) and its part in phase. With a diagnostic ideal 30 ohm switch in place of S_in,
the macro still reads 68.6 dB at ss_cold (187 uV of HD3) and 78.3 dB at tt (61 uV), all of it in
phase. This floor comes from the rest of the macro. A real switch adds an in-phase part that grows with its channel charge: 75 uV of
HD3 at ss_cold for the earlier switch, 110 uV for the new one and 138 uV for NMOS 360/0.4 um. We
have not tied it to a mechanism. Probing the summing nodes showed that the opening of S_in, 0.5
ns after p1e, moves them by 26 mV differential at full scale with the earlier switch and by 54 mV
with NMOS 360/0.4 um, and that the kick is compressive in the signal. At -6 dBFS the in-phase part
is below 13 uV of HD3 with every switch tried, and the fixture's tracking HD3 matches the record's
(73 against 72 uV with the earlier switch, 23 against 28 uV with the new one).

## Attempts

Each macro figure is from the sfdr record on the schematic at reltol=1e-4 and a 0.05 ns step
limit, on 2026-12-24. Fixture figures are full-scale HD3, HD5 and HD7 in uV predicted from tau(V).

1. The plan's flat-resistance switch (NMOS 120/0.25 um, PMOS 300/0.13 um, 39.8 ohm of spread)
   gave 68.7 dB at tt and 63.1 dB at ss_cold in an earlier RC fixture. Its large PMOS adds
   channel charge that turns on within the swing.
2. The earlier NMOS-heavy switch (NMOS 140/0.3 um, PMOS 50/0.13 um): see the symptom.
3. Short NMOS. At 0.13 um the NMOS Vt is so high that NMOS 60/0.13 um reads 381 ohm at 0.6 V at
   ss_cold against 59 ohm for 140/0.3 um of the same W/L. Each of the five switches tried with a
   0.13 um NMOS read below 54 dB at ss_cold and full scale with a sine through the fixture.
4. A grid of 228 sizes in the ramp fixture at tt and ss_cold: NMOS L of 0.2 to 0.5 um at W/L of
   250 to 1100, PMOS L of 0.13 to 0.4 um at W/L of 120 to 1500. A larger PMOS at 0.13 um moves
   the bump but adds its own channel step. The lowest predicted distortion at ss_cold over 0.55 to
   0.65 V of common mode came from NMOS at 0.4 um with W/L of 700 to 1100 and PMOS 60/0.3 um.
5. The earlier switch at half size (NMOS 70/0.3 um, PMOS 26/0.13 um) read 62.5 dB at ss_cold
   full scale, limited by 376 uV of HD5.
6. NMOS 360/0.4 um with PMOS 60/0.3 um read 86.4 dB at ss_cold and -6 dBFS, but 63.6 dB at
   ss_cold full scale and 69.4 dB at tt full scale, below the 70 dB target. Its in-phase part
   and its tracking HD3 at tt (123 uV in the fixture) are both too large.
7. NMOS 280/0.4 um with PMOS 60/0.3 um, the one kept: 72.5 dB at tt and 64.1 dB at ss_cold at
   full scale, 78.9 dB at ss_cold and -6 dBFS.

## Fix

The new switch (NMOS 280/0.4 um, PMOS 60/0.3 um) makes the distortion fall with amplitude at both
corners and holds up against the input common mode. Its figures against amplitude and common
mode, with those of the earlier switch, are in the run record of 2026-12-24 on SFDR against
amplitude. It is a trade and not a win at every point:

- At ss_cold and -6 dBFS the SFDR rises from 70.8 to 78.9 dB, and HD3 falls by 21 dB from full
  scale where it fell by 12 dB before.
- At full scale the SFDR drops from 76.4 to 72.5 dB at tt and from 64.9 to 64.1 dB at ss_cold,
  because the larger switch adds in-phase HD3.
- At ss_cold full scale both switches stay below the plan's 66 dB, since the macro's own in-phase
  floor alone allows 68.6 dB there.

The settle, noise, transfer, loop and clock benches held at tt and ss_cold on the schematic with
the new switch, at the benches' own tolerances of that day. The settle deck at a converged step
limit then showed a settling failure at ss_hot that the earlier switch has too
(doc/notes/hold-settling.md). The redrawn core passes DRC and LVS with the new switch
(signoff/welsh_core.toml, 2026-12-24).

## On the final core

With the op-amp of commit adfd9e1 and the redrawn core extracted, the full-scale record at ss_cold
reads 65.2 dB at every step limit from 0.2 to 0.025 ns (doc/runs/convergence-2026-12-24.md),
with 275 uV of HD3 and 200 uV of HD5. The review's wish to keep 66 dB at the worst corner is
not met; the seven attempts above are its record, and the locked row of 62 dB holds.
